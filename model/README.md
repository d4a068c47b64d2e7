# Behavioural loop

The model is the whole loop as one ngspice deck, with every number taken from
transistor runs of the blocks at the corner being judged. The oscillator is a
Verilog-A module compiled by OpenVAF, the detector and dividers are XSPICE
parts, the pump, filter, hold divider and follower are a few lines of
equations, and the logic (rtl/pll_ctrl.sv) runs in Icarus through d_cosim.
`benches/model.py` measures the blocks, fits the model, and reports the loop's
bandwidth and margin and its lock time from reset release.

## Parts

| Part | File | What it is | Measured by |
|---|---|---|---|
| oscillator | vco.va | two states x, y turning at f/4, pulled back to the unit circle | `liplcsynth.bandtable`: 16 bands at vdd/2, two bands over the lock range |
| varactor gates' doublet | vco.va | a state that follows vtune with tau, or within pre_tau while pre is high; the table reads vtune less share of the difference | `liplcsynth.oscillator.doublet`: a 40 mV step at both ends of the lock range |
| start-up settling | vco.va | a fractional frequency error held until the first count, then decaying with one time constant | `liplcsynth.startup`: the start-up bench's slow run and sensitivities at the bench's corner and fref |
| slow drift | vco.va | a fractional frequency offset ramped in over a set time | the drift bench's hold points at both ends of the temperature range (`make retrim` only) |
| dividers | loop.sp | x's rising zero crossing after the CML and cml2cmos delays, then three toggling flip-flops (tspc8) | `liplcsynth.divider`: the chain from a 3.2 GHz tank stand-in |
| detector | loop.sp | two latches on the falling edges, cleared together | `liplcsynth.detector`: delays, on-times and net charge for coincident edges |
| pump | loop.sp | UP sinks, DN sources, each current linear in vctrl and falling to zero near the rail it drives toward | `liplcsynth.pump`: UP or DN held, vctrl held at vdd/2 +- 0.3 V, UP also at 0.12 and 0.22 V, DN at vdd - 0.16 and vdd - 0.04 V |
| pump's gain near lock | loop.sp | the first t_raise of a pulse's one-sided part raised by i_raise | `liplcsynth.detector.charge_slope`: charge per cycle with div 0, +-20 and +-400 ps on ref, vctrl held at vdd/2 |
| filter | loop.sp | R, C1 and C2, C2 holding everything else on vctrl | `liplcsynth.loopfilter`: impedance of vctrl from 10 kHz to 10 MHz |
| hold | loop.sp | Thevenin source of vhold, switched by hold | `liplcsynth.loopfilter`: two operating points |
| follower | loop.sp | vdd/2 + offset + gain (vctrl - vdd/2) through one pole | `liplcsynth.follower`: a 20 mV step into the running oscillator |
| vtune window | loop.sp | two comparators on vtune, sampled on ref | taps of the architecture, 0.62 V and vdd - 0.57 V; `make retrim` sets vcwin's measured trip points (`liplcsynth.window`) |
| logic | pll_ctrl_cosim.sv | pll_ctrl with its ports packed into one input and one output vector, pre included | |

The tank's 1/f^2 is 4 pi^2 L times its capacitance, so the bank and the
varactor add in 1/f^2. The band table is therefore 1/f^2 for each code at
vdd/2, plus a cubic in vtune for the varactor whose coefficients move a little
with the code, because a larger bank leaves a smaller swing to spread the
varactor's C-V step. The fit agrees with the transistor points within about
50 ppm.

The varactor gates are AC-coupled to the tank through 5 pF and held at vgb
through 150 kohm, so a step on vtune first pulls the gates along by a share of
itself, and they leak back over microseconds. The module therefore reads its
table at vtune less share times the difference between vtune and a state that
follows it with tau, which gives the loop Kvco (1 + s tau (1 - share)) /
(1 + s tau). The share grows with vtune, since the varactor's own capacitance
does, so it is a line in vtune through the lock range's two ends (`osc_share`,
`osc_share_slope`).

| Corner | Fast gain after a step, share of the settled gain | share | tau (us) |
|---|---|---|---|
| ss | 0.87 to 0.94 | 0.06 to 0.12 | 2.1 to 2.3 |
| tt | 0.86 to 0.90 | 0.10 to 0.14 | 1.7 to 1.8 |
| ff | 0.84 to 0.91 | 0.10 to 0.15 | 1.4 to 1.5 |

The gains were read 50 to 100 ns after the step; the bench now reads them 10 to 30 ns after it, where they converge in the time step (`doc/failures.rst`), and gives 0.86 to 0.87 at the three corners. The figures are from the oscillator bench's runs (`liplcsynth.oscillator.doublet`
at both ends of the lock range of the highest and lowest bands that reach the
output range), on the schematic. Two copies of the oscillator run side by side,
and a bench servo holds each gate's cycle mean at vgb, where it settles, until
one copy steps by 40 mV. The settled gain comes from a second pair held 40 mV
apart by the servo. The window ratios scatter by about 2 % from the tank's own
slow settling, and tau is the gate network's time constant from an AC run at
the operating point, scaled to the running share.

The transistor oscillator pre-charges its slow bias nodes while the logic holds
pre high in BIAS, and drives the varactor gates to their bias through the taps.
The module takes pre on its own pin, wired as in pll.sp, and while pre is high
its state follows vtune within pre_tau (0.1 us, about the taps' 20 kohm on the
gates' 5 pF). vtune's rise from 0 V at power-up therefore leaves nothing on the
gates when the search starts. Without the pin the state still lagged that rise
through the first count, which read 0.31 count high at tt and 98 MHz (band 11,
against a run started with vctrl settled). With it the first count reads 0.008
count high, which is vtune's own settling through the hold path. The step
response and the loop bench's model runs hold pre low.

The lock run also carries the oscillator's start-up settling. When the search
starts counting, the varactor gates' common mode and the tail's filtered gate
are still moving, so the tank runs a little off its settled frequency. The
model bench runs the start-up bench's measurement at its own corner and fref
(`liplcsynth.startup`: bias, oscillator, follower, hold and filter on
transistors from a vdd ramp, sequenced as the logic does it, and the
oscillator's sensitivity to each slow node). It fits the error that these two
nodes give from the first count to the end of the fourth as
A exp(-(t - t1) / tau), where t1 is the first count's start after reset
release. The module multiplies its rate by

    1 + start_error exp(-max(t - start_time, 0) / start_tau)

with start_error = A over the settled tank frequency, so every band moves by
the same share. The error is held before the first count, where only the
search's settling cycles see it. The pll_model instance takes the three values
(`osc_start_error`, `osc_start_time`, `osc_start_tau`) and defaults to none, so
the deck run by hand starts settled.

vtune's own settling through the hold path is the larger part of the start-up
bench's error, but it is left out of the fit, since the model's hold source and
filter already settle vctrl the same way. Against the start-up run at 98 MHz,
the model's vctrl was within 0.06 mV of the transistor vtune's distance from
its settled value at the first count at every corner (tt -2.68 against
-2.62 mV, ss -6.39 against -6.33 mV, ff -0.78 against -0.74 mV), so adding it
again would count it twice. For the same reason the gates' share of vtune's
settling after pre falls is taken off the gates' error before the fit, since
the model's doublet gives it as well. The bench computes it as share times
vtune less a state that follows the start-up run's vtune with tau from pre's
fall, with the share at the hold level (`liplcsynth.startup.gate_coupling`).

| Corner | fref (MHz) | A (MHz) | tau (us) | Carried, worst window (counts) | Every slow node (counts) | lock_us settled | lock_us with settling |
|---|---|---|---|---|---|---|---|
| tt | 98 | +0.154 | 6.26 | +0.010 | +0.021 | 14.074 | 14.074 |
| tt | 102 | +0.154 | 6.26 | +0.010 | +0.023 | 13.606 | 13.665 |
| ss | 98 | -0.176 | 3.52 | -0.010 | +0.024 | 14.247 | 14.074 |
| ss | 102 | -0.173 | 3.53 | -0.010 | +0.028 | 13.596 | 13.586 |
| ff | 98 | +0.379 | 3.41 | +0.021 | +0.023 | 14.267 | 14.206 |
| ff | 102 | +0.380 | 3.39 | +0.021 | +0.024 | 13.528 | 13.596 |

These are from the model bench (`signoff sim signoff/pll.toml model --corner
C`), with the blocks on the schematic but for the drawn pfdcp's extraction. The
settled column is the same lock deck run again with the instance's settling
taken out. Taking the doublet's share off lowered the carried error by 0.003
counts at tt and made it 0.006 counts more negative at ss, where vtune is still
6 mV from settled at the first count. The fit stays within 0.001 counts of the
carried error in every window. The settling is far from moving a search
decision, so the band at lock is the same with and without it, and only the
acquisition's start phase moves lock_us, by up to 0.17 us. The
measurement adds about 17 CPU s to each model bench run, as much as the
start-up bench itself.

The states turn at a quarter of the tank frequency, which is exactly what the
two CML stages deliver. At the tank's own 3.2 GHz a 20 us lock run would need
about four times as many steps. The trapezoidal rule slows a sampled rotation
by about (w h)^2 / 12, so the module prewarps its rate for the deck's largest
step. The divided clock then runs within about 5 ppm of the table at the step
response's 10 ps steps, and within 130 ppm at the lock run's 40 ps, a thirtieth
of one count of the band search. The deck
also sets `osc_tedge`: with it the module bounds the step near x's rising zero
crossing, which times the edges to about 1 ps. The lock run leaves it at 0,
since the lock detector samples 2.5 ns from the edges.

The loop's gain near lock is not the pump current. A 20 ps move of div
lengthens one pulse and shortens the other by some 14 ps each, and the CML
buffers' pulses are not yet fully formed at the locked on-time, so the drawn
cell's charge per cycle falls 1.77 to 2.0 times as fast as its current within
about 100 ps of zero offset, and at the current's own rate beyond. The model
bench holds vctrl at vdd/2 and steps div's fall against ref's by 0, +-20 and
+-400 ps (`liplcsynth.detector.charge_slope`). The line through the cycles
within 20 ps gives the slope, and its ratio to the pumps' mean current scales
the current at every point of the loop gain (`model.loop_current`). In the
deck, the first `t_raise` of a pulse's one-sided part, timed on a node that
empties between pulses, carries the current raised by `i_raise`, the ratio
less one. `t_raise` gives the charge at +-400 ps beyond the current's share.

| Corner | Slope (uA) | Pumps' mean (uA) | i_raise | t_raise (ps) |
|---|---|---|---|---|
| tt | 89.5 | 50.5 | 0.772 | 105 |
| ss | 79.4 | 39.8 | 0.999 | 124 |
| ff | 125.9 | 63.4 | 0.986 | 76 |

These are from the model bench at 98 MHz (`signoff sim signoff/pll.toml model
--corner C --samples 0`) on the extracted cell. The detector's on-times are
measured at the steering pairs' inputs, but what the pump delivers also
depends on its own switching, so the model keeps their sum and splits it to
give the net charge that the transistor pump leaves for coincident edges.

Near the rails the pump runs out of headroom. With UP held, the sink's current
falls from its full value about 0.4 V above vss to zero some 0.1 V above it,
and below that level the cell sources current. With DN held, the source's
current falls to zero within 10 mV of vdd. The model multiplies each current by

    tanh((vctrl - up_zero) / up_width)    for UP
    tanh((dn_zero - vctrl) / dn_width)    for DN

fitted through the two levels held near that rail. A long first pulse at
ACQUIRE's start can then take vctrl only as far as the zero level. Against the
held cell at 21 levels (tt) the fit is within 1.7 uA from 0.1 V to vdd, and
below up_zero it gives less of the reversed current than the cell does.

| Corner | up_zero (V) | up_width (V) | dn_zero (V) | dn_width (V) |
|---|---|---|---|---|
| tt | 0.110 | 0.105 | vdd - 0.002 | 0.151 |
| ss | 0.113 | 0.114 | vdd - 0.010 | 0.153 |
| ff | 0.083 | 0.120 | vdd + 0.000 | 0.165 |

The limit matters wherever the detector's state at ACQUIRE's start gives one
pulse most of a reference period long, since the filter's R keeps C1 out of
the first tens of ns and the whole charge lands on C2. The table below gives
vctrl's range from cp_en's rise to lock in the model bench's lock runs, both
columns on the same block measurements, the first from the decks before the
limit and the pre pin, rerun to write vctrl. Without them vctrl ran up to 1.1 V over vdd at ff and 102 MHz.
Both changes move the phase at ACQUIRE's start, so the two columns are not the
same pulse. Run with the limit taken out, the decks of the last column gave
-0.41 V at ff and 102 MHz (33 ns under vss) and 2.31 V at ff and 98 MHz.

| Corner | fref (MHz) | vctrl, linear pump, no pre (V) | vctrl, with both (V) |
|---|---|---|---|
| tt | 98 | 0.79 to 1.02 | 0.79 to 0.90 |
| tt | 102 | 0.90 to 1.60 | 0.71 to 1.30 |
| ss | 98 | 0.21 to 1.03 | 0.17 to 1.04 |
| ss | 102 | 0.66 to 2.16 | 0.71 to 1.33 |
| ff | 98 | 0.95 to 1.87 | 0.94 to 1.84 |
| ff | 102 | 0.67 to 3.00 | 0.11 to 0.99 |

## Re-trim under a slow drift

`make retrim` runs `tools/vco_drift.py --retrim` at one corner. It takes the
drift bench's worst target of each direction at 1.71 V, measures the model's
blocks at the start's temperature, and runs the lock deck on from the first
lock while the tank's frequency ramps by `osc_drift_error` from
`osc_drift_start` over `osc_drift_time` (instance parameters of pll_model,
none by default). The window comparators switch at vcwin's trip points at the
end's temperature, so the logic sees vc_lo or vc_hi as the transistor window
would give them. doc/retrim.rst holds the runs and their figures.

## Running it by hand

From the repository's root:

```
make model
ngspice benches/decks/model.sp
```

The deck's `.param` lines hold the typical corner's values from one bench run.
`benches/model.py` replaces them with its own corner's, compiles the model
afresh in its run folder, and runs the same deck.

| Figure | Meaning |
|---|---|
| bw_min_mhz, bw_max_mhz | least and greatest unity-gain frequency of the open loop over every band that reaches 3.136 to 3.264 GHz, vctrl swept over vdd/2 +- 0.3 V, with each band's lock point at the bench's fref |
| f3db_at_bw_min_mhz, f3db_at_bw_max_mhz | closed-loop -3 dB frequency at those two points |
| pm_min_deg | least phase margin over the same points |
| lock_us | reset release to lock, band search included, with the logic through d_cosim and the start-up settling |
| acquire_vctrl_min_v, acquire_vctrl_max_v | vctrl's least and greatest value in the lock run from cp_en's rise to lock |
| i_up_zero_v, i_up_width_v, i_dn_zero_v, i_dn_width_v | the pump's limit near the rails, up_zero, up_width, dn_zero and dn_width |
| startup_error_mhz, startup_tau_us | the fitted start-up settling that the lock run carries, A and tau |
| startup_window_counts | the start-up error of every slow node, worst count window, as the start-up bench gives it at this fref |
| startup_carried_counts | the same from the carried nodes alone |
| startup_fit_miss_counts | largest difference over the windows between the fit and the carried error |

The open-loop gain is Icp/(2 pi) Z(s) 2 pi |Kvco| / s / N with the follower's
pole, the doublet at each point's vtune and half a reference period of delay,
the delay taken as its exact phase (`liplcsynth.loopgain`). Every figure is from
the model, but for the startup_ ones, which come from the transistor start-up
run at the corner.
