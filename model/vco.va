// liplcsynth oscillator, behavioural: a quadrature pair turning at the band table's frequency

`include "constants.vams"
`include "disciplines.vams"

module vco_model(vtune, b0, b1, b2, b3, pre, x, y);
  input vtune, b0, b1, b2, b3, pre;
  inout x, y;
  electrical vtune, b0, b1, b2, b3, pre, x, y;
  electrical gate;

  // band table: 1/f^2 in ns^2 at vtune = v0, one entry a code
  parameter real a0 = 0.0755;
  parameter real a1 = 0.0780;
  parameter real a2 = 0.0805;
  parameter real a3 = 0.0830;
  parameter real a4 = 0.0855;
  parameter real a5 = 0.0880;
  parameter real a6 = 0.0905;
  parameter real a7 = 0.0930;
  parameter real a8 = 0.0955;
  parameter real a9 = 0.0980;
  parameter real a10 = 0.1005;
  parameter real a11 = 0.1030;
  parameter real a12 = 0.1055;
  parameter real a13 = 0.1080;
  parameter real a14 = 0.1105;
  parameter real a15 = 0.1130;

  // varactor: 1/f^2 moves by the sum over k of (ck + ek (code - code0)) d^k, d = vtune - v0,
  // and runs on with its end slope outside dlow to dhigh, where it was not measured
  parameter real v0 = 0.9;
  parameter real code0 = 8.0;
  parameter real c1 = 0.011;
  parameter real c2 = 0.0;
  parameter real c3 = 0.0;
  parameter real e1 = 0.0;
  parameter real e2 = 0.0;
  parameter real e3 = 0.0;
  parameter real dlow = -0.3;
  parameter real dhigh = 0.3;

  // varactor gates' doublet: a vtune step first moves the gates by share of itself
  // (share + share_slope (vtune - v0)), which leaks off with tau
  parameter real share = 0.0 from [0:1);
  parameter real share_slope = 0.0;
  parameter real tau = 1e-6 from (0:inf);
  // With pre high the gates are driven to their bias, so the state follows vtune within
  // pre_tau, about the taps' 20 kohm on the gates' 5 pF.
  parameter real pre_tau = 0.1e-6 from (0:inf);

  // start-up settling of the oscillator's slow bias nodes: a fractional frequency error
  // start_error, held until start_time and decaying with start_tau after it
  parameter real start_error = 0.0;
  parameter real start_time = 0.0 from [0:inf);
  parameter real start_tau = 1e-6 from (0:inf);

  // slow drift of the tank, as from temperature: a fractional frequency offset ramped
  // from 0 at drift_start to drift_error over drift_time
  parameter real drift_error = 0.0;
  parameter real drift_start = 0.0 from [0:inf);
  parameter real drift_time = 1e-6 from (0:inf);

  parameter real vdd = 1.8;
  parameter real prescale = 4.0 from [1:inf);
  parameter real restore = 0.05 from (0:inf);
  parameter real tstep = 0.0 from [0:inf);
  parameter real tedge = 0.0 from [0:inf);

  real bit0, bit1, bit2, bit3, code, base, k1, k2, k3, d, dclip, shape, w, r2, coupled, settling, drifted, charging;

  analog begin
    bit0 = min(max(V(b0) / vdd, 0.0), 1.0);
    bit1 = min(max(V(b1) / vdd, 0.0), 1.0);
    bit2 = min(max(V(b2) / vdd, 0.0), 1.0);
    bit3 = min(max(V(b3) / vdd, 0.0), 1.0);
    code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3;

    // the table read between codes, so a moving bit changes the frequency smoothly
    base = (1 - bit3) * ((1 - bit2) * ((1 - bit1) * ((1 - bit0) * a0 + bit0 * a1)
                                      + bit1 * ((1 - bit0) * a2 + bit0 * a3))
                        + bit2 * ((1 - bit1) * ((1 - bit0) * a4 + bit0 * a5)
                                + bit1 * ((1 - bit0) * a6 + bit0 * a7)))
          + bit3 * ((1 - bit2) * ((1 - bit1) * ((1 - bit0) * a8 + bit0 * a9)
                                + bit1 * ((1 - bit0) * a10 + bit0 * a11))
                  + bit2 * ((1 - bit1) * ((1 - bit0) * a12 + bit0 * a13)
                          + bit1 * ((1 - bit0) * a14 + bit0 * a15)));

    k1 = c1 + e1 * (code - code0);
    k2 = c2 + e2 * (code - code0);
    k3 = c3 + e3 * (code - code0);
    // gate stands for vtune as the gates' bias has followed it, so the varactor sees
    // vtune less the coupled share of its recent change
    charging = min(max(V(pre) / vdd, 0.0), 1.0);
    I(gate) <+ 1e-3 * (tau * ddt(V(gate)) + (1 + charging * (tau / pre_tau - 1)) * (V(gate) - V(vtune)));
    coupled = min(max(share + share_slope * (V(vtune) - v0), 0.0), 0.9);
    d = V(vtune) - coupled * (V(vtune) - V(gate)) - v0;
    dclip = min(max(d, dlow), dhigh);
    shape = dclip * (k1 + dclip * (k2 + dclip * k3)) + (d - dclip) * (k1 + dclip * (2 * k2 + 3 * dclip * k3));
    settling = start_error * exp(-max($abstime - start_time, 0.0) / start_tau);
    drifted = drift_error * min(max(($abstime - drift_start) / drift_time, 0.0), 1.0);
    w = `M_TWO_PI / sqrt(max(base + shape, 1e-4)) * 1e9 / prescale * (1 + settling) * (1 + drifted);

    // The trapezoidal rule slows a sampled rotation by about (w h)^2 / 12, so the
    // rate is prewarped for the largest step the deck allows.
    if (tstep > 0)
      w = 2 / tstep * tan(w * tstep / 2);

    // quadrature pair, pulled back to the unit circle
    r2 = V(x) * V(x) + V(y) * V(y);
    I(x) <+ 1e-12 * (ddt(V(x)) + w * V(y) - restore * w * (1 - r2) * V(x));
    I(y) <+ 1e-12 * (ddt(V(y)) - w * V(x) - restore * w * (1 - r2) * V(y));

    // fine steps where x rises through zero, the edge the dividers count
    if (tedge > 0 && V(y) < 0 && abs(V(x)) < 2 * w * max(tstep, tedge))
      $bound_step(tedge);
  end
endmodule
