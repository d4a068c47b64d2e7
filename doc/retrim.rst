Re-trim in the model
====================

A search at one end of the temperature range leaves the loop on a band code,
and the tank's frequency then drifts as the die heats or cools. The loop
follows with vctrl, and once vtune has been past one of vcwin's trip points
for 64 reference cycles in LOCKED, the logic steps the band one code toward
the centre and acquires again. The drift bench judges this from held
transistor points. Here the worst case of each direction at 1.71 V runs in
the model (``model/loop.sp``) with the logic through d_cosim, to show the
flag, the step and the second lock in time.

Each corner's rows come from one run of ``make retrim``, which runs
``tools/vco_drift.py --retrim`` on the schematic at the corner's transistors
and passives. It first runs the drift bench's measurement at 1.71 V and takes
the target and searched code with the least frozen margin for heating (-40 C
to 125 C) and for cooling (125 C to -40 C). The model's blocks are then
measured at the start's temperature and 1.71 V, and the run goes from reset
release through the search and the first lock. From 20 us on, the tank's
frequency is ramped over 20 us, and the run ends 8 us after the ramp. The
window comparators switch at vcwin's trip points measured at the end's
temperature.

The drift bench takes the targets S/2 + q from each code's centre, a bound
that lies past the last target that the search surely leaves on the code: at
the bound the search of the drift bench's own table can end on the
neighbouring code. The model's target is therefore moved toward the code's
centre until the search over the model's own table ends on the code however
each count falls (a count holds one edge more or not as div's phase falls).
The ramp is the drift measured at the bench's target, made larger where
needed, in the same direction, so that the frozen code's lock point at the end
is as far out as the drift bench's. The run then covers the bound's residual
on top of the measured drift. Both drifts are listed. The ramp is
compressed in time, but it still lasts some 160 times the loop's time
constant. vctrl does run on past the trip point for the 67 cycles from the
flag to the step (64 held, two of the synchroniser, one of the code
register), about 10 mV at ss, which a real temperature drift would not.

Margins are the distance of vctrl, averaged over each reference cycle to take
out the pump's ripple, to the nearer edge of the control window (0.55 V to
vdd - 0.5 V). The least one is taken from the first lock to the end of the
run, so it holds the overshoot past the trip point and the second
acquisition. "Locked again" is 1 when lock is high at the end and, where the
band changed, fell after the change. The CPU time is the corner's whole run:
the drift measurement, both fits and both runs. Every figure is from the
model, but for the drift bench's and the trip points, which come from
transistor runs of the schematic at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1v71_cooling
     - tt 1v71_heating
     - ss 1v71_cooling
     - ss 1v71_heating
     - ff 1v71_cooling
     - ff 1v71_heating
   * - Corner
     - tt
     - tt
     - ss
     - ss
     - ff
     - ff
   * - Case
     - 1v71_cooling
     - 1v71_heating
     - 1v71_cooling
     - 1v71_heating
     - 1v71_cooling
     - 1v71_heating
   * - Target (GHz)
     - 3.2203
     - 3.2347
     - 3.2729
     - 3.2348
     - 3.1673
     - 3.2109
   * - Searched code
     - 9
     - 9
     - 5
     - 7
     - 13
     - 12
   * - Measured drift (ppm)
     - 5196
     - -6748
     - 7045
     - -9438
     - 3009
     - -4253
   * - Drift run (ppm)
     - 5196
     - -13682
     - 11211
     - -17990
     - 3009
     - -10644
   * - vctrl at lock (V)
     - 0.790
     - 0.803
     - 0.956
     - 0.816
     - 0.802
     - 0.809
   * - Drift bench at the start (V)
     - 0.673
     - 0.687
     - 1.016
     - 0.687
     - 0.668
     - 0.684
   * - Drift bench frozen at the end (V)
     - 0.770
     - 0.554
     - 1.125
     - 0.507
     - 0.735
     - 0.594
   * - Low trip (V)
     - 0.590
     - 0.590
     - 0.589
     - 0.590
     - 0.590
     - 0.590
   * - High trip (V)
     - 1.170
     - 1.169
     - 1.170
     - 1.169
     - 1.169
     - 1.171
   * - vctrl as the flag rises (V)
     -
     - 0.585
     -
     - 0.588
     -
     -
   * - Flag to step (cycles)
     -
     - 67
     -
     - 67
     -
     -
   * - vctrl at the step (V)
     -
     - 0.580
     -
     - 0.575
     -
     -
   * - Re-trims
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0
   * - Final code
     - 9
     - 8
     - 5
     - 6
     - 13
     - 12
   * - Locked again
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Final vctrl (V)
     - 0.876
     - 0.788
     - 1.129
     - 0.769
     - 0.858
     - 0.598
   * - Final margin (V)
     - 0.326
     - 0.238
     - 0.081
     - 0.219
     - 0.308
     - 0.048
   * - Least margin (V)
     - 0.235
     - 0.024
     - 0.078
     - 0.024
     - 0.245
     - 0.035
   * - Drift bench's margin (V)
     - 0.123
     - 0.040
     - 0.085
     - 0.040
     - 0.118
     - 0.044
   * - CPU (s)
     - 600
     - 600
     - 632
     - 632
     - 623
     - 623
   * - Commit
     - 0a62305+
     - 0a62305+
     - 0a62305+
     - 0a62305+
     - 0a62305+
     - 0a62305+
