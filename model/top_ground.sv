// -----------------------------------------------------------------------------
// top_ground.sv    Test-mode clamp of the top plate
// -----------------------------------------------------------------------------

module top_ground
  import model_pkg::check_table;    // Icarus calls no void function by its package name
#(
    parameter int INSTANCE = 0
) (
    input  real  top,
    input  logic gnd_en,
    input  int   draw,
    output logic clamp,
    output real  level,
    output real  leak
);

  longint unsigned state;
  real             sigma;
  int              plate_axis;
  int              leak_table;

  initial begin
    plate_axis = model_pkg::find("leak_plate_v");
    leak_table = model_pkg::find("ground_leak_a");
    check_table(plate_axis, leak_table, 1);

    // kT/C of one side, left on the plate as the clamp opens
    sigma = $sqrt(model_pkg::BOLTZMANN * (model_pkg::value("temp_c") + model_pkg::KELVIN)
                  / (model_pkg::value("unit_cap_f")
                     * (model_pkg::UNITS + model_pkg::value("top_parasitic_units"))));
    if (model_pkg::option("noise", 1.0) == 0.0) sigma = 0.0;
    level = 0.0;
  end

  always @(draw) state = model_pkg::stream(draw, INSTANCE);

  always @(posedge gnd_en) begin
    level = sigma * model_pkg::gauss(state);
    state = model_pkg::skip(state);
  end

  assign clamp = gnd_en;

  always @(top, gnd_en) leak = gnd_en ? 0.0 : model_pkg::interpolate(plate_axis, leak_table, top);

endmodule
