// -----------------------------------------------------------------------------
// cal_solve_pkg.sv    Carry solve coefficients (generated, do not edit)
// -----------------------------------------------------------------------------

// Written by tools/gen_cal_solve.py, which must be rerun after a change of the solve.

package cal_solve_pkg;

  localparam int STEP_FRAC   = 10;
  localparam int STEP_INT    = 4;
  localparam int COEFF_FRAC  = 12;
  localparam int COEFF_WIDTH = 13;
  localparam int ACC_FRAC    = 14;
  localparam int ACC_WIDTH   = 20;

  // Gains of carry m onto the errors of W1..W5 and W6
  function automatic logic signed [COEFF_WIDTH-1:0] coeff(input logic [4:0] m,
                                                          input logic [2:0] j);
    case ({m, j})
      {5'd1 , 3'd4}: coeff =  13'sd128;
      {5'd1 , 3'd5}: coeff = -13'sd64;
      {5'd2 , 3'd3}: coeff =  13'sd256;
      {5'd2 , 3'd4}: coeff = -13'sd128;
      {5'd2 , 3'd5}: coeff = -13'sd64;
      {5'd3 , 3'd4}: coeff =  13'sd128;
      {5'd3 , 3'd5}: coeff = -13'sd64;
      {5'd4 , 3'd2}: coeff =  13'sd512;
      {5'd4 , 3'd3}: coeff = -13'sd256;
      {5'd4 , 3'd4}: coeff = -13'sd128;
      {5'd4 , 3'd5}: coeff = -13'sd64;
      {5'd5 , 3'd4}: coeff =  13'sd128;
      {5'd5 , 3'd5}: coeff = -13'sd64;
      {5'd6 , 3'd3}: coeff =  13'sd256;
      {5'd6 , 3'd4}: coeff = -13'sd128;
      {5'd6 , 3'd5}: coeff = -13'sd64;
      {5'd7 , 3'd4}: coeff =  13'sd128;
      {5'd7 , 3'd5}: coeff = -13'sd64;
      {5'd8 , 3'd1}: coeff =  13'sd1024;
      {5'd8 , 3'd2}: coeff = -13'sd512;
      {5'd8 , 3'd3}: coeff = -13'sd256;
      {5'd8 , 3'd4}: coeff = -13'sd128;
      {5'd8 , 3'd5}: coeff = -13'sd64;
      {5'd9 , 3'd4}: coeff =  13'sd128;
      {5'd9 , 3'd5}: coeff = -13'sd64;
      {5'd10, 3'd3}: coeff =  13'sd256;
      {5'd10, 3'd4}: coeff = -13'sd128;
      {5'd10, 3'd5}: coeff = -13'sd64;
      {5'd11, 3'd4}: coeff =  13'sd128;
      {5'd11, 3'd5}: coeff = -13'sd64;
      {5'd12, 3'd2}: coeff =  13'sd512;
      {5'd12, 3'd3}: coeff = -13'sd256;
      {5'd12, 3'd4}: coeff = -13'sd128;
      {5'd12, 3'd5}: coeff = -13'sd64;
      {5'd13, 3'd4}: coeff =  13'sd128;
      {5'd13, 3'd5}: coeff = -13'sd64;
      {5'd14, 3'd3}: coeff =  13'sd256;
      {5'd14, 3'd4}: coeff = -13'sd128;
      {5'd14, 3'd5}: coeff = -13'sd64;
      {5'd15, 3'd4}: coeff =  13'sd128;
      {5'd15, 3'd5}: coeff = -13'sd64;
      {5'd16, 3'd0}: coeff =  13'sd2048;
      {5'd16, 3'd1}: coeff = -13'sd1024;
      {5'd16, 3'd2}: coeff = -13'sd512;
      {5'd16, 3'd3}: coeff = -13'sd256;
      {5'd16, 3'd4}: coeff = -13'sd128;
      {5'd16, 3'd5}: coeff = -13'sd64;
      {5'd17, 3'd4}: coeff =  13'sd128;
      {5'd17, 3'd5}: coeff = -13'sd64;
      {5'd18, 3'd3}: coeff =  13'sd256;
      {5'd18, 3'd4}: coeff = -13'sd128;
      {5'd18, 3'd5}: coeff = -13'sd64;
      {5'd19, 3'd4}: coeff =  13'sd128;
      {5'd19, 3'd5}: coeff = -13'sd64;
      {5'd20, 3'd2}: coeff =  13'sd512;
      {5'd20, 3'd3}: coeff = -13'sd256;
      {5'd20, 3'd4}: coeff = -13'sd128;
      {5'd20, 3'd5}: coeff = -13'sd64;
      {5'd21, 3'd4}: coeff =  13'sd128;
      {5'd21, 3'd5}: coeff = -13'sd64;
      {5'd22, 3'd3}: coeff =  13'sd256;
      {5'd22, 3'd4}: coeff = -13'sd128;
      {5'd22, 3'd5}: coeff = -13'sd64;
      {5'd23, 3'd4}: coeff =  13'sd128;
      {5'd23, 3'd5}: coeff = -13'sd64;
      {5'd24, 3'd1}: coeff =  13'sd1024;
      {5'd24, 3'd2}: coeff = -13'sd512;
      {5'd24, 3'd3}: coeff = -13'sd256;
      {5'd24, 3'd4}: coeff = -13'sd128;
      {5'd24, 3'd5}: coeff = -13'sd64;
      {5'd25, 3'd4}: coeff =  13'sd128;
      {5'd25, 3'd5}: coeff = -13'sd64;
      {5'd26, 3'd3}: coeff =  13'sd256;
      {5'd26, 3'd4}: coeff = -13'sd128;
      {5'd26, 3'd5}: coeff = -13'sd64;
      {5'd27, 3'd4}: coeff =  13'sd128;
      {5'd27, 3'd5}: coeff = -13'sd64;
      {5'd28, 3'd2}: coeff =  13'sd512;
      {5'd28, 3'd3}: coeff = -13'sd256;
      {5'd28, 3'd4}: coeff = -13'sd128;
      {5'd28, 3'd5}: coeff = -13'sd64;
      {5'd29, 3'd4}: coeff =  13'sd128;
      {5'd29, 3'd5}: coeff = -13'sd64;
      {5'd30, 3'd3}: coeff =  13'sd256;
      {5'd30, 3'd4}: coeff = -13'sd128;
      {5'd30, 3'd5}: coeff = -13'sd64;
      {5'd31, 3'd4}: coeff =  13'sd128;
      {5'd31, 3'd5}: coeff = -13'sd64;
      default:        coeff = '0;
    endcase
  endfunction

endpackage
