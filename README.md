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
 ref -->|     |-------->| cmlbuf_p |---------->|             |        +-----+ outp,outn +--------+
        | pfd |         +----------+           |  cp, opamp  | vctrl  |     |----+----->| outbuf |--> clk_out
 div -->|     |-------->| cmlbuf_n |---------->| dump = vctrl|---+--->| vco |    |      +--------+
  ^     +-----+ dn,dnb  +----------+ srcp,srcn +-------------+   |    |     |    |
  |     \______________ pfdcp, the drawn cell _______________/  lpf   +-----+    |
  |                                                             vhold    ^  coil |
  |     +-------+    +----------+    +---------+    +---------+          |       |
  +-----| tspc8 |<---| cml2cmos |<---| cmldiv2 |<---| cmldiv2 |<---------|-------+
        +-------+    +----------+    +---------+    +---------+      b3..b0
```

## Results

Figures below come from one sign-off run (`make`), which writes this table;
every figure is from transistor-level (schematic) simulation of the blocks,
since no block is drawn and extracted yet. Rows that the table shows as not
met or not measured are listed, with their reasons, in `signoff/pending`.

<!-- results: begin -->
<!-- results: end -->

![Lock transient at tt](doc/img/lock_tt.png)

The plot is made by `make plots` from the loop bench at tt (schematic).

## Pins of the analog top (`blocks/pll.sp`)

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ref | in | vdd | reference clock, 98 to 102 MHz, CMOS |
| bias_en | in | vdd | bias enable, high to run |
| hold | in | vdd | holds vctrl at vdd/2 for the band search |
| cp_en | in | vdd | charge pump enable |
| b0 to b3 | in | vdd | band code, b3 the MSB; code 0 is the highest band |
| clk_out | out | vdd | 3.2 GHz CMOS output, 100 fF load |
| div | out | vdd | divided clock (output / 32) to the logic |
| dc_hi, dc_lo | out | vdd | duty-cycle monitor flags (the monitor is not built yet) |
| vdd, vss | supply | | 1.8 V +-5 % |

## Getting started

On a fresh machine of this kind (Debian with ngspice, the sky130A PDK under
`$PDK_ROOT` and the `signoff` command installed), from the repository root:

```
bash .ci/run                                                        # the main job: install, build, test, sign off
python3 -m pip install -r requirements.txt && make test             # the tests alone
```

`signoff` is the project's sign-off tool and is needed for the main job:
`signoff run signoff/pll.toml` runs every bench at the corners of the
specification and judges every row. Only a last line of `SIGNOFF PASS` means
the design is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`. While designing, one bench runs at one corner
with `signoff sim signoff/pll.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file; `pfdcp.sp` and `pll.sp` are the levels above |
| `benches/` | the sign-off benches (`python3 -m benches.NAME`) and design benches |
| `liplcsynth/` | measurements and the ngspice runner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | gm/ID and delay sweeps, design scripts, plots, the results table |
| `doc/` | design review, design failures, plots |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project made |
