Control logic
=============

``pll_ctrl`` brings the PLL up from reset, picks the oscillator's band, tells
when the loop is locked and keeps it there. Everything runs on the reference
clock except two small pieces: a counter of div's falling edges, and one flop
that samples ref on the fall of divq that comes a quarter div period after div
falls. The sources are in ``rtl/`` and are
listed in compile order in ``rtl/pll_ctrl.f``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 68

   * - Port
     - Dir
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - reference clock, 98 to 102 MHz; every register but the two below
       runs on its rising edge
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously and released on ref_clk
   * - div
     - in
     - 1
     - divided clock (output / 32); its falling edges are counted
   * - divq
     - in
     - 1
     - second stage of the TSPC divider, at twice div's rate: it rises with
       each edge of div and falls a quarter div period later. ref is
       sampled on the fall while div is low, a quarter period after div
       falls
   * - dc_hi, dc_lo
     - in
     - 1 each
     - duty-cycle monitor flags, read back only
   * - vc_lo, vc_hi
     - in
     - 1 each
     - vtune window flags (vtune under 0.62 V, over vdd - 0.57 V)
   * - addr, wdata, we
     - in
     - 4, 8, 1
     - register bus, sampled on ref_clk
   * - rdata
     - out
     - 8
     - register addressed on the previous ref_clk edge
   * - bias_en, hold, cp_en
     - out
     - 1 each
     - bias enable, vctrl held at vdd/2, charge pump enable
   * - pre
     - out
     - 1
     - pre-charge of the oscillator's slow bias nodes (varactor gates and
       tail gate), high exactly while the state is BIAS
   * - band
     - out
     - 4
     - band code, b3 the MSB; code 0 is the highest frequency
   * - lock
     - out
     - 1
     - high while the loop is locked

Every output comes straight from a flop, so the analog side never sees a
decoding glitch.

Start-up sequence
-----------------

With the reset values the sequencer runs from reset release with no register
write, and the lock time is measured from that release.

.. list-table::
   :header-rows: 1
   :widths: 12 24 64

   * - State
     - Outputs
     - Leaves when
   * - OFF
     - all off
     - ``enable`` is set (it is after reset)
   * - BIAS
     - bias_en, hold, pre
     - 160 ref cycles have passed
   * - SEARCH
     - bias_en, hold
     - four steps of 16 settling and 256 counting cycles are done, plus one
       step more when the search ends on code 0
   * - ACQUIRE
     - bias_en, cp_en
     - lock is seen, or 768 cycles pass (acq_fail)
   * - LOCKED
     - bias_en, cp_en, lock
     - lock is lost, or the band is re-trimmed

At 98 MHz that is 1.63 us of bias and 11.1 us of search, then the loop's own
settling and 128 cycles (1.3 us) of lock detection. The bench's analog model
locks 13.5 to 14.2 us after reset release over its cases.

BIAS lasts as long as the oscillator's pre-charge needs. While ``pre`` is
high, switches across the 150 kohm varactor gate resistors and the tail
gate's filter bring those nodes to their operating levels, so the first
count of the search already sees the settled frequency. The length is one
localparam (``BIAS_CYCLES``), and ``pre`` falls one cycle after the state
leaves BIAS, together with the change of the other outputs.

Band search
-----------

During the search vctrl is held at vdd/2 and the pump is off. Each step sets
a trial band, waits 16 cycles for the bank and the synchroniser to settle, and
counts div's falling edges over the next 256 ref cycles. A count of 256 means
the band runs at exactly 32 times ref. The search is a successive
approximation from the MSB: the trial bit is kept when the count is 256 or
more, since a higher code means a lower frequency.

After the four steps we have a code c whose count is at least 256, and c + 1
has always been counted as a trial too (it is the last trial that was
rejected). The search ends on whichever of the two counts is nearer 256, with
ties going to c. This keeps the loop's start within half a band step and one
count of its target.

For example, at tt with ref at 98 MHz the bench's model counts 278 at code 8
(kept), 263 at code 12 (kept), 254 at code 14 (dropped) and 259 at code 13
(kept). Code 13 is 3 counts high and code 14 is 2 counts low, so the search
ends on 14.

Code 0 is never a trial. When every trial bit is dropped, code 0 gets a step of
its own, and the nearer rule then picks 0 or 1. ``search_fail`` is set when
that count is below 256 (ref above what code 0 reaches at vdd/2), or when the
search ends on code 15 with a count above 259 (ref below code 15). A failed
search still goes on to ACQUIRE with code 0 or 15, because the loop may reach
the target off centre. If it can't, acquisition times out and, under
``auto_restart``, the search runs again, so the sequencer never stops.

Lock detection
--------------

At lock the falling edges of ref and div coincide, so neither edge can sample
the other. We sample ref a quarter div period (2.5 ns) after div falls
instead, and at lock that sample reads low with 2.5 ns of margin on either
side. divq, the TSPC divider's second stage, runs at twice div's rate and
falls a quarter div period after each edge of div. The sample flop is clocked
on divq's fall and loads only while div is low, so it takes ref once per div
period, on the fall after div's fall, and keeps its value over the fall after
div's rise. div has 2.5 ns to settle before either fall. The timing comes from
the oscillator, not from delay cells, so it holds at every process corner.
The sample is passed to ref_clk through two flops.

Lock is declared after 128 consecutive ref cycles in which the sample stays
low and div has advanced by exactly one edge. The second condition is ours: a
stopped div freezes the sample, which would otherwise look like a perfect
lock.

In LOCKED the edge count runs over back-to-back windows of 256 ref cycles.
Lock is lost on one flip of the sample, or on a window count off 256 by more
than one. The ±1 allows for the synchroniser. A slip of a whole cycle moves
the sample through both levels of ref, and so does an oscillator off
frequency, once every 1/Δf. A stuck or stopped divider shows in the count.

After lock is lost, or after an acquisition timeout, the search runs again
when ``auto_restart`` is set. Otherwise the loss is only flagged: the
sequencer returns to (or stays in) ACQUIRE with the pump running, and lock is
declared again if the loop recovers.

Band re-trim
------------

A band chosen cold can drift out of the control window as the chip heats. In
LOCKED with ``retrim_en`` set, vc_lo held for 64 ref cycles steps the band to
the next higher-frequency code (code - 1), and vc_hi steps it to code + 1.
vtune then moves back by about a band step over Kvco (0.24 V at tt), and the
loop goes through ACQUIRE again. Each re-trim sets the ``retrim`` flag and
counts in RETRIMS, since the link sees a short phase transient. No step is
taken past code 0 or 15, and none in manual mode.

Registers
---------

Writes take effect on the ref_clk edge that samples ``we``. Sticky flags are
cleared by writing 1 to their bit, and an event in the same cycle wins over
the clear.

.. list-table::
   :header-rows: 1
   :widths: 8 11 10 47 10 14

   * - Addr
     - Name
     - Bits
     - Field
     - Reset
     - Access
   * - 0x0
     - CTRL
     - 0
     - enable
     - 1
     - read/write
   * -
     -
     - 1
     - auto_restart
     - 1
     - read/write
   * -
     -
     - 2
     - retrim_en
     - 1
     - read/write
   * -
     -
     - 3
     - manual (band from MANUAL, no search)
     - 0
     - read/write
   * -
     -
     - 4
     - restart (back to BIAS)
     - 0
     - write 1, reads 0
   * - 0x1
     - MANUAL
     - 3:0
     - manual band value
     - 8
     - read/write
   * - 0x2
     - STATUS
     - 0
     - lock
     - 0
     - read
   * -
     -
     - 1
     - lol (lock lost)
     - 0
     - read, write 1 to clear
   * -
     -
     - 2
     - search_done (band in use came from a finished search)
     - 0
     - read
   * -
     -
     - 3
     - search_fail
     - 0
     - read, write 1 to clear
   * -
     -
     - 4
     - acq_fail
     - 0
     - read, write 1 to clear
   * -
     -
     - 5
     - retrim
     - 0
     - read, write 1 to clear
   * - 0x3
     - MONITOR
     - 3:0
     - vc_hi, vc_lo, dc_lo, dc_hi (bit 3 to bit 0), synchronised
     - 0
     - read
   * - 0x4
     - BAND
     - 3:0
     - band code in use
     - 8
     - read
   * -
     -
     - 6:4
     - state (0 OFF, 1 BIAS, 2 SEARCH, 3 ACQUIRE, 4 LOCKED)
     - 0
     - read
   * - 0x5
     - COUNT_L
     - 7:0
     - last count of 256 ref cycles, low byte
     - 0
     - read
   * - 0x6
     - COUNT_H
     - 1:0
     - last count, high bits
     - 0
     - read
   * - 0x7
     - RETRIMS
     - 7:0
     - re-trims since reset, stopping at 255
     - 0
     - read

Other addresses read 0 and ignore writes. The count changes once every 256
cycles, so the two count bytes can come from different windows if they are
read across an update. Clearing ``enable`` turns every output off, and setting
it again starts from BIAS. In manual mode the band follows MANUAL at once, a
restart skips the search, and a timeout or a loss of lock retries acquisition
on the same band.

Clocks and reset
----------------

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Registers
     - Clock
     - Crossing
   * - edge counter and its Gray copy
     - div, falling
     - 10-bit Gray code into two ref_clk flops
   * - phase sample
     - divq, falling, loaded while div is low
     - one bit into two ref_clk flops
   * - flags dc_hi, dc_lo, vc_lo, vc_hi
     - (inputs)
     - two ref_clk flops each
   * - everything else
     - ref_clk, rising
     -

The phase sample takes ref_clk as its data, so the flow must treat that path
and the Gray and flag synchronisers as clock crossings, not as timed paths.
The div side and the phase sample are reset by bias_en, since div only runs
while the bias is on. Their reset is released on two div edges inside the
counter. This also means that a simulation starting with rst_n already low
still clears them, because bias_en falls from unknown on the first ref_clk
edge.

Flow
----

``flow/run.sh`` takes the RTL through the stock OpenROAD-flow-scripts flow on
sky130hd into ``build/flow``, and ``make build`` runs it (``make flow`` alone).
Synthesis reads the SystemVerilog with slang and maps without abc's generic
pass (``SYNTH_ARGS = -noabc``). Timing is repaired and reported at two Liberty
corners: slow is ss at 100 C and 1.60 V, fast is ff at -40 C and 1.95 V. These
are the kit's nearest views outside the specification's 1.71 to 1.89 V and
-40 to 125 C, except that no slow view is characterised above 100 C. The flow
runs its own ``make drc`` in KLayout after routing.

``flow/constraint.sdc`` sets:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - ref_clk
     - 9.8 ns, the fastest reference (102 MHz)
   * - div
     - 8.0 ns; about 120 MHz is what the search reaches on code 0 at ff
   * - divq
     - 4.0 ns, rising with each edge of div and falling 2 ns later, so div,
       as the sample's load enable, is timed to divq's fall with a quarter
       div period
   * - uncertainty
     - 0.1 ns on every clock, with a hold margin of 0.1 ns in repair
   * - derate
     - 5 %, early and late, on cells and nets
   * - bus, reset and flags
     - input delay 0.5 to 2.0 ns on ref_clk, driven by a buf_2
   * - outputs
     - output delay 0 to 2.0 ns on ref_clk, 20 fF each
   * - crossings between ref_clk and div or divq
     - at most 3.0 ns, no hold check

The crossings are the Gray count, the phase sample and bias_en as the
div side's reset, each into two flops of the other clock. We bound them
instead of timing them on cycles, since the clocks are unrelated during the
search.

The window count is a register that lags ``edges`` by one cycle, and each
window starts from ``edges_last`` so that it still spans 256 cycles. With the
count computed in the same cycle, the search's end decision (a 10-bit
subtraction, the comparison of the two counts and the code's update) missed
setup by 0.4 ns at slow after global routing.

``python3 -m benches.flow`` reads the run's reports and prints the worst
slack of each check over both corners on the extracted routing
(``flow/corners.tcl`` writes them in the final report's session), and the
violations of detailed routing, of the antenna check and of KLayout's DRC.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - setup slack (ns)
     - 0.421
     - 1.461
   * - hold slack (ns)
     - 0.239
     - 0.107
   * - routing, antenna and DRC violations
     - 0
     -

These come from the flow run of the CI run of f2e9710. The least setup slack
is on div, through its clock buffers into the sample flop's load enable,
against divq's fall 2 ns later (``6_finish.rpt``).

The flow took 12.3 CPU minutes on one core (``NUM_CORES=1``), about half of it
in pin access before global and detailed routing. Its ``make lvs`` does not
run as installed, so the routed logic has no LVS of its own.

Power
-----

The power bench (``benches/power.py``) adds the logic to the analog part at
tt. It simulates the routed netlist of the flow run (``6_final.v`` under
``build/flow``) as kit cells on transistors, with each net loaded by its
capacitance from the flow's extraction (``6_final.spef``, lumped to ground).
The cells come from the kit's sky130_fd_sc_hd SPICE library, with each fet
size written once as top-level parameters and the one model card of its bin.
As subcircuits the kit's fets copy all of their bins into every instance,
which for the logic's thirteen thousand devices took gigabytes and minutes
before the first step. Both forms gave the same current to eight digits on a
12 ns run.

From reset the logic spends 160 cycles in BIAS, so the deck does not wait for
LOCKED. It powers up, leaves reset on a quick 2 ns ref, and then runs ref and
div at lock (falling together) with the bus idle. divq runs at twice div's
rate, rising with each edge of div and falling a quarter div period later.
In BIAS the timer, the div edge counter and its Gray crossing, the registered
count and the phase sample all switch as they do in LOCKED, and the supply
current is averaged over the next 10 ref cycles. Every input is driven
through a resistor (50 ohm on ref, 1 kohm elsewhere) with 50 ps edges, and
every output is loaded by 10 fF.

At tt the logic draws 1.218 mW averaged over the 10 cycles. With the analog
part locked (19.543 mW, schematic with the extracted pfdcp) the IP takes
20.761 mW against the specification's 36 mW (``signoff sim signoff/pll.toml
power --corner tt`` on f2e9710; the CI run of that commit gave the same). The logic's
deck took 2.4 of that run's 3.5 CPU minutes, so it runs at tt alone, where
the row is. Loosening reltol to 0.01 saved no time and moved
the logic's figure by 1.7 %.

Verification
------------

``python3 -m benches.logic`` compiles and runs two Icarus testbenches and
prints ``checks`` and ``failures`` summed over both. The specification's row
holds the failures at 0. It also prints the losses of lock of three cases,
each a row of ``signoff/pll.toml`` that asks for at least one:
``slip_late_lol`` and ``slip_early_lol`` (rows ``logic_slip_late`` and
``logic_slip_early``) and ``offset_lol`` (row ``logic_off_frequency``).

The self-checking testbench (``rtl/tb/pll_ctrl_tb.sv``) closes the search and
lock loops around a behavioural analog part (``rtl/tb/analog_model.sv``). Its
oscillator follows a band table typed from the transistor oscillator bench
(``rtl/tb/band_table.txt``), with Kvco from -135 to -240 MHz/V, a varactor that
flattens outside the control window, and a phase-frequency detector and
type-II loop tuned to about 1.5 MHz of bandwidth. vhold pulls vctrl to vdd/2
with an 80 ns time constant. divq is made as the TSPC chain's second stage
makes it: it rises 90 ps before each edge of div and falls a quarter div
period after that, so it runs at twice div's rate (the transistor loop's divq
falls 0.239 to 0.243 of a period after div, loop bench ``divq_lag_share``).
Every edge of a div period is placed on that period. The div and divq edges
carry the case's static offset and, in most cases, 2 ps rms of jitter.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Case
     - Checked
   * - reset release at 100 MHz
     - pre high for exactly 160 cycles with bias_en and hold, then low
       through the search and acquisition
   * - every case
     - pre high on exactly the cycles after those in BIAS, never with
       cp_en or lock
   * - ref 98 and 102 MHz at tt, div falling -80, 0 and +80 ps from ref
     - lock within 20 us, band within half a step and the nearer of two,
       vtune in the window, COUNT 255 to 257, no loss over 10,000 cycles
   * - ref 98 and 102 MHz at ss and ff
     - as above, held 1,000 cycles
   * - div slipping a whole cycle late, and early, in 80 ns while locked,
       vtune held through the slip
     - lol (rows ``logic_slip_late``, ``logic_slip_early``), search again,
       lock again
   * - loop opened while locked, oscillator held 0.2 % fast for 2,000
       cycles
     - drops of lock with lol set (row ``logic_off_frequency``), lock again
       once the loop closes
   * - target between codes 1 and 0
     - lock on code 0 with no search_fail
   * - varactor dead, band half a step off
     - acq_fail and a new search, or with ``auto_restart`` clear no new
       search and the pump left on; lock once the varactor returns
   * - ref above code 0, and below code 15
     - search_fail, repeated searches with no lock, bus still answering,
       lock once ref is back at 100 MHz, flags cleared by writing 1
   * - vctrl driven to the rail, first divider miscounting there
     - lol and a new search, lock once the pump is free
   * - div stops while locked
     - lol from the count alone, lock once div runs
   * - bands drifting down, and up, while locked
     - one re-trim toward the centre, counted and flagged, lock again with
       no lol; no re-trim with ``retrim_en`` clear
   * - register writes and reads
     - reset values, unused addresses, enable, restart (with a new
       pre-charge), sticky flags
   * - manual band
     - no search, lock, retries on the same band when out of reach

The reset test (``rtl/tb/pll_ctrl_reset_tb.sv``) asserts reset before any
clock edge and again between two edges, and fails on any unknown or floating
output over 5,000 cycles after release, with div first idle and then running
and the bus walking every address.

Results from the model at tt (98 and 102 MHz, three offsets each), ss and ff
(logic bench in the CI run of f2e9710):

.. list-table::
   :header-rows: 1

   * - Corner
     - ref (MHz)
     - Band
     - Lock from reset release (us)
     - vtune at lock (V)
   * - tt
     - 98
     - 13 or 14
     - 14.09
     - 1.074 or 0.797
   * - tt
     - 102
     - 11
     - 13.53
     - 0.878
   * - ss
     - 98
     - 11
     - 14.21
     - 0.959
   * - ss
     - 102
     - 9
     - 13.60
     - 0.780
   * - ff
     - 98
     - 15
     - 14.09
     - 0.869
   * - ff
     - 102
     - 12
     - 13.53
     - 0.934

At tt and 98 MHz codes 13 and 14 lie within a count of a tie (about 258 and
254), so the edge jitter decides between them from case to case. Both are
within half a step of the target.

These come from the testbench's own analog model, not from the PLL's
behavioural model or the transistors. Lock is declared about 130 cycles after
the pump is enabled, because the search leaves the phase within a quarter
period from the start. The model's phase error only falls under 10 ps 0.9 to
1.6 us after that enable, so lock means a phase inside the sampling window,
not a settled loop. With the loop opened and the oscillator 0.2 % fast, lock
dropped twice in 2,000 cycles and was held for 12 % of them. The bench takes
about 10 CPU seconds.

The planted fault ``tests/faults/logic_phase_on_div.patch`` clocks the phase
sample on div instead of divq, so at lock ref is sampled on its own falling
edge. The cases at 0 and -80 ps then never lock, and the bench reports 26
failures. ``tests/faults/logic_sample_every_divq.patch`` loads the sample on
every fall of divq: the last sample before ref rises then reads ref low at any
phase, the early slip and the off-frequency oscillator keep lock (0 each), and
lock is declared half a band step off.
