// ---------------------------------------------------------------------------
// dll_ctrl.sv          DLL start-up, band search and lock flags
// ---------------------------------------------------------------------------
module dll_ctrl
  import kinphase_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       override_en,
  input  logic [1:0] override_band,
  input  logic [7:0] pump_by_band,
  input  logic [3:0] window_log2,
  input  logic [3:0] preset_cycles,
  input  logic [1:0] release_cycles,
  input  logic       low,
  input  logic       high,
  input  logic       lock_low,
  input  logic       lock_high,
  input  logic       q2,
  input  logic       q6,
  output logic [1:0] band,
  output logic [1:0] pump,
  output logic       bias_en,
  output logic       preset,
  output logic       arm,
  output logic       locked,
  output logic       loss,
  output logic       cal_fail,
  output logic [7:0] restarts
);

  typedef enum logic [2:0] {
    IDLE,
    PRESET,
    RELEASE,
    SETTLE,
    JUDGE,
    LOCK,
    FAIL
  } state_t;

  localparam int STALL_WIDTH = $clog2(STALL_WINDOW_LIMIT);

  state_t                        state;
  state_t                        state_next;
  logic [WINDOW_COUNT_WIDTH-1:0] timer;
  logic [WINDOW_COUNT_WIDTH-1:0] window_last;
  logic [BAND_WIDTH-1:0]         band_next;
  logic [1:0]                    fast_end_count;
  logic [STALL_WIDTH-1:0]        stall_windows;

  // -------------------------------------------------------------------------
  // Comparator and sampler readings
  // -------------------------------------------------------------------------
  // The window comparators can resolve slowly when vctrl sits on a
  // threshold, so every reading passes two flops before it is judged.
  logic [5:0] reading;
  logic       read_low;
  logic       read_high;
  logic       read_lock_low;
  logic       read_lock_high;
  logic       read_q2;
  logic       read_q6;

  kinphase_sync #(.WIDTH(6)) reading_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .in    ({low, high, lock_low, lock_high, q2, q6}),
    .out   (reading)
  );

  assign {read_low, read_high, read_lock_low, read_lock_high, read_q2, read_q6} = reading;

  logic sampler_right;
  logic inside_lock;

  assign sampler_right = !read_q2 && read_q6;
  assign inside_lock   = !read_lock_low && !read_lock_high;

  // -------------------------------------------------------------------------
  // Window accumulation
  // -------------------------------------------------------------------------
  // Each flag is the AND of one condition over the readings of the window so
  // far, and the decision at the window's last reading includes that reading.
  logic window_end;
  logic window_all_high;
  logic window_all_inside;
  logic window_all_right;
  logic window_all_wrong;
  logic all_high;
  logic all_inside;
  logic all_right;
  logic all_wrong;
  logic judging;

  assign window_last = (WINDOW_COUNT_WIDTH'(1) << window_log2) - WINDOW_COUNT_WIDTH'(1);
  assign window_end  = (timer == window_last);
  assign judging     = (state == JUDGE) || (state == LOCK);

  assign all_high   = window_all_high   && read_high;
  assign all_inside = window_all_inside && inside_lock;
  assign all_right  = window_all_right  && sampler_right;
  assign all_wrong  = window_all_wrong  && !sampler_right;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_all_high   <= 1'b1;
      window_all_inside <= 1'b1;
      window_all_right  <= 1'b1;
      window_all_wrong  <= 1'b1;
    end else if (!judging || window_end || state_next != state) begin
      window_all_high   <= 1'b1;
      window_all_inside <= 1'b1;
      window_all_right  <= 1'b1;
      window_all_wrong  <= 1'b1;
    end else begin
      window_all_high   <= all_high;
      window_all_inside <= all_inside;
      window_all_right  <= all_right;
      window_all_wrong  <= all_wrong;
    end
  end

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------
  logic restart;
  logic fast_end_restart;
  logic stalled;
  logic preset_done;
  logic release_done;

  // The lengths are compared as at least, not equal, so that a length of 0
  // acts as 1 and a length lowered while its state runs ends the state at
  // once instead of after the timer wraps.
  assign preset_done  = (timer + WINDOW_COUNT_WIDTH'(1)) >= WINDOW_COUNT_WIDTH'(preset_cycles);
  assign release_done = (timer + WINDOW_COUNT_WIDTH'(1)) >= WINDOW_COUNT_WIDTH'(release_cycles);

  always_comb begin
    state_next       = state;
    band_next        = band;
    restart          = 1'b0;
    fast_end_restart = 1'b0;
    stalled          = 1'b0;

    case (state)
      IDLE: begin
        if (enable) begin
          state_next = PRESET;
          band_next  = override_en ? override_band : '0;
        end
      end

      PRESET: begin
        if (preset_done) state_next = RELEASE;
      end

      RELEASE: begin
        if (release_done) state_next = SETTLE;
      end

      SETTLE: begin
        if (window_end) state_next = JUDGE;
      end

      // step on the first reading past the slow threshold
      JUDGE: begin
        if (read_lock_low) begin
          if (band == BAND_WIDTH'(BAND_COUNT - 1)) begin
            state_next = FAIL;
          end else begin
            state_next = PRESET;
            band_next  = band + 1'b1;
          end
        end else if (window_end) begin
          if (all_high) begin
            fast_end_restart = (band == '0);
            restart          = 1'b1;
          end else if (all_wrong) begin
            restart = 1'b1;
          end else if (all_inside && all_right) begin
            state_next = LOCK;
          end else begin
            stalled = (stall_windows == STALL_WIDTH'(STALL_WINDOW_LIMIT - 1));
          end
        end
      end

      // loss of lock
      LOCK: begin
        if (read_low || read_high || (window_end && all_wrong)) restart = 1'b1;
      end

      default: ;
    endcase

    if (restart) begin
      state_next = PRESET;
      band_next  = '0;
    end

    if (stalled || (fast_end_restart && fast_end_count == 2'(FAST_END_LIMIT - 1))) state_next = FAIL;

    if (!enable) state_next = IDLE;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      band  <= '0;
    end else begin
      state <= state_next;
      band  <= band_next;
    end
  end

  // -------------------------------------------------------------------------
  // Timer and counters
  // -------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer <= '0;
    end else if (state_next != state || (judging && window_end)) begin
      timer <= '0;
    end else begin
      timer <= timer + 1'b1;
    end
  end

  logic starting;

  assign starting = (state == IDLE) && (state_next == PRESET);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fast_end_count <= '0;
      stall_windows  <= '0;
    end else begin
      if (starting) begin
        fast_end_count <= '0;
      end else if (fast_end_restart && fast_end_count != '1) begin
        fast_end_count <= fast_end_count + 1'b1;
      end

      if (state_next != state) begin
        stall_windows <= '0;
      end else if (state == JUDGE && window_end) begin
        stall_windows <= stall_windows + 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restarts <= '0;
    end else if (restart && state_next == PRESET && restarts != '1) begin
      restarts <= restarts + 1'b1;
    end
  end

  // -------------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------------
  // The analog controls are flops decoded from the next state, so that
  // preset and arm never glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en  <= 1'b0;
      preset   <= 1'b1;
      arm      <= 1'b0;
      locked   <= 1'b0;
      loss     <= 1'b0;
      cal_fail <= 1'b0;
      pump     <= DLL_PUMP_RESET[PUMP_WIDTH-1:0];
    end else begin
      bias_en  <= (state_next != IDLE);
      preset   <= (state_next == IDLE) || (state_next == PRESET) || (state_next == FAIL);
      arm      <= (state_next == SETTLE) || (state_next == JUDGE) || (state_next == LOCK);
      locked   <= (state_next == LOCK);
      pump     <= pump_by_band[2 * band_next +: PUMP_WIDTH];

      if (starting) begin
        loss     <= 1'b0;
        cal_fail <= 1'b0;
      end else begin
        if (state == LOCK && restart) loss <= 1'b1;
        if (state_next == FAIL) cal_fail <= 1'b1;
      end
    end
  end

endmodule
