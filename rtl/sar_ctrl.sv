// -----------------------------------------------------------------------------
// sar_ctrl.sv    SAR controller: frame, decisions, drivers and code
// -----------------------------------------------------------------------------
//
// Every flip-flop resets to 0, and every idle output level is what an all-zero
// state gives (hi and ladder_en_b are stored inverted, the weights as their XOR
// with the nominal value). A simulator that starts its registers at 0 then
// shows the idle levels even before the first reset edge, so the rppd ladder
// is never left on.
//
// While cal_engine runs a calibration it owns every frame. Each is a test
// frame with the engine's pattern, its code is computed with nominal weights
// for the engine, and CODE and CODE_VALID are left unchanged.
//
// The driver controls and ladder_en_b move on both clock edges. Each is the
// XOR of a rising-edge and a falling-edge flip-flop, of which only one changes
// at any edge, so the output cannot glitch.

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cal_start,
    input  logic       dec,          // comparator decision, valid at clk fall
    input  logic       test_en,      // sampled at the start of each frame
    input  logic [9:0] test_c,       // coarse pattern bits, per capacitor
    input  logic [9:0] test_q,       // fine pattern bits, per capacitor
    output logic       sample,
    output logic       topgnd,
    output logic       cmpclk,
    output logic       ladder_en_b,
    output logic [9:0] hi_p,
    output logic [9:0] mid_p,
    output logic [9:0] hi_n,
    output logic [9:0] mid_n,
    output logic [9:0] code,
    output logic       code_valid,
    output logic       cal_done,
    output logic       cal_fail
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  localparam int WW = 14;        // weight width, 1/16 LSB (nominal W1 = 8192)
  localparam int AW = 18;        // accumulator width (10 * 16383 + 16 < 2^18)

  // Nominal weight in 1/16 LSB of capacitor index i (= 10 - k):
  // W_k = 2 * w_k LSB = 32 * w_k sixteenths, i.e. 32 for index 0 and 1,
  // 64 for index 2, ... 8192 for index 9.
  function automatic logic [WW-1:0] w_nom(input int i);
    w_nom = (i == 0) ? WW'(32) : WW'(32) << (i - 1);
  endfunction

  // ---------------------------------------------------------------------------
  // Reset synchroniser: asynchronous assert, release at a rising edge.
  // ---------------------------------------------------------------------------
  logic [1:0] rst_sync;
  logic       rst_ni;            // internal active-low reset

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_ni = rst_sync[1];

  // ---------------------------------------------------------------------------
  // Frame sequencer (rising edge)
  // ---------------------------------------------------------------------------
  logic       running;           // 0 in reset, 1 from the first P0 on
  logic [3:0] per;               // current period, 0..13 (valid when running)
  logic       tmode;             // current frame is a test frame
  logic       cal_frame;         // current frame belongs to cal_engine
  logic [3:0] per_nx;
  logic       tmode_nx;
  logic       frame_start;       // the coming rising edge starts a P0
  logic       cal_request;
  logic       test_request;

  assign frame_start  = !running || (per == 4'd13);
  assign test_request = test_en || cal_request;
  assign per_nx       = frame_start ? 4'd0 : per + 4'd1;
  assign tmode_nx     = frame_start ? test_request : tmode;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      running   <= 1'b0;
      per       <= 4'd0;
      tmode     <= 1'b0;
      cal_frame <= 1'b0;
      sample    <= 1'b0;
      topgnd    <= 1'b0;
    end else begin
      running   <= 1'b1;
      per       <= per_nx;
      tmode     <= tmode_nx;
      cal_frame <= frame_start ? cal_request : cal_frame;
      sample    <= (per_nx <= 4'd1) && !tmode_nx;
      topgnd    <= (per_nx <= 4'd1) &&  tmode_nx;
    end
  end

  // ---------------------------------------------------------------------------
  // Comparator clock: high in the high phase of P3..P13 only.  The enable
  // changes at the falling edge, while clk is low.
  // ---------------------------------------------------------------------------
  logic cmp_en;

  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) cmp_en <= 1'b0;
    else         cmp_en <= running && (per >= 4'd2) && (per <= 4'd12);
  end
  assign cmpclk = clk & cmp_en;

  // ---------------------------------------------------------------------------
  // Driver controls and ladder enable: dual-edge registers.
  //   gp/gn  : 1 = hi low (plate not at VR)   -> hi_x  = ~gx
  //   mp/mn  : 1 = mid high (VBETA)           -> mid_x =  mx
  //   lad    : 1 = ladder on                  -> ladder_en_b = ~lad
  // Each is x = x_r ^ x_f.
  // ---------------------------------------------------------------------------
  logic [9:0] gp_r, gp_f, gn_r, gn_f, mp_r, mp_f, mn_r, mn_f;
  logic       lad_r, lad_f;
  logic [9:0] gp, gn, mp, mn;
  logic       lad;

  assign gp  = gp_r ^ gp_f;
  assign gn  = gn_r ^ gn_f;
  assign mp  = mp_r ^ mp_f;
  assign mn  = mn_r ^ mn_f;
  assign lad = lad_r ^ lad_f;

  assign hi_p        = ~gp;
  assign hi_n        = ~gn;
  assign mid_p       = mp;
  assign mid_n       = mn;
  assign ladder_en_b = ~lad;

  // Values after the rising edge: every plate back to VR at the start of a
  // frame, and the ladder on for a test frame. At the start of P1 of a test
  // frame the plates that the pattern puts at ground leave VBETA.
  logic [9:0] gp_rn, gn_rn, mp_rn, mn_rn;
  logic       lad_rn;
  logic [9:0] pat_c, pat_q;
  logic [9:0] cal_c, cal_q;
  logic [9:0] apply_c, apply_q;

  assign apply_c = cal_frame ? cal_c : test_c;
  assign apply_q = cal_frame ? cal_q : test_q;

  always_comb begin
    gp_rn  = gp;
    gn_rn  = gn;
    mp_rn  = mp;
    mn_rn  = mn;
    lad_rn = lad;
    if (frame_start) begin
      gp_rn  = '0;
      gn_rn  = '0;
      mp_rn  = '0;
      mn_rn  = '0;
      lad_rn = test_request;
    end else if (tmode && per == 4'd0) begin
      mp_rn = pat_c & ~pat_q;
      mn_rn = ~pat_c & pat_q;
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      gp_r  <= '0;
      gn_r  <= '0;
      mp_r  <= '0;
      mn_r  <= '0;
      lad_r <= 1'b0;
    end else begin
      gp_r  <= gp_rn  ^ gp_f;
      gn_r  <= gn_rn  ^ gn_f;
      mp_r  <= mp_rn  ^ mp_f;
      mn_r  <= mn_rn  ^ mn_f;
      lad_r <= lad_rn ^ lad_f;
    end
  end

  // Values after the falling edge.
  //   test frame, P0 : apply the pattern
  //   test frame, P2 : every plate back to VR, ladder off
  //   P3..P12        : decision k = per-2 grounds one driver of index 12-per
  logic [9:0] gp_fn, gn_fn, mp_fn, mn_fn;
  logic       lad_fn;
  logic [3:0] sw_idx;

  assign sw_idx = 4'd12 - per;

  always_comb begin
    gp_fn  = gp;
    gn_fn  = gn;
    mp_fn  = mp;
    mn_fn  = mn;
    lad_fn = lad;
    if (running) begin
      if (tmode && per == 4'd0) begin
        // Every plate that leaves VR goes to VBETA first. The ladder's 2 kOhm
        // tap then limits the current that the held top plate must sink,
        // and the plates meant for ground follow half a period later.
        gp_fn = apply_c;
        mp_fn = apply_c;
        gn_fn = ~apply_c;
        mn_fn = ~apply_c;
      end else if (tmode && per == 4'd2) begin
        gp_fn  = '0;
        gn_fn  = '0;
        mp_fn  = '0;
        mn_fn  = '0;
        lad_fn = 1'b0;
      end else if (per >= 4'd3 && per <= 4'd12) begin
        for (int i = 0; i < 10; i++) begin
          if (sw_idx == 4'(i)) begin
            if (dec) begin
              gp_fn[i] = 1'b1;
              mp_fn[i] = 1'b0;
            end else begin
              gn_fn[i] = 1'b1;
              mn_fn[i] = 1'b0;
            end
          end
        end
      end
    end
  end

  // c=1: N at VR, P at VBETA (q=0) or ground (q=1)
  // c=0: P at VR, N at VBETA (q=1) or ground (q=0)
  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      pat_c <= '0;
      pat_q <= '0;
    end else if (running && tmode && per == 4'd0) begin
      pat_c <= apply_c;
      pat_q <= apply_q;
    end
  end

  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      gp_f  <= '0;
      gn_f  <= '0;
      mp_f  <= '0;
      mn_f  <= '0;
      lad_f <= 1'b0;
    end else begin
      gp_f  <= gp_fn  ^ gp_r;
      gn_f  <= gn_fn  ^ gn_r;
      mp_f  <= mp_fn  ^ mp_r;
      mn_f  <= mn_fn  ^ mn_r;
      lad_f <= lad_fn ^ lad_r;
    end
  end

  // ---------------------------------------------------------------------------
  // Weight registers, 1/16 LSB, indexed by capacitor index.  Stored as
  // w_x = W ^ w_nom so that they reset (and power up in Verilator) to the
  // nominal weights.  cal_engine loads them one a clock.
  // ---------------------------------------------------------------------------
  logic [WW-1:0] w_x [10];
  logic [WW-1:0] w   [10];
  logic          w_load;
  logic [3:0]    w_sel;
  logic [WW-1:0] w_data;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int i = 0; i < 10; i++) w_x[i] <= '0;
    end else if (w_load) begin
      for (int i = 0; i < 10; i++)
        if (w_sel == 4'(i)) w_x[i] <= w_data ^ w_nom(i);
    end
  end

  always_comb begin
    for (int i = 0; i < 10; i++) w[i] = w_x[i] ^ w_nom(i);
  end

  // ---------------------------------------------------------------------------
  // Code accumulator (falling edge): cleared at P2, adds W of the capacitor
  // decided at P3..P12 when dec = 1, and 1 LSB (16) for decision 11 at P13.
  // Calibration frames add nominal weights, whatever weights are loaded.
  // ---------------------------------------------------------------------------
  logic [AW-1:0] acc;
  logic [WW-1:0] w_sel_dec;

  always_comb begin
    w_sel_dec = '0;
    for (int i = 0; i < 10; i++)
      if (sw_idx == 4'(i)) w_sel_dec = cal_frame ? w_nom(i) : w[i];
  end

  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      acc <= '0;
    end else if (running) begin
      if (per == 4'd2)
        acc <= '0;
      else if (per >= 4'd3 && per <= 4'd12 && dec)
        acc <= acc + AW'(w_sel_dec);
      else if (per == 4'd13 && dec)
        acc <= acc + AW'(16);
    end
  end

  // CODE = clip(floor((acc - 16 + 8) / 16), 0, 1023)
  logic signed [AW:0] acc_r;     // acc - 8, one bit wider for the sign
  logic [AW-5:0]      acc_lsb;   // floor((acc - 8) / 16) when acc >= 8
  logic [9:0]         code_nx;

  assign acc_r   = $signed({1'b0, acc}) - (AW+1)'(8);
  assign acc_lsb = acc_r[AW-1:4];
  assign code_nx = acc_r[AW]                  ? 10'd0    :
                   (acc_lsb > (AW-4)'(1023))  ? 10'd1023 :
                                                acc_lsb[9:0];

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      code       <= '0;
      code_valid <= 1'b0;
    end else begin
      code_valid <= running && (per == 4'd13) && !cal_frame;
      if (running && per == 4'd13 && !cal_frame) code <= code_nx;
    end
  end

  // ---------------------------------------------------------------------------
  // Calibration engine
  // ---------------------------------------------------------------------------
  cal_engine u_cal (
      .clk           (clk),
      .rst_n         (rst_ni),
      .cal_en        (cal_en),
      .cal_start     (cal_start),
      .frame_end     (running && per == 4'd13 && cal_frame),
      .frame_code    (code_nx),
      .frame_request (cal_request),
      .pattern_c     (cal_c),
      .pattern_q     (cal_q),
      .w_load        (w_load),
      .w_sel         (w_sel),
      .w_data        (w_data),
      .cal_done      (cal_done),
      .cal_fail      (cal_fail)
  );

endmodule
