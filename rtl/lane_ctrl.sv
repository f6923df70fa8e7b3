// ---------------------------------------------------------------------------
// lane_ctrl.sv         lane phase accumulator, step limiter, trim, margin test
// ---------------------------------------------------------------------------
module lane_ctrl
  import kinphase_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic signed [15:0] freq_word,
  input  logic        [6:0]  phase,
  input  logic               trim_en,
  input  logic               dec02,
  input  logic               dec13,
  input  logic               every_in,
  input  logic               margin_request,
  input  logic        [3:0]  margin_count,
  input  logic        [2:0]  margin_delta,
  output logic        [27:0] code_t,
  output logic        [27:0] code_f,
  output logic        [3:0]  fine_t,
  output logic        [3:0]  fine_f,
  output logic               every,
  output logic signed [5:0]  trim02,
  output logic signed [5:0]  trim13,
  output logic               margin_busy,
  output logic               margin_taken,
  output logic               margin_done,
  output logic               margin_refused
);

  // Every flop here is clocked on the falling edge, the count's 7-to-0
  // change, so that the codes settle long before the registers load in
  // cycle 4 of the frame.

  localparam int SHIFT_WIDTH   = 8;
  localparam int VOTE_WIDTH    = TRIM_PERIOD_LOG2 + 1;
  localparam int SUM_WIDTH     = PENDING_WIDTH + 2;

  localparam logic signed [PENDING_WIDTH-1:0] PENDING_MAX = {1'b0, {(PENDING_WIDTH - 1){1'b1}}};
  localparam logic signed [PENDING_WIDTH-1:0] PENDING_MIN = {1'b1, {(PENDING_WIDTH - 1){1'b0}}};
  localparam logic signed [TRIM_WIDTH-1:0]    TRIM_MAX    = {1'b0, {(TRIM_WIDTH - 1){1'b1}}};
  localparam logic signed [TRIM_WIDTH-1:0]    TRIM_MIN    = {1'b1, {(TRIM_WIDTH - 1){1'b0}}};

  logic [CODE_WIDTH-1:0] code          [SHIFTER_COUNT];
  logic [CODE_WIDTH-1:0] phase_applied;

  always_comb begin
    for (int k = 0; k < SHIFTER_COUNT; k++) code[k] = code_f[CODE_WIDTH*k +: CODE_WIDTH];
  end

  // -------------------------------------------------------------------------
  // Duty decisions
  // -------------------------------------------------------------------------
  logic dec02_meta, dec13_meta;
  logic dec02_synced, dec13_synced;

  // every is held high in reset and up to the first clock edge, so that the
  // code registers take the reset codes on every cycle while the lane starts.
  // Registers that power up on one code give four coincident shifter edges,
  // which the interleaver can't order, and the frame count that would load
  // them never advances. The codes first move a frame later (running), since
  // a bus that changes while the registers still load every cycle is taken
  // mid-change.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dec02_meta   <= 1'b0;
      dec13_meta   <= 1'b0;
      dec02_synced <= 1'b0;
      dec13_synced <= 1'b0;
      every        <= 1'b1;
    end else begin
      dec02_meta   <= dec02;
      dec13_meta   <= dec13;
      dec02_synced <= dec02_meta;
      dec13_synced <= dec13_meta;
      every        <= every_in;
    end
  end

  logic running;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) running <= 1'b0;
    else        running <= 1'b1;
  end

  // -------------------------------------------------------------------------
  // Phase accumulator and step limiter
  // -------------------------------------------------------------------------
  // A static phase change enters the accumulator as whole codes, so it is
  // walked in at the step limit like a frequency offset.
  logic signed [PENDING_WIDTH-1:0] pending;
  logic signed [CODE_WIDTH-1:0]    phase_change;
  logic signed [SUM_WIDTH-1:0]     pending_sum;
  logic signed [SUM_WIDTH-1:0]     pending_whole;
  logic signed [2:0]               step;
  logic signed [SUM_WIDTH-1:0]     pending_left;
  logic signed [PENDING_WIDTH-1:0] pending_next;

  assign phase_change = $signed(phase - phase_applied);

  assign pending_sum = SUM_WIDTH'(pending)
                     + SUM_WIDTH'(freq_word)
                     + (SUM_WIDTH'(phase_change) <<< FRACTION_BITS);

  assign pending_whole = pending_sum >>> FRACTION_BITS;

  assign step = (pending_whole >  SUM_WIDTH'(STEP_LIMIT)) ?  3'(STEP_LIMIT)
              : (pending_whole < -SUM_WIDTH'(STEP_LIMIT)) ? -3'(STEP_LIMIT)
              : pending_whole[2:0];

  assign pending_left = pending_sum - (SUM_WIDTH'(step) <<< FRACTION_BITS);

  assign pending_next = (pending_left > SUM_WIDTH'(PENDING_MAX)) ? PENDING_MAX
                      : (pending_left < SUM_WIDTH'(PENDING_MIN)) ? PENDING_MIN
                      : pending_left[PENDING_WIDTH-1:0];

  // -------------------------------------------------------------------------
  // Margin test
  // -------------------------------------------------------------------------
  // A request is a change of margin_request. It is taken only between
  // bursts, and the update that takes it holds the codes. An accepted burst
  // then shortens the transitional period of margin_count frames by
  // margin_delta codes each, and one stretch frame returns their sum.
  // Tracking and trim hold from the taking update to the stretch, and the
  // sequence runs to its end even if enable falls, so the edges always
  // return.
  typedef enum logic [1:0] {
    MARGIN_IDLE,
    MARGIN_BURST,
    MARGIN_STRETCH
  } margin_state_t;

  localparam int PRODUCT_WIDTH = MARGIN_COUNT_WIDTH + MARGIN_DELTA_WIDTH;

  margin_state_t                   margin_state;
  logic [MARGIN_COUNT_WIDTH-1:0]   margin_left;
  logic [MARGIN_DELTA_WIDTH-1:0]   burst_delta;
  logic [PRODUCT_WIDTH-1:0]        stretch_codes;
  logic [PRODUCT_WIDTH-1:0]        requested_stretch;
  logic                            taking;
  logic                            acceptable;
  logic                            hold;
  logic                            tracking;
  logic signed [SHIFT_WIDTH-1:0]   shift;

  assign requested_stretch = PRODUCT_WIDTH'(margin_count) * PRODUCT_WIDTH'(margin_delta);

  assign taking     = running && (margin_request != margin_taken)
                   && (margin_state == MARGIN_IDLE) && !margin_busy;
  assign acceptable = enable && !every_in && (margin_count != '0) && (margin_delta != '0)
                   && (requested_stretch <= PRODUCT_WIDTH'(MARGIN_STRETCH_MAX));
  assign hold       = (taking && acceptable) || (margin_state != MARGIN_IDLE);
  assign tracking   = enable && !hold;

  always_comb begin
    case (margin_state)
      MARGIN_BURST:   shift = -SHIFT_WIDTH'(burst_delta);
      MARGIN_STRETCH: shift = SHIFT_WIDTH'(stretch_codes);
      default:        shift = tracking ? SHIFT_WIDTH'(step) : '0;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      margin_state   <= MARGIN_IDLE;
      margin_left    <= '0;
      burst_delta    <= '0;
      stretch_codes  <= '0;
      margin_busy    <= 1'b0;
      margin_taken   <= 1'b0;
      margin_done    <= 1'b0;
      margin_refused <= 1'b0;
    end else begin
      case (margin_state)
        MARGIN_IDLE: begin
          if (margin_busy) begin
            margin_busy <= 1'b0;
            margin_done <= 1'b1;
          end else if (taking) begin
            margin_taken   <= margin_request;
            margin_done    <= 1'b0;
            margin_refused <= !acceptable;
            if (acceptable) begin
              margin_state  <= MARGIN_BURST;
              margin_left   <= margin_count;
              burst_delta   <= margin_delta;
              stretch_codes <= requested_stretch;
              margin_busy   <= 1'b1;
            end
          end
        end
        MARGIN_BURST: begin
          margin_left <= margin_left - 1'b1;
          if (margin_left == MARGIN_COUNT_WIDTH'(1)) margin_state <= MARGIN_STRETCH;
        end
        default: margin_state <= MARGIN_IDLE;
      endcase
    end
  end

  // -------------------------------------------------------------------------
  // Quarter split of the transitional load
  // -------------------------------------------------------------------------
  // Shifter k moves by k*shift/4 rounded half up, which carries the rounding
  // remainder from one shifter to the next, so every interval of the
  // transitional period changes by shift/4 rounded up or down, never against
  // it. Nothing is carried into the next update, because the final load has
  // already put every shifter on its code and an old remainder would move an
  // interval against the shift.
  logic signed [SHIFT_WIDTH-1:0] move [1:SHIFTER_COUNT-1];

  always_comb begin
    for (int k = 1; k < SHIFTER_COUNT; k++) begin
      move[k] = (SHIFT_WIDTH'(k) * shift + SHIFT_WIDTH'(2)) >>> 2;
    end
  end

  // -------------------------------------------------------------------------
  // Duty trim
  // -------------------------------------------------------------------------
  // Decisions are counted over the second half of each trim period only,
  // after the comparator filters have followed the last step, and the
  // majority moves the trim at the period's last update.
  logic [TRIM_PERIOD_LOG2-1:0]  trim_timer;
  logic signed [VOTE_WIDTH-1:0] vote02, vote13;
  logic signed [VOTE_WIDTH-1:0] ballot02, ballot13;
  logic signed [1:0]            trim_request02, trim_request13;
  logic signed [1:0]            trim_carry02, trim_carry13;
  logic signed [1:0]            trim_step02, trim_step13;
  logic signed [1:0]            code_step02, code_step13;
  logic signed [TRIM_WIDTH-1:0] trim_next02, trim_next13;
  logic                         trim_period_end;
  logic                         voting;

  assign trim_period_end = enable && trim_en && !hold && (trim_timer == '1);
  assign voting          = trim_timer[TRIM_PERIOD_LOG2-1];
  assign ballot02        = dec02_synced ? VOTE_WIDTH'(1) : -VOTE_WIDTH'(1);
  assign ballot13        = dec13_synced ? VOTE_WIDTH'(1) : -VOTE_WIDTH'(1);

  function automatic logic signed [1:0] trim_request(
    input logic signed [VOTE_WIDTH-1:0] vote,
    input logic signed [TRIM_WIDTH-1:0] trim
  );
    // a majority for "out_k's duty is higher" moves shifter k+2 earlier
    if (vote > 0 && trim != TRIM_MIN) return -2'sd1;
    if (vote < 0 && trim != TRIM_MAX) return 2'sd1;
    return 2'sd0;
  endfunction

  // The trims count half codes, with the whole code in trim >>> 1 and the
  // fine bit in trim[0]. A half-code step moves the code only when it
  // carries across a whole code, up from an odd trim or down from an even
  // one.
  function automatic logic signed [1:0] code_carry(
    input logic signed [TRIM_WIDTH-1:0] trim,
    input logic signed [1:0]            request
  );
    logic signed [TRIM_WIDTH:0] moved;
    moved = (TRIM_WIDTH + 1)'(trim) + (TRIM_WIDTH + 1)'(request);
    return 2'((moved >>> 1) - ((TRIM_WIDTH + 1)'(trim) >>> 1));
  endfunction

  // A code carry in the direction of a step at the limit would move its
  // shifter past the limit, so that trim step is dropped in that update. A
  // step that only sets or clears the fine bit always goes through. The
  // votes are cleared all the same and the next period decides again.
  function automatic logic past_limit(
    input logic signed [2:0] step_now,
    input logic signed [1:0] carry
  );
    logic signed [3:0] total;
    total = 4'(step_now) + 4'(carry);
    return (total > 4'(STEP_LIMIT)) || (total < -4'(STEP_LIMIT));
  endfunction

  assign trim_request02 = trim_period_end ? trim_request(vote02 + ballot02, trim02) : 2'sd0;
  assign trim_request13 = trim_period_end ? trim_request(vote13 + ballot13, trim13) : 2'sd0;
  assign trim_carry02   = code_carry(trim02, trim_request02);
  assign trim_carry13   = code_carry(trim13, trim_request13);
  assign trim_step02    = past_limit(step, trim_carry02) ? 2'sd0 : trim_request02;
  assign trim_step13    = past_limit(step, trim_carry13) ? 2'sd0 : trim_request13;
  assign code_step02    = past_limit(step, trim_carry02) ? 2'sd0 : trim_carry02;
  assign code_step13    = past_limit(step, trim_carry13) ? 2'sd0 : trim_carry13;
  assign trim_next02    = trim02 + TRIM_WIDTH'(trim_step02);
  assign trim_next13    = trim13 + TRIM_WIDTH'(trim_step13);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_timer <= '0;
      vote02     <= '0;
      vote13     <= '0;
    end else if (!enable || !trim_en) begin
      trim_timer <= '0;
      vote02     <= '0;
      vote13     <= '0;
    end else if (!hold) begin
      trim_timer <= trim_timer + 1'b1;

      if (trim_period_end) begin
        vote02 <= '0;
        vote13 <= '0;
      end else if (voting) begin
        vote02 <= vote02 + ballot02;
        vote13 <= vote13 + ballot13;
      end
    end
  end

  // -------------------------------------------------------------------------
  // Code registers
  // -------------------------------------------------------------------------
  logic [CODE_WIDTH-1:0] code_transitional [SHIFTER_COUNT];
  logic [CODE_WIDTH-1:0] code_final        [SHIFTER_COUNT];
  logic [CODE_WIDTH-1:0] trim_delta        [SHIFTER_COUNT];

  always_comb begin
    trim_delta[0] = '0;
    trim_delta[1] = '0;
    trim_delta[2] = CODE_WIDTH'(code_step02);
    trim_delta[3] = CODE_WIDTH'(code_step13);

    code_transitional[0] = code[0];
    for (int k = 1; k < SHIFTER_COUNT; k++) begin
      code_transitional[k] = code[k] + CODE_WIDTH'(move[k]);
    end

    for (int k = 0; k < SHIFTER_COUNT; k++) begin
      code_final[k] = code[k] + CODE_WIDTH'(shift) + trim_delta[k];
    end
  end

  // The codes are written in every update, with a step of 0 while enable is
  // low. Holding the registers instead would keep a step's transitional
  // codes, which the shifters then load again in every frame.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending       <= '0;
      phase_applied <= '0;
      trim02        <= '0;
      trim13        <= '0;
      code_t        <= LANE_NOMINAL_CODES;
      code_f        <= LANE_NOMINAL_CODES;
      fine_t        <= '0;
      fine_f        <= '0;
    end else if (running) begin
      if (tracking) begin
        pending       <= pending_next;
        phase_applied <= phase;
      end

      trim02 <= trim_next02;
      trim13 <= trim_next13;
      fine_t <= {trim13[0], trim02[0], 2'b00};
      fine_f <= {trim_next13[0], trim_next02[0], 2'b00};
      for (int k = 0; k < SHIFTER_COUNT; k++) begin
        code_t[CODE_WIDTH*k +: CODE_WIDTH] <= code_transitional[k];
        code_f[CODE_WIDTH*k +: CODE_WIDTH] <= code_final[k];
      end
    end
  end

endmodule
