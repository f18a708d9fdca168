// -----------------------------------------------------------------------------
// cal_engine.sv    Ramp stepper, hit counters and weight solve
// -----------------------------------------------------------------------------
//
// CAL_EN is a strap. It is read only where a calibration would start (the
// first clock after reset and a CAL_START edge), and a running calibration
// always completes. CAL_START with CAL_EN low, or during a calibration, is
// ignored.

module cal_engine
  import cal_solve_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_en,
    input  logic        cal_start,
    input  logic        frame_end,      // a calibration frame's code is ready
    input  logic [9:0]  frame_code,     // that code, with nominal weights
    output logic        frame_request,  // coming frames belong to the engine
    output logic [9:0]  pattern_c,
    output logic [9:0]  pattern_q,
    output logic        w_load,
    output logic [3:0]  w_sel,
    output logic [13:0] w_data,
    output logic        cal_done,
    output logic        cal_fail
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  localparam int HIT_WIDTH     = 12;    // 513 steps of 4 conversions
  localparam int SEARCH_LIMIT  = 16;    // conversions in the C search
  localparam int LEVEL_MAX     = 512;
  localparam int LAST_CARRY    = 31;
  localparam int QUOTIENT_BITS = STEP_FRAC + STEP_INT;
  localparam logic [3:0] LAST_STEP_BIT = 4'(QUOTIENT_BITS - 1);
  localparam int PRODUCT_WIDTH = COEFF_WIDTH + QUOTIENT_BITS;
  localparam int PRODUCT_SHIFT = STEP_FRAC + COEFF_FRAC - ACC_FRAC;
  localparam int ROUND_SHIFT   = ACC_FRAC - 4;
  localparam int SUM_WIDTH     = ACC_WIDTH + 4;
  localparam int MOVE_WIDTH    = SUM_WIDTH - ROUND_SHIFT;
  localparam logic signed [MOVE_WIDTH-1:0] MAX_MOVE = 32;  // 2 LSB

  typedef enum logic [3:0] {
    POWER_UP,
    IDLE,
    SEARCH,
    APPROACH,
    COUNT,
    WINDOW,
    DIVIDE,
    MULTIPLY,
    NEXT,
    CHECK,
    LOAD
  } state_t;

  state_t state;

  // Nominal weight in 1/16 LSB of decision k + 1
  function automatic logic [13:0] nominal(input logic [3:0] k);
    nominal = (k == 4'd9) ? 14'd32 : 14'd8192 >> k;
  endfunction

  // Pattern bits of a level 0..512, capacitor index 0 is the redundant unit
  function automatic logic [9:0] pattern(input logic [9:0] level);
    pattern = level[9] ? 10'h3ff : {level[8:0], 1'b0};
  endfunction

  // First C of the search, about 6 C (12 LSB) above code 32m-3
  function automatic logic [9:0] search_start(input logic [4:0] m);
    search_start = {1'b0, m, 4'd0} + 10'(m >> 3) + 10'd5;
  endfunction

  // ---------------------------------------------------------------------------
  // CAL_START edge
  // ---------------------------------------------------------------------------
  logic [2:0] start_sync;
  logic       start_edge;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_sync <= '0;
    else        start_sync <= {start_sync[1:0], cal_start};
  end
  assign start_edge = start_sync[1] && !start_sync[2];

  // ---------------------------------------------------------------------------
  // Window registers
  // ---------------------------------------------------------------------------
  logic [4:0]           carry;
  logic [9:0]           level_c;
  logic [9:0]           level_q;
  logic [3:0]           search_count;
  logic [1:0]           repeat_count;
  logic [HIT_WIDTH-1:0] hits [4];
  logic                 window_found;

  // Taps for the logic testbench
  /* verilator lint_off UNUSEDSIGNAL */
  logic       win_done;
  logic [4:0] win_m;
  logic       win_ok;
  /* verilator lint_on UNUSEDSIGNAL */

  logic                 hits_counted;
  logic signed [10:0]   offset;           // code - 32m

  assign hits_counted = (hits[0] != '0) && (hits[1] != '0) &&
                        (hits[2] != '0) && (hits[3] != '0);
  assign offset       = $signed({1'b0, frame_code}) - $signed({1'b0, carry, 5'd0});
  assign win_done     = (state == WINDOW);
  assign win_m        = carry;
  assign win_ok       = window_found && hits_counted;

  assign frame_request = (state == POWER_UP) ? cal_en : (state != IDLE);
  assign pattern_c     = pattern(level_c);
  assign pattern_q     = pattern(level_q);

  // ---------------------------------------------------------------------------
  // Carry step divider and solve products
  // ---------------------------------------------------------------------------
  logic signed [HIT_WIDTH+3:0]  numerator;
  logic        [HIT_WIDTH+3:0]  numerator_abs;
  logic        [HIT_WIDTH:0]    denominator;
  logic        [HIT_WIDTH+5:0]  remainder;
  logic        [HIT_WIDTH+5:0]  divisor;
  logic                         step_negative;
  logic [QUOTIENT_BITS-1:0]     step_abs;
  logic [3:0]                   bit_count;
  logic [2:0]                   unknown;
  logic                         adding;
  logic signed [PRODUCT_WIDTH-1:0] product;
  logic signed [ACC_WIDTH-1:0]  acc [6];

  assign numerator     = ($signed({4'd0, hits[1]}) + $signed({4'd0, hits[2]})
                         - $signed({4'd0, hits[0]}) - $signed({4'd0, hits[3]})) <<< 1;
  assign numerator_abs = numerator[HIT_WIDTH+3] ? -numerator : numerator;
  assign denominator   = {1'b0, hits[0]} + {1'b0, hits[3]};
  assign divisor       = (HIT_WIDTH+6)'(denominator) << 3;

  logic signed [COEFF_WIDTH-1:0]   gain;
  logic signed [PRODUCT_WIDTH-1:0] product_next;
  logic signed [ACC_WIDTH-1:0]     product_rounded;

  assign gain         = coeff(carry, unknown);
  assign product_next = (product <<< 1) +
                        (step_abs[LAST_STEP_BIT - bit_count] ? PRODUCT_WIDTH'(gain) : '0);
  assign product_rounded = ACC_WIDTH'((product + PRODUCT_WIDTH'(1 << (PRODUCT_SHIFT - 1)))
                                      >>> PRODUCT_SHIFT);

  // ---------------------------------------------------------------------------
  // Weight corrections, rounded on the running sum so that they add to zero
  // ---------------------------------------------------------------------------
  logic [3:0]                  decision;       // k - 1
  logic signed [SUM_WIDTH-1:0] running;
  logic signed [SUM_WIDTH-1:0] running_next;
  logic signed [SUM_WIDTH-1:0] fine;
  logic signed [MOVE_WIDTH-1:0] rounded;
  logic signed [MOVE_WIDTH-1:0] rounded_last;
  logic signed [MOVE_WIDTH-1:0] correction;
  logic                        failed;
  logic                        too_far;

  assign fine         = (decision < 4'd5) ? SUM_WIDTH'(acc[decision[2:0]]) :
                                            SUM_WIDTH'(acc[5]) >>> (decision - 4'd5);
  assign running_next = running + fine;
  assign rounded      = (decision == 4'd9) ? '0 :
                        MOVE_WIDTH'((running_next + SUM_WIDTH'(1 << (ROUND_SHIFT - 1)))
                                    >>> ROUND_SHIFT);
  assign correction   = rounded - rounded_last;
  assign too_far      = (correction > MAX_MOVE) || (correction < -MAX_MOVE);

  assign w_load = (state == LOAD);
  assign w_sel  = 4'd9 - decision;
  assign w_data = failed ? nominal(decision) : nominal(decision) + 14'(correction);

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= POWER_UP;
      carry         <= '0;
      level_c       <= '0;
      level_q       <= '0;
      search_count  <= '0;
      repeat_count  <= '0;
      for (int i = 0; i < 4; i++) hits[i] <= '0;
      window_found  <= 1'b0;
      remainder     <= '0;
      step_negative <= 1'b0;
      step_abs      <= '0;
      bit_count     <= '0;
      unknown       <= '0;
      adding        <= 1'b0;
      product       <= '0;
      for (int i = 0; i < 6; i++) acc[i] <= '0;
      decision      <= '0;
      running       <= '0;
      rounded_last  <= '0;
      failed        <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      case (state)

        // Start
        POWER_UP, IDLE: begin
          if (cal_en && (state == POWER_UP || start_edge)) begin
            state        <= SEARCH;
            carry        <= 5'd1;
            level_c      <= search_start(5'd1);
            level_q      <= '0;
            search_count <= '0;
            for (int i = 0; i < 4; i++) hits[i] <= '0;
            window_found <= 1'b0;
            for (int i = 0; i < 6; i++) acc[i] <= '0;
            failed       <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
          end else begin
            state <= IDLE;
          end
        end

        // Largest C whose code is at most 32m-3
        SEARCH: if (frame_end) begin
          if (offset <= -3) begin
            if (search_count == '0) state <= WINDOW;
            else begin
              state        <= APPROACH;
              window_found <= 1'b1;
            end
          end else if (search_count == 4'(SEARCH_LIMIT - 1)) begin
            state <= WINDOW;
          end else begin
            level_c      <= level_c - 10'd1;
            search_count <= search_count + 4'd1;
          end
        end

        // One conversion a Q step up to the first 32m-2
        APPROACH: if (frame_end) begin
          if (offset == -2) begin
            state        <= COUNT;
            hits[0]      <= HIT_WIDTH'(1);
            repeat_count <= 2'd1;
          end else if (level_q == 10'(LEVEL_MAX)) begin
            state        <= WINDOW;
            window_found <= 1'b0;
          end else begin
            level_q <= level_q + 10'd1;
          end
        end

        // Four conversions a Q step up to the first 32m+3. Any code above
        // 32m+2 ends the window, so that a missing 32m+3 does not run the
        // ramp out to its limit.
        COUNT: if (frame_end) begin
          if (offset >= 3) begin
            state <= WINDOW;
          end else begin
            // The index is taken from unsigned bits. A size cast of the
            // signed offset stays signed, and its -2 and -1 fall outside hits.
            if (offset >= -2 && offset <= 1)
              hits[offset[1:0] + 2'd2] <= hits[offset[1:0] + 2'd2] + HIT_WIDTH'(1);
            repeat_count <= repeat_count + 2'd1;
            if (repeat_count == 2'd3) begin
              if (level_q == 10'(LEVEL_MAX)) begin
                state        <= WINDOW;
                window_found <= 1'b0;
              end else begin
                level_q <= level_q + 10'd1;
              end
            end
          end
        end

        // Window result, then the carry step
        WINDOW: begin
          remainder     <= (HIT_WIDTH+6)'(numerator_abs);
          step_negative <= numerator[HIT_WIDTH+3];
          step_abs      <= '0;
          bit_count     <= '0;
          if (!win_ok || (HIT_WIDTH+6)'(numerator_abs) >= (divisor << 1)) begin
            failed   <= 1'b1;
            decision <= '0;
            state    <= LOAD;
          end else begin
            state <= DIVIDE;
          end
        end

        DIVIDE: begin
          if (remainder >= divisor) begin
            remainder <= (remainder - divisor) << 1;
            step_abs  <= {step_abs[QUOTIENT_BITS-2:0], 1'b1};
          end else begin
            remainder <= remainder << 1;
            step_abs  <= {step_abs[QUOTIENT_BITS-2:0], 1'b0};
          end
          bit_count <= bit_count + 4'd1;
          if (bit_count == LAST_STEP_BIT) begin
            state     <= MULTIPLY;
            bit_count <= '0;
            unknown   <= '0;
            product   <= '0;
            adding    <= 1'b0;
          end
        end

        // Shift-and-add over the step bits, MSB first, then accumulate
        MULTIPLY: begin
          if (!adding) begin
            product   <= product_next;
            bit_count <= bit_count + 4'd1;
            if (bit_count == LAST_STEP_BIT) adding <= 1'b1;
          end else begin
            acc[unknown] <= step_negative ? acc[unknown] - product_rounded
                                          : acc[unknown] + product_rounded;
            product   <= '0;
            bit_count <= '0;
            adding    <= 1'b0;
            unknown   <= unknown + 3'd1;
            if (unknown == 3'd5) begin
              if (carry == 5'(LAST_CARRY)) begin
                state        <= CHECK;
                decision     <= '0;
                running      <= '0;
                rounded_last <= '0;
              end else begin
                state <= NEXT;
              end
            end
          end
        end

        // Move to the next carry at a frame boundary, so that every code
        // that the next window reads comes from a frame with its pattern.
        NEXT: if (frame_end) begin
          state        <= SEARCH;
          carry        <= carry + 5'd1;
          level_c      <= search_start(carry + 5'd1);
          level_q      <= '0;
          search_count <= '0;
          for (int i = 0; i < 4; i++) hits[i] <= '0;
          window_found <= 1'b0;
        end

        // Weight limits, then the load
        CHECK: begin
          if (too_far) failed <= 1'b1;
          running      <= running_next;
          rounded_last <= rounded;
          decision     <= decision + 4'd1;
          if (decision == 4'd9) begin
            state        <= LOAD;
            decision     <= '0;
            running      <= '0;
            rounded_last <= '0;
          end
        end

        LOAD: begin
          running      <= running_next;
          rounded_last <= rounded;
          decision     <= decision + 4'd1;
          if (decision == 4'd9) begin
            state    <= IDLE;
            decision <= '0;
            cal_done <= 1'b1;
            cal_fail <= failed;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
