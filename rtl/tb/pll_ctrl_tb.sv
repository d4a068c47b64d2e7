`timescale 1ps / 1fs

// Self-checking bench of pll_ctrl, its search and lock loops closed around the analog model
module pll_ctrl_tb;

  // register map
  localparam logic [3:0] CTRL    = 4'h0;
  localparam logic [3:0] MANUAL  = 4'h1;
  localparam logic [3:0] STATUS  = 4'h2;
  localparam logic [3:0] MONITOR = 4'h3;
  localparam logic [3:0] BAND    = 4'h4;
  localparam logic [3:0] COUNT_L = 4'h5;
  localparam logic [3:0] COUNT_H = 4'h6;
  localparam logic [3:0] RETRIMS = 4'h7;

  // STATUS bits
  localparam int LOCK_BIT        = 0;
  localparam int LOL_BIT         = 1;
  localparam int DONE_BIT        = 2;
  localparam int SEARCH_FAIL_BIT = 3;
  localparam int ACQ_FAIL_BIT    = 4;
  localparam int RETRIM_BIT      = 5;

  localparam real LOCK_BUDGET_US = 20.0;
  localparam int  BIAS_CYCLES    = 160;
  localparam int  SEARCH_CYCLES  = BIAS_CYCLES + 5 * (16 + 256);
  localparam int  ACQUIRE_CYCLES = 768;

  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b0;
  logic       dc_hi   = 1'b0;
  logic       dc_lo   = 1'b0;
  logic [3:0] addr    = 4'h0;
  logic [7:0] wdata   = 8'h00;
  logic       we      = 1'b0;
  logic       div, divq, vc_lo, vc_hi;
  logic       bias_en, hold, cp_en, pre, lock;
  logic [3:0] band;
  logic [7:0] rdata;

  real   half_ps = 5000.0;
  real   fref_hz = 100.0e6;
  real   t_release;
  string table_path;
  int    checks   = 0;
  int    failures = 0;

  always #(half_ps) ref_clk = ~ref_clk;

  // pre-charge monitor: pre against a flop of the state, and the length of its last pulse
  bit pre_expected = 1'b0;
  int pre_run      = 0;
  int pre_pulse    = 0;
  int pre_wrong    = 0;
  int pre_overlap  = 0;

  always @(posedge ref_clk or negedge dut.reset_n)
    if (!dut.reset_n) pre_expected <= 1'b0;
    else              pre_expected <= dut.state == 3'd1;

  always @(negedge ref_clk) begin
    if (pre !== pre_expected) pre_wrong++;
    if (pre === 1'b1 && (!bias_en || !hold || cp_en || lock)) pre_overlap++;
    if (pre === 1'b1) pre_run++;
    else if (pre_run > 0) begin
      pre_pulse = pre_run;
      pre_run   = 0;
    end
  end

  pll_ctrl dut (
    .ref_clk, .rst_n, .div, .divq, .dc_hi, .dc_lo, .vc_lo, .vc_hi,
    .addr, .wdata, .we, .rdata, .bias_en, .hold, .cp_en, .pre, .band, .lock
  );

  analog_model model (
    .ref_clk, .bias_en, .hold, .cp_en, .band, .div, .divq, .vc_lo, .vc_hi
  );

  // Checks and bus

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s (at %.2f us)", what, $realtime / 1.0e6);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic write_reg(input logic [3:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge ref_clk);
    we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] where, output logic [7:0] value);
    @(negedge ref_clk);
    addr = where;
    we   = 1'b0;
    @(negedge ref_clk);
    value = rdata;
  endtask

  task automatic read_count(output int value);
    logic [7:0] low, high;
    read_reg(COUNT_L, low);
    read_reg(COUNT_H, high);
    value = {high[1:0], low};
  endtask

  // Stimulus

  task automatic set_ref(input real fref_mhz);
    fref_hz = fref_mhz * 1.0e6;
    half_ps = 0.5e12 / fref_hz;
  endtask

  task automatic start(input string name, input string corner, input real fref_mhz);
    $display("case: %s (%s, ref %.3f MHz)", name, corner, fref_mhz);
    rst_n = 1'b0;
    we    = 1'b0;
    addr  = 4'h0;
    dc_hi = 1'b0;
    dc_lo = 1'b0;
    set_ref(fref_mhz);
    repeat (4) @(negedge ref_clk);
    model.load(table_path, corner);
    model.reset_knobs();
    repeat (4) @(negedge ref_clk);
    rst_n     = 1'b1;
    t_release = $realtime;

    // the register block leaves reset two cycles after the pin
    cycles(4);
  endtask

  // ref for a given band and a relative offset from its frequency at vtune = vdd/2
  function automatic real ref_for(input int code, input real offset);
    return model.band_hz[code] * (1.0 + offset) / 32.0 / 1.0e6;
  endfunction

  function automatic real band_step(input int code);
    int upper;
    upper = code < 15 ? code : 14;
    return (model.band_hz[upper] - model.band_hz[upper + 1]) / model.band_hz[upper];
  endfunction

  // counts of 256 ref cycles, were vtune held at vdd/2 in band `code`
  function automatic real ideal_count(input int code);
    return 256.0 * model.band_hz[code] / (32.0 * fref_hz);
  endfunction

  function automatic real distance(input real count);
    return count > 256.0 ? count - 256.0 : 256.0 - count;
  endfunction

  // Waits

  task automatic wait_lock(input real limit_us, output real at_us);
    real deadline;
    deadline = $realtime + limit_us * 1.0e6;
    at_us    = -1.0;
    while ($realtime < deadline && at_us < 0.0) begin
      @(posedge ref_clk);
      if (lock) at_us = ($realtime - t_release) / 1.0e6;
    end
  endtask

  // waits for an output to reach a level: 0 lock, 1 hold, 2 cp_en, 3 bias_en, 4 pre
  task automatic wait_level(input int which, input bit level, input int limit, output bit seen);
    bit value;
    seen = 0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge ref_clk);
      case (which)
        0: value = lock;
        1: value = hold;
        2: value = cp_en;
        3: value = bias_en;
        default: value = pre;
      endcase
      seen = value == level;
    end
  endtask

  task automatic wait_status(input int flag, input int limit, output bit seen);
    logic [7:0] status;
    seen = 0;
    for (int i = 0; i < limit && !seen; i += 32) begin
      cycles(30);
      read_reg(STATUS, status);
      seen = status[flag];
    end
  endtask

  // rising edges of hold (a search starting) and locked cycles over a stretch
  task automatic count_searches(input int length, output int searches, output int locked);
    bit previous;
    previous   = hold;
    searches = 0;
    locked   = 0;
    repeat (length) begin
      @(posedge ref_clk);
      if (hold && !previous) searches++;
      if (lock) locked++;
      previous = hold;
    end
  endtask

  // Checks shared by the cases

  task automatic check_band(input string where);
    real best;
    best = 1.0e9;
    for (int code = 0; code < 16; code++)
      if (distance(ideal_count(code)) < best) best = distance(ideal_count(code));
    check(distance(ideal_count(band)) <= band_step(band) * 128.0 + 2.0,
          $sformatf("%s: band %0d within half a step and two counts of the target (%.2f counts off)",
                    where, band, ideal_count(band) - 256.0));
    check(distance(ideal_count(band)) <= best + 2.0,
          $sformatf("%s: band %0d is the nearer one (%.2f counts off, best %.2f)", where, band,
                    distance(ideal_count(band)), best));
  endtask

  task automatic check_locked_status(input string where);
    logic [7:0] status;
    int count;
    read_reg(STATUS, status);
    check(status[LOCK_BIT] && status[DONE_BIT], $sformatf("%s: STATUS shows lock and search_done (%02h)", where, status));
    check(!status[SEARCH_FAIL_BIT] && !status[ACQ_FAIL_BIT] && !status[LOL_BIT],
          $sformatf("%s: no search_fail, acq_fail or lol (STATUS %02h)", where, status));
    check(model.v_int > 0.55 && model.v_int < model.vdd - 0.5,
          $sformatf("%s: vtune %.3f V inside the control window", where, model.v_int));
    cycles(300);
    read_count(count);
    check(count >= 255 && count <= 257, $sformatf("%s: COUNT reads %0d while locked", where, count));
  endtask

  task automatic hold_lock(input int length, input string where);
    int drops;
    logic [7:0] status;
    drops = 0;
    for (int i = 0; i < length; i++) begin
      @(posedge ref_clk);
      if (!lock) drops++;
    end
    read_reg(STATUS, status);
    check(drops == 0 && !status[LOL_BIT],
          $sformatf("%s: no loss of lock over %0d cycles (%0d cycles unlocked)", where, length, drops));
  endtask

  // Cases

  // pre-charge: high through BIAS alone, then the search starts with vctrl still held
  task automatic precharge_case;
    bit seen;
    start("oscillator pre-charge during BIAS", "tt", 100.0);
    wait_level(4, 1'b0, BIAS_CYCLES + 10, seen);
    check(seen && pre_pulse == BIAS_CYCLES,
          $sformatf("pre-charge: pre high for %0d cycles after reset release (%0d)", BIAS_CYCLES, pre_pulse));
    check(hold && bias_en && !cp_en, "pre-charge: the search follows with vctrl held");
    wait_level(4, 1'b1, SEARCH_CYCLES + ACQUIRE_CYCLES, seen);
    check(!seen, "pre-charge: pre stays low through the search and acquisition");
  endtask

  // lock from reset release, then held
  task automatic lock_case(input string corner, input real fref_mhz, input real offset_ps, input int length);
    real at_us;
    string where;
    where = $sformatf("%s %.0f MHz offset %0.0f ps", corner, fref_mhz, offset_ps);
    start($sformatf("lock and hold, falling-edge offset %0.0f ps, 2 ps rms jitter", offset_ps), corner, fref_mhz);
    model.offset_ps = offset_ps;
    model.jitter_ps = 2.0;
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    check(at_us > 0.0 && at_us <= LOCK_BUDGET_US,
          $sformatf("%s: lock within %.0f us of reset release (%.2f us)", where, LOCK_BUDGET_US, at_us));
    if (at_us < 0.0) return;
    $display("  band %0d, lock %.2f us after reset release, vtune %.3f V", band, at_us, model.v_int);
    check_band(where);
    check_locked_status(where);
    hold_lock(length, where);
  endtask

  // a target between the two highest bands ends on code 0, which gets its own count
  task automatic code_zero_case;
    real at_us;
    logic [7:0] status;
    model.load(table_path, "tt");
    start("target between codes 1 and 0, nearer 0", "tt", ref_for(0, -0.25 * band_step(0)));
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    check(at_us > 0.0 && at_us <= LOCK_BUDGET_US, $sformatf("code 0: lock within budget (%.2f us)", at_us));
    check(band == 4'd0, $sformatf("code 0: band %0d", band));
    read_reg(STATUS, status);
    check(!status[SEARCH_FAIL_BIT] && status[DONE_BIT], $sformatf("code 0: no search_fail (STATUS %02h)", status));
    $display("  band %0d, lock %.2f us after reset release", band, at_us);
  endtask

  // a reference no band reaches: search_fail, then retries without hanging, and recovers
  task automatic unreachable_case(input bit above);
    bit seen;
    int searches, was_locked;
    real at_us;
    logic [7:0] status, control;
    string where;
    if (above) where = "reference above code 0";
    else       where = "reference below code 15";
    model.load(table_path, "tt");
    start(where, "tt", above ? ref_for(0, 0.03) : ref_for(15, -0.04));
    wait_status(SEARCH_FAIL_BIT, SEARCH_CYCLES + 200, seen);
    check(seen, $sformatf("%s: search_fail set", where));
    check(band == (above ? 4'd0 : 4'd15), $sformatf("%s: search ends on band %0d", where, band));

    // the sequencer keeps retrying: acquisition times out and the search runs again
    count_searches(2 * (SEARCH_CYCLES + ACQUIRE_CYCLES), searches, was_locked);
    check(searches >= 1, $sformatf("%s: search runs again after the timeout (%0d times)", where, searches));
    check(was_locked == 0, $sformatf("%s: lock never asserted", where));
    read_reg(STATUS, status);
    check(status[ACQ_FAIL_BIT], $sformatf("%s: acq_fail set (STATUS %02h)", where, status));
    read_reg(CTRL, control);
    check(control == 8'h07, $sformatf("%s: bus still answers (CTRL %02h)", where, control));

    // in reach again
    set_ref(100.0);
    t_release = $realtime;
    wait_lock(3.0 * LOCK_BUDGET_US, at_us);
    check(at_us > 0.0, $sformatf("%s: locks once the reference is in reach", where));

    // sticky flags clear on writing 1
    write_reg(STATUS, 8'h00);
    read_reg(STATUS, status);
    check(status[SEARCH_FAIL_BIT] && status[ACQ_FAIL_BIT], $sformatf("%s: writing 0 keeps the flags (%02h)", where, status));
    write_reg(STATUS, 8'h18);
    read_reg(STATUS, status);
    check(!status[SEARCH_FAIL_BIT] && !status[ACQ_FAIL_BIT] && status[LOCK_BIT],
          $sformatf("%s: writing 1 clears search_fail and acq_fail (%02h)", where, status));
  endtask


  // a lock point out of reach: the varactor is dead and the band leaves half a step
  task automatic acquire_timeout_case(input bit restart_on);
    bit seen, searched;
    int searches, locked;
    real at_us;
    logic [7:0] status;
    string where;
    if (restart_on) where = "lock out of reach, auto_restart";
    else            where = "lock out of reach, flag only";
    model.load(table_path, "tt");
    start(where, "tt", (model.band_hz[12] + model.band_hz[13]) / 2.0 / 32.0 / 1.0e6);
    model.kvco_scale = 0.0;
    if (!restart_on) write_reg(CTRL, 8'h05);
    wait_level(2, 1'b1, SEARCH_CYCLES + 100, seen);
    check(seen, $sformatf("%s: acquisition starts", where));
    wait_level(2, 1'b0, ACQUIRE_CYCLES + 10, searched);
    read_reg(STATUS, status);
    if (restart_on) begin
      check(searched && hold, $sformatf("%s: the search runs again after the timeout", where));
      check(status[ACQ_FAIL_BIT] && !status[LOCK_BIT], $sformatf("%s: acq_fail set (STATUS %02h)", where, status));
    end else begin
      check(!searched, $sformatf("%s: the pump stays on after the timeout", where));
      check(status[ACQ_FAIL_BIT] && !status[LOCK_BIT], $sformatf("%s: acq_fail set (STATUS %02h)", where, status));
      count_searches(1500, searches, locked);
      check(searches == 0 && cp_en && !hold, $sformatf("%s: no new search (%0d)", where, searches));
    end

    // the varactor back: lock follows
    model.kvco_scale = 1.0;
    t_release = $realtime;
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    check(at_us > 0.0, $sformatf("%s: locks once the point is in reach (%.2f us)", where, at_us));
    read_reg(STATUS, status);
    check(status[ACQ_FAIL_BIT], $sformatf("%s: acq_fail stays until cleared (%02h)", where, status));
  endtask

  // div slips one whole cycle against ref in about 80 ns while locked, late (eight periods an
  // eighth long) or early (eight an eighth short), with vtune held through the slip so that
  // only the detector, not the loop's answer to it, can flag it: lol must flag either
  int slip_late_lol  = 0;
  int slip_early_lol = 0;
  int offset_lol     = 0;

  task automatic slip_case(input bit late);
    bit seen;
    real at_us;
    logic [7:0] status;
    string where;
    if (late) where = "slip late";
    else      where = "slip early";
    start($sformatf("one-cycle slip while locked, %s", where), "tt", 100.0);
    model.jitter_ps = 2.0;
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    cycles(500);
    model.slip_step = late ? 0.125 : -0.125;
    model.slip_left = 8;
    model.open_loop = 1;
    wait (model.slip_left == 0);
    model.open_loop = 0;
    wait_level(0, 1'b0, 100, seen);
    read_reg(STATUS, status);
    if (late) slip_late_lol = seen && status[LOL_BIT];
    else      slip_early_lol = seen && status[LOL_BIT];
    if (seen) $display("  %s: lock dropped, STATUS %02h", where, status);
    else      $display("  %s: lock held, STATUS %02h", where, status);
    wait_level(1, 1'b1, 10, seen);
    check(seen, $sformatf("%s: the search runs again", where));
    t_release = $realtime;
    wait_lock(LOCK_BUDGET_US, at_us);
    check(at_us > 0.0, $sformatf("%s: locks again (%.2f us)", where, at_us));
  endtask

  // the loop opened while locked with the oscillator held 0.2 % fast for 20 us: ref and div
  // then slip a whole cycle every 500 ref cycles, and every drop of lock is counted
  task automatic offset_case;
    real at_us;
    int drops, locked;
    bit was_locked;
    logic [7:0] status;
    start("oscillator held 0.2 % off, loop open", "tt", 100.0);
    model.jitter_ps = 2.0;
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    cycles(500);
    model.open_loop = 1;
    model.drift     = 2.0e-3;
    drops      = 0;
    locked     = 0;
    was_locked = lock;
    repeat (2000) begin
      @(posedge ref_clk);
      if (was_locked && !lock) drops++;
      if (lock) locked++;
      was_locked = lock;
    end
    read_reg(STATUS, status);
    offset_lol = status[LOL_BIT] ? drops : 0;
    $display("  offset: %0d drops of lock, locked %.0f %% of 2000 cycles, STATUS %02h", drops,
             100.0 * locked / 2000.0, status);
    model.open_loop = 0;
    model.drift     = 0.0;
    t_release = $realtime;
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    check(at_us > 0.0, $sformatf("offset: locks again once the loop closes (%.2f us)", at_us));
  endtask

  // vctrl driven to the rail while locked, where the first divider miscounts
  task automatic rail_case;
    bit seen;
    real at_us;
    logic [7:0] status;
    start("vctrl driven to the rail while locked", "tt", 100.0);
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    cycles(300);
    model.stuck_up         = 1;
    model.miscount_at_rail = 1;
    wait_level(0, 1'b0, 600, seen);
    check(seen, "rail: lock drops");
    wait_level(1, 1'b1, 10, seen);
    check(seen, "rail: the search runs again");
    read_reg(STATUS, status);
    check(status[LOL_BIT], $sformatf("rail: lol set (STATUS %02h)", status));
    model.stuck_up = 0;
    t_release = $realtime;
    wait_lock(LOCK_BUDGET_US, at_us);
    check(at_us > 0.0, $sformatf("rail: locks again once the pump is free (%.2f us)", at_us));
  endtask

  // the oscillator stops while locked: the phase sample freezes and only the count sees it
  task automatic dead_case;
    bit seen;
    real at_us;
    logic [7:0] status;
    start("div stops while locked", "tt", 100.0);
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    cycles(300);
    model.dead = 1;
    wait_level(0, 1'b0, 600, seen);
    check(seen, "div stops: lock drops within two count windows");
    read_reg(STATUS, status);
    check(status[LOL_BIT], $sformatf("div stops: lol set (STATUS %02h)", status));
    model.dead = 0;
    t_release = $realtime;
    wait_lock(LOCK_BUDGET_US, at_us);
    check(at_us > 0.0, $sformatf("div stops: locks again once it runs (%.2f us)", at_us));
  endtask

  // slow drift of the bands with temperature; the loop follows with vtune until the window flag
  task automatic drift_case(input real rate, input bit retrim_on);
    real at_us;
    int from, unlocked, held;
    logic [7:0] status, monitor, retrims;
    string where;
    if (rate < 0.0) where = "drift down";
    else            where = "drift up";
    if (!retrim_on) where = {where, ", retrim_en clear"};
    start(where, "tt", 100.0);
    model.jitter_ps = 2.0;
    if (!retrim_on) write_reg(CTRL, 8'h03);
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    from = band;
    cycles(200);
    model.drift_per_us = rate;

    if (retrim_on) begin
      held = 0;
      unlocked = 0;
      for (int i = 0; i < 8000 && band == from; i++) begin
        @(posedge ref_clk);
        if (band == from && !lock) unlocked++;
        if (rate < 0.0 ? vc_lo && !vc_hi : vc_hi && !vc_lo) held++;
        else                                               held = 0;
      end
      check(band == (rate < 0.0 ? from - 1 : from + 1),
            $sformatf("%s: band steps from %0d to %0d", where, from, band));
      // 64 cycles of the synchronised flag, two of the synchroniser, one each of the code and band registers
      check(unlocked == 0 && held == 64 + 4,
            $sformatf("%s: the step follows %0d cycles of %s in LOCKED (%0d cycles unlocked)", where, held,
                      rate < 0.0 ? "vc_lo" : "vc_hi", unlocked));
      cycles(2);
      check(!lock && cp_en && !hold && bias_en,
            $sformatf("%s: ACQUIRE follows the step (lock %b, cp_en %b, hold %b)", where, lock, cp_en, hold));
      cycles(500);
      model.drift_per_us = 0.0;
      t_release = $realtime;
      wait_lock(LOCK_BUDGET_US, at_us);
      check(at_us > 0.0, $sformatf("%s: locks again after the re-trim (%.2f us)", where, at_us));
      hold_lock(2000, where);
      read_reg(RETRIMS, retrims);
      read_reg(STATUS, status);
      check(retrims == 8'd1 && status[RETRIM_BIT], $sformatf("%s: one re-trim counted and flagged (%0d, STATUS %02h)",
                                                              where, retrims, status));
      $display("  band %0d to %0d, vtune %.3f V after the re-trim", from, band, model.v_int);
    end else begin
      monitor = 8'h00;
      for (int i = 0; i < 250 && monitor[3:2] == 2'b00; i++) begin
        cycles(30);
        read_reg(MONITOR, monitor);
      end
      check(monitor[3:2] == (rate < 0.0 ? 2'b01 : 2'b10), $sformatf("%s: MONITOR shows the flag (%02h)", where, monitor));
      unlocked = 0;
      for (int i = 0; i < 300; i++) begin
        @(posedge ref_clk);
        if (!lock) unlocked++;
      end
      model.drift_per_us = 0.0;
      read_reg(RETRIMS, retrims);
      check(band == from && retrims == 8'd0 && unlocked == 0,
            $sformatf("%s: band stays %0d, no re-trim (%0d)", where, band, retrims));
    end
  endtask

  // vc_lo forced in LOCKED: 63 cycles leave the band alone, 64 step it one lower and ACQUIRE follows
  task automatic retrim_hold_case;
    real at_us;
    int from;
    start("vc_lo held", "tt", 100.0);
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    from = band;
    cycles(200);

    @(negedge ref_clk);
    force dut.vc_lo = 1'b1;
    cycles(63);
    @(negedge ref_clk);
    release dut.vc_lo;
    cycles(20);
    check(band == from && lock, $sformatf("vc_lo held 63 cycles: band stays %0d (now %0d), lock %b", from, band, lock));

    @(negedge ref_clk);
    force dut.vc_lo = 1'b1;
    cycles(64);
    @(negedge ref_clk);
    release dut.vc_lo;
    for (int i = 0; i < 10 && band == from; i++) @(posedge ref_clk);
    check(band == from - 1, $sformatf("vc_lo held 64 cycles: band steps from %0d to %0d", from, band));
    cycles(2);
    check(!lock && cp_en && !hold && bias_en,
          $sformatf("vc_lo held 64 cycles: ACQUIRE follows the step (lock %b, cp_en %b, hold %b)", lock, cp_en, hold));
    t_release = $realtime;
    wait_lock(LOCK_BUDGET_US, at_us);
    check(at_us > 0.0, $sformatf("vc_lo held 64 cycles: locks again on band %0d (%.2f us)", band, at_us));
  endtask

  // manual band: no search, lock if reachable, retries in place if not
  task automatic manual_case;
    bit seen;
    int searches, locked;
    real at_us;
    logic [7:0] status, value;
    int code;
    start("manual band", "tt", 100.0);
    code = 0;
    for (int c = 0; c < 16; c++)
      if (distance(ideal_count(c)) < distance(ideal_count(code))) code = c;
    write_reg(MANUAL, 8'(code));
    write_reg(CTRL, 8'h1f);
    t_release = $realtime;
    cycles(3);
    check(band == 4'(code), $sformatf("manual: band follows MANUAL (%0d, %0d)", band, code));
    wait_lock(LOCK_BUDGET_US, at_us);
    check(at_us > 0.0 && at_us * 1.0e-6 * fref_hz < BIAS_CYCLES + ACQUIRE_CYCLES,
          $sformatf("manual: locks without a search (%.2f us)", at_us));
    read_reg(STATUS, status);
    check(!status[DONE_BIT], $sformatf("manual: search_done clear (STATUS %02h)", status));
    read_reg(CTRL, value);
    check(value == 8'h0f, $sformatf("manual: CTRL reads %02h", value));

    // out of reach: acquisition retried, never a search
    write_reg(MANUAL, 8'h04);
    count_searches(3 * ACQUIRE_CYCLES, searches, locked);
    read_reg(STATUS, status);
    check(searches == 0 && band == 4'd4, $sformatf("manual: no search, band stays 4 (%0d)", band));
    check(status[ACQ_FAIL_BIT] && status[LOL_BIT] && !lock, $sformatf("manual: lol and acq_fail (STATUS %02h)", status));

    // back to the search
    write_reg(CTRL, 8'h17);
    t_release = $realtime;
    wait_lock(LOCK_BUDGET_US, at_us);
    check(at_us > 0.0 && band == 4'(code), $sformatf("manual off: the search finds band %0d again (%0d)", code, band));
  endtask

  // register block: reset values, writes, read-backs, enable and restart
  task automatic register_case;
    bit seen;
    real at_us;
    int count;
    logic [7:0] value;
    start("registers", "tt", 100.0);
    read_reg(CTRL, value);
    check(value == 8'h07, $sformatf("registers: CTRL resets to 07 (%02h)", value));
    read_reg(MANUAL, value);
    check(value == 8'h08, $sformatf("registers: MANUAL resets to 08 (%02h)", value));
    read_reg(STATUS, value);
    check(value == 8'h00, $sformatf("registers: STATUS resets to 00 (%02h)", value));
    read_reg(BAND, value);
    check(value[6:4] == 3'd1, $sformatf("registers: BAND shows the BIAS state (%02h)", value));
    read_reg(RETRIMS, value);
    check(value == 8'h00, $sformatf("registers: RETRIMS resets to 00 (%02h)", value));
    for (int where = 8; where < 16; where++) begin
      read_reg(4'(where), value);
      check(value == 8'h00, $sformatf("registers: address %0h reads 00 (%02h)", where, value));
    end
    write_reg(MANUAL, 8'hfa);
    read_reg(MANUAL, value);
    check(value == 8'h0a, $sformatf("registers: MANUAL keeps its low four bits (%02h)", value));
    write_reg(4'hf, 8'hff);
    read_reg(CTRL, value);
    check(value == 8'h07, $sformatf("registers: a write to an unused address changes nothing (%02h)", value));

    // locked: read-backs
    wait_lock(2.0 * LOCK_BUDGET_US, at_us);
    cycles(300);
    read_reg(BAND, value);
    check(value[3:0] == band && value[6:4] == 3'd4, $sformatf("registers: BAND reads band %0d, LOCKED (%02h)", band, value));
    read_count(count);
    check(count >= 255 && count <= 257, $sformatf("registers: COUNT reads %0d", count));
    dc_hi = 1'b1;
    read_reg(MONITOR, value);
    read_reg(MONITOR, value);
    check(value[0] && !value[1], $sformatf("registers: MONITOR shows dc_hi (%02h)", value));
    dc_hi = 1'b0;
    dc_lo = 1'b1;
    read_reg(MONITOR, value);
    read_reg(MONITOR, value);
    check(!value[0] && value[1], $sformatf("registers: MONITOR shows dc_lo (%02h)", value));
    dc_lo = 1'b0;

    // enable clear: everything off, then a fresh start
    write_reg(CTRL, 8'h06);
    cycles(3);
    check(!bias_en && !hold && !cp_en && !pre && !lock, "registers: enable clear turns every output off");
    cycles(100);
    read_reg(BAND, value);
    check(value[6:4] == 3'd0 && !bias_en, $sformatf("registers: stays off (%02h)", value));
    write_reg(CTRL, 8'h07);
    t_release = $realtime;
    wait_lock(LOCK_BUDGET_US, at_us);
    check(at_us > 0.0, $sformatf("registers: locks after enable is set again (%.2f us)", at_us));

    // restart while locked
    write_reg(CTRL, 8'h17);
    pre_pulse = 0;
    wait_level(0, 1'b0, 4, seen);
    check(seen && hold, "registers: restart drops lock and holds vctrl");
    wait_level(4, 1'b0, BIAS_CYCLES + 10, seen);
    check(pre_pulse == BIAS_CYCLES, $sformatf("registers: restart pre-charges again for %0d cycles (%0d)",
                                              BIAS_CYCLES, pre_pulse));
    read_reg(CTRL, value);
    check(value == 8'h07, $sformatf("registers: restart reads back as 0 (%02h)", value));
    t_release = $realtime;
    wait_lock(LOCK_BUDGET_US, at_us);
    check(at_us > 0.0, $sformatf("registers: locks after restart (%.2f us)", at_us));

    // lol is sticky and clears on writing 1
    model.slip_left = 8;
    wait_level(0, 1'b0, 100, seen);
    t_release = $realtime;
    wait_lock(LOCK_BUDGET_US, at_us);
    read_reg(STATUS, value);
    check(value[LOL_BIT] && value[LOCK_BIT], $sformatf("registers: lol stays set after lock returns (%02h)", value));
    write_reg(STATUS, 8'h02);
    read_reg(STATUS, value);
    check(!value[LOL_BIT] && value[LOCK_BIT], $sformatf("registers: writing 1 clears lol (%02h)", value));
  endtask

  // Run

  initial begin
    if (!$value$plusargs("bands=%s", table_path)) table_path = "band_table.txt";

    precharge_case();

    // R1, R16: both ends of the reference range, falling-edge offsets, 10,000 cycles held
    for (int i = 0; i < 3; i++) begin
      lock_case("tt", 98.0, -80.0 + 80.0 * i, 10000);
      lock_case("tt", 102.0, -80.0 + 80.0 * i, 10000);
    end
    lock_case("ss", 98.0, 0.0, 1000);
    lock_case("ss", 102.0, 0.0, 1000);
    lock_case("ff", 98.0, 0.0, 1000);
    lock_case("ff", 102.0, 0.0, 1000);
    slip_case(1);
    slip_case(0);
    offset_case();

    // R7
    code_zero_case();
    acquire_timeout_case(1);
    acquire_timeout_case(0);
    unreachable_case(1);
    unreachable_case(0);

    // R14, R17
    rail_case();
    dead_case();
    drift_case(-1.0e-3, 1);
    drift_case(1.0e-3, 1);
    drift_case(-1.0e-3, 0);
    retrim_hold_case();

    register_case();
    manual_case();

    check(pre_wrong == 0 && pre_overlap == 0,
          $sformatf("pre high exactly while the state is BIAS (%0d cycles wrong, %0d outside BIAS's outputs)",
                    pre_wrong, pre_overlap));

    // losses of lock flagged in the slip and off-frequency cases, each a row of its own
    $display("slip_late_lol = %0d", slip_late_lol);
    $display("slip_early_lol = %0d", slip_early_lol);
    $display("offset_lol = %0d", offset_lol);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a case that never returns is a failure, not a hang
  initial begin
    #(60.0e9);
    $display("FAIL: bench time limit reached");
    $display("checks = %0d", checks + 1);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
