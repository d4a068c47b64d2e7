# liplcsynth

liplcsynth is a 3.2 GHz integer-N charge-pump PLL with an LC oscillator on
SKY130 (sky130A, 1.8 V). It is the transmit clock of a 6.4 Gb/s half-rate
serial link: a 98 to 102 MHz reference is multiplied by 32 to give 3.136 to
3.264 GHz, with a loop bandwidth near 2 MHz. Both clock edges launch data, so
the design holds static phase error and duty cycle as well as jitter.

The loop is built around a precise charge pump: a 50 uA current-steering
pump whose differential pairs stay saturated, with wide-swing cascode mirrors
at five times minimum length, and a two-stage Miller op amp that holds the
pump's dump node at the filter voltage. A NAND-latch phase-frequency detector
with an inverter reset delay drives it through complementary level-shifting
CML buffers. The oscillator is a complementary cross-coupled LC core with a
pfet varactor and a 4-bit MIM bank; two CML dividers, a CML-to-CMOS stage and
a TSPC divide-by-8 close the loop.

```
        +-----+ up,upb  +----------+ snkp,snkn +-------------+
 ref -->|     |-------->| cmlbuf_p |---------->|             |                 +-----+ outp,outn +--------+
        | pfd |         +----------+           |  cp, opamp  | vctrl    vtune  |     |----+----->| outbuf |--> clk_out
 div -->|     |-------->| cmlbuf_n |---------->| dump = vctrl|--+--[vbuf]----->| vco |    |      +--------+
  ^     +-----+ dn,dnb  +----------+ srcp,srcn +-------------+  |              |     |    |
  |     \______________ pfdcp, the drawn cell _______________/ lpf             +-----+    |
  |                                                            vhold           ^  coil  |
  |     +-------+    +----------+    +---------+    +---------+                |        |
  +--+--| tspc8 |<---| cml2cmos |<---| cmldiv2 |<---| cmldiv2 |<---------------|--------+
     |  +-------+    +----------+    +---------+    +---------+                |
     |     | divq                                                          b3..b0
     v     v                                                                   |
  +--------------------------------------------------------------------------------+
  | pll_ctrl (rtl/): sequencer, band search, lock and loss of lock, re-trim, registers |
  +--------------------------------------------------------------------------------+
      bias_en, pre, hold, cp_en, band[3:0] back to the analog top; ref clocks it
```

The datasheet, `doc/datasheet.rst`, gives the pins, registers, operating
conditions and every row of the specification with its figure and basis.

## Results

Figures below come from one sign-off run (`make`), which writes this table.
The detector-pump cell pfdcp is drawn and extracted (see Layout below), and
every bench that holds it (pfdcp, loop, model, power and jitter, and the cell
bench of `signoff/pfdcp.toml`) simulates its extraction: capacitance only,
with the parallel fingers that Magic writes one by one merged into one
instance of their summed width (`tools/merge_fingers.py`). The other blocks
are schematics with estimated wire loads. The block benches simulate
transistors. The four rows on bandwidth, margin and lock time come from the
behavioural model (`benches/model.py`), fitted at each corner to transistor
runs of the blocks, with the varactor gates' doublet in its oscillator and
loop gain, the drawn cell's charge slope near lock as its detector gain, and
the oscillator's start-up settling in its lock run. The two rows on the settled
loop and the model's agreement come from the loop bench's settling run,
which closes the transistor detector-pump cell, filter and follower on the
behavioural oscillator and dividers, because the whole transistor loop would
need tens of CPU minutes a corner to settle. Its ten cycles on the whole
transistor deck give the two rows on the count and the correction's sign.
The jitter row is an estimate from simulated sensitivities and device noise
(the noise budget below), never a noiseless run's jitter. The power row adds
the routed logic of kit cells, simulated on transistors, to the analog IP
locked. The flow rows come from the stock OpenROAD-flow-scripts run that
`make build` makes. signoff's table says "met on the schematic" wherever any
cell of a bench is a schematic, so it says so for the static phase error
rows too, which come from the extracted pfdcp. Rows that it shows as not met
or not measured are listed, with their reasons, in `signoff/pending`.

The table below is from the CI run (`bash .ci/run`) on a clean clone of
commit f2e9710, which ended with exit 0 after 892 tests passed (and 2 listed
misses). `signoff/pfdcp.toml` and `signoff/pll.toml` both gave SIGNOFF PASS:
all 37 rows of the specification and the project are met, and all four
planted faults of `signoff/pll.toml` and the layout's were caught. The
sign-off of `signoff/pll.toml` took 16 minutes of wall time on 8 cores, and
the benches 65.8 CPU minutes (65.0 in `signoff/pll.toml` over 142 runs:
pfdcp 21.0, loop 12.1, model 9.1, vco 5.7, drift 5.2, outbuf 3.2, dutymon
3.2, power 2.6, jitter 1.8, the rest 1.1; 0.8 in `signoff/pfdcp.toml`).
The CI run of 95b663f took 154.1 CPU minutes on an earlier session's
machine. The benches have changed little since (the filter, the slope deck
and the pfdcp bench's longer locks), and the two trees have not been timed
on one machine.

`signoff run --release` was last run on 1340ac4, and not on this tree. The
project's pending list still holds open design items, so no release is cut
from this tree.

<!-- results: begin -->
From `signoff run signoff/pll.toml` (signoff 1.6c, verdict PASS); signoff says 'schematic' wherever a bench has any schematic cell, and the benches with the drawn pfdcp (pfdcp, loop, model, power and jitter) simulate its extraction.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency reached over all bands | at most 3.136 | 3.0108 | GHz | ff | 2.8207 | 3.0108 | met on the schematic |
| Highest output frequency reached over all bands | at least 3.264 | 3.6507 | GHz | ss | 3.6507 | 3.7864 | met on the schematic |
| Least overlap of adjacent bands, as a share of the band step | at least 0.25 | 1.6698 | step | ss | 1.6698 | 2.4741 | met on the schematic |
| Points of the band sweep where the divider chain's output is not the tank frequency over 32 | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| Static phase error, magnitude, before any trim | at most 80 | 35.66 | ps | ss | 11.52 | 35.66 | met on the schematic |
| Static phase error under mismatch, every sample at every corner | at most 80 | 44.43 | ps | ss sample 2 | 2.61 | 44.43 | met on the schematic |
| Static phase error (stretch) | at most 40 | 35.66 | ps | ss | 11.52 | 35.66 | met on the schematic (stretch) |
| Reference spur at the output (stretch) | at most -45 | -76.56 | dBc | ff | -80.08 | -76.56 | met on the schematic (stretch) |
| Output duty cycle | at least 45, at most 55 | 50.798 | % | ss | 50.45 | 50.798 | met on the schematic |
| Output duty cycle under mismatch, every sample at every corner | at least 45, at most 55 | 51.468 | % | ss sample 6 | 49.864 | 51.468 | met on the schematic |
| Monitor's lower trip point under mismatch | at least 40.5, at most 43.5 | 41.75 | % | ss sample 7 | 41.75 | 42.225 | met on the schematic |
| Monitor's upper trip point under mismatch | at least 56.5, at most 59.5 | 58.471 | % | ff sample 8 | 57.59 | 58.471 | met on the schematic |
| Integrated random jitter, 10 kHz to 50 MHz, reference excluded (estimate) | at most 1.5 | 0.5419 | ps | ss | 0.5419 | 0.5419 | met on the schematic |
| Least loop bandwidth over every band | at least 1.2 | 1.3565 | MHz | ff fref=102000000.0 | 1.3565 | 1.5749 | met on the schematic |
| Greatest loop bandwidth over every band | at most 3 | 2.7784 | MHz | ss fref=102000000.0 | 2.4342 | 2.7784 | met on the schematic |
| Least phase margin over every band | at least 50 | 60.705 | deg | ff fref=102000000.0 | 60.705 | 64.706 | met on the schematic |
| Lock from reset release, band search included | at most 20 | 14.278 | us | tt fref=98000000.0 | 13.527 | 14.278 | met on the schematic |
| Transistor loop settled at typical: peak-to-peak reference-to-feedback offset over the last 32 reference cycles | at most 25 | 1.597 | ps | tt | 1.597 | 1.597 | met on the schematic |
| Transistor loop settled: peak-to-peak reference-to-feedback offset over the last 32 reference cycles | at most 25 | 2.525 | ps | ss | 1.413 | 2.525 | met on the schematic |
| Behavioural loop against the transistors: largest gap in the phase-error response, as a share of its peak | at most 20 | 5.16 | % | tt | 2.09 | 5.16 | met on the schematic |
| Power of the whole IP, logic included, locked | at most 36 | 20.761 | mW | tt | 20.761 | 20.761 | met on the schematic |
| Failed checks of the logic's own bench | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup slack after routing, slow and fast corners | at least 0 | 0.4206 | ns | tt | 0.4206 | 0.4206 | met |
| Worst hold slack after routing, slow and fast corners | at least 0 | 0.1073 | ns | tt | 0.1073 | 0.1073 | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| Ten reference cycles on transistors from lock: div gives ten falling edges one reference period apart within 50 ps (1 when right) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Ten reference cycles on transistors from lock, ref 50 ps ahead: vctrl falls, as the negative Kvco needs (1 when right) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model's loop-gain current at vdd/2 against the extracted pfdcp's charge slope within 20 ps of zero offset (vctrl held at vdd/2), as a share of that slope | at least -10, at most 10 | -0.0018606 | % | ss fref=98000000.0 | -0.0018606 | -0.00073235 | met on the schematic |
| Band code searched at one temperature and supply limit, loop at the other: least margin to the control window of the vctrl held for the output range's ends and each searched code's worst targets (S/2 + q from its centre), with the re-trim: past vcwin's trip point measured at that end, the code steps one toward the centre, and the margin is the trip point's or the stepped code's, whichever is less (window_margin_frozen_v without it) | at least 0 | 0.0395 | V | tt | 0.0395 | 0.0689 | met on the schematic |
| Op amp follower: largest tracking error over 0.5 V to vdd - 0.45 V | at most 5 | 0.865 | mV | ss | 0.714 | 0.865 | met on the schematic |
| vctrl follower: -3 dB frequency into a MIM stand-in for the varactor (1.3 pF at tt) on vtune, worst of 0.5 V, vdd/2 and vdd - 0.45 V | at least 30 | 36.56 | MHz | ss | 36.56 | 67.55 | met on the schematic |
| vctrl follower: input capacitance at 1 MHz, worst of the three input levels | at most 20 | 13.76 | fF | ff | 13.53 | 13.76 | met on the schematic |
| vctrl follower: lowest input followed within 10 mV of the offset at vdd/2 | at most 0.5 | 0.2516 | V | ss | 0.1738 | 0.2516 | met on the schematic |
| vctrl follower: vdd less the highest input followed within 10 mV of the offset at vdd/2 | at most 0.45 | 0.2926 | V | ss | 0.1819 | 0.2926 | met on the schematic |
| vctrl follower: offset magnitude at vdd/2, without mismatch | at most 10 | 0.272 | mV | ss | 0.01 | 0.272 | met on the schematic |
| Logic bench, locked at 100 MHz: div slips a whole cycle late in 80 ns with vtune held through the slip; 1 when lock drops and lol is set | at least 1 | 1 | count | tt | 1 | 1 | met |
| Logic bench, locked at 100 MHz: div slips a whole cycle early in 80 ns with vtune held through the slip; 1 when lock drops and lol is set | at least 1 | 1 | count | tt | 1 | 1 | met |
| Logic bench, locked at 100 MHz, then the loop opened with the oscillator held 0.2 % fast for 20 us: drops of lock, counted when lol is set | at least 1 | 2 | count | tt | 2 | 2 | met |
| Band search from a vdd ramp, sequenced by the logic's BIAS, SETTLE and WINDOW at 102 MHz: tank frequency error averaged over each count window against its settled value, worst of the four windows | at most 0.25 | 0.053275 | count | ss | 0.025462 | 0.053275 | met on the schematic |
<!-- results: end -->

![Lock transient at tt](doc/img/lock_tt.png)

The plot is the model's lock from reset release at tt and 98 MHz, search
included, from the lock deck of the model bench on commit f2e9710
(`tools/plot_lock.py`); `make doc/img/lock_tt.png` reruns it. The search tries
codes 8, 12, 10 and 11 and ends on 11, and lock is flagged at 14.28 us.

## Layout of the detector-pump cell

![pfdcp layout](doc/img/pfdcp_layout.png)

pfdcp is drawn by `layout/pfdcp.py` with gdstk, and `make layout` writes
`build/gds/pfdcp.gds`, extracts it through `signoff extract` and merges each
group of parallel fingers into one instance of their summed width with nf,
so that every merged device draws its own mismatch at its drawn area. The
merged netlist is the variable cell_netlist of `signoff/pfdcp.toml`, which
`make layout` sets empty for the extract step, so that signoff writes
Magic's own netlist for the merge. The
detector sits on the left with its down half on top, the two CML buffers
(cmlbuf_n above cmlbuf_p, beside the pump's sourcing inputs) next to it, then
the pump and, mirrored, its op amp, so vctrl and dump stay in a short gap
beside the pump and away from the detector's and the buffers' nets. The
true and complementary outputs of the detector run three lanes apart,
because they switch against each other and their coupling moved the static
phase error by about 3.5 ps per fF. The pump's mirrors and the op amp's
native input pair are interdigitated with dummies inside their own guard
rings, and the sinking and sourcing switch pairs sit side by side about the
output. The plot is drawn from the GDS by KLayout in batch
(`make doc/img/pfdcp_layout.png`, which runs `tools/plot_layout.py`).

| Cell | Width x height (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|
| pfdcp | 184.24 x 77.09 | 14202 | 1067 |
| pfd | 35.40 x 29.48 | 1044 | 190 |
| cmlbuf_p | 21.62 x 38.30 | 828 | 146 |
| cmlbuf_n | 21.62 x 26.79 | 579 | 54 |
| cp | 47.30 x 64.20 | 3037 | 349 |
| opamp | 58.92 x 39.96 | 2354 | 250 |

`signoff run signoff/pfdcp.toml` checks the cell and each of its blocks: zero
DRC errors in Magic's full rules and in the kit's KLayout deck, an LVS match
by netgen, the capacitance-only extraction, the cell's own row (the offset of
zero net charge with vctrl held at each end of the lock range, at most
80 ps), and a planted layout slip (`tests/faults/pfdcp_layout_open_finger.patch`,
fingers of the detector left open), which LVS catches.

The drawn cell must move the static phase error by at most 10 ps from the
schematic's. The pfdcp bench, nominal, on the extraction of commit 63b30d3
and on the schematic (`signoff sim signoff/pll.toml pfdcp --corner C
--samples 0`, the schematic run from a copy of the configuration without
the cell's layout key) gave, at the low and high ends of the lock range:

| Corner | Extracted (ps) | Schematic (ps) | Difference (ps) |
|---|---|---|---|
| tt | 9.66 / 12.83 | 17.84 / 19.07 | -8.2 / -6.2 |
| ss | 21.60 / 33.95 | 21.69 / 26.96 | -0.1 / +7.0 |
| ff | 11.15 / 7.65 | 18.41 / 16.08 | -7.3 / -8.4 |

## Noise budget

![Phase noise by source at ss](doc/img/phase_noise_ss.png)

ngspice has no periodic noise analysis and its devices are silent in
transient, so random jitter is estimated from simulated sensitivities and
device noise (`benches/jitter.py`). The oscillator's impulse sensitivity comes
from 20 charge kicks in one transient on the tank and the tail, and its device
noise from .noise of the core frozen at 12 points of its cycle, weighted by
the sensitivity (`liplcsynth/isf.py`, after Hajimiri and Lee, "A General
Theory of Phase Noise in Electrical Oscillators"). The pump and op amp, the
filter resistor, the follower, the bias and the detector's, buffers' and
dividers' edges are read by .noise at their locked bias, and each reaches the
output through the loop's transfer from the model's fit at the corner
(`liplcsynth/noise.py`). The jitter is integrated from 10 kHz to 50 MHz with
the reference excluded. The loop's detector gain is the drawn cell's charge
slope near lock, which is 1.77 to 2.0 times its pump current (see
`model/README.md`). The plot and the table are from the jitter bench's runs
on commit 6247b17 (`signoff sim signoff/pll.toml jitter --corner C
--samples 0`), and `make doc/img/phase_noise_ss.png` redraws the plot.

| ps rms, estimate | ss | tt | ff | budget at ss |
|---|---|---|---|---|
| oscillator | 0.37 | 0.39 | 0.35 | 0.6 |
| pump and op amp | 0.14 | 0.12 | 0.08 | 0.5 |
| filter resistor | 0.24 | 0.19 | 0.12 | 0.4 |
| detector, buffers and dividers | 0.20 | 0.15 | 0.16 | 0.4 |
| vctrl follower | 0.17 | 0.13 | 0.08 | 0.3 |
| bias | 0.07 | 0.07 | 0.07 | 0.2 |
| total (the row, at most 1.5 at ss) | 0.54 | 0.50 | 0.42 | 1.0 |

The free-running oscillator is at -107.1 dBc/Hz at 1 MHz at ss. Before its
tail gate and varactor bias were filtered it was at -91 dBc/Hz, and the
total at ss was 1.9 ps (`doc/failures.rst`).

## Pins of the analog top (`blocks/pll.sp`)

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ref | in | vdd | reference clock, 98 to 102 MHz, CMOS |
| bias_en | in | vdd | bias enable, high to run |
| pre | in | vdd | pre-charges the oscillator's slow bias nodes (tail gate, va, varactor gates) while high; the logic holds it high through BIAS |
| hold | in | vdd | holds vctrl at vdd/2 for the band search |
| cp_en | in | vdd | charge pump enable |
| b0 to b3 | in | vdd | band code, b3 the MSB; code 0 is the highest band |
| clk_out | out | vdd | 3.2 GHz CMOS output, 100 fF load |
| div | out | vdd | divided clock (output / 32) to the logic |
| divq | out | vdd | the TSPC divider's second stage, at twice div's rate: it rises with each edge of div and falls a quarter div period later; the logic samples ref on the fall while div is low, a quarter period after div falls |
| dc_hi, dc_lo | out | vdd | duty-cycle monitor flags, clocked by ref: dc_hi above 58 %, dc_lo below 42 % of clk_out's period |
| vc_lo, vc_hi | out | vdd | window flags on vtune, clocked by ref: vc_lo under 0.345 vdd (0.62 V at 1.8 V), vc_hi over 0.683 vdd (vdd - 0.57 V) |
| vdd, vss | supply | | 1.8 V +-5 % |

Reset can be released as soon as vdd is within its range. The logic then
holds bias_en, hold and pre high through BIAS (160 ref cycles, 1.63 us at
98 MHz). While pre is high the oscillator's tail gate is tied to its
reference, va's filter capacitor is charged from a buffer, and the varactor
gates are driven from a copy of vgb, so the slow nodes that would otherwise
take several microseconds have settled when the band search starts counting.
The start-up bench (`benches/startup.py`) runs this from a vdd ramp and holds
the frequency error over the search's count windows to at most a quarter
count; releasing reset 20 us after the ramp instead gave the same figure at
ss.

## Monitors

Both monitors use one clocked comparator (`blocks/cmp.sp`): a StrongARM
latch with an nfet_01v8_lvt input pair, buffered into a NOR set-reset latch
that holds the decision for the whole ref cycle. It draws no static current,
so the ib pins of the two monitors are unused. Its 3-sigma offset is 9.3 mV
at ss and 0.99 V of common mode (40 samples, design run), and it resolves
2 mV within 3.7 ns at 0.58 V, ss, -40 C and 1.71 V.

The duty-cycle monitor (`blocks/dutymon.sp`) averages clk_out through
40 kohm and 250 fF, then 10 kohm and 500 fF, one network for each
comparator, and compares each average with a res_high_po ladder tap of its
own with the same Thevenin resistance and load, so the comparators' kicks
cancel. The buffer's real edges put the average of clk_out 0.35 to 0.88 %
of vdd under duty times vdd, so the taps sit at 0.4118 and 0.575 vdd, which
puts the trips at 42 and 58 % of duty. The dutymon bench servoes a 3.2 GHz
clock's duty onto each trip and reads it in duty of clk through the
buffer's last stages.

The window on vtune (`blocks/vcwin.sp`) filters vtune through 215 kohm and
0.4 pF and divides it so that both comparators decide near 0.51 vdd, in the
middle of their input range. Its trips are 0.345 and 0.683 vdd: 0.590 and
1.169 V at 1.71 V, 0.620 and 1.230 V at 1.8 V. The kicks reach vtune as
0.04 to 0.20 fC a cycle, a spur of -88 dBc at worst (vcwin bench, ff), and
the pfdcp bench takes its static phase error and spur with the window on
vtune. Its pump and balance decks, where vctrl or the oscillator's frequency
is held, and the loop bench's settling run load vtune with the window's
network alone (vcwin_net), which costs a third less CPU time than the
window with its comparators. In LOCKED a flag held for 64 ref cycles steps the band one code
toward the centre. The drift bench holds that re-trim at every corner, and
`make retrim` shows it in the model (`doc/retrim.rst`): heating from -40 to
125 C at 1.71 V at ss, code 7 steps to 6 67 cycles after vc_lo rises and
locks again, never closer than 0.024 V to the control window.

## Getting started

On a fresh machine of this kind (Debian with ngspice, Icarus Verilog,
OpenVAF, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT` and the
`signoff` command installed), from the repository root:

```
bash .ci/run                                                        # the main job: install, build, test, sign off
python3 -m pip install -r requirements.txt && make test             # the tests alone
```

`signoff` is the project's sign-off tool and is needed for the main job:
`signoff run signoff/pll.toml` runs every bench at the corners of the
specification and judges every row, and `signoff run signoff/pfdcp.toml`
checks the drawn cell. Only a last line of `SIGNOFF PASS` means
the design is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`. While designing, one bench runs at one corner
with `signoff sim signoff/pll.toml BENCH --corner tt`.

Every bench's ngspice decks are plain files under `benches/decks/`, each run
from a folder that holds the setup and stimulus files its bench writes
there. Within one sign-off run, a deck that another run already simulated
on the same files (the oscillator's gain for every mismatch sample of a
corner, the blocks that the model, loop and jitter benches all measure, the
lock point of the loop and power benches) is copied from a store in the
run's own folder (`liplcsynth/simcache.py`) rather than simulated again.
Each run folder's `cpu.log` gives every deck's CPU seconds.

`make build` builds the model's oscillator (OpenVAF) and logic (Icarus) under
`build/model/`, the drawn cell (`make layout`: GDS, extraction and merged
fingers under `build/`) and the logic's layout (`make flow`: the stock
OpenROAD-flow-scripts flow on sky130hd into `build/flow/`, whose reports the
flow bench reads and whose routed netlist the power bench simulates).
`make whole-loop` runs the whole transistor loop at tt for 3 us after a 1 ns
step and compares it with the model (`doc/whole_loop.rst`), `make retrim` runs
the drift bench's worst cases through the re-trim in the model
(`doc/retrim.rst`), `make crossings` runs each block's shortest bench at the
crossings and writes `doc/crossings.rst`, `make plots` redraws the tuning
curves, the lock from reset release, the phase noise and the layout, and
`make datasheet REPORTS=DIR` refills the rows of `doc/datasheet.rst` from the
sign-off reports under DIR.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file; `pfdcp.sp` (the drawn cell) and `pll.sp` are the levels above |
| `layout/` | `pfdcp.py`, the gdstk script that draws the detector-pump cell |
| `rtl/` | the logic, `pll_ctrl` (SystemVerilog), and its testbenches under `rtl/tb/`; see `doc/logic.rst` |
| `flow/` | the logic's OpenROAD-flow-scripts settings (`config.mk`, `constraint.sdc`) and `run.sh` |
| `model/` | the behavioural loop: Verilog-A oscillator, XSPICE detector and dividers, the logic through d_cosim |
| `benches/` | the sign-off benches (`python3 -m benches.NAME`) and design benches |
| `liplcsynth/` | measurements and the ngspice runner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | gm/ID and delay sweeps, design scripts, plots, the results table |
| `doc/` | the datasheet (`datasheet.rst`), design review, design failures, plots |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project made |
