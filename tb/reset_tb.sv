// -----------------------------------------------------------------------------
// reset_tb.sv    Unknown controller outputs after reset, in Icarus
// -----------------------------------------------------------------------------
//
// Icarus starts every register at x, unlike Verilator, so an output that
// reset does not reach shows up here. The controller is checked with CAL_EN
// low and high, at every clock edge from the second edge of reset to the
// end of the second frame after its release.

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 714.2857;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en;
  logic       cal_start = 1'b0;
  logic       dec = 1'b0;
  logic       test_en = 1'b0;
  logic [9:0] test_c = '0;
  logic [9:0] test_q = '0;

  logic       sample, topgnd, cmpclk, ladder_en_b;
  logic [9:0] hi_p, mid_p, hi_n, mid_n, code;
  logic       code_valid, cal_done, cal_fail;

  sar_ctrl dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .cal_en      (cal_en),
      .cal_start   (cal_start),
      .dec         (dec),
      .test_en     (test_en),
      .test_c      (test_c),
      .test_q      (test_q),
      .sample      (sample),
      .topgnd      (topgnd),
      .cmpclk      (cmpclk),
      .ladder_en_b (ladder_en_b),
      .hi_p        (hi_p),
      .mid_p       (mid_p),
      .hi_n        (hi_n),
      .mid_n       (mid_n),
      .code        (code),
      .code_valid  (code_valid),
      .cal_done    (cal_done),
      .cal_fail    (cal_fail)
  );

  // ---------------------------------------------------------------------------
  // Output bits and their names
  // ---------------------------------------------------------------------------
  localparam int NOUT = 4 + 5 * 10 + 3;

  logic [NOUT-1:0] outputs;
  assign outputs = {sample, topgnd, cmpclk, ladder_en_b, hi_p, mid_p, hi_n, mid_n,
                    code, code_valid, cal_done, cal_fail};

  function automatic string bit_name(input int i);
    int k;
    k = NOUT - 1 - i;
    if (k < 4) return (k == 0) ? "sample" : (k == 1) ? "topgnd" : (k == 2) ? "cmpclk" : "ladder_en_b";
    k -= 4;
    if (k < 50) begin
      string group [5] = '{"hi_p", "mid_p", "hi_n", "mid_n", "code"};
      return $sformatf("%s[%0d]", group[k / 10], 9 - k % 10);
    end
    k -= 50;
    return (k == 0) ? "code_valid" : (k == 1) ? "cal_done" : "cal_fail";
  endfunction

  // ---------------------------------------------------------------------------
  // Unknown check at every edge
  // ---------------------------------------------------------------------------
  logic            checking = 1'b0;
  logic [NOUT-1:0] unknown = '0;

  always @(clk) begin
    #1;
    if (checking) begin
      for (int i = 0; i < NOUT; i++) begin
        if ((outputs[i] !== 1'b0) && (outputs[i] !== 1'b1) && !unknown[i]) begin
          unknown[i] = 1'b1;
          $display("unknown output %s = %b at %0t ns (cal_en %b, rst_n %b)",
                   bit_name(i), outputs[i], $time, cal_en, rst_n);
        end
      end
    end
  end

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Two resets, CAL_EN low and high
  // ---------------------------------------------------------------------------
  task automatic run_reset(input logic enable);
    cal_en   = enable;
    rst_n    = 1'b0;
    checking = 1'b0;
    repeat (2) @(posedge clk);
    checking = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (2 * 14 + 2) @(posedge clk);
    checking = 1'b0;
  endtask

  initial begin
    run_reset(1'b0);
    run_reset(1'b1);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
