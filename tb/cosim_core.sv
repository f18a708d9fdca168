// -----------------------------------------------------------------------------
// cosim_core.sv    Behavioural analog core for a calibration under d_cosim
// -----------------------------------------------------------------------------
//
// The converter's analog path with the logic bench's parts, but without its
// noise: no leakage, no offset, the 128-unit capacitor 0.3 unit large, a
// 4.6-unit plate parasitic, VR = 1 V and VBETA = VR/64. It takes the
// controller's outputs in the order that virtrim_cosim gives them, so the
// deck wires out_bits[43:0] of the controller to in_bits[43:0] here.
//
// Input vector in_bits[43:0]
//   bit      signal
//   0        sample
//   1        topgnd
//   2        cmpclk
//   3        ladder_en_b
//   4..13    ~hi_p[0..9]
//   14..23   ~mid_p[0..9]
//   24..33   ~hi_n[0..9]
//   34..43   ~mid_n[0..9]
// Output: dec, the comparator's decision (1 when TOPP is above TOPN).
//
// No statement waits on time, so it builds without --timing, and each plate
// keeps its charge between evaluations as cdac does in the model.
// -----------------------------------------------------------------------------

module cosim_core (
    input  logic [43:0] in_bits,
    output logic        dec
);

  localparam real VR        = 1.0;
  localparam real VBETA     = VR / 64.0;
  localparam real VINP      = 0.5;          // the logic bench's input
  localparam real VINN      = 0.5;
  localparam real PARASITIC = 4.6;          // units, as in the logic bench
  localparam int  ERROR_CAP = 8;            // the 128-unit capacitor ...
  localparam real ERROR     = 0.3;          // ... 0.3 unit large, as in the logic bench

  // Units of capacitor i: 1, 1, 2, 4, ... 256
  function automatic real units(int i);
    return (i == 0) ? 1.0 : real'(1 << (i - 1)) + ((i == ERROR_CAP) ? ERROR : 0.0);
  endfunction

  // Weighted bottom-plate voltage of one side, dummy unit on VR included
  function automatic real bottom(logic [9:0] hi_b, logic [9:0] mid_b, logic ladder_en_b);
    real sum, vbeta;
    vbeta = ladder_en_b ? 0.0 : VBETA;
    sum   = VR;
    for (int i = 0; i < 10; i++)
      sum += units(i) * (!hi_b[i] ? VR : (!mid_b[i] ? vbeta : 0.0));
    return sum;
  endfunction

  localparam real TOTAL = 513.0 + ERROR + PARASITIC;

  logic sample, topgnd, cmpclk;
  real  bottom_p, bottom_n, charge_p, charge_n, top_p, top_n;

  assign sample   = in_bits[0];
  assign topgnd   = in_bits[1];
  assign cmpclk   = in_bits[2];
  assign bottom_p = bottom(in_bits[13:4], in_bits[23:14], in_bits[3]);
  assign bottom_n = bottom(in_bits[33:24], in_bits[43:34], in_bits[3]);

  // A plate follows its input while sampled, sits at ground while clamped, and
  // otherwise keeps its charge, which is a latch on purpose.
  /* verilator lint_off LATCH */
  always @(sample, topgnd, bottom_p, bottom_n) begin
    if (sample) begin
      charge_p = TOTAL * VINP - bottom_p;
      charge_n = TOTAL * VINN - bottom_n;
    end else if (topgnd) begin
      charge_p = -bottom_p;
      charge_n = -bottom_n;
    end
    top_p = (charge_p + bottom_p) / TOTAL;
    top_n = (charge_n + bottom_n) / TOTAL;
  end
  /* verilator lint_on LATCH */

  initial dec = 1'b0;

  always @(posedge cmpclk) dec <= top_p > top_n;

endmodule
