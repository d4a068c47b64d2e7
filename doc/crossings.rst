Crossings
=========

The specification's corners pair slow transistors with high resistors and
capacitors, a hot and low supply, and fast transistors with the opposite. The
crossings pair them the other way. Each block's shortest bench runs once at
each of them, and so do the model and jitter benches. The window comparator's
bench has no rows, so its trip points, kickback spur and power are listed as
printed. The figures come without
mismatch samples and were written by ``tools/crossings.py`` from runs at the
commits listed, where a + marks a tree with uncommitted changes to its
circuits or benches. The benches that hold the drawn pfdcp (pfdcp, model and
jitter) simulate its extraction at commits that have its layout, and its
schematic before that. Every other block is simulated from its schematic, and
signoff's verdicts say "schematic" wherever a bench holds any schematic cell.

Where a crossing keeps its process corner's passives, ``signoff sim`` runs
that corner with its supply and temperature moved (``--corner ss --at
temp=-40 --at vdd=1.71``). signoff sim can't swap the passives, so the other
two crossings are corners of a generated configuration that includes
``signoff/pll.toml``. A row's own sweep is passed on whole, so the model
runs at both reference frequencies of its rows (``--at
fref=98000000.0,102000000.0``) and its CPU time is the sum of the two runs.
The jitter row is judged at ss alone, and a miss at a fast crossing is listed
without failing the table. The drift bench sets its own supplies and
temperatures, so at a crossing only its transistors and passives differ from a
corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - Case
   * - slow_cold
     - ss
     - 1.71
     - -40
     - high
     - slow transistors at -40 C and 1.71 V
   * - fast_hot
     - ff
     - 1.71
     - 125
     - low
     - fast transistors at 125 C and 1.71 V
   * - slow_rc_low
     - ss
     - 1.71
     - 125
     - low
     - slow transistors with low resistors and capacitors
   * - fast_rc_high
     - ff
     - 1.89
     - -40
     - high
     - fast transistors with high resistors and capacitors

Results
-------

Runs that failed or missed a binding row: model at fast_hot, model at fast_rc_high, jitter at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 8 12 16 10 38 6 8

   * - Bench
     - Crossing
     - Row
     - Result
     - Figure
     - CPU s
     - Commit
   * - vbuf
     - slow_cold
     - vbuf_bw
     - met
     - 34.24 MHz (at least 30) at ss temp=-40.0 vdd=1.71
     - 15
     - cf6e587
   * - vbuf
     - slow_cold
     - vbuf_cin
     - met
     - 13.44 fF (at most 20) at ss temp=-40.0 vdd=1.71
     - 15
     - cf6e587
   * - vbuf
     - slow_cold
     - vbuf_range_low
     - met
     - 0.1597 V (at most 0.5) at ss temp=-40.0 vdd=1.71
     - 15
     - cf6e587
   * - vbuf
     - slow_cold
     - vbuf_range_high
     - met
     - 0.1497 V (at most 0.45) at ss temp=-40.0 vdd=1.71
     - 15
     - cf6e587
   * - vbuf
     - slow_cold
     - vbuf_offset
     - met
     - 0.107 mV (at most 10) at ss temp=-40.0 vdd=1.71
     - 15
     - cf6e587
   * - vbuf
     - fast_hot
     - vbuf_bw
     - met
     - 58.7 MHz (at least 30) at ff temp=125.0 vdd=1.71
     - 18
     - cf6e587
   * - vbuf
     - fast_hot
     - vbuf_cin
     - met
     - 14.75 fF (at most 20) at ff temp=125.0 vdd=1.71
     - 18
     - cf6e587
   * - vbuf
     - fast_hot
     - vbuf_range_low
     - met
     - 0.3102 V (at most 0.5) at ff temp=125.0 vdd=1.71
     - 18
     - cf6e587
   * - vbuf
     - fast_hot
     - vbuf_range_high
     - met
     - 0.357 V (at most 0.45) at ff temp=125.0 vdd=1.71
     - 18
     - cf6e587
   * - vbuf
     - fast_hot
     - vbuf_offset
     - met
     - 0.705 mV (at most 10) at ff temp=125.0 vdd=1.71
     - 18
     - cf6e587
   * - vbuf
     - slow_rc_low
     - vbuf_bw
     - met
     - 59.91 MHz (at least 30) at slow_rc_low
     - 18
     - cf6e587
   * - vbuf
     - slow_rc_low
     - vbuf_cin
     - met
     - 13.93 fF (at most 20) at slow_rc_low
     - 18
     - cf6e587
   * - vbuf
     - slow_rc_low
     - vbuf_range_low
     - met
     - 0.313 V (at most 0.5) at slow_rc_low
     - 18
     - cf6e587
   * - vbuf
     - slow_rc_low
     - vbuf_range_high
     - met
     - 0.3456 V (at most 0.45) at slow_rc_low
     - 18
     - cf6e587
   * - vbuf
     - slow_rc_low
     - vbuf_offset
     - met
     - 0.731 mV (at most 10) at slow_rc_low
     - 18
     - cf6e587
   * - vbuf
     - fast_rc_high
     - vbuf_bw
     - met
     - 38.03 MHz (at least 30) at fast_rc_high
     - 23
     - cf6e587
   * - vbuf
     - fast_rc_high
     - vbuf_cin
     - met
     - 13.64 fF (at most 20) at fast_rc_high
     - 23
     - cf6e587
   * - vbuf
     - fast_rc_high
     - vbuf_range_low
     - met
     - 0.1406 V (at most 0.5) at fast_rc_high
     - 23
     - cf6e587
   * - vbuf
     - fast_rc_high
     - vbuf_range_high
     - met
     - 0.1557 V (at most 0.45) at fast_rc_high
     - 23
     - cf6e587
   * - vbuf
     - fast_rc_high
     - vbuf_offset
     - met
     - 0.41 mV (at most 10) at fast_rc_high
     - 23
     - cf6e587
   * - opamp
     - slow_cold
     - opamp_tracking
     - met
     - 3.538 mV (at most 5) at ss temp=-40.0 vdd=1.71
     - 7
     - cf6e587
   * - opamp
     - fast_hot
     - opamp_tracking
     - met
     - 3.65 mV (at most 5) at ff temp=125.0 vdd=1.71
     - 5
     - cf6e587
   * - opamp
     - slow_rc_low
     - opamp_tracking
     - met
     - 1.894 mV (at most 5) at slow_rc_low
     - 5
     - cf6e587
   * - opamp
     - fast_rc_high
     - opamp_tracking
     - met
     - 1.543 mV (at most 5) at fast_rc_high
     - 13
     - cf6e587
   * - outbuf
     - slow_cold
     - duty
     - met
     - 49.57 % (at least 45, at most 55) at ss temp=-40.0 vdd=1.71
     - 17
     - cf6e587
   * - outbuf
     - fast_hot
     - duty
     - met
     - 50.873 % (at least 45, at most 55) at ff temp=125.0 vdd=1.71
     - 16
     - cf6e587
   * - outbuf
     - slow_rc_low
     - duty
     - met
     - 50.584 % (at least 45, at most 55) at slow_rc_low
     - 17
     - cf6e587
   * - outbuf
     - fast_rc_high
     - duty
     - met
     - 50.495 % (at least 45, at most 55) at fast_rc_high
     - 16
     - cf6e587
   * - dutymon
     - slow_cold
     - trip_lo_pct
     - printed
     - 42.473
     - 10
     - df3c122+
   * - dutymon
     - slow_cold
     - trip_hi_pct
     - printed
     - 58.406
     - 10
     - df3c122+
   * - dutymon
     - slow_cold
     - power_mw
     - printed
     - 0.0851
     - 10
     - df3c122+
   * - dutymon
     - fast_hot
     - trip_lo_pct
     - printed
     - 41.673
     - 9
     - df3c122+
   * - dutymon
     - fast_hot
     - trip_hi_pct
     - printed
     - 57.746
     - 9
     - df3c122+
   * - dutymon
     - fast_hot
     - power_mw
     - printed
     - 0.1094
     - 9
     - df3c122+
   * - dutymon
     - slow_rc_low
     - trip_lo_pct
     - printed
     - 41.806
     - 9
     - df3c122+
   * - dutymon
     - slow_rc_low
     - trip_hi_pct
     - printed
     - 57.755
     - 9
     - df3c122+
   * - dutymon
     - slow_rc_low
     - power_mw
     - printed
     - 0.105
     - 9
     - df3c122+
   * - dutymon
     - fast_rc_high
     - trip_lo_pct
     - printed
     - 42.016
     - 12
     - df3c122+
   * - dutymon
     - fast_rc_high
     - trip_hi_pct
     - printed
     - 58.151
     - 12
     - df3c122+
   * - dutymon
     - fast_rc_high
     - power_mw
     - printed
     - 0.1107
     - 12
     - df3c122+
   * - vcwin
     - slow_cold
     - trip_lo_v
     - printed
     - 0.5894
     - 17
     - 7fa20a7+
   * - vcwin
     - slow_cold
     - trip_hi_v
     - printed
     - 1.1704
     - 17
     - 7fa20a7+
   * - vcwin
     - slow_cold
     - kick_spur_dbc
     - printed
     - -104.04
     - 17
     - 7fa20a7+
   * - vcwin
     - slow_cold
     - power_uw
     - printed
     - 60.28
     - 17
     - 7fa20a7+
   * - vcwin
     - fast_hot
     - trip_lo_v
     - printed
     - 0.59
     - 16
     - 7fa20a7+
   * - vcwin
     - fast_hot
     - trip_hi_v
     - printed
     - 1.1711
     - 16
     - 7fa20a7+
   * - vcwin
     - fast_hot
     - kick_spur_dbc
     - printed
     - -88.78
     - 16
     - 7fa20a7+
   * - vcwin
     - fast_hot
     - power_uw
     - printed
     - 74.25
     - 16
     - 7fa20a7+
   * - vcwin
     - slow_rc_low
     - trip_lo_v
     - printed
     - 0.5905
     - 17
     - 7fa20a7+
   * - vcwin
     - slow_rc_low
     - trip_hi_v
     - printed
     - 1.1686
     - 17
     - 7fa20a7+
   * - vcwin
     - slow_rc_low
     - kick_spur_dbc
     - printed
     - -89.6
     - 17
     - 7fa20a7+
   * - vcwin
     - slow_rc_low
     - power_uw
     - printed
     - 71.74
     - 17
     - 7fa20a7+
   * - vcwin
     - fast_rc_high
     - trip_lo_v
     - printed
     - 0.6516
     - 21
     - 7fa20a7+
   * - vcwin
     - fast_rc_high
     - trip_hi_v
     - printed
     - 1.2936
     - 21
     - 7fa20a7+
   * - vcwin
     - fast_rc_high
     - kick_spur_dbc
     - printed
     - -100.93
     - 21
     - 7fa20a7+
   * - vcwin
     - fast_rc_high
     - power_uw
     - printed
     - 77.28
     - 21
     - 7fa20a7+
   * - drift
     - slow_cold
     - drift_window
     - met
     - 0.0399 V (at least 0) at ss temp=-40.0 vdd=1.71
     - 204
     - df3c122+
   * - drift
     - fast_hot
     - drift_window
     - met
     - 0.0442 V (at least 0) at ff temp=125.0 vdd=1.71
     - 214
     - df3c122+
   * - drift
     - slow_rc_low
     - drift_window
     - met
     - 0.0405 V (at least 0) at slow_rc_low
     - 197
     - df3c122+
   * - drift
     - fast_rc_high
     - drift_window
     - met
     - 0.039 V (at least 0) at fast_rc_high
     - 219
     - df3c122+
   * - vco
     - slow_cold
     - range_low
     - met
     - 2.83008 GHz (at most 3.136) at ss temp=-40.0 vdd=1.71
     - 365
     - cf6e587
   * - vco
     - slow_cold
     - range_high
     - met
     - 3.6939 GHz (at least 3.264) at ss temp=-40.0 vdd=1.71
     - 365
     - cf6e587
   * - vco
     - slow_cold
     - band_overlap
     - met
     - 1.69968 step (at least 0.25) at ss temp=-40.0 vdd=1.71
     - 365
     - cf6e587
   * - vco
     - slow_cold
     - divider_range
     - met
     - 0 count (at most 0) at ss temp=-40.0 vdd=1.71
     - 365
     - cf6e587
   * - vco
     - fast_hot
     - range_low
     - met
     - 3.02811 GHz (at most 3.136) at ff temp=125.0 vdd=1.71
     - 350
     - cf6e587
   * - vco
     - fast_hot
     - range_high
     - met
     - 3.76632 GHz (at least 3.264) at ff temp=125.0 vdd=1.71
     - 350
     - cf6e587
   * - vco
     - fast_hot
     - band_overlap
     - met
     - 1.89091 step (at least 0.25) at ff temp=125.0 vdd=1.71
     - 350
     - cf6e587
   * - vco
     - fast_hot
     - divider_range
     - met
     - 0 count (at most 0) at ff temp=125.0 vdd=1.71
     - 350
     - cf6e587
   * - vco
     - slow_rc_low
     - range_low
     - met
     - 3.04534 GHz (at most 3.136) at slow_rc_low
     - 364
     - cf6e587
   * - vco
     - slow_rc_low
     - range_high
     - met
     - 3.79919 GHz (at least 3.264) at slow_rc_low
     - 364
     - cf6e587
   * - vco
     - slow_rc_low
     - band_overlap
     - met
     - 2.15694 step (at least 0.25) at slow_rc_low
     - 364
     - cf6e587
   * - vco
     - slow_rc_low
     - divider_range
     - met
     - 0 count (at most 0) at slow_rc_low
     - 364
     - cf6e587
   * - vco
     - fast_rc_high
     - range_low
     - met
     - 2.79126 GHz (at most 3.136) at fast_rc_high
     - 477
     - cf6e587
   * - vco
     - fast_rc_high
     - range_high
     - met
     - 3.64672 GHz (at least 3.264) at fast_rc_high
     - 477
     - cf6e587
   * - vco
     - fast_rc_high
     - band_overlap
     - met
     - 1.72084 step (at least 0.25) at fast_rc_high
     - 477
     - cf6e587
   * - vco
     - fast_rc_high
     - divider_range
     - met
     - 0 count (at most 0) at fast_rc_high
     - 477
     - cf6e587
   * - pfdcp
     - slow_cold
     - spe
     - met
     - 39.94 ps (at most 80) at ss temp=-40.0 vdd=1.71
     - 107
     - 0a62305+
   * - pfdcp
     - slow_cold
     - spe_tight
     - met
     - 39.94 ps (at most 40) at ss temp=-40.0 vdd=1.71
     - 107
     - 0a62305+
   * - pfdcp
     - slow_cold
     - ref_spur
     - met
     - -83.08 dBc (at most -45) at ss temp=-40.0 vdd=1.71
     - 107
     - 0a62305+
   * - pfdcp
     - fast_hot
     - spe
     - met
     - 32.84 ps (at most 80) at ff temp=125.0 vdd=1.71
     - 103
     - 0a62305+
   * - pfdcp
     - fast_hot
     - spe_tight
     - met
     - 32.84 ps (at most 40) at ff temp=125.0 vdd=1.71
     - 103
     - 0a62305+
   * - pfdcp
     - fast_hot
     - ref_spur
     - met
     - -76.59 dBc (at most -45) at ff temp=125.0 vdd=1.71
     - 103
     - 0a62305+
   * - pfdcp
     - slow_rc_low
     - spe
     - met
     - 39.55 ps (at most 80) at slow_rc_low
     - 107
     - 0a62305+
   * - pfdcp
     - slow_rc_low
     - spe_tight
     - met
     - 39.55 ps (at most 40) at slow_rc_low
     - 107
     - 0a62305+
   * - pfdcp
     - slow_rc_low
     - ref_spur
     - met
     - -71.26 dBc (at most -45) at slow_rc_low
     - 107
     - 0a62305+
   * - pfdcp
     - fast_rc_high
     - spe
     - met
     - 16.27 ps (at most 80) at fast_rc_high
     - 118
     - 0a62305+
   * - pfdcp
     - fast_rc_high
     - spe_tight
     - met
     - 16.27 ps (at most 40) at fast_rc_high
     - 118
     - 0a62305+
   * - pfdcp
     - fast_rc_high
     - ref_spur
     - met
     - -80.51 dBc (at most -45) at fast_rc_high
     - 118
     - 0a62305+
   * - model
     - slow_cold
     - bw_low
     - met
     - 1.49088 MHz (at least 1.2) at ss fref=98000000.0 temp=-40.0 vdd=1.71; 2 values from 1.4909 to 1.5544
     - 394
     - 0a62305+
   * - model
     - slow_cold
     - bw_high
     - met
     - 2.63418 MHz (at most 3) at ss fref=102000000.0 temp=-40.0 vdd=1.71; 2 values from 2.6023 to 2.6342
     - 394
     - 0a62305+
   * - model
     - slow_cold
     - phase_margin
     - met
     - 53.3667 deg (at least 50) at ss fref=98000000.0 temp=-40.0 vdd=1.71; 2 values from 53.367 to 54.775
     - 394
     - 0a62305+
   * - model
     - slow_cold
     - lock_time
     - met
     - 14.196 us (at most 20) at ss fref=98000000.0 temp=-40.0 vdd=1.71; 2 values from 13.527 to 14.196
     - 394
     - 0a62305+
   * - model
     - fast_hot
     - bw_low
     - missed
     - 1.1327 MHz (at least 1.2) at ff fref=98000000.0 temp=125.0 vdd=1.71; 2 values from 1.1327 to 1.1503, 2 outside
     - 375
     - 0a62305+
   * - model
     - fast_hot
     - bw_high
     - met
     - 2.20776 MHz (at most 3) at ff fref=102000000.0 temp=125.0 vdd=1.71; 2 values from 2.1972 to 2.2078
     - 375
     - 0a62305+
   * - model
     - fast_hot
     - phase_margin
     - met
     - 56.5042 deg (at least 50) at ff fref=98000000.0 temp=125.0 vdd=1.71; 2 values from 56.504 to 57.004
     - 375
     - 0a62305+
   * - model
     - fast_hot
     - lock_time
     - met
     - 14.1552 us (at most 20) at ff fref=98000000.0 temp=125.0 vdd=1.71; 2 values from 13.596 to 14.155
     - 375
     - 0a62305+
   * - model
     - slow_rc_low
     - bw_low
     - met
     - 1.51016 MHz (at least 1.2) at slow_rc_low fref=98000000.0; 2 values from 1.5102 to 1.5123
     - 378
     - 0a62305+
   * - model
     - slow_rc_low
     - bw_high
     - met
     - 2.39907 MHz (at most 3) at slow_rc_low fref=102000000.0; 2 values from 2.3932 to 2.3991
     - 378
     - 0a62305+
   * - model
     - slow_rc_low
     - phase_margin
     - met
     - 60.9148 deg (at least 50) at slow_rc_low fref=98000000.0; 2 values from 60.915 to 61.107
     - 378
     - 0a62305+
   * - model
     - slow_rc_low
     - lock_time
     - met
     - 14.0735 us (at most 20) at slow_rc_low fref=98000000.0; 2 values from 13.616 to 14.073
     - 378
     - 0a62305+
   * - model
     - fast_rc_high
     - bw_low
     - missed
     - 1.13713 MHz (at least 1.2) at fast_rc_high fref=98000000.0; 2 values from 1.1371 to 1.1401, 2 outside
     - 429
     - 0a62305+
   * - model
     - fast_rc_high
     - bw_high
     - met
     - 2.58952 MHz (at most 3) at fast_rc_high fref=102000000.0; 2 values from 2.5521 to 2.5895
     - 429
     - 0a62305+
   * - model
     - fast_rc_high
     - phase_margin
     - missed
     - 42.3816 deg (at least 50) at fast_rc_high fref=98000000.0; 2 values from 42.382 to 44.279, 2 outside
     - 429
     - 0a62305+
   * - model
     - fast_rc_high
     - lock_time
     - met
     - 14.0736 us (at most 20) at fast_rc_high fref=98000000.0; 2 values from 13.527 to 14.074
     - 429
     - 0a62305+
   * - jitter
     - slow_cold
     - jitter
     - not measured
     - 1 of 1 runs gave no value: at ss temp=-40.0 vdd=1.71, the command of bench jitter exited with 1: cpu_s = 193; see build/crossings/jitter/slow_cold/spec/jitter/ss_temp\_-40.0_vdd_1.71/command.log (jitter bench failed: the kicks leave too much of the cycle unvisited)
     - 193
     - 0a62305+
   * - jitter
     - fast_hot
     - jitter
     - met
     - 0.627 ps (at most 1.5) at ff temp=125.0 vdd=1.71
     - 228
     - 0a62305+
   * - jitter
     - slow_rc_low
     - jitter
     - met
     - 0.5751 ps (at most 1.5) at slow_rc_low
     - 222
     - 0a62305+
   * - jitter
     - fast_rc_high
     - jitter
     - met
     - 0.5912 ps (at most 1.5) at fast_rc_high
     - 296
     - 0a62305+
