// -----------------------------------------------------------------------------
// comparator.sv    Dynamic comparator with offset and noise
// -----------------------------------------------------------------------------

module comparator
  import model_pkg::check_table;    // Icarus calls no void function by its package name
#(
    parameter int INSTANCE = 0
) (
    input  real  inp,
    input  real  inp_slope,
    input  real  inp_time,
    input  real  inn,
    input  real  inn_slope,
    input  real  inn_time,
    input  logic clk,
    input  int   draw,
    output logic dec,
    output logic decb
);

  int              cm_axis;
  int              offset_table;
  real             noise;
  real             forced;
  longint unsigned state;
  real             now;
  real             plus;
  real             minus;
  real             sample;
  real             sample_noise;

  initial begin
    cm_axis      = model_pkg::find("offset_cm_v");
    offset_table = model_pkg::find("offset_v");
    check_table(cm_axis, offset_table, 1);
    noise  = model_pkg::option("noise_v", model_pkg::value("noise_v"));
    if (model_pkg::option("noise", 1.0) == 0.0) noise = 0.0;
    forced = model_pkg::option("offset_lsb", 0.0) * 2.0 * model_pkg::value("vref_v") / 1024.0;
    dec    = 1'b0;
  end

  always @(draw) state = model_pkg::stream(draw, INSTANCE);

  // Plates that leak are read where they have drifted to by the clock edge.
  always @(posedge clk) begin
    now   = $realtime * 1e-9;
    plus  = inp + inp_slope * (now - inp_time);
    minus = inn + inn_slope * (now - inn_time);
    sample_noise = noise * model_pkg::gauss(state);
    state        = model_pkg::skip(state);
    dec   = plus - minus + sample_noise
            > model_pkg::interpolate(cm_axis, offset_table, (plus + minus) / 2.0) + forced;
  end

  assign decb = !dec;

endmodule
