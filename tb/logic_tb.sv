// -----------------------------------------------------------------------------
// logic_tb.sv    Self-checking controller bench around the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 714.2857;
  localparam int  FRAME  = 14;

  // ---------------------------------------------------------------------------
  // Converter model with the real controller
  // ---------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       cal_start = 1'b0;
  logic       test_en = 1'b0;
  logic [9:0] test_c = '0;
  logic [9:0] test_q = '0;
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
      .test_en    (test_en),
      .test_c     (test_c),
      .test_q     (test_q),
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
  // Failures
  // ---------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Weights as loaded, in LSB
  // ---------------------------------------------------------------------------
  real loaded [10];
  real first  [10];

  function automatic real nominal_lsb(input int i);
    return (i == 0) ? 2.0 : 2.0 * real'(1 << (i - 1));
  endfunction

  // Icarus takes no unpacked array as an argument, so these work on loaded.
  task automatic read_weights();
    for (int i = 0; i < 10; i++) loaded[i] = real'(u_model.u_ctrl.w[i]) / 16.0;
  endtask

  function automatic real weight_sum();
    real sum = 0.0;
    for (int i = 0; i < 10; i++) sum += loaded[i];
    return sum;
  endfunction

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  // CODE and CODE_VALID are watched at every edge while the engine owns the
  // frame, and CAL_DONE while CAL_EN is low.
  logic [9:0] held_code;
  bit         cal_running = 1'b0;
  int         valid_in_cal = 0;
  int         code_moves_in_cal = 0;
  int         done_with_enable_low = 0;

  // The outer codes of a window have equal widths, so their counts differ by
  // noise alone unless a window is cut short (the count of 32m+1 is lost
  // when stepping stops at the first 32m+2).
  int windows = 0;
  int outer_difference = 0;

  always @(posedge clk) begin
    if (u_model.u_ctrl.u_cal.win_done) begin
      windows++;
      outer_difference += int'(u_model.u_ctrl.u_cal.hits[3]) - int'(u_model.u_ctrl.u_cal.hits[0]);
    end
    if (cal_running) begin
      if (code_valid) valid_in_cal++;
      if (code !== held_code) code_moves_in_cal++;
    end
    if (!cal_en && rst_n && cal_done) done_with_enable_low++;
  end

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------
  task automatic reset_converter(input logic enable);
    rst_n  = 1'b0;
    cal_en = enable;
    repeat (3) @(posedge clk);
    #1;
    check(u_model.u_ctrl.ladder_en_b === 1'b1, "LADDER_EN_B high in reset");
    check(u_model.u_ctrl.sample === 1'b0, "SAMPLE low in reset");
    check(u_model.u_ctrl.topgnd === 1'b0, "TOPGND low in reset");
    check(u_model.u_ctrl.cmpclk === 1'b0, "CMPCLK low in reset");
    check(u_model.u_ctrl.hi_p === 10'h3ff && u_model.u_ctrl.hi_n === 10'h3ff, "every HI high in reset");
    check(u_model.u_ctrl.mid_p === 10'h000 && u_model.u_ctrl.mid_n === 10'h000, "every MID low in reset");
    check(code_valid === 1'b0 && cal_done === 1'b0 && cal_fail === 1'b0, "status outputs low in reset");
    @(negedge clk) rst_n = 1'b1;
  endtask

  // Rising edges of CODE_VALID within a number of frames
  task automatic count_valid(input int frames, output int count);
    logic last = code_valid;
    count = 0;
    repeat (frames * FRAME) begin
      @(posedge clk);
      #1;
      if (code_valid && !last) count++;
      last = code_valid;
    end
  endtask

  // One conversion of a differential level: the code of the second whole
  // frame after the input moves
  task automatic convert(input real volts, output logic [9:0] result);
    int count;
    vinp = 0.5 + volts / 2.0;
    vinn = 0.5 - volts / 2.0;
    count_valid(2, count);
    check(count == 2, $sformatf("%0d codes in two frames", count));
    result = code;
  endtask

  // A calibration from its start to CAL_DONE, with a limit by clock count
  task automatic calibrate(input bit by_start, input string name);
    int cycles = 0;
    if (by_start) begin
      @(negedge clk) cal_start = 1'b1;
      repeat (3) @(negedge clk);
      cal_start = 1'b0;
    end
    while (cal_done && cycles < 40 * FRAME) begin
      @(posedge clk);
      cycles++;
    end
    check(!cal_done, {name, ": CAL_DONE falls when the calibration starts"});

    // The frame under way when CAL_DONE falls is still the user's, and its
    // code arrives one edge after the first engine frame starts.
    while (!u_model.u_ctrl.cal_frame && cycles < 3 * FRAME) begin
      @(posedge clk);
      cycles++;
    end
    repeat (2) @(posedge clk);
    held_code        = code;
    cal_running      = 1'b1;
    windows          = 0;
    outer_difference = 0;
    cycles = 0;
    while (!cal_done && cycles < 60_000 * FRAME) begin
      @(posedge clk);
      cycles++;
    end
    cal_running = 1'b0;
    check(cal_done, {name, ": CAL_DONE rises within 60,000 frames"});
    $display("%s: %0d conversions, CAL_FAIL %b", name, cycles / FRAME, cal_fail);
    repeat (2) @(posedge clk);
  endtask

  // Codes at the centres of eight codes. The top-plate parasitic and the
  // dummy unit raise the gain above 1.
  task automatic check_codes(input string name);
    int   targets [8] = '{3, 64, 255, 511, 512, 700, 960, 1020};
    real  vref, lsb, gain;
    logic [9:0] result;
    vref = model_pkg::value("vr_v");
    gain = (513.0 + model_pkg::value("top_parasitic_units")) / 512.0;
    lsb  = 2.0 * vref / 1024.0;
    foreach (targets[i]) begin
      convert((real'(targets[i]) - 511.5) * lsb / gain, result);
      check(result == 10'(targets[i]),
            $sformatf("%s: code %0d for the centre of %0d", name, result, targets[i]));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin
    logic [9:0] result;
    real        expected [10];
    real        scale;
    int         planted;
    real        error_units;
    int         valid_count;

    // The model draws its capacitors and seeds its noise when draw changes.
    #1 draw = 1;

    // normal conversion with CAL_EN low
    reset_converter(1'b0);
    repeat (3 * FRAME) @(posedge clk);
    check(!cal_done, "CAL_DONE low with CAL_EN low");
    check_codes("CAL_EN low");

    // CAL_START with CAL_EN low starts nothing
    @(negedge clk) cal_start = 1'b1;
    repeat (3) @(negedge clk);
    cal_start = 1'b0;
    repeat (3 * FRAME) @(posedge clk);
    check(!cal_done && !u_model.u_ctrl.cal_frame, "CAL_START ignored with CAL_EN low");

    // user test frames keep CODE_VALID
    test_en = 1'b1;
    test_c  = 10'h100;
    test_q  = 10'h000;
    count_valid(3, valid_count);
    check(valid_count == 3, $sformatf("test-pin frames: %0d codes in three frames", valid_count));
    test_en = 1'b0;

    // calibration after reset, planted error on the 128-unit capacitor
    planted     = int'(model_pkg::option("cap_error_index", -1.0));
    error_units = model_pkg::option("cap_error_units", 0.0);
    reset_converter(1'b1);
    calibrate(1'b0, "first calibration");
    check(!cal_fail, "first calibration: no CAL_FAIL");
    check(windows == 31, $sformatf("first calibration: %0d windows", windows));
    check(outer_difference <= 6 * windows && outer_difference >= -6 * windows,
          $sformatf("first calibration: counts of 32m+1 exceed those of 32m-2 by %.1f on average",
                    real'(outer_difference) / real'(windows)));
    read_weights();
    scale = 1024.0 / (512.0 + error_units);
    for (int i = 0; i < 10; i++) begin
      expected[i] = scale * (nominal_lsb(i) / 2.0 + ((i == planted) ? error_units : 0.0));
      check(loaded[i] - expected[i] < 0.19 && expected[i] - loaded[i] < 0.19,
              $sformatf("first calibration: weight %0d is %.4f LSB, expected %.4f", i, loaded[i], expected[i]));
    end
    check(weight_sum() == 1024.0, $sformatf("weights sum to %.4f LSB", weight_sum()));
    check(valid_in_cal == 0, $sformatf("CODE_VALID rose %0d times in calibration frames", valid_in_cal));
    check(code_moves_in_cal == 0, $sformatf("CODE moved %0d times in calibration frames", code_moves_in_cal));
    foreach (loaded[i]) first[i] = loaded[i];

    // a second calibration measures with nominal weights and loads the same
    calibrate(1'b1, "second calibration");
    check(!cal_fail, "second calibration: no CAL_FAIL");
    read_weights();
    for (int i = 0; i < 10; i++)
      check(loaded[i] - first[i] < 0.25 && first[i] - loaded[i] < 0.25,
            $sformatf("second calibration: weight %0d is %.4f LSB, first %.4f", i, loaded[i], first[i]));
    check(valid_in_cal == 0 && code_moves_in_cal == 0, "CODE held through the second calibration");

    // a dead fine ramp finds no window: CAL_FAIL and nominal weights
    u_model.u_ladder.ratio = 0.0;
    calibrate(1'b1, "calibration without VBETA");
    check(cal_fail, "calibration without VBETA: CAL_FAIL");
    read_weights();
    for (int i = 0; i < 10; i++)
      check(loaded[i] == nominal_lsb(i),
            $sformatf("after CAL_FAIL: weight %0d is %.4f LSB, nominal %.4f", i, loaded[i], nominal_lsb(i)));

    // CAL_EN low again: no calibration, CAL_DONE low
    reset_converter(1'b0);
    repeat (3 * FRAME) @(posedge clk);
    check(!cal_done && !cal_fail, "CAL_DONE and CAL_FAIL low after a reset with CAL_EN low");
    check(done_with_enable_low == 0, $sformatf("CAL_DONE high with CAL_EN low at %0d edges", done_with_enable_low));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
