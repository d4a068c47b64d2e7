`timescale 1ps / 1fs

// Behavioural analog part for the logic bench: oscillator bands, pump and filter, dividers, vtune window
module analog_model (
  input  logic       ref_clk,
  input  logic       bias_en,
  input  logic       hold,
  input  logic       cp_en,
  input  logic [3:0] band,
  output logic       div,
  output logic       divq,
  output logic       vc_lo,
  output logic       vc_hi
);

  // Loop constants. KP gives about 1.5 MHz of bandwidth at -170 MHz/V, with the integral
  // path's zero near 0.45 MHz; both act per second of pump-on time.
  localparam real KP           = 1.774e8;
  localparam real KI           = 5.0e6;
  localparam real HOLD_TAU_PS  = 80.0e3;
  localparam real WINDOW_LOW   = 0.55;
  localparam real WINDOW_TOP   = 0.5;
  localparam real LOW_TAP      = 0.62;
  localparam real HIGH_TAP     = 0.57;
  localparam real START_PS     = 2000.0;
  // divq's rise ahead of div's edges: the transistor loop's divq falls 0.239 to 0.243 of a
  // div period after div (loop bench, divq_lag_share), a quarter less the last stage's delay
  localparam real DIVQ_LEAD_PS = 90.0;

  // corner
  real vdd, kvco;
  real band_hz [16];

  // knobs the bench turns
  real offset_ps, jitter_ps, drift_per_us, kvco_scale, slip_step;
  bit  stuck_up, miscount_at_rail, dead, open_loop;
  int  slip_left;
  int  seed;

  // state
  real v_int, v_eff, drift, pump_s, t_pfd, next_fall, period;
  bit  up, dn, running, elapsed;

  task automatic load(input string path, input string corner);
    int     fd, fields;
    string  line;
    string  name;
    real    supply, gain;
    real    f [16];
    bit     found;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "no band table at %s", path);
    found = 0;
    while (!found && !$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) > 0 && line.len() > 2 && line.substr(0, 0) != "#") begin
        fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                         name, supply, gain, f[0], f[1], f[2], f[3], f[4], f[5], f[6], f[7],
                         f[8], f[9], f[10], f[11], f[12], f[13], f[14], f[15]);
        if (fields == 19 && name == corner) begin
          vdd  = supply;
          kvco = gain * 1.0e6;
          for (int code = 0; code < 16; code++)
            band_hz[code] = f[code] * 1.0e9;
          found = 1;
        end
      end
    end
    $fclose(fd);
    if (!found) $fatal(1, "no corner %s in %s", corner, path);
  endtask

  task automatic reset_knobs;
    offset_ps        = 0.0;
    jitter_ps        = 0.0;
    drift_per_us     = 0.0;
    kvco_scale       = 1.0;
    slip_step        = 0.125;
    stuck_up         = 0;
    miscount_at_rail = 0;
    dead             = 0;
    open_loop        = 0;
    slip_left        = 0;
    drift            = 0.0;
    v_int            = 0.0;
  endtask

  // f(code, vtune): Kvco inside the control window, a quarter of it outside, where the varactor flattens
  function automatic real f_osc(input logic [3:0] code, input real v);
    real centre, dv;
    centre = vdd / 2.0;
    if (v < WINDOW_LOW)
      dv = (WINDOW_LOW - centre) + (v - WINDOW_LOW) / 4.0;
    else if (v > vdd - WINDOW_TOP)
      dv = (vdd - WINDOW_TOP - centre) + (v - (vdd - WINDOW_TOP)) / 4.0;
    else
      dv = v - centre;
    return band_hz[code] * (1.0 + drift) + kvco * kvco_scale * dv;
  endfunction

  function automatic real clamp(input real v);
    return v < 0.0 ? 0.0 : (v > vdd ? vdd : v);
  endfunction

  function automatic real jitter;
    if (jitter_ps <= 0.0) return 0.0;
    return $dist_normal(seed, 0, $rtoi(jitter_ps * 1000.0)) / 1000.0;
  endfunction

  // detector: falling edges of ref and div, reset as soon as both are in
  task automatic pfd_advance;
    pump_s += ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) * ($realtime - t_pfd) * 1.0e-12;
    t_pfd = $realtime;
  endtask

  always @(negedge ref_clk)
    if (running && cp_en) begin
      pfd_advance();
      up = 1;
      if (dn) begin
        up = 0;
        dn = 0;
      end
    end

  // pins for the div period that starts now and ends `ahead` ps later, every edge placed on
  // that one period. divq is the TSPC chain's second stage at twice div's rate: it rises
  // DIVQ_LEAD_PS before each edge of div (the third stage toggles on it) and falls half its
  // own period, a quarter of div's, later.
  task automatic schedule(input real ahead);
    real base;
    base = offset_ps - DIVQ_LEAD_PS;
    divq <= #(base + ahead / 4.0 + jitter()) 1'b0;
    divq <= #(base + ahead / 2.0 + jitter()) 1'b1;
    div  <= #(offset_ps + ahead / 2.0 + jitter()) 1'b1;
    divq <= #(base + 3.0 * ahead / 4.0 + jitter()) 1'b0;
    divq <= #(base + ahead + jitter()) 1'b1;
    div  <= #(offset_ps + ahead + jitter()) 1'b0;
  endtask

  // one div period: pump charge into the filter, hold, drift, next period
  task automatic step;
    // an opened loop leaves vtune where it is, whatever the pump and hold do
    if (cp_en && !open_loop) begin
      pfd_advance();
      dn = 1;
      if (up) begin
        up = 0;
        dn = 0;
      end
      if (stuck_up) pump_s = period * 1.0e-12;
      v_int = clamp(v_int - KI * pump_s);
      v_eff = clamp(v_int - KP * pump_s);
    end else begin
      up    = 0;
      dn    = 0;
      t_pfd = $realtime;
      v_eff = v_int;
    end
    pump_s = 0.0;

    if (hold && !open_loop) begin
      v_int = v_int + (vdd / 2.0 - v_int) * (1.0 - $exp(-period / HOLD_TAU_PS));
      v_eff = v_int;
    end

    drift  = drift + drift_per_us * period * 1.0e-6;
    period = 32.0e12 / f_osc(band, v_eff);
    // an unknown band code has no frequency
    if (period > 20.0e3 || period < 5.0e3) period = 20.0e3;

    // the first divider miscounting with vtune at the rail halves div
    if (miscount_at_rail && v_eff < 0.1) period = 2.0 * period;

    if (slip_left > 0) begin
      period    = period * (1.0 + slip_step);
      slip_left = slip_left - 1;
    end
  endtask

  initial begin
    div     = 1'b1;
    divq    = 1'b1;
    vc_lo   = 1'b0;
    vc_hi   = 1'b0;
    running = 0;
    seed    = 7;
    vdd     = 1.8;
    reset_knobs();
    forever begin
      if (bias_en !== 1'b1 || dead) begin
        running = 0;
        wait (bias_en === 1'b1 && !dead);
        up        = 0;
        dn        = 0;
        pump_s    = 0.0;
        t_pfd     = $realtime;
        period    = 20.0e3;
        next_fall = $realtime + START_PS;
        running   = 1;
        schedule(START_PS);
      end
      elapsed = 0;
      fork
        begin
          #(next_fall - $realtime);
          elapsed = 1;
        end
        @(negedge bias_en or posedge dead);
      join_any
      disable fork;
      if (elapsed && bias_en === 1'b1 && !dead) begin
        step();
        schedule(period);
        next_fall = next_fall + period;
      end
    end
  end

  // vcwin's comparators, clocked by ref
  always @(posedge ref_clk) begin
    vc_lo <= running && v_int < LOW_TAP;
    vc_hi <= running && v_int > vdd - HIGH_TAP;
  end

endmodule
