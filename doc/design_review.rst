Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below comes with the case that
breaks the plan, how the design answers it, and the test or run that covers
it. Runs named here are benches of ``signoff/pll.toml``; a cover that comes
with a part not yet built is listed in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At lock the falling edges of ref and div coincide with 50 % duty, so
       div sampled on ref's rising edge sits in the flop's aperture and lock
       is declared at random; a rising-edge count reads 255 to 257.
     - high
     - Lock samples ref a quarter div period after div's falling edge (on
       ``divq``, see R16), counts div's falling edges, and needs 128 stable
       samples.
     - Logic bench (``rtl/tb/``) with falling-edge offsets of -80, 0 and
       +80 ps and a few ps of jitter over 10,000 cycles (row
       ``logic_bench``), and one-cycle slips (rows ``logic_slip_late``,
       ``logic_slip_early``).
   * - R2
     - With Kvco negative, sending UP to the sourcing pair made the loop
       positive feedback, and the top level could not reach the nets inside
       the drawn cell to fix it.
     - high
     - The sense is set inside ``pfdcp``: UP drives ``cmlbuf_p`` and the
       pump's sinking pair, DN the sourcing pair. ``pll.sp`` swaps nothing.
     - pfdcp bench (``correction_sign``, vctrl falls with ref 1 ns ahead);
       loop bench corrects a 1 ns start error.
   * - R3
     - At ss with a low local Kvco the exact crossover fell to 1.1 MHz: the
       short formula dropped C1/(C1+C2) and the varactor's capacitance on
       vctrl.
     - high
     - Exact crossover; R 47.4 kohm, C1 7.7 pF, C2 0.43 pF; varactors fed
       through 3.5 kohm; local Kvco 135 to 240 MHz/V at every lock point.
     - vco bench (local Kvco and vtune capacitance); unit tests of
       ``liplcsynth/loopgain.py`` against a hand-computed loop; model bench
       rows ``bw_low``, ``bw_high``, ``phase_margin``.
   * - R4
     - The search left f up to a step plus a count above target, so lock
       points at ss reached 1.24 V, where the sourcing stack leaves
       saturation and the phase error reaches about 95 ps.
     - high
     - The search ends on the nearer of two counted codes; window top
       vdd - 0.5 V; pump currents matched within 3 % over the lock range.
     - pfdcp bench, locked at both ends of the lock range with twelve
       mismatch samples at each corner, printing the pump currents.
   * - R5
     - An op amp on nfet_01v8 with a pfet_01v8 mirror cannot follow the
       window (|Vtp| near 1.05 V), so the dump node stops tracking.
     - high
     - Input pair nfet_01v8_lvt with a pfet_01v8_lvt mirror; range 0.5 V to
       vdd - 0.45 V.
     - opamp bench, row ``opamp_tracking`` (at most 5 mV) at every corner.
   * - R6
     - The varactor's C-V centre follows |Vtp| and the tank's common mode
       cannot move it, so local Kvco far from the centre falls to about
       70 MHz/V and the bandwidth below 1 MHz.
     - high
     - Varactor gates AC-coupled through MIM and biased near vss, with a
       second, raised segment to widen the transition.
     - vco bench (local Kvco over each lock range) at every corner; the
       crossings run once outside CI (pending).
   * - R7
     - Acquisition had no exit, so an unreachable lock point hung silently,
       and search_fail was judged from counts never taken.
     - medium
     - ACQUIRE times out after 768 cycles with acq_fail; code 0 gets a count
       of its own; explicit search_fail thresholds.
     - Logic bench cases: a target between codes 1 and 0 locks on code 0,
       an unreachable lock point times out and searches again, and an
       unreachable reference sets search_fail without hanging.
   * - R8
     - The lock budget left out the count that lock required: 17 us at
       98 MHz.
     - medium
     - Lock is declared from 128 stable phase samples; budget 15.1 us.
     - Model bench ``lock_us`` at 98 and 102 MHz with the logic through
       d_cosim (row ``lock_time``).
   * - R9
     - With an oscillating tank the pfdcp bench needs about 8.5 CPU minutes
       to settle, and a shortened run reads the phase error before it has
       settled.
     - medium
     - pfdcp closes on a behavioural oscillator with the transistor
       oscillator's measured gain and vctrl load, and fails while its phase
       error still moves by more than 1 ps over its last 20 cycles.
     - pfdcp bench (``drift_lo_ps``, ``drift_hi_ps``); each bench prints
       ``cpu_s``.
   * - R10
     - The monitor's trip budget was 1.48 % against 1.5 %, with the
       averaging error largest at ss.
     - medium
     - Comparator 3-sigma offset at most 10 mV; every term budgeted at
       1.71 V (1.2 %).
     - dutymon bench, rows ``monitor_low`` and ``monitor_high`` at every
       corner with twelve samples, and the monitor at the crossings
       (``doc/crossings.rst``). The average of the buffer's real edges came
       out 0.35 to 0.88 % under duty times vdd, not 0.3 %, so the taps sit
       at 0.4118 and 0.575 vdd to match it.

A second review of the plan added the case below. It was confirmed by
simulation before the fix (``tools/vco_drift.py``, schematic, 1.71 V).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band search runs cold and leaves the lock point near the bottom
       of the lock range; the chip then heats with the code frozen. The
       varactor's C-V centre follows |Vtp|, so holding the frequency needs
       vctrl below the window (or above it when a hot start cools). At tt and
       ss the oscillator at fixed vctrl moved about 4 % from -40 to 125 C, and
       the vctrl that holds 3.2 GHz moved by +0.58 V (cooling) and -0.73 V
       (heating), against a window of 0.55 V to vdd - 0.5 V.
     - high
     - The varactor gate bias tracks |Vtp| through a replica finger, and the
       oscillator's tail current is set from vdd across a res_high_po rather
       than by the constant-gm bias. The vctrl move is now at most 0.15 V.
       Open: a search that ends 0.22 V from vdd/2 plus that drift can still
       reach the window's edge; a one-step re-trim of the band by the logic
       is the planned answer (``signoff/pending``).
     - drift bench, row ``drift_window`` (code from the search at one
       temperature and supply limit, loop at the other, at every corner).

The first loop on transistors was reviewed as netlists and waveforms, and a
reviewer then worked cases through the revised plan by hand. Their findings
and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The varactor's source, drain and well put 1.03 to 1.3 pF on vctrl,
       which a 3.5 kohm feed can't hide at 2 MHz. C1/C2 fell to about 5, the
       margin to 34 to 45 deg, and the transistor loop undershot a 1 ns step
       to -700 ps at tt.
     - high
     - A unity-gain follower (``vbuf``) drives the varactor's node vtune
       from vctrl, so the filter sees only its input. C2 was lowered to
       about 0.30 pF on vctrl.
     - model bench rows ``bw_low``, ``bw_high``, ``phase_margin``; loop
       bench's ``step_error_pct`` against the model (``model_match``).
   * - R12
     - The loop bench ended 46 to 71 ps behind while the pfdcp bench gave 3
       to 29 ps, with vctrl still falling about 20 mV/us: a slow node inside
       the oscillator was still settling from its preset.
     - medium
     - The loop bench presets the varactor's bias nodes, vtune and the tank
       from its settled oscillator runs, and fails when vctrl moves more
       than 1 mV/us over its last 32 cycles.
     - loop bench (``vctrl_slope_mv_per_us``, ``final_offset_ps``) beside
       the pfdcp bench's ``spe_ps`` at the same corner.
   * - R13
     - Two of 36 mismatch samples still moved after 2 us, so the mismatch
       row had no value.
     - medium
     - The damping of R11; a sample that has not settled fails. Step marks
       around ref's edges keep the behavioural divider's edges resolved, and
       a stacked native input pair holds the op amp's offset to 5 mV rms.
     - pfdcp bench, all 36 samples (row ``spe_mismatch``).
   * - R14
     - With UP stuck, vctrl reaches 0.09 V; a divider that miscounts there
       holds the loop at the rail for good.
     - medium
     - The dividers divide right with vtune at either rail for codes 0 and
       15; the logic raises loss of lock from its count and searches again.
     - vco bench's divider check at the rails (row ``divider_range``); logic
       bench case with vctrl at the rail while locked.
   * - R15
     - With the follower's 30 MHz pole, the feed's 29 MHz pole and C2 at
       0.43 pF the margin at Kvco 240 MHz/V, Icp 39 uA and 98 MHz was 48 deg.
     - high
     - The feed resistor is gone and C2 is about 0.30 pF.
     - model bench rows at every corner; unit test of the crossover routine
       with this case (``tests/test_loopgain.py``). The review's 48.2 and
       57.7 deg match Icp 50 uA; at 39 uA the routine gives 52.2 and
       60.1 deg, and both review figures stay in the tests as listed misses.
   * - R16
     - A quarter-period delay through kit delay cells spreads 0.66 to 2
       times between the Liberty corners, so the lock sample could land on
       div's edge.
     - high
     - ``divq``, the TSPC divider's second stage, runs at twice div's rate
       and falls a quarter div period after each edge of div. ref is sampled
       on its fall while div is low, a quarter period after div falls, once
       per div period.
     - logic bench cases at -80, 0 and +80 ps, a whole-cycle slip late and
       early, and an oscillator 0.2 % off (rows ``logic_bench``,
       ``logic_slip_late``, ``logic_slip_early``, ``logic_off_frequency``);
       the loop bench prints ``divq_lag`` as a share of div's period.
   * - R17
     - At 1.71 V a search that ends 0.22 V from vdd/2 plus 0.15 V of
       temperature drift takes a frozen band under the 0.5 V floor, and
       nothing notices.
     - medium
     - ``vcwin`` flags vtune near either edge of the window; in LOCKED with
       ``retrim_en`` a flag held 64 cycles steps the band one code toward
       the centre and re-acquires.
     - logic bench case of a flag held 63 and 64 cycles in LOCKED; vcwin
       bench (trip points at every corner and crossing); the drift bench's
       worst cases re-trimmed in the model (``make retrim``,
       ``doc/retrim.rst``).
   * - R18
     - The pfdcp and jitter benches had no follower, so pfdcp would close on
       the varactor's capacitance on vctrl again.
     - medium
     - vbuf joins the pfdcp bench, which closes through it onto the
       oscillator's capacitance on vtune; vbuf has a bench of its own.
     - pfdcp bench; vbuf bench; the jitter bench's ``rj_follower_ps``
       (0.20 ps at ss, an estimate, against its 0.3 ps share).
   * - R19
     - A longer run can't remove R12's offset within a corner's 30 minutes:
       the varactor bias settles with about 0.33 us.
     - medium
     - Preset from a settled oscillator run (R12).
     - loop bench's slope check.

The tree with the drawn detector-pump cell, the behavioural model and the
noise budget was reviewed the same way, as netlists and code, with its CI
run on a clean clone. These findings and their covers:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The band search counted 0.8 us after bias_en, while the varactor
       gates (150 kohm into 5.8 pF a side) were still about 230 mV low at ss
       and the tail's 25 kHz gate filter was still charging, so a count could
       read 1.4 counts low and end the search one code off.
     - high
     - The oscillator has a pre-charge input ``pre``, which the logic holds
       high through BIAS (160 ref cycles, 1.63 us at 98 MHz). It ties the
       tail gate to its reference, charges va's capacitor from a buffer and
       drives the varactor gates from a copy of vgb. The model's lock run
       carries the frequency error left at the first count.
     - start-up bench, row ``window_error_counts`` (at most 0.25 count at
       every corner, from a vdd ramp with the logic's sequence); model
       bench's ``lock_us`` with the measured settling.
   * - R21
     - The drift bench held only 3.2 GHz, whose search residual is small,
       so drift_window read 0.066 V met while a target S/2 + q off a band's
       centre, heated at 1.71 V, goes under the window.
     - high
     - The drift bench searches as the logic does and holds the output
       range's ends and every searched code's worst targets. The window
       comparator and the re-trim answer the miss.
     - drift bench (row ``drift_window``): a held code whose vctrl passes
       vcwin's measured trip point steps one code toward the centre, as
       the logic does, and the row takes the least margin of the vctrl
       actually held; the frozen margin is printed beside it. The model
       shows the step and the second lock (``doc/retrim.rst``).
   * - R22
     - A vtune step couples 10 to 15 % onto the AC-coupled varactor gates,
       which leak back over 1.4 to 2.3 us, so the loop sees 0.84 to 0.87 of
       the settled Kvco at its crossover, which no model carried.
     - high
     - The oscillator bench measures the fast and the settled gain; the
       Verilog-A oscillator, the behavioural oscillator of the pfdcp and
       settling runs and the loop gain carry the doublet, and the filter
       is set with it in the loop gain.
     - vco bench (``kvco_fast_ratio``); model bench rows ``bw_low``,
       ``bw_high``, ``phase_margin``; ``make whole-loop``
       (``doc/whole_loop.rst``).
   * - R23
     - Merged extracted fingers carried one finger's width with m, and the
       schematics' matched m= devices likewise, so each drew one finger's
       mismatch, the square root of the count too large.
     - medium
     - The merge writes one instance of the summed width with nf; the
       drawn cell's blocks, the bias block and the follower use single
       instances of their summed width. The oscillator's decks now start
       the tank on its orbit, so its pairs, tail, reference and bank
       switches are single summed-width instances too, and each varactor
       half is four instances of 30 or 31 fingers.
     - ``tests/test_merge_fingers.py``; up and down current sigma of the
       merged and unmerged extraction over 120 seeds within 13 and 15 %;
       pfdcp bench row ``spe_mismatch`` on the corrected merge;
       ``tests/test_oscillator_decks.py`` (no m= on the oscillator's
       transistors, every deck's start on the orbit).
   * - R24
     - In the drawn cell the sourcing pair turned on about 19 ps after the
       sinking pair, and the static phase error moved 21 to 44 ps from the
       schematic's.
     - medium
     - The sourcing pair's balance followed its wiring through cmlbuf_n's
       slow edges, so cmlbuf_n runs at 360 uA with half its loads and sits
       beside the pump's sourcing inputs (skew 0.1 to 2 ps). The detector's
       reset stacks were sized up against their drawn wiring, and the
       complementary outputs' routes spread apart. Nominal, the extracted
       cell's spe is within 8.4 ps of the schematic's at tt, ss and ff.
     - pfdcp bench on the extraction against the schematic at tt, ss and
       ff, with each pair's on-time printed (``on_snk_*``, ``on_src_*``).
   * - R25
     - Near lock the cell's charge grows 1.8 to 2 times its pump current,
       so the locked loop crossed over at up to 4.85 MHz.
     - high
     - Loop gain taken from the measured slope; filter 28.4 kohm, 13.5 pF.
     - model bench rows ``model_gain``, ``bw_high``, ``phase_margin``.
   * - R26
     - divq runs at twice div's rate; ref, sampled on every fall, read low
       at any phase, so slips and a 0.2 % offset kept lock.
     - high
     - The sample loads only while div is low.
     - logic bench rows ``logic_slip_early``, ``logic_off_frequency``.

Cases answered without a change to the row's design
---------------------------------------------------

Two items that stood on the pending list are answered by the fixes that the
review itself chose, and are kept here with their figures.

The pump's low clamp does not hold vctrl inside the window when UP sticks:
vctrl falls to 0.09 V, and a clamp strong enough to hold it leaks about 1 uA
at ss inside the lock range, which the static phase error can't afford. This
is R14's case. Its fix does not rely on the clamp: the dividers count right
with vtune at either rail for codes 0 and 15 at every corner (vco bench,
``div_miscount_rails``), and the logic raises loss of lock from its count
and searches again (logic bench).

The whole transistor loop can't settle to 1 mV/us within a corner's 30 CPU
minutes, so the loop bench uses the specification's two runs in its place:
the settling run on the behavioural oscillator and dividers, and ten
reference cycles on transistors started in lock. ``make whole-loop`` runs
the whole transistor loop at tt for 3 us after a 1 ns step (4047 CPU s,
``doc/whole_loop.rst``). It follows the model within 3.9 %, but ends with
vctrl still falling 16.7 mV/us, because its 40 ns preset leaves the varactor
gates and the tail gate unsettled.
