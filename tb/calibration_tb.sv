// -----------------------------------------------------------------------------
// calibration_tb.sv    Calibrations and codes at the controller's ports
// -----------------------------------------------------------------------------
//
// Only ports are read, so the same bench runs the RTL and a gate netlist, and
// the two transcripts can be compared line by line.

`timescale 1ns / 1ps

module calibration_tb;

  localparam real PERIOD       = 714.2857;
  localparam int  FRAME        = 14;
  localparam int  CALIBRATIONS = 2;
  localparam int  LEVELS       = 64;

  // ---------------------------------------------------------------------------
  // Converter model around the controller under test
  // ---------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b1;
  logic       cal_start = 1'b0;
  real        vinp = 0.5;
  real        vinn = 0.5;
  int         draw = 0;
  logic [9:0] code;
  logic       code_valid, cal_done, cal_fail;

  virtrim_model u_model (
      .clk        (clk),
      .rst_n      (rst_n),
      .cal_en     (cal_en),
      .cal_start  (cal_start),
      .test_en    (1'b0),
      .test_c     (10'd0),
      .test_q     (10'd0),
      .vinp       (vinp),
      .vinn       (vinn),
      .draw       (draw),
      .code       (code),
      .code_valid (code_valid),
      .cal_done   (cal_done),
      .cal_fail   (cal_fail)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------
  int failed = 0;

  // From reset or a CAL_START edge to CAL_DONE, limited by clock count
  task automatic calibrate(input int number);
    int cycles = 0;
    if (number > 1) begin
      @(negedge clk) cal_start = 1'b1;
      repeat (3) @(negedge clk);
      cal_start = 1'b0;
      while (cal_done && cycles < 40 * FRAME) begin
        @(posedge clk);
        cycles++;
      end
      cycles = 0;
    end
    while (!cal_done && cycles < 60_000 * FRAME) begin
      @(posedge clk);
      cycles++;
    end
    if (!cal_done || cal_fail) failed++;
    $display("calibration %0d: CAL_DONE %b, CAL_FAIL %b, %0d conversions",
             number, cal_done, cal_fail, cycles / FRAME);
  endtask

  // One code a level, from the second whole frame after the input moves
  task automatic ramp(input int number);
    real vref, volts;
    vref = model_pkg::value("vr_v");
    for (int i = 0; i < LEVELS; i++) begin
      volts = 2.0 * vref * ((real'(i) + 0.5) / LEVELS - 0.5);
      vinp  = vref / 2.0 + volts / 2.0;
      vinn  = vref / 2.0 - volts / 2.0;
      repeat (2) @(posedge code_valid);
      @(negedge clk);
      $display("ramp %0d level %0d: code %0d", number, i, code);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    #1 draw = 1;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    for (int number = 1; number <= CALIBRATIONS; number++) begin
      calibrate(number);
      ramp(number);
    end

    $display("calibrations = %0d", CALIBRATIONS);
    $display("cal_failures = %0d", failed);
    $finish;
  end

endmodule
