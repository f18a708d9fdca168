// -----------------------------------------------------------------------------
// virtrim_model.sv    Analog path around the real controller
// -----------------------------------------------------------------------------

module virtrim_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cal_start,
    input  logic       test_en,
    input  logic [9:0] test_c,
    input  logic [9:0] test_q,
    input  real        vinp,
    input  real        vinn,
    input  int         draw,
    output logic [9:0] code,
    output logic       code_valid,
    output logic       cal_done,
    output logic       cal_fail
);

  // ---------------------------------------------------------------------------
  // Controller
  // ---------------------------------------------------------------------------
  logic       sample, topgnd, cmpclk, ladder_en_b;
  logic [9:0] hi_p, mid_p, hi_n, mid_n;
  logic       dec, decb;

  sar_ctrl u_ctrl (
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
  // Reference and VBETA
  // ---------------------------------------------------------------------------
  real vr, vbeta;

  initial vr = model_pkg::value("vref_v");

  beta_ladder u_ladder (.vr(vr), .en_b(ladder_en_b), .vbeta(vbeta));

  // ---------------------------------------------------------------------------
  // Bottom-plate drivers
  // ---------------------------------------------------------------------------
  real bp [10];
  real bn [10];

  for (genvar i = 0; i < 10; i++) begin : g_driver
    driver3 u_driver_p (.hi(hi_p[i]), .mid(mid_p[i]), .vr(vr), .vbeta(vbeta), .out(bp[i]));
    driver3 u_driver_n (.hi(hi_n[i]), .mid(mid_n[i]), .vr(vr), .vbeta(vbeta), .out(bn[i]));
  end

  // ---------------------------------------------------------------------------
  // Top plates
  // ---------------------------------------------------------------------------
  real  topp, topn, topp_slope, topn_slope, topp_time, topn_time;
  logic track_p, track_n, clamp_p, clamp_n;
  real  level_p, level_n, ground_level_p, ground_level_n;
  real  leak_switch_p, leak_switch_n, leak_ground_p, leak_ground_n;

  bootstrap_switch #(.INSTANCE(1)) u_switch_p (
      .in(vinp), .out(topp), .sample(sample), .draw(draw),
      .track(track_p), .level(level_p), .leak(leak_switch_p));
  bootstrap_switch #(.INSTANCE(2)) u_switch_n (
      .in(vinn), .out(topn), .sample(sample), .draw(draw),
      .track(track_n), .level(level_n), .leak(leak_switch_n));

  top_ground #(.INSTANCE(6)) u_ground_p (
      .top(topp), .gnd_en(topgnd), .draw(draw),
      .clamp(clamp_p), .level(ground_level_p), .leak(leak_ground_p));
  top_ground #(.INSTANCE(7)) u_ground_n (
      .top(topn), .gnd_en(topgnd), .draw(draw),
      .clamp(clamp_n), .level(ground_level_n), .leak(leak_ground_n));

  cdac #(.INSTANCE(3)) u_array_p (
      .b9(bp[9]), .b8(bp[8]), .b7(bp[7]), .b6(bp[6]), .b5(bp[5]),
      .b4(bp[4]), .b3(bp[3]), .b2(bp[2]), .b1(bp[1]), .b0(bp[0]), .vr(vr),
      .track(track_p), .level(level_p), .clamp(clamp_p), .clamp_level(ground_level_p),
      .leak_switch(leak_switch_p), .leak_ground(leak_ground_p), .draw(draw),
      .top(topp), .top_slope(topp_slope), .top_time(topp_time));
  cdac #(.INSTANCE(4)) u_array_n (
      .b9(bn[9]), .b8(bn[8]), .b7(bn[7]), .b6(bn[6]), .b5(bn[5]),
      .b4(bn[4]), .b3(bn[3]), .b2(bn[2]), .b1(bn[1]), .b0(bn[0]), .vr(vr),
      .track(track_n), .level(level_n), .clamp(clamp_n), .clamp_level(ground_level_n),
      .leak_switch(leak_switch_n), .leak_ground(leak_ground_n), .draw(draw),
      .top(topn), .top_slope(topn_slope), .top_time(topn_time));

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------
  comparator #(.INSTANCE(5)) u_comparator (
      .inp(topp), .inp_slope(topp_slope), .inp_time(topp_time),
      .inn(topn), .inn_slope(topn_slope), .inn_time(topn_time),
      .clk(cmpclk), .draw(draw), .dec(dec), .decb(decb));

endmodule
