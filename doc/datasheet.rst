liplcsynth datasheet
====================

liplcsynth is a 3.2 GHz integer-N charge-pump PLL with an LC oscillator on
SKY130 (sky130A) at 1.8 V. It is the transmit clock of a 6.4 Gb/s half-rate
serial link, so both edges of its output launch data and it holds static phase
error and duty cycle as well as jitter. A 98 to 102 MHz reference is
multiplied by 32 to give 3.136 to 3.264 GHz, with a loop bandwidth near 2 MHz.

The loop is built around a precise charge pump. Its 50 uA current-steering
pairs stay saturated, its mirrors are wide-swing cascodes at five times the
minimum length, and a two-stage Miller op amp holds the pump's dump node at
the filter voltage. A NAND-latch phase-frequency detector with an inverter
reset delay drives the pump through two level-shifting CML buffers. The
detector, the buffers, the pump and its op amp form one drawn cell (pfdcp). The filter is passive and second
order. A unity-gain follower (vbuf) copies vctrl to vtune, so the varactor's
capacitance stays off the filter. The oscillator is a complementary
cross-coupled LC core with a pfet varactor and a 4-bit MIM bank, and its coil
is a pi model with a Q of 10. Two CML divide-by-2 stages, a CML-to-CMOS stage
and a TSPC divide-by-8 close the loop, and a CML-to-CMOS buffer drives the
100 fF output.

The control logic (pll_ctrl) sequences start-up, picks the band with a binary
search, detects lock and loss of lock, moves the band by one code when vtune
drifts to the edge of its window, and holds the registers. Its operation is
described in ``doc/logic.rst``.

Block diagram
-------------

::

                +-----+ up,upb  +----------+ snkp,snkn +-------------+ vctrl           vtune +-----+ outp,outn  +--------+
     ref --+--->|     |-------->| cmlbuf_p |---------->|             |---+---[vbuf]---+----->|     |----+------>| outbuf |--+--> clk_out
           |    | pfd |         +----------+           |  cp, opamp  |   |            |      | vco |    |       +--------+  |   100 fF
           |  +>|     |-------->| cmlbuf_n |---------->| dump=vctrl  |  lpf        [vcwin]   |     |    |               [dutymon]
           |  | +-----+ dn,dnb  +----------+ srcp,srcn +-------------+ vhold          |      +-----+    |                   |
           |  | \____________ pfdcp, the drawn cell ______________/                   |     ^   coil   |                   |
           |  |                                                                       |     |          |                   |
           |  | div +-------+     +----------+     +---------+     +---------+         |     |          |                   |
           |  +-----| tspc8 |<----| cml2cmos |<----| cmldiv2 |<----| cmldiv2 |<--------|-----|----------+                   |
           |        +-------+     +----------+     +---------+     +---------+         |     |                              |
           |        div | divq                                            vc_lo, vc_hi|     |b3..b0           dc_hi, dc_lo |
           |            v                                                             v     |                              v
           |    +--------------------------------------------------------------------------------------------------------------+
           +--->| pll_ctrl: sequencer, band search, lock and loss of lock, re-trim, registers                                   |
                +--------------------------------------------------------------------------------------------------------------+
                  bias_en, pre, hold, cp_en and band[3:0] to the analog top; rst_n, addr, wdata, we, rdata and lock outside

The duty-cycle monitor (dutymon) averages clk_out and flags its duty
outside 42 to 58 %. The window comparator (vcwin) flags vtune near either
edge of the control window, and the logic re-trims the band from its flags.

Pins
----

The IP is the analog top (``blocks/pll.sp``) and the logic (``rtl/``), joined
by the nets of the second table. Every pin is in the vdd domain. The logic's
ref_clk is ref, and its band[3:0] drives b3 to b0.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Pin
     - Dir
     - Width
     - Function
   * - ref
     - in
     - 1
     - reference clock, CMOS, 98 to 102 MHz; clocks the logic on its rising
       edge and the detector on its falling edge
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously, released on ref
   * - addr, wdata, we
     - in
     - 4, 8, 1
     - register bus, sampled on ref
   * - rdata
     - out
     - 8
     - register addressed on the previous ref edge
   * - lock
     - out
     - 1
     - high while the loop is locked
   * - clk_out
     - out
     - 1
     - 3.2 GHz CMOS output into 100 fF
   * - vdd, vss
     - supply
     - 
     - 1.8 V and ground

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Net
     - From
     - Function
   * - bias_en
     - pll_ctrl
     - enables the bias block
   * - pre
     - pll_ctrl
     - pre-charges the oscillator's slow bias nodes (tail gate, va, varactor
       gates) while high; high exactly during BIAS
   * - hold
     - pll_ctrl
     - holds vctrl at vdd/2 through vhold for the band search
   * - cp_en
     - pll_ctrl
     - enables the charge pump
   * - b0 to b3
     - pll_ctrl (band)
     - band code, b3 the MSB; code 0 is the highest frequency
   * - div
     - pll
     - divided clock, clk_out over 32, to the detector and the logic's edge
       counter
   * - divq
     - pll
     - second TSPC stage, at twice div's rate: rises with each edge of div
       and falls a quarter div period later; the logic samples ref on the
       fall while div is low, a quarter period after div falls
   * - dc_hi, dc_lo
     - pll (dutymon)
     - output duty cycle above 58 % or below 42 % of vdd in its RC average
   * - vc_lo, vc_hi
     - pll (vcwin)
     - vtune under 0.62 V or over vdd - 0.57 V

The analog top's pins are, in order: ref bias_en pre hold cp_en b0 b1 b2 b3
clk_out div divq dc_hi dc_lo vc_lo vc_hi vdd vss.

Registers
---------

Writes take effect on the ref edge that samples we. Sticky flags are cleared
by writing 1 to their bit, and an event in the same cycle wins over the
clear. Other addresses read 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 7 11 56 9 17

   * - Addr
     - Name
     - Fields (bit)
     - Reset
     - Access
   * - 0x0
     - CTRL
     - enable (0), auto_restart (1), retrim_en (2), manual (3), restart (4)
     - 0x07
     - read/write; restart reads 0
   * - 0x1
     - MANUAL
     - manual band (3:0)
     - 0x08
     - read/write
   * - 0x2
     - STATUS
     - lock (0), lol (1), search_done (2), search_fail (3), acq_fail (4),
       retrim (5)
     - 0x00
     - read; write 1 clears bits 1, 3, 4 and 5
   * - 0x3
     - MONITOR
     - dc_hi (0), dc_lo (1), vc_lo (2), vc_hi (3), synchronised to ref
     - 0x00
     - read
   * - 0x4
     - BAND
     - band code in use (3:0), state (6:4: 0 OFF, 1 BIAS, 2 SEARCH,
       3 ACQUIRE, 4 LOCKED)
     - 0x08
     - read
   * - 0x5
     - COUNT_L
     - last count of div edges over 256 ref cycles (7:0)
     - 0x00
     - read
   * - 0x6
     - COUNT_H
     - last count (9:8 in 1:0)
     - 0x00
     - read
   * - 0x7
     - RETRIMS
     - re-trims since reset, stopping at 255
     - 0x00
     - read

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply, vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - temperature
     - -40
     - 27
     - 125
     - C
   * - reference frequency
     - 98
     - 100
     - 102
     - MHz
   * - output frequency (32 times the reference)
     - 3.136
     - 3.2
     - 3.264
     - GHz
   * - load on clk_out
     -
     - 100
     -
     - fF
   * - vdd within its range to reset release
     - 0.1
     -
     -
     - us
   * - reset release to the search's first count (178 to 179 ref cycles)
     - 1.74
     -
     - 1.83
     - us

The corners are tt (1.8 V, 27 C), ss with high resistors and capacitors
(1.71 V, 125 C) and ff with low ones (1.89 V, -40 C). The benches drive ref
through 50 ohm with 50 ps edges.

Start-up
--------

Reset can be released once vdd is within its range. The start-up bench
(``benches/startup.py``) ramps vdd in 1 us and releases reset 0.1 us later,
which is the worst case, because the varactor gates still sit high from the
tank's common mode rising with the ramp. bias_en, hold and pre rise on the
fourth ref edge after release, and the logic stays in BIAS for 160 ref cycles
(1.57 us at 102 MHz, 1.63 us at 98 MHz). During BIAS the bias settles and the
oscillator's tail gate, va and varactor gates are pre-charged, so the search's
first count, 16 cycles later, already sees the settled tank. The bench holds
the tank's frequency error over each count window to at most a quarter count,
and it read 0.028 count at ss on the schematic in the CI run of 1fedd96.
Releasing reset 20 us after the ramp gave the same figure at ss.

The search then takes four steps of 16 settling and 256 counting cycles
(11.1 us at 98 MHz), the pump acquires, and lock is declared after 128 cycles
with the sampled phase steady: ref read low a quarter div period after each
fall of div. In the CI run of f2e9710 the model locked 13.5 to 14.3 us after
reset release over the three corners at 98 and 102 MHz, against the
specification's 20 us.

Performance
-----------

The rows below are filled by ``make datasheet`` (``tools/datasheet_table.py``)
from the reports of one sign-off run, named above each table. Limits are the
specification's where the row is in its locked file. A positive margin is the
distance inside the limit, in the row's unit, at the worst place, which is a
corner, a corner and reference frequency, or a mismatch sample.

The basis column says what was simulated. "schematic" is transistors with
estimated wire loads. The drawn pfdcp is simulated from its capacitance-only
extraction, with its parallel fingers merged, in every bench that holds it,
and "extracted layout" is the drawn cell alone. The model is the behavioural
ngspice loop fitted at each corner to transistor runs of the blocks. The
jitter row is an estimate from simulated sensitivities and device noise,
never a noiseless run's jitter. A row shows as not built where its block and
bench do not exist yet, and as no figure where its bench ran without one.

.. <!-- results: begin -->

The specification's rows, from ``signoff run signoff/pll.toml`` on commit f2e9710 (signoff 1.6c, verdict PASS):

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 6 8 10 9 14

   * - Row
     - Limit
     - Figure
     - Unit
     - Margin
     - Where
     - Status
     - Basis
   * - Lowest output frequency reached over all bands
     - at most 3.136
     - 3.0108
     - GHz
     - 0.1252
     - ff
     - met
     - schematic
   * - Highest output frequency reached over all bands
     - at least 3.264
     - 3.6507
     - GHz
     - 0.3867
     - ss
     - met
     - schematic
   * - Least overlap of adjacent bands, as a share of the band step
     - at least 0.25
     - 1.6698
     - step
     - 1.4198
     - ss
     - met
     - schematic
   * - Points of the band sweep where the divider chain's output is not the tank frequency over 32
     - at most 0
     - 0
     - count
     - 0
     - tt
     - met
     - schematic
   * - Static phase error, magnitude, before any trim
     - at most 80
     - 35.66
     - ps
     - 44.34
     - ss
     - met
     - extracted pfdcp and schematic blocks
   * - Static phase error under mismatch, every sample at every corner
     - at most 80
     - 44.43
     - ps
     - 35.57
     - ss, sample 2
     - met
     - extracted pfdcp and schematic blocks
   * - Static phase error (stretch)
     - at most 40
     - 35.66
     - ps
     - 4.34
     - ss
     - met (stretch)
     - extracted pfdcp and schematic blocks
   * - Reference spur at the output (stretch)
     - at most -45
     - -76.56
     - dBc
     - 31.56
     - ff
     - met (stretch)
     - extracted pfdcp and schematic blocks
   * - Output duty cycle
     - at least 45, at most 55
     - 50.798
     - %
     - 4.202
     - ss
     - met
     - schematic
   * - Output duty cycle under mismatch, every sample at every corner
     - at least 45, at most 55
     - 51.468
     - %
     - 3.532
     - ss, sample 6
     - met
     - schematic
   * - Monitor's lower trip point under mismatch
     - at least 40.5, at most 43.5
     - 41.75
     - %
     - 1.25
     - ss, sample 7
     - met
     - schematic
   * - Monitor's upper trip point under mismatch
     - at least 56.5, at most 59.5
     - 58.471
     - %
     - 1.029
     - ff, sample 8
     - met
     - schematic
   * - Integrated random jitter, 10 kHz to 50 MHz, reference excluded (estimate)
     - at most 1.5
     - 0.5419
     - ps
     - 0.9581
     - ss
     - met
     - estimate from extracted pfdcp and schematic blocks
   * - Least loop bandwidth over every band
     - at least 1.2
     - 1.3565
     - MHz
     - 0.1565
     - ff, 102 MHz
     - met
     - model fitted to extracted pfdcp and schematic blocks
   * - Greatest loop bandwidth over every band
     - at most 3
     - 2.7784
     - MHz
     - 0.2216
     - ss, 102 MHz
     - met
     - model fitted to extracted pfdcp and schematic blocks
   * - Least phase margin over every band
     - at least 50
     - 60.705
     - deg
     - 10.705
     - ff, 102 MHz
     - met
     - model fitted to extracted pfdcp and schematic blocks
   * - Lock from reset release, band search included
     - at most 20
     - 14.278
     - us
     - 5.722
     - tt, 98 MHz
     - met
     - model fitted to extracted pfdcp and schematic blocks
   * - Transistor loop settled at typical: peak-to-peak reference-to-feedback offset over the last 32 reference cycles
     - at most 25
     - 1.597
     - ps
     - 23.403
     - tt
     - met
     - extracted pfdcp and schematic blocks, closed on the model's oscillator and dividers
   * - Transistor loop settled: peak-to-peak reference-to-feedback offset over the last 32 reference cycles
     - at most 25
     - 2.525
     - ps
     - 22.475
     - ss
     - met
     - extracted pfdcp and schematic blocks, closed on the model's oscillator and dividers
   * - Behavioural loop against the transistors: largest gap in the phase-error response, as a share of its peak
     - at most 20
     - 5.16
     - %
     - 14.84
     - tt
     - met
     - extracted pfdcp and schematic blocks, closed on the model's oscillator and dividers
   * - Power of the whole IP, logic included, locked
     - at most 36
     - 20.761
     - mW
     - 15.239
     - tt
     - met
     - extracted pfdcp and schematic blocks, with the routed logic
   * - Failed checks of the logic's own bench
     - at most 0
     - 0
     - count
     - 0
     - no corner
     - met
     - RTL
   * - Worst setup slack after routing, slow and fast corners
     - at least 0
     - 0.4206
     - ns
     - 0.4206
     - no corner
     - met
     - routed logic
   * - Worst hold slack after routing, slow and fast corners
     - at least 0
     - 0.1073
     - ns
     - 0.1073
     - no corner
     - met
     - routed logic
   * - Routing and DRC violations of the routed logic
     - at most 0
     - 0
     - count
     - 0
     - no corner
     - met
     - routed logic

The project's own rows, from ``signoff run signoff/pll.toml`` on commit f2e9710 (signoff 1.6c, verdict PASS):

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 6 8 10 9 14

   * - Row
     - Limit
     - Figure
     - Unit
     - Margin
     - Where
     - Status
     - Basis
   * - Ten reference cycles on transistors from lock: div gives ten falling edges one reference period apart within 50 ps (1 when right)
     - at least 1
     - 1
     -
     - 0
     - tt
     - met
     - extracted pfdcp and schematic blocks, whole loop for ten cycles
   * - Ten reference cycles on transistors from lock, ref 50 ps ahead: vctrl falls, as the negative Kvco needs (1 when right)
     - at least 1
     - 1
     -
     - 0
     - tt
     - met
     - extracted pfdcp and schematic blocks, whole loop for ten cycles
   * - Model's loop-gain current at vdd/2 against the extracted pfdcp's charge slope within 20 ps of zero offset (vctrl held at vdd/2), as a share of that slope
     - at least -10, at most 10
     - -0.0018606
     - %
     - 9.9981394
     - ss, 98 MHz
     - met
     - model fitted to extracted pfdcp and schematic blocks
   * - Band code searched at one temperature and supply limit, loop at the other: least margin to the control window of the vctrl held for the output range's ends and each searched code's worst targets (S/2 + q from its centre), with the re-trim: past vcwin's trip point measured at that end, the code steps one toward the centre, and the margin is the trip point's or the stepped code's, whichever is less (window_margin_frozen_v without it)
     - at least 0
     - 0.0395
     - V
     - 0.0395
     - tt
     - met
     - schematic
   * - Op amp follower: largest tracking error over 0.5 V to vdd - 0.45 V
     - at most 5
     - 0.865
     - mV
     - 4.135
     - ss
     - met
     - schematic
   * - vctrl follower: -3 dB frequency into a MIM stand-in for the varactor (1.3 pF at tt) on vtune, worst of 0.5 V, vdd/2 and vdd - 0.45 V
     - at least 30
     - 36.56
     - MHz
     - 6.56
     - ss
     - met
     - schematic
   * - vctrl follower: input capacitance at 1 MHz, worst of the three input levels
     - at most 20
     - 13.76
     - fF
     - 6.24
     - ff
     - met
     - schematic
   * - vctrl follower: lowest input followed within 10 mV of the offset at vdd/2
     - at most 0.5
     - 0.2516
     - V
     - 0.2484
     - ss
     - met
     - schematic
   * - vctrl follower: vdd less the highest input followed within 10 mV of the offset at vdd/2
     - at most 0.45
     - 0.2926
     - V
     - 0.1574
     - ss
     - met
     - schematic
   * - vctrl follower: offset magnitude at vdd/2, without mismatch
     - at most 10
     - 0.272
     - mV
     - 9.728
     - ss
     - met
     - schematic
   * - Logic bench, locked at 100 MHz: div slips a whole cycle late in 80 ns with vtune held through the slip; 1 when lock drops and lol is set
     - at least 1
     - 1
     - count
     - 0
     - no corner
     - met
     - RTL
   * - Logic bench, locked at 100 MHz: div slips a whole cycle early in 80 ns with vtune held through the slip; 1 when lock drops and lol is set
     - at least 1
     - 1
     - count
     - 0
     - no corner
     - met
     - RTL
   * - Logic bench, locked at 100 MHz, then the loop opened with the oscillator held 0.2 % fast for 20 us: drops of lock, counted when lol is set
     - at least 1
     - 2
     - count
     - 1
     - no corner
     - met
     - RTL
   * - Band search from a vdd ramp, sequenced by the logic's BIAS, SETTLE and WINDOW at 102 MHz: tank frequency error averaged over each count window against its settled value, worst of the four windows
     - at most 0.25
     - 0.053275
     - count
     - 0.196725
     - ss
     - met
     - schematic

The project's own rows, from ``signoff run signoff/pfdcp.toml`` on commit f2e9710 (signoff 1.6c, verdict PASS):

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 6 8 10 9 14

   * - Row
     - Limit
     - Figure
     - Unit
     - Margin
     - Where
     - Status
     - Basis
   * - Cell alone with vctrl held at each end of the lock range: offset of div on ref at which the pump's net charge per cycle is zero, magnitude
     - at most 80
     - 31.73
     - ps
     - 48.27
     - ss
     - met
     - extracted layout

.. <!-- results: end -->

Tuning curves
-------------

.. image:: img/tuning.png

Every band of the transistor oscillator at nine vtune points from vdd/2 - 0.4 V
to vdd/2 + 0.4 V, at tt, ss and ff, with the first divider and the output
buffer as its loads (schematic). The output range is shaded across and the
lock range (vdd/2 +- 0.3 V) down, and the bold band is the one the search
ends on for 3.2 GHz at vdd/2. Frequencies are read as the oscillator bench
reads them, from a 10 ps run corrected to a 5 ps one. The sweep of the three
corners took 804 CPU seconds.

Lock from reset release
-----------------------

.. image:: img/lock_tt.png

The model at tt and 98 MHz from reset release, as the model bench runs it for
the lock_time row, with the logic co-simulated. The output frequency is
averaged over 16 div periods. The search tries codes 8, 12, 10 and 11, ends on
11, and the loop locks 14.28 us after release (model bench on f2e9710). When the pump starts, its first
pulse is most of a reference period long, so vctrl falls to 0.16 V before the
loop pulls in.

Phase noise
-----------

.. image:: img/phase_noise_ss.png

Locked phase noise at ss by source, estimated from the oscillator's impulse
sensitivity and .noise of each block at its bias (``benches/jitter.py``). The
shaded band is the 10 kHz to 50 MHz integration range. Integrated, it gives
0.542 ps rms at ss (``signoff sim`` on commit 6247b17), with the extracted
pfdcp and the other blocks' schematics: oscillator 0.37, pump and op amp 0.14,
filter resistor 0.24, detector, buffers and dividers 0.20, follower 0.17 and
bias 0.07.

Layout of pfdcp
---------------

.. image:: img/pfdcp_layout.png

The drawn detector-pump cell is 184.24 um by 77.09 um. The detector is on
the left, the two CML buffers next to it, then the pump and its op amp. Its
DRC, LVS and extracted balance are checked by ``signoff run
signoff/pfdcp.toml``, whose row is in the last table above.

Runs behind the plots
---------------------

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Plot
     - Run
     - Redrawn by
   * - tuning curves
     - ``tools/plot_tuning.py`` on the tree of commit 523fdf7, schematic
     - ``make doc/img/tuning.png``
   * - lock
     - the lock deck of the model bench at tt and 98 MHz, ``signoff sim``
       on commit 6247b17, with its waveforms written
     - ``make doc/img/lock_tt.png``
   * - phase noise
     - the jitter bench at ss, ``signoff sim`` on commit 6247b17, with the
       extracted pfdcp
     - ``make doc/img/phase_noise_ss.png``
   * - layout
     - the GDS of ``layout/pfdcp.py`` at commit 63b30d3
     - ``make doc/img/pfdcp_layout.png``

``make plots`` redraws all four.
