`timescale 1ns / 1ps

// Start-up sequencer, band search and lock detector of the PLL, all on ref_clk but for the div
// edge counter and the phase sample. After reset the bias settles with vctrl held at vdd/2 and the
// oscillator's slow bias nodes pre-charged, then a 4-bit successive approximation picks the band by counting div's falling edges over 256 ref cycles.
// The pump then runs until ref, sampled on the fall of divq a quarter div period after div falls,
// has read low for 128 cycles. A flipped sample or a bad count drops lock, and vtune held at the window's edge
// steps the band one code toward the centre.
module pll_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       divq,
  input  logic       dc_hi,
  input  logic       dc_lo,
  input  logic       vc_lo,
  input  logic       vc_hi,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       bias_en,
  output logic       hold,
  output logic       cp_en,
  output logic       pre,
  output logic [3:0] band,
  output logic       lock
);

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    BIAS    = 3'd1,
    SEARCH  = 3'd2,
    ACQUIRE = 3'd3,
    LOCKED  = 3'd4
  } state_t;

  // BIAS lasts as long as the oscillator's varactor and tail gates need to pre-charge
  localparam int BIAS_CYCLES     = 160;
  localparam int SETTLE_CYCLES   = 16;
  localparam int WINDOW          = 256;
  localparam int ACQUIRE_TIMEOUT = 768;
  localparam int LOCK_CYCLES     = 128;
  localparam int RETRIM_HOLD     = 64;
  localparam int TOP_MARGIN      = 3;

  // reset release
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // monitor and window flags
  logic [3:0] flags;
  logic       low_flag, high_flag;

  pll_ctrl_sync #(.WIDTH(4)) flag_sync (
    .clk  (ref_clk),
    .rst_n(reset_n),
    .d    ({vc_hi, vc_lo, dc_lo, dc_hi}),
    .q    (flags)
  );

  assign low_flag  = flags[2] && !flags[3];
  assign high_flag = flags[3] && !flags[2];

  // phase sample: ref read a quarter div period after div falls, well clear of both edges.
  // divq, the divider's second stage, falls a quarter div period after each edge of div; only
  // the fall while div is low loads the sample, so it is taken once per div period.
  logic phase_raw, phase, phase_last;

  always_ff @(negedge divq or negedge bias_en)
    if (!bias_en)  phase_raw <= 1'b0;
    else if (!div) phase_raw <= ref_clk;

  pll_ctrl_sync phase_sync (
    .clk  (ref_clk),
    .rst_n(reset_n),
    .d    (phase_raw),
    .q    (phase)
  );

  // div edges
  logic [9:0] edges, edges_last;

  // The div side is held in reset while the bias is off, since div only runs with it.
  pll_ctrl_edge_counter #(.WIDTH(10)) edge_counter (
    .div,
    .div_rst_n(bias_en),
    .ref_clk,
    .ref_rst_n(reset_n),
    .edges
  );

  // registers
  logic       enable, auto_restart, retrim_en, manual, restart;
  logic [3:0] manual_band;
  logic       search_done;
  logic       lol_event, search_fail_event, acq_fail_event, retrim_event;
  logic [9:0] count;
  state_t     state, state_next;

  pll_ctrl_regs regs (
    .clk              (ref_clk),
    .rst_n            (reset_n),
    .addr,
    .wdata,
    .we,
    .rdata,
    .enable,
    .auto_restart,
    .retrim_en,
    .manual,
    .manual_band,
    .restart,
    .lock,
    .search_done,
    .lol_event,
    .search_fail_event,
    .acq_fail_event,
    .retrim_event,
    .flags,
    .band,
    .state            (state),
    .count
  );

  // sequencer registers
  logic [9:0] timer;
  logic [3:0] code;
  logic [1:0] trial_bit;
  logic       zero_count, counting;
  logic [9:0] window_start, above, below;
  logic [7:0] stable;
  logic [5:0] low_hold, high_hold;

  // counting window
  logic [9:0] window_count;
  logic       window_end, keep;

  // The count is registered to keep the subtraction off the search's end decision. It lags
  // edges by a cycle, so each window starts from edges_last and still spans 256 cycles.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) window_count <= '0;
    else          window_count <= edges - window_start;

  assign window_end   = timer == 10'(WINDOW - 1);
  assign keep         = window_count >= 10'(WINDOW);

  // end of the search: code c and the counts of c and c + 1, then the nearer of the two
  logic       search_end, search_fail_now;
  logic [3:0] kept_code, last_code, end_code, search_code;
  logic [9:0] end_above, end_below;

  always_comb begin
    kept_code  = keep ? code : code & ~(4'd1 << trial_bit);
    last_code  = keep ? code : code & 4'b1110;
    search_end = 1'b0;
    end_code   = last_code;
    end_above  = keep ? window_count : above;
    end_below  = keep ? below : window_count;

    if (state == SEARCH && counting && window_end) begin
      if (zero_count) begin
        search_end = 1'b1;
        end_code   = 4'd0;
        end_above  = window_count;
        end_below  = below;
      end else if (trial_bit == 2'd0 && last_code != 4'd0) begin
        search_end = 1'b1;
      end
    end

    search_fail_now = (end_code == 4'd15 && end_above > 10'(WINDOW + TOP_MARGIN))
                   || (end_code == 4'd0 && end_above < 10'(WINDOW));

    if (search_fail_now || end_code == 4'd15)
      search_code = end_code;
    else if (end_above - 10'(WINDOW) <= 10'(WINDOW) - end_below)
      search_code = end_code;
    else
      search_code = end_code + 4'd1;
  end

  // lock and its loss
  logic steady, locked_now, acquire_timeout, loss, retrim_step;

  assign steady          = !phase && !phase_last && edges - edges_last == 10'd1;
  assign locked_now      = steady && stable == 8'(LOCK_CYCLES - 1);
  assign acquire_timeout = timer == 10'(ACQUIRE_TIMEOUT - 1);
  assign loss            = phase || phase_last
                        || (window_end && (window_count > 10'(WINDOW + 1) || window_count < 10'(WINDOW - 1)));
  assign retrim_step     = retrim_en && !manual
                        && ((low_flag && low_hold == 6'(RETRIM_HOLD - 1) && code != 4'd0)
                         || (high_flag && high_hold == 6'(RETRIM_HOLD - 1) && code != 4'd15));

  // next state
  logic enter;

  always_comb begin
    state_next = state;
    enter      = 1'b0;

    case (state)
      OFF: begin
        state_next = BIAS;
        enter      = 1'b1;
      end
      BIAS:
        if (timer == 10'(BIAS_CYCLES - 1)) begin
          if (manual) state_next = ACQUIRE;
          else        state_next = SEARCH;
          enter = 1'b1;
        end
      SEARCH:
        if (manual || search_end) begin
          state_next = ACQUIRE;
          enter      = 1'b1;
        end
      ACQUIRE:
        if (locked_now) begin
          state_next = LOCKED;
          enter      = 1'b1;
        end else if (acquire_timeout && auto_restart) begin
          if (manual) state_next = ACQUIRE;
          else        state_next = SEARCH;
          enter = 1'b1;
        end
      LOCKED:
        if (loss) begin
          if (auto_restart && !manual) state_next = SEARCH;
          else                         state_next = ACQUIRE;
          enter = 1'b1;
        end else if (retrim_step) begin
          state_next = ACQUIRE;
          enter      = 1'b1;
        end
      default: begin
        state_next = OFF;
        enter      = 1'b1;
      end
    endcase

    if (restart) begin
      state_next = BIAS;
      enter      = 1'b1;
    end

    if (!enable) begin
      state_next = OFF;
      enter      = state != OFF;
    end
  end

  // sequencer
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state             <= OFF;
      timer             <= '0;
      code              <= 4'd8;
      trial_bit         <= 2'd3;
      zero_count        <= 1'b0;
      counting          <= 1'b0;
      window_start      <= '0;
      above             <= '0;
      below             <= '0;
      count             <= '0;
      edges_last        <= '0;
      phase_last        <= 1'b0;
      stable            <= '0;
      low_hold          <= '0;
      high_hold         <= '0;
      search_done       <= 1'b0;
      lol_event         <= 1'b0;
      search_fail_event <= 1'b0;
      acq_fail_event    <= 1'b0;
      retrim_event      <= 1'b0;
    end else begin
      state      <= state_next;
      edges_last <= edges;
      phase_last <= phase;

      // timer saturates, so the acquisition timeout fires once
      if (enter)
        timer <= '0;
      else if (timer != '1)
        timer <= timer + 1'b1;

      // search steps
      if (state == SEARCH && !counting && timer == 10'(SETTLE_CYCLES - 1)) begin
        counting     <= 1'b1;
        timer        <= '0;
        window_start <= edges_last;
      end

      if (state == SEARCH && counting && window_end) begin
        count    <= window_count;
        counting <= 1'b0;
        timer    <= '0;
        if (keep) above <= window_count;
        else      below <= window_count;
        if (!zero_count) begin
          if (trial_bit != 2'd0) begin
            code      <= kept_code | (4'd1 << (trial_bit - 2'd1));
            trial_bit <= trial_bit - 2'd1;
          end else if (last_code == 4'd0) begin
            code       <= 4'd0;
            zero_count <= 1'b1;
          end
        end
      end

      // back-to-back windows while locked
      if (state == LOCKED && window_end) begin
        count        <= window_count;
        timer        <= '0;
        window_start <= edges_last;
      end

      // lock detector
      stable <= state == ACQUIRE && steady ? stable + 1'b1 : '0;

      // vtune at the window's edge
      if (state == LOCKED && low_flag) begin
        if (low_hold != '1) low_hold <= low_hold + 1'b1;
      end else
        low_hold <= '0;

      if (state == LOCKED && high_flag) begin
        if (high_hold != '1) high_hold <= high_hold + 1'b1;
      end else
        high_hold <= '0;

      // entries
      if (enter && (state_next == BIAS || state_next == SEARCH))
        search_done <= 1'b0;

      if (enter && state_next == SEARCH) begin
        code       <= 4'd8;
        trial_bit  <= 2'd3;
        zero_count <= 1'b0;
        counting   <= 1'b0;
      end

      if (enter && state_next == LOCKED)
        window_start <= edges_last;

      if (state == SEARCH && search_end && state_next == ACQUIRE) begin
        code        <= search_code;
        search_done <= 1'b1;
      end

      if (state == LOCKED && !loss && retrim_step && state_next == ACQUIRE)
        code <= low_flag ? code - 4'd1 : code + 4'd1;

      // events for the sticky flags
      lol_event         <= state == LOCKED && loss;
      search_fail_event <= state == SEARCH && search_end && search_fail_now && state_next == ACQUIRE;
      acq_fail_event    <= state == ACQUIRE && acquire_timeout && !locked_now;
      retrim_event      <= state == LOCKED && !loss && retrim_step && state_next == ACQUIRE;
    end

  // outputs, registered so that the analog side never sees a decoding glitch
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      bias_en <= 1'b0;
      hold    <= 1'b0;
      cp_en   <= 1'b0;
      pre     <= 1'b0;
      lock    <= 1'b0;
      band    <= 4'd8;
    end else begin
      bias_en <= state != OFF;
      hold    <= state == BIAS || state == SEARCH;
      cp_en   <= state == ACQUIRE || state == LOCKED;
      pre     <= state == BIAS;
      lock    <= state == LOCKED;
      band    <= manual ? manual_band : code;
    end

endmodule
