Crossings
=========

The specification's corners pair slow transistors with high resistors and
capacitors, a hot and low supply, and fast transistors with the opposite. The
crossings pair them the other way. Each block's shortest bench runs once at
each of them, and so do the model and jitter benches. The figures come without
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

Runs that failed or missed a binding row: drift at slow_cold, drift at fast_rc_high, model at slow_cold, model at fast_hot, model at fast_rc_high, jitter at slow_cold, jitter at fast_hot. A stretch row was missed by pfdcp at fast_hot.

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
   * - drift
     - slow_cold
     - drift_window
     - missed
     - -0.0432 V (at least 0) at ss temp=-40.0 vdd=1.71
     - 243
     - 084a660
   * - drift
     - fast_hot
     - drift_window
     - met
     - 0.0439 V (at least 0) at ff temp=125.0 vdd=1.71
     - 265
     - 084a660
   * - drift
     - slow_rc_low
     - drift_window
     - met
     - 0.0147 V (at least 0) at slow_rc_low
     - 214
     - 084a660
   * - drift
     - fast_rc_high
     - drift_window
     - missed
     - -0.0474 V (at least 0) at fast_rc_high
     - 226
     - 084a660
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
     - 23.26 ps (at most 80) at ss temp=-40.0 vdd=1.71
     - 127
     - cf6e587
   * - pfdcp
     - slow_cold
     - spe_tight
     - met
     - 23.26 ps (at most 40) at ss temp=-40.0 vdd=1.71
     - 127
     - cf6e587
   * - pfdcp
     - slow_cold
     - ref_spur
     - met
     - -88.45 dBc (at most -45) at ss temp=-40.0 vdd=1.71
     - 127
     - cf6e587
   * - pfdcp
     - fast_hot
     - spe
     - met
     - 45.6 ps (at most 80) at ff temp=125.0 vdd=1.71
     - 68
     - cf6e587
   * - pfdcp
     - fast_hot
     - spe_tight
     - missed (stretch)
     - 45.6 ps (at most 40) at ff temp=125.0 vdd=1.71
     - 68
     - cf6e587
   * - pfdcp
     - fast_hot
     - ref_spur
     - met
     - -72.9 dBc (at most -45) at ff temp=125.0 vdd=1.71
     - 68
     - cf6e587
   * - pfdcp
     - slow_rc_low
     - spe
     - met
     - 34.77 ps (at most 80) at slow_rc_low
     - 181
     - cf6e587
   * - pfdcp
     - slow_rc_low
     - spe_tight
     - met
     - 34.77 ps (at most 40) at slow_rc_low
     - 181
     - cf6e587
   * - pfdcp
     - slow_rc_low
     - ref_spur
     - met
     - -70.29 dBc (at most -45) at slow_rc_low
     - 181
     - cf6e587
   * - pfdcp
     - fast_rc_high
     - spe
     - met
     - 24.44 ps (at most 80) at fast_rc_high
     - 113
     - cf6e587
   * - pfdcp
     - fast_rc_high
     - spe_tight
     - met
     - 24.44 ps (at most 40) at fast_rc_high
     - 113
     - cf6e587
   * - pfdcp
     - fast_rc_high
     - ref_spur
     - met
     - -90.95 dBc (at most -45) at fast_rc_high
     - 113
     - cf6e587
   * - model
     - slow_cold
     - bw_low
     - missed
     - 1.14694 MHz (at least 1.2) at ss fref=98000000.0 temp=-40.0 vdd=1.71; 2 values from 1.1469 to 1.1935, 2 outside
     - 287
     - 084a660
   * - model
     - slow_cold
     - bw_high
     - met
     - 1.89646 MHz (at most 3) at ss fref=102000000.0 temp=-40.0 vdd=1.71; 2 values from 1.8755 to 1.8965
     - 287
     - 084a660
   * - model
     - slow_cold
     - phase_margin
     - met
     - 57.8429 deg (at least 50) at ss fref=98000000.0 temp=-40.0 vdd=1.71; 2 values from 57.843 to 58.698
     - 287
     - 084a660
   * - model
     - slow_cold
     - lock_time
     - met
     - 13.094 us (at most 20) at ss fref=98000000.0 temp=-40.0 vdd=1.71; 2 values from 12.586 to 13.094
     - 287
     - 084a660
   * - model
     - fast_hot
     - bw_low
     - not measured
     - 2 of 2 runs gave no value: at ff fref=98000000.0 temp=125.0 vdd=1.71, the command of bench model exited with 1: model bench failed: the filter node does not fit R, C1, C2 and the op amp's input (worst error 0.029); see build/crossings/model/fast_hot/spec/model/ff_fref_98000000.0_temp_125.0_vdd_1.71/command.log
     - 162
     - 084a660
   * - model
     - fast_hot
     - bw_high
     - not measured
     - 2 of 2 runs gave no value: at ff fref=98000000.0 temp=125.0 vdd=1.71, the command of bench model exited with 1: model bench failed: the filter node does not fit R, C1, C2 and the op amp's input (worst error 0.029); see build/crossings/model/fast_hot/spec/model/ff_fref_98000000.0_temp_125.0_vdd_1.71/command.log
     - 162
     - 084a660
   * - model
     - fast_hot
     - phase_margin
     - not measured
     - 2 of 2 runs gave no value: at ff fref=98000000.0 temp=125.0 vdd=1.71, the command of bench model exited with 1: model bench failed: the filter node does not fit R, C1, C2 and the op amp's input (worst error 0.029); see build/crossings/model/fast_hot/spec/model/ff_fref_98000000.0_temp_125.0_vdd_1.71/command.log
     - 162
     - 084a660
   * - model
     - fast_hot
     - lock_time
     - not measured
     - 2 of 2 runs gave no value: at ff fref=98000000.0 temp=125.0 vdd=1.71, the command of bench model exited with 1: model bench failed: the filter node does not fit R, C1, C2 and the op amp's input (worst error 0.029); see build/crossings/model/fast_hot/spec/model/ff_fref_98000000.0_temp_125.0_vdd_1.71/command.log
     - 162
     - 084a660
   * - model
     - slow_rc_low
     - bw_low
     - met
     - 1.30867 MHz (at least 1.2) at slow_rc_low fref=102000000.0; 2 values from 1.3087 to 1.3118
     - 213
     - 084a660
   * - model
     - slow_rc_low
     - bw_high
     - met
     - 2.03023 MHz (at most 3) at slow_rc_low fref=102000000.0; 2 values from 2.0159 to 2.0302
     - 213
     - 084a660
   * - model
     - slow_rc_low
     - phase_margin
     - met
     - 57.3456 deg (at least 50) at slow_rc_low fref=98000000.0; 2 values from 57.346 to 57.39
     - 213
     - 084a660
   * - model
     - slow_rc_low
     - lock_time
     - met
     - 13.094 us (at most 20) at slow_rc_low fref=98000000.0; 2 values from 12.586 to 13.094
     - 213
     - 084a660
   * - model
     - fast_rc_high
     - bw_low
     - missed
     - 0.949971 MHz (at least 1.2) at fast_rc_high fref=98000000.0; 2 values from 0.94997 to 0.95318, 2 outside
     - 308
     - 084a660
   * - model
     - fast_rc_high
     - bw_high
     - met
     - 2.10904 MHz (at most 3) at fast_rc_high fref=102000000.0; 2 values from 2.0813 to 2.109
     - 308
     - 084a660
   * - model
     - fast_rc_high
     - phase_margin
     - missed
     - 41.6533 deg (at least 50) at fast_rc_high fref=98000000.0; 2 values from 41.653 to 43.801, 2 outside
     - 308
     - 084a660
   * - model
     - fast_rc_high
     - lock_time
     - met
     - 13.094 us (at most 20) at fast_rc_high fref=98000000.0; 2 values from 12.665 to 13.094
     - 308
     - 084a660
   * - jitter
     - slow_cold
     - jitter
     - not measured
     - 1 of 1 runs gave no value: at ss temp=-40.0 vdd=1.71, the command of bench jitter exited with 1: cpu_s = 125; see build/crossings/jitter/slow_cold/spec/jitter/ss_temp\_-40.0_vdd_1.71/command.log (jitter bench failed: the kicks leave too much of the cycle unvisited)
     - 125
     - 084a660
   * - jitter
     - fast_hot
     - jitter
     - not measured
     - 1 of 1 runs gave no value: at ff temp=125.0 vdd=1.71, the command of bench jitter exited with 1: jitter bench failed: the filter node does not fit R, C1, C2 and the op amp's input (worst error 0.029); see build/crossings/jitter/fast_hot/spec/jitter/ff_temp_125.0_vdd_1.71/command.log
     - 28
     - 084a660
   * - jitter
     - slow_rc_low
     - jitter
     - met
     - 0.6275 ps (at most 1.5) at slow_rc_low
     - 170
     - 084a660
   * - jitter
     - fast_rc_high
     - jitter
     - met
     - 0.6753 ps (at most 1.5) at fast_rc_high
     - 261
     - 084a660
