// -----------------------------------------------------------------------------
// cdac.sv    One side of the 513-unit capacitor array
// -----------------------------------------------------------------------------

module cdac #(
    parameter int INSTANCE = 0
) (
    input  real  b9, b8, b7, b6, b5, b4, b3, b2, b1, b0,
    input  real  vr,
    input  logic track,          // switch closed, top follows level
    input  real  level,
    input  logic clamp,          // top_ground closed, top at clamp_level
    input  real  clamp_level,
    input  real  leak_switch,    // A into the top plate
    input  real  leak_ground,
    input  int   draw,
    output real  top,
    output real  top_slope,      // V/s while held
    output real  top_time        // s, when top was last evaluated
);

  // ---------------------------------------------------------------------------
  // Capacitors, in units
  // ---------------------------------------------------------------------------
  localparam int GROUPS = 10;

  // Units of a group (1, 1, 2, 4, ... 256), a function because Icarus takes no
  // unpacked array parameter
  function automatic int units(int i);
    return (i == 0) ? 1 : 1 << (i - 1);
  endfunction

  real             unit_cap;     // F
  real             sigma;
  real             parasitic;
  real             cap [GROUPS];
  real             dummy;
  real             total;
  longint unsigned state;

  initial begin
    unit_cap  = model_pkg::value("unit_cap_f");
    sigma     = model_pkg::value("unit_sigma");
    parasitic = model_pkg::value("top_parasitic_units");
    if (model_pkg::option("mismatch", 1.0) == 0.0) sigma = 0.0;
  end

  // Each unit draws its own error once a draw. A planted error can be added
  // to one group on both sides for the review cases.
  always @(draw) begin
    state = model_pkg::stream(draw, INSTANCE);
    total = parasitic;
    for (int i = GROUPS - 1; i >= 0; i--) begin
      cap[i] = 0.0;
      for (int n = 0; n < units(i); n++) begin
        cap[i] += 1.0 + sigma * model_pkg::gauss(state);
        state = model_pkg::skip(state);
      end
      if (i == int'(model_pkg::option("cap_error_index", -1.0)))
        cap[i] += model_pkg::option("cap_error_units", 0.0);
      total += cap[i];
    end
    dummy = 1.0 + sigma * model_pkg::gauss(state);
    state = model_pkg::skip(state);
    total += dummy;
  end

  // ---------------------------------------------------------------------------
  // Top plate
  // ---------------------------------------------------------------------------
  // charge is the top plate's charge in units times volts. It is set while
  // the plate is driven, kept when the plate floats, and moved by the
  // leakage over the time held.
  real charge;
  real bottom;
  real now;
  logic held;

  assign bottom = cap[9] * b9 + cap[8] * b8 + cap[7] * b7 + cap[6] * b6 + cap[5] * b5
                + cap[4] * b4 + cap[3] * b3 + cap[2] * b2 + cap[1] * b1 + cap[0] * b0
                + dummy * vr;

  always @(track, clamp, level, clamp_level, bottom) begin
    now = $realtime * 1e-9;
    if (held) charge += (leak_switch + leak_ground) / unit_cap * (now - top_time);
    top_time = now;
    if (track) begin
      top    = level;
      charge = total * level - bottom;
    end else if (clamp) begin
      top    = clamp_level;
      charge = total * clamp_level - bottom;
    end else if (total > 0.0) begin
      top = (charge + bottom) / total;
    end
    held = !track && !clamp;
  end

  assign top_slope = (held && total > 0.0) ? (leak_switch + leak_ground) / (unit_cap * total) : 0.0;

endmodule
