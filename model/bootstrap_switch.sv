// -----------------------------------------------------------------------------
// bootstrap_switch.sv    Sampling switch with kT/C noise and hold leakage
// -----------------------------------------------------------------------------

module bootstrap_switch
  import model_pkg::check_table;    // Icarus calls no void function by its package name
#(
    parameter int INSTANCE = 0
) (
    input  real  in,
    input  real  out,
    input  logic sample,
    input  int   draw,
    output logic track,
    output real  level,
    output real  leak
);

  longint unsigned state;
  real             sigma;
  real             noise;
  int              plate_axis;
  int              input_axis;
  int              leak_table;
  int              row;
  real             weight;

  initial begin
    plate_axis = model_pkg::find("leak_plate_v");
    input_axis = model_pkg::find("leak_input_v");
    leak_table = model_pkg::find("switch_leak_a");
    check_table(plate_axis, leak_table, model_pkg::lengths[input_axis]);
    check_table(input_axis, input_axis, 1);

    // kT/C of one side
    sigma = $sqrt(model_pkg::BOLTZMANN * (model_pkg::value("temp_c") + model_pkg::KELVIN)
                  / (model_pkg::value("unit_cap_f")
                     * (model_pkg::UNITS + model_pkg::value("top_parasitic_units"))));
    if (model_pkg::option("noise", 1.0) == 0.0) sigma = 0.0;
    noise = 0.0;
  end

  always @(draw) state = model_pkg::stream(draw, INSTANCE);

  // The noise is drawn as tracking starts and frozen with the level at hold.
  always @(posedge sample) begin
    noise = sigma * model_pkg::gauss(state);
    state = model_pkg::skip(state);
  end

  assign track = sample;
  assign level = in + noise;

  // leakage in hold, linear between the input rows of the table
  always @(in, out, sample) begin
    row    = 0;
    weight = 0.0;
    for (int i = 0; i < model_pkg::lengths[input_axis] - 1; i++) begin
      if (in > model_pkg::store[input_axis][i]) begin
        row    = i;
        weight = (in - model_pkg::store[input_axis][i])
                 / (model_pkg::store[input_axis][i + 1] - model_pkg::store[input_axis][i]);
      end
    end
    if (weight > 1.0) weight = 1.0;
    leak = sample ? 0.0
         : (1.0 - weight) * model_pkg::interpolate(plate_axis, leak_table, out, row)
           + weight * model_pkg::interpolate(plate_axis, leak_table, out, row + 1);
  end

endmodule
