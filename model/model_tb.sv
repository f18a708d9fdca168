// -----------------------------------------------------------------------------
// model_tb.sv    Draws, ramps and sine around the converter model
// -----------------------------------------------------------------------------

module model_tb (
    input logic clk
);

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------
  localparam int CODES            = 1024;
  localparam int WINDOWS          = 31;
  localparam int SEARCH_STEPS     = 17;
  localparam real SEARCH_SPAN     = 512.0;   // LSB each side of the nominal ramp_start
  localparam int REFERENCE_COUNTS = 1024;
  localparam int REFERENCE_CODES  = 5;
  localparam int LINEARITY_COUNTS = 256;
  localparam int LINEARITY_CODES  = 1028;
  localparam int SINE_SAMPLES     = 4096;
  localparam int RESET_CYCLES     = 4;
  localparam int CAL_CYCLE_LIMIT  = 2_000_000;

  typedef enum int {
    IGNORE, SEARCH, REFERENCE, CALIBRATION, LINEARITY, SINE, LEVELS, DRAIN
  } phase_t;

  string out_folder;
  string mode;
  int    first_draw;     // a run makes draws first_draw to first_draw + draws - 1
  int    draws;
  bit    calibrate;
  int    sine_cycles;
  real   sine_amplitude;
  real   vref;
  real   lsb;

  // ---------------------------------------------------------------------------
  // Converter
  // ---------------------------------------------------------------------------
  logic       rst_n;
  logic       cal_en;
  real        vinp, vinn;
  int         draw;
  logic [9:0] code;
  logic       code_valid, cal_done, cal_fail;

  virtrim_model u_model (
      .clk        (clk),
      .rst_n      (rst_n),
      .cal_en     (cal_en),
      .cal_start  (1'b0),
      .test_en    (1'b0),
      .test_c     (10'd0),
      .test_q     (10'd0),
      .vinp       (vinp),
      .vinn       (vinn),
      .draw       (draw + 1),          // 0 before the first draw
      .code       (code),
      .code_valid (code_valid),
      .cal_done   (cal_done),
      .cal_fail   (cal_fail)
  );

  // ---------------------------------------------------------------------------
  // Records of one draw
  // ---------------------------------------------------------------------------
  int    reference [CODES];
  int    histogram [CODES];
  int    sine_codes [SINE_SAMPLES];
  int    window_ok [WINDOWS + 1];
  int    window_hits [WINDOWS + 1][4];
  int    window_seen [WINDOWS + 1];
  string cal_state;
  real   levels [$];
  int    level_codes [$];

  // ---------------------------------------------------------------------------
  // Sequencer state
  // ---------------------------------------------------------------------------
  phase_t phase;            // what the next stimulus belongs to
  phase_t tag;              // what the frame now converting belongs to
  int     tag_index;
  int     issued;
  int     window;
  int     search_step;
  real    search_low, search_high;
  bit     seen_low, seen_high;
  real    ramp_start;
  int     resetting;
  int     cal_cycles;
  int     carry;
  longint conversions;

  // The elaborated controller keeps the hit counters as one vector, the RTL
  // as an array. Streaming reads both alike, hits[0] on top.
  logic [47:0] hits;

  initial begin
    if (!$value$plusargs("out=%s", out_folder)) $fatal(1, "model: no +out folder given");
    if (!$value$plusargs("mode=%s", mode)) mode = "full";
    first_draw     = int'(model_pkg::option("first_draw", 0.0));
    draws          = int'(model_pkg::option("draws", 1.0));
    calibrate      = model_pkg::option("calibrate", 1.0) != 0.0;
    sine_cycles    = int'(model_pkg::option("sine_cycles", 67.0));
    sine_amplitude = model_pkg::option("sine_amplitude", 0.97);
    vref           = model_pkg::value("vref_v");
    lsb            = 2.0 * vref / CODES;
    if (mode == "levels") read_levels();
    else if (mode != "full") $fatal(1, "model: unknown mode %s", mode);
    conversions = 0;
    vinp        = vref / 2.0;
    vinn        = vref / 2.0;
    start_draw(first_draw);
  end

  // ---------------------------------------------------------------------------
  // Input
  // ---------------------------------------------------------------------------
  function automatic void apply(phase_t kind, int index, real difference);
    vinp      = vref / 2.0 + difference / 2.0;
    vinn      = vref / 2.0 - difference / 2.0;
    tag       = kind;
    tag_index = index;
  endfunction

  function automatic void start_search(int m);
    window      = m;
    search_step = 0;
    search_low  = (32 * m - 2 - 512 - SEARCH_SPAN) * lsb;
    search_high = (32 * m - 2 - 512 + SEARCH_SPAN) * lsb;
    seen_low    = 1'b0;
    seen_high   = 1'b0;
    phase       = SEARCH;
  endfunction

  function automatic void start_reset(bit with_calibration);
    rst_n     = 1'b0;
    cal_en    = with_calibration;
    resetting = RESET_CYCLES;
    tag       = IGNORE;
    issued    = 0;
  endfunction

  function automatic void start_draw(int index);
    draw = index;
    foreach (reference[i]) reference[i] = 0;
    foreach (histogram[i]) histogram[i] = 0;
    foreach (sine_codes[i]) sine_codes[i] = -1;
    for (int m = 0; m <= WINDOWS; m++) begin
      window_ok[m]   = 0;
      window_seen[m] = 0;
      for (int j = 0; j < 4; j++) window_hits[m][j] = 0;
    end
    cal_state = calibrate ? "missing" : "skipped";
    start_reset(1'b0);
    if (mode == "levels") phase = LEVELS;
    else start_search(1);
  endfunction

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------
  function automatic void consume(int value);
    conversions++;
    case (tag)
      SEARCH: begin
        if (value >= 32 * window - 2) begin
          search_high = (search_low + search_high) / 2.0;
          seen_high   = 1'b1;
        end else begin
          search_low = (search_low + search_high) / 2.0;
          seen_low   = 1'b1;
        end
        search_step++;
      end
      REFERENCE: reference[value]++;
      LINEARITY: histogram[value]++;
      SINE:      sine_codes[tag_index] = value;
      LEVELS:    level_codes.push_back(value);
      DRAIN:     finish_phase(tag_index);
      default: ;
    endcase
  endfunction

  // Picks the next stimulus. The code of a frame arrives while the next frame
  // tracks, so every search step still sees the result of the one before.
  function automatic void advance();
    if (resetting != 0) return;
    if (phase == SEARCH && search_step == SEARCH_STEPS) begin
      if (!seen_low || !seen_high)
        $fatal(1, "model: draw %0d, ramp_start of code %0d outside the search", draw, 32 * window - 2);
      ramp_start   = search_high;
      issued = 0;
      phase  = REFERENCE;
    end
    if (phase == REFERENCE && issued == REFERENCE_CODES * REFERENCE_COUNTS) begin
      if (window < WINDOWS) start_search(window + 1);
      else begin
        apply(DRAIN, 0, 0.0);
        phase = IGNORE;
        return;
      end
    end

    case (phase)
      SEARCH:    apply(SEARCH, search_step, (search_low + search_high) / 2.0);
      REFERENCE: begin
        apply(REFERENCE, issued, ramp_start + (real'(issued) + 0.5) / REFERENCE_COUNTS * lsb - 0.5 * lsb);
        issued++;
      end
      LINEARITY: begin
        apply(LINEARITY, issued,
              ((real'(issued) + 0.5) / LINEARITY_COUNTS - LINEARITY_CODES / 2.0) * lsb);
        issued++;
        if (issued == LINEARITY_CODES * LINEARITY_COUNTS) begin
          phase  = SINE;
          issued = 0;
        end
      end
      SINE: begin
        apply(SINE, issued, sine_amplitude * vref
              * $sin(model_pkg::TWO_PI * sine_cycles * issued / SINE_SAMPLES + 0.1));
        issued++;
        if (issued == SINE_SAMPLES) phase = IGNORE;
      end
      LEVELS: begin
        apply(LEVELS, issued, levels[issued]);
        issued++;
        if (issued == levels.size()) phase = IGNORE;
      end
      default: apply(DRAIN, 1, 0.0);
    endcase
  endfunction

  // 0 ends the reference ramps, 1 ends the draw.
  function automatic void finish_phase(int which);
    if (which == 0) begin
      if (calibrate) begin
        start_reset(1'b1);
        cal_cycles = 0;
        phase      = CALIBRATION;
      end else begin
        phase  = LINEARITY;
        issued = 0;
      end
    end else begin
      if (mode == "levels") write_levels();
      else write_draw();
      if (draw + 1 < first_draw + draws) start_draw(draw + 1);
      else begin
        $display("model: %0d draws, %0d conversions", draws, conversions);
        $finish;
      end
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Frame loop
  // ---------------------------------------------------------------------------
  // The loop runs at the falling edge, half a period away from the rising
  // edges at which the controller samples RST_N and moves CODE_VALID.
  always @(negedge clk) begin
    if (resetting != 0) begin
      resetting--;
      if (resetting == 0) rst_n = 1'b1;
    end else if (phase == CALIBRATION) begin
      if (u_model.u_ctrl.u_cal.win_done) begin
        carry = int'(u_model.u_ctrl.u_cal.win_m);
        window_seen[carry]++;
        window_ok[carry] = int'(u_model.u_ctrl.u_cal.win_ok);
        hits = {>>{u_model.u_ctrl.u_cal.hits}};
        for (int j = 0; j < 4; j++) window_hits[carry][j] = int'(hits[47 - 12 * j -: 12]);
      end
      cal_cycles++;
      if (cal_done || cal_fail) begin
        cal_state = cal_fail ? "failed" : "done";
        phase     = LINEARITY;
        issued    = 0;
      end else if (cal_cycles > CAL_CYCLE_LIMIT) begin
        $fatal(1, "model: draw %0d, calibration not finished in %0d cycles", draw, CAL_CYCLE_LIMIT);
      end
    end else if (code_valid) begin
      consume(int'(code));
      advance();
    end
  end

  // ---------------------------------------------------------------------------
  // Files
  // ---------------------------------------------------------------------------
  function automatic void read_levels();
    string path;
    int    handle;
    real   number;
    if (!$value$plusargs("levels=%s", path)) $fatal(1, "model: no +levels file given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: cannot open %s", path);
    while ($fscanf(handle, "%g", number) == 1) levels.push_back(number);
    $fclose(handle);
    if (levels.size() == 0) $fatal(1, "model: %s holds no levels", path);
  endfunction

  function automatic void write_levels();
    int handle = $fopen({out_folder, "/codes.txt"}, "w");
    if (handle == 0) $fatal(1, "model: cannot write %s/codes.txt", out_folder);
    foreach (level_codes[i]) $fdisplay(handle, "%0d", level_codes[i]);
    $fclose(handle);
  endfunction

  function automatic void write_counts(int handle, string name, const ref int counts [CODES]);
    $fdisplay(handle, "%s %0d", name, CODES);
    for (int i = 0; i < CODES; i += 16) begin
      for (int j = i; j < i + 16; j++) $fwrite(handle, "%0d ", counts[j]);
      $fwrite(handle, "\n");
    end
  endfunction

  function automatic void write_draw();
    int handle = $fopen($sformatf("%s/draw_%03d.txt", out_folder, draw), "w");
    if (handle == 0) $fatal(1, "model: cannot write into %s", out_folder);
    $fdisplay(handle, "draw %0d", draw);
    $fdisplay(handle, "calibration %s", cal_state);
    $fdisplay(handle, "windows %0d", WINDOWS);
    for (int m = 1; m <= WINDOWS; m++)
      $fdisplay(handle, "%0d %0d %0d %0d %0d %0d %0d", m, window_seen[m], window_ok[m],
                window_hits[m][0], window_hits[m][1], window_hits[m][2], window_hits[m][3]);
    write_counts(handle, "reference", reference);
    write_counts(handle, "histogram", histogram);
    $fdisplay(handle, "sine %0d %0d", SINE_SAMPLES, sine_cycles);
    for (int i = 0; i < SINE_SAMPLES; i += 16) begin
      for (int j = i; j < i + 16; j++) $fwrite(handle, "%0d ", sine_codes[j]);
      $fwrite(handle, "\n");
    end
    $fdisplay(handle, "end");
    $fclose(handle);
  endfunction

endmodule
