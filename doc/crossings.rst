Crossings
=========

The specification's corners pair slow transistors with high resistors and
capacitors, a hot and low supply, and fast transistors with the opposite. The
crossings pair them the other way, and each block's shortest bench runs once
at each of them. The figures are from the schematic, without mismatch samples,
and were written by ``tools/crossings.py``. Where a crossing keeps its process
corner's passives, ``signoff sim`` runs that corner with its supply and
temperature moved (``--corner ss --at temp=-40 --at vdd=1.71``). signoff sim
can't swap the passives, so the other two crossings are corners of a generated
configuration that includes ``signoff/pll.toml``.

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

Every binding row held at every crossing that was run. A stretch row was missed by pfdcp at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 8 12 18 10 40 6

   * - Bench
     - Crossing
     - Row
     - Result
     - Figure
     - CPU s
   * - vbuf
     - slow_cold
     - vbuf_bw
     - met
     - 34.24 MHz (at least 30) at ss temp=-40.0 vdd=1.71
     - 15
   * - vbuf
     - slow_cold
     - vbuf_cin
     - met
     - 13.44 fF (at most 20) at ss temp=-40.0 vdd=1.71
     - 15
   * - vbuf
     - slow_cold
     - vbuf_range_low
     - met
     - 0.1597 V (at most 0.5) at ss temp=-40.0 vdd=1.71
     - 15
   * - vbuf
     - slow_cold
     - vbuf_range_high
     - met
     - 0.1497 V (at most 0.45) at ss temp=-40.0 vdd=1.71
     - 15
   * - vbuf
     - slow_cold
     - vbuf_offset
     - met
     - 0.107 mV (at most 10) at ss temp=-40.0 vdd=1.71
     - 15
   * - vbuf
     - fast_hot
     - vbuf_bw
     - met
     - 58.7 MHz (at least 30) at ff temp=125.0 vdd=1.71
     - 18
   * - vbuf
     - fast_hot
     - vbuf_cin
     - met
     - 14.75 fF (at most 20) at ff temp=125.0 vdd=1.71
     - 18
   * - vbuf
     - fast_hot
     - vbuf_range_low
     - met
     - 0.3102 V (at most 0.5) at ff temp=125.0 vdd=1.71
     - 18
   * - vbuf
     - fast_hot
     - vbuf_range_high
     - met
     - 0.357 V (at most 0.45) at ff temp=125.0 vdd=1.71
     - 18
   * - vbuf
     - fast_hot
     - vbuf_offset
     - met
     - 0.705 mV (at most 10) at ff temp=125.0 vdd=1.71
     - 18
   * - vbuf
     - slow_rc_low
     - vbuf_bw
     - met
     - 59.91 MHz (at least 30) at slow_rc_low
     - 18
   * - vbuf
     - slow_rc_low
     - vbuf_cin
     - met
     - 13.93 fF (at most 20) at slow_rc_low
     - 18
   * - vbuf
     - slow_rc_low
     - vbuf_range_low
     - met
     - 0.313 V (at most 0.5) at slow_rc_low
     - 18
   * - vbuf
     - slow_rc_low
     - vbuf_range_high
     - met
     - 0.3456 V (at most 0.45) at slow_rc_low
     - 18
   * - vbuf
     - slow_rc_low
     - vbuf_offset
     - met
     - 0.731 mV (at most 10) at slow_rc_low
     - 18
   * - vbuf
     - fast_rc_high
     - vbuf_bw
     - met
     - 38.03 MHz (at least 30) at fast_rc_high
     - 23
   * - vbuf
     - fast_rc_high
     - vbuf_cin
     - met
     - 13.64 fF (at most 20) at fast_rc_high
     - 23
   * - vbuf
     - fast_rc_high
     - vbuf_range_low
     - met
     - 0.1406 V (at most 0.5) at fast_rc_high
     - 23
   * - vbuf
     - fast_rc_high
     - vbuf_range_high
     - met
     - 0.1557 V (at most 0.45) at fast_rc_high
     - 23
   * - vbuf
     - fast_rc_high
     - vbuf_offset
     - met
     - 0.41 mV (at most 10) at fast_rc_high
     - 23
   * - opamp
     - slow_cold
     - opamp_tracking
     - met
     - 3.538 mV (at most 5) at ss temp=-40.0 vdd=1.71
     - 7
   * - opamp
     - fast_hot
     - opamp_tracking
     - met
     - 3.65 mV (at most 5) at ff temp=125.0 vdd=1.71
     - 5
   * - opamp
     - slow_rc_low
     - opamp_tracking
     - met
     - 1.894 mV (at most 5) at slow_rc_low
     - 5
   * - opamp
     - fast_rc_high
     - opamp_tracking
     - met
     - 1.543 mV (at most 5) at fast_rc_high
     - 13
   * - outbuf
     - slow_cold
     - duty
     - met
     - 49.57 % (at least 45, at most 55) at ss temp=-40.0 vdd=1.71
     - 17
   * - outbuf
     - fast_hot
     - duty
     - met
     - 50.873 % (at least 45, at most 55) at ff temp=125.0 vdd=1.71
     - 16
   * - outbuf
     - slow_rc_low
     - duty
     - met
     - 50.584 % (at least 45, at most 55) at slow_rc_low
     - 17
   * - outbuf
     - fast_rc_high
     - duty
     - met
     - 50.495 % (at least 45, at most 55) at fast_rc_high
     - 16
   * - drift
     - slow_cold
     - drift_window
     - met
     - 0.2624 V (at least 0) at ss temp=-40.0 vdd=1.71
     - 443
   * - drift
     - fast_hot
     - drift_window
     - met
     - 0.2281 V (at least 0) at ff temp=125.0 vdd=1.71
     - 496
   * - drift
     - slow_rc_low
     - drift_window
     - met
     - 0.1489 V (at least 0) at slow_rc_low
     - 286
   * - drift
     - fast_rc_high
     - drift_window
     - met
     - 0.2454 V (at least 0) at fast_rc_high
     - 228
   * - vco
     - slow_cold
     - range_low
     - met
     - 2.83008 GHz (at most 3.136) at ss temp=-40.0 vdd=1.71
     - 365
   * - vco
     - slow_cold
     - range_high
     - met
     - 3.6939 GHz (at least 3.264) at ss temp=-40.0 vdd=1.71
     - 365
   * - vco
     - slow_cold
     - band_overlap
     - met
     - 1.69968 step (at least 0.25) at ss temp=-40.0 vdd=1.71
     - 365
   * - vco
     - slow_cold
     - divider_range
     - met
     - 0 count (at most 0) at ss temp=-40.0 vdd=1.71
     - 365
   * - vco
     - fast_hot
     - range_low
     - met
     - 3.02811 GHz (at most 3.136) at ff temp=125.0 vdd=1.71
     - 350
   * - vco
     - fast_hot
     - range_high
     - met
     - 3.76632 GHz (at least 3.264) at ff temp=125.0 vdd=1.71
     - 350
   * - vco
     - fast_hot
     - band_overlap
     - met
     - 1.89091 step (at least 0.25) at ff temp=125.0 vdd=1.71
     - 350
   * - vco
     - fast_hot
     - divider_range
     - met
     - 0 count (at most 0) at ff temp=125.0 vdd=1.71
     - 350
   * - vco
     - slow_rc_low
     - range_low
     - met
     - 3.04534 GHz (at most 3.136) at slow_rc_low
     - 364
   * - vco
     - slow_rc_low
     - range_high
     - met
     - 3.79919 GHz (at least 3.264) at slow_rc_low
     - 364
   * - vco
     - slow_rc_low
     - band_overlap
     - met
     - 2.15694 step (at least 0.25) at slow_rc_low
     - 364
   * - vco
     - slow_rc_low
     - divider_range
     - met
     - 0 count (at most 0) at slow_rc_low
     - 364
   * - vco
     - fast_rc_high
     - range_low
     - met
     - 2.79126 GHz (at most 3.136) at fast_rc_high
     - 477
   * - vco
     - fast_rc_high
     - range_high
     - met
     - 3.64672 GHz (at least 3.264) at fast_rc_high
     - 477
   * - vco
     - fast_rc_high
     - band_overlap
     - met
     - 1.72084 step (at least 0.25) at fast_rc_high
     - 477
   * - vco
     - fast_rc_high
     - divider_range
     - met
     - 0 count (at most 0) at fast_rc_high
     - 477
   * - pfdcp
     - slow_cold
     - spe
     - met
     - 23.26 ps (at most 80) at ss temp=-40.0 vdd=1.71
     - 127
   * - pfdcp
     - slow_cold
     - spe_tight
     - met
     - 23.26 ps (at most 40) at ss temp=-40.0 vdd=1.71
     - 127
   * - pfdcp
     - slow_cold
     - ref_spur
     - met
     - -88.45 dBc (at most -45) at ss temp=-40.0 vdd=1.71
     - 127
   * - pfdcp
     - fast_hot
     - spe
     - met
     - 45.6 ps (at most 80) at ff temp=125.0 vdd=1.71
     - 68
   * - pfdcp
     - fast_hot
     - spe_tight
     - missed (stretch)
     - 45.6 ps (at most 40) at ff temp=125.0 vdd=1.71
     - 68
   * - pfdcp
     - fast_hot
     - ref_spur
     - met
     - -72.9 dBc (at most -45) at ff temp=125.0 vdd=1.71
     - 68
   * - pfdcp
     - slow_rc_low
     - spe
     - met
     - 34.77 ps (at most 80) at slow_rc_low
     - 181
   * - pfdcp
     - slow_rc_low
     - spe_tight
     - met
     - 34.77 ps (at most 40) at slow_rc_low
     - 181
   * - pfdcp
     - slow_rc_low
     - ref_spur
     - met
     - -70.29 dBc (at most -45) at slow_rc_low
     - 181
   * - pfdcp
     - fast_rc_high
     - spe
     - met
     - 24.44 ps (at most 80) at fast_rc_high
     - 113
   * - pfdcp
     - fast_rc_high
     - spe_tight
     - met
     - 24.44 ps (at most 40) at fast_rc_high
     - 113
   * - pfdcp
     - fast_rc_high
     - ref_spur
     - met
     - -90.95 dBc (at most -45) at fast_rc_high
     - 113
