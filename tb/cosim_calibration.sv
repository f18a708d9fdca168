// -----------------------------------------------------------------------------
// cosim_calibration.sv    The cosim wrapper and a behavioural core in one
//                         library, for the d_cosim calibration bench
// -----------------------------------------------------------------------------
//
// virtrim_cosim is the wrapper of the shipped library, and this library is
// built from the same sources with the same Verilator options. The core sits
// in the same library because ngspice 45 stopped with a segmentation fault,
// before the transient began, on each deck tried with a second d_cosim
// instance: a core library beside the controller's, or the controller's twice.
//
// Input vector in_bits[3:0]: 0 clk, 1 rst_n, 2 cal_en, 3 cal_start
// Output vector out_bits[12:0]: 0..9 code[0..9], 10 code_valid, 11 cal_done,
// 12 cal_fail
// -----------------------------------------------------------------------------

module cosim_calibration (
    input  logic [3:0]  in_bits,
    output logic [12:0] out_bits
);

  logic [56:0] ctrl_out;
  logic        dec;

  // Test mode off: test_q, test_c and test_en low
  virtrim_cosim u_ctrl (.in_bits({20'd0, 1'b0, dec, in_bits}), .out_bits(ctrl_out));

  cosim_core u_core (.in_bits(ctrl_out[43:0]), .dec(dec));

  assign out_bits = ctrl_out[56:44];

endmodule
