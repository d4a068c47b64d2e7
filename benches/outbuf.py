"""Output buffer testbench: duty cycle and power at 3.2 GHz into 100 fF."""

import re
import sys
from pathlib import Path

import numpy as np

from liplcsynth.measure import crossings, duty, worst
from liplcsynth.oscillator import CROSSING_KICK
from liplcsynth.spice import SimulationError, cpu_seconds, read_wrdata, run, signoff_context, subckt

FREQUENCY = 3.2e9
COMMON_MODE = 0.9
AMPLITUDES = (0.6, 0.4, 0.8)
NOMINAL_AMPLITUDE = 0.6
RAMP_CYCLES = 4
# The first segment starts from the operating point, whose self-bias is still moving,
# so it settles longer than the later ones, which only change amplitude.
FIRST_SETTLE_CYCLES = 16
SETTLE_CYCLES = 8
MEASURE_CYCLES = 12
STEPS_PER_CYCLE = 100
LOAD = 100e-15
SOURCE_RESISTANCE = 50.0
SETTLED = 0.2

# real tank: band code, start-up time and length of the run
BAND_CODE = 8
TANK_SETTLE = 4e-9
TANK_STOP = 9e-9
TANK_STEP = 3e-12
TANK_COMMON_MODE = 0.95
DIVIDER_LOAD = 30e-15

# The duty monitor hangs on clk_out beside the 100 fF. Its comparators sit behind 50 kohm
# and more, so they do not reach out at 3.2 GHz, and the deck takes its networks alone:
# the whole monitor doubled the run's time.
MONITOR = """* duty monitor's networks on clk_out
xmon out 0 dc_hi dc_lo ib_mon vdd 0 dutymon_input
rmon ib_mon 0 1g
"""


def window_duty(t, v, level, start, stop, settled=None):
    """Duty in percent from the level crossings of v between start and stop.

    With settled given, the duty over the window's second half must agree with the
    whole window's to that many percent, or the waveform is taken as still moving.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise ValueError(f"t has shape {t.shape}, v has shape {v.shape}")
    if not stop > start:
        raise ValueError("the window must end after it starts")
    inside = (t >= start) & (t <= stop)
    whole = duty(t[inside], v[inside], level)
    if settled is not None:
        late = t >= (start + stop) / 2
        half = duty(t[inside & late], v[inside & late], level)
        if abs(half - whole) > settled:
            raise ValueError(f"duty still moving: {whole:.3f} % over the window, {half:.3f} % over its second half")
    return whole


def average_error(t, v, vdd, start, stop):
    """Average of v over the whole periods between start and stop, as a fraction of vdd,
    less its duty at vdd/2, in percent. The duty monitor reads the average, so this is
    what the edges' shape adds to its reading."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise ValueError(f"t has shape {t.shape}, v has shape {v.shape}")
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    rises = crossings(t, v, vdd / 2, rising=True)
    if rises.size < 3:
        raise ValueError(f"{max(rises.size - 1, 0)} whole periods in the window, at least 2 needed")
    within = (t > rises[0]) & (t < rises[-1])
    x = np.concatenate(([rises[0]], t[within], [rises[-1]]))
    y = np.concatenate(([vdd / 2], v[within], [vdd / 2]))
    mean = np.trapezoid(y, x) / (rises[-1] - rises[0])
    return 100 * mean / vdd - duty(t, v, vdd / 2)


def mean_power(t, current, vdd, start, stop):
    """Mean supply power in W drawn between start and stop; current flows out of the supply."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 2:
        raise ValueError("time and current must be equal sequences of at least 2 points")
    if not np.all(np.isfinite(current)) or np.any(np.diff(t) <= 0):
        raise ValueError("current must be finite and time strictly increasing")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("the window must lie inside the waveform")
    grid = np.linspace(start, stop, 4001)
    return vdd * float(np.trapezoid(np.interp(grid, t, current), grid)) / (stop - start)


def input_capacitance(t, source, pin, resistance, frequency, start, stop):
    """Capacitance in F at the fundamental, from a pin driven by source through resistance."""
    t, source, pin = (np.asarray(x, dtype=float) for x in (t, source, pin))
    if not (t.shape == source.shape == pin.shape) or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time and voltages must be equal sequences, time strictly increasing")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(pin))):
        raise ValueError("voltages must be finite")
    if not (t[0] <= start < stop <= t[-1]) or resistance <= 0 or frequency <= 0:
        raise ValueError("the window must lie inside the waveform, resistance and frequency positive")

    # whole cycles only, so the projection onto the fundamental is exact for a periodic signal
    cycles = np.floor((stop - start) * frequency)
    if cycles < 1:
        raise ValueError("the window holds no whole cycle")
    grid = np.linspace(start, start + cycles / frequency, int(cycles) * 200 + 1)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    voltage = np.trapezoid(np.interp(grid, t, pin) * phasor, grid)
    current = np.trapezoid((np.interp(grid, t, source) - np.interp(grid, t, pin)) / resistance * phasor, grid)
    if abs(voltage) == 0:
        raise ValueError("no signal at the pin")
    return float((current / voltage).imag / (2 * np.pi * frequency))


def defines_subckt(netlist, name):
    """Whether the netlist file, or a file it includes, defines subcircuit name."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE | re.MULTILINE)
    include = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    pending, seen = [Path(netlist)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        if not path.exists():
            raise FileNotFoundError(f"{path}: no such netlist")
        seen.add(path)
        text = path.read_text()
        if pattern.search(text):
            return True
        pending += [(path.parent / match.group(1).strip("\"'")).resolve() for match in include.finditer(text)]
    return False


def monitor_input(netlist):
    """The duty monitor's subcircuit without its comparators, as dutymon_input."""
    ports, body = subckt(netlist, "dutymon")
    kept = []
    for line in body.split("\n"):
        names = [word for word in line.split() if "=" not in word]
        if names and names[0][0] in "xX" and names[-1].lower() == "cmp":
            continue
        kept.append(line)
    if len(kept) == len(body.split("\n")):
        raise ValueError("the duty monitor holds no comparator: is it the right cell?")
    return f".subckt dutymon_input {' '.join(ports)}\n" + "\n".join(kept) + "\n.ends dutymon_input\n"


def segments():
    """Start and end of the measurement at each amplitude, in s."""
    period = 1 / FREQUENCY
    found, begin = [], 0.0
    for k in range(len(AMPLITUDES)):
        settle = FIRST_SETTLE_CYCLES if k == 0 else SETTLE_CYCLES
        start = begin + (RAMP_CYCLES + settle) * period
        begin = start + MEASURE_CYCLES * period
        found.append((start, begin))
    return found


def deck(ctx, monitor):
    period = 1 / FREQUENCY
    windows = segments()
    stop = windows[-1][1]

    # The amplitude moves over a few cycles, as a tank's would; a step upsets the self-bias.
    points = [f"0 {AMPLITUDES[0]}"]
    begin = 0.0
    for amplitude, (_, end) in zip(AMPLITUDES, windows):
        points += [f"{begin + RAMP_CYCLES * period:.4e} {amplitude}", f"{end:.4e} {amplitude}"]
        begin = end
    ramp = " ".join(points)
    return f"""* outbuf testbench, {ctx['corner']}
.include {ctx['header']}
.include {ctx['netlist']}
{monitor}
* supply
vsup vdd 0 {ctx['vdd']}

* bias stand-in: kit resistor from its own supply, about 20 uA into the block's diode
vsib vib 0 {ctx['vdd']}
xrib vib ib 0 sky130_fd_pr__res_high_po_0p35 l=55

* tank stand-in: differential sine through 50 ohm a side, amplitude ramped between segments
vamp amp 0 pwl({ramp})
bsp sp 0 v = {COMMON_MODE} + v(amp) * sin(2 * 3.14159265358979 * {FREQUENCY} * time)
bsn sn 0 v = {COMMON_MODE} - v(amp) * sin(2 * 3.14159265358979 * {FREQUENCY} * time)
rsp sp inp {SOURCE_RESISTANCE}
rsn sn inn {SOURCE_RESISTANCE}

xdut inp inn out ib vdd 0 outbuf
cload out 0 {LOAD}
{MONITOR}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(out) v(sp) v(inp) v(sn) v(inn) i(vsup)
tran {period / STEPS_PER_CYCLE:.4e} {stop:.4e} 0 {period / STEPS_PER_CYCLE:.4e}
wrdata outbuf.dat v(out) v(sp) v(inp) v(sn) v(inn) i(vsup)
.endc
.end
"""


def tank_deck(ctx, bias, monitor):
    vdd = ctx["vdd"]
    bits = "\n".join(f"vb{bit} b{bit} 0 {vdd if BAND_CODE >> bit & 1 else 0}" for bit in range(4))
    if bias:
        currents = """* bias block, with the receiving diodes of the other blocks
xbias vosc ib_cp ib_op ib_cml ib_div ib_vco ib_ob ib_mon ib_buf vosc 0 bias
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop ib_op ib_op 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"""
    else:
        currents = """* bias stand-in: kit resistors from vdd, about 20 uA at tt into each diode
xribv vosc ib_vco 0 sky130_fd_pr__res_high_po_0p35 l=50
xribo vosc ib_ob 0 sky130_fd_pr__res_high_po_0p35 l=55"""
    return f"""* outbuf driven by the oscillator, {ctx['corner']}
.include {ctx['header']}
.include {ctx['netlist']}
{monitor}
* supplies, the buffer's own apart
vsup vdd 0 {vdd}
vsosc vosc 0 {vdd}

* band and control voltage held, as during the search
vctrl vctrl 0 {vdd / 2}
{bits}

{currents}

xvco vctrl b0 b1 b2 b3 0 outp outn ib_vco vosc 0 vco
xcoil outp outn 0 coil

* stand-in for the first cmldiv2's input
cdivp outp 0 {DIVIDER_LOAD}
cdivn outn 0 {DIVIDER_LOAD}

xdut outp outn out ib_ob vdd 0 outbuf
cload out 0 {LOAD}
{MONITOR}
* tank started on its orbit, at a zero crossing with the coil at its peak current
.ic v(outp)={TANK_COMMON_MODE + CROSSING_KICK:.4f} v(outn)={TANK_COMMON_MODE - CROSSING_KICK:.4f}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(out) v(outp) v(outn)
tran {TANK_STEP:.4e} {TANK_STOP:.4e} 0 {TANK_STEP:.4e}
wrdata tank.dat v(out) v(outp) v(outn)
.endc
.end
"""


def main():
    ctx = signoff_context()
    try:
        # The oscillator, its coil and the monitor must be in the netlist; the bias block
        # may stand in.
        for cell in ("vco", "coil", "dutymon"):
            if not defines_subckt(ctx["netlist"], cell):
                raise ValueError(f"{ctx['netlist']} has no {cell}, which the tank run needs")
        bias = defines_subckt(ctx["netlist"], "bias")
        monitor = monitor_input(ctx["netlist"])

        run(deck(ctx, monitor), ctx["dir"], "outbuf")
        data = read_wrdata(ctx["dir"] / "outbuf.dat")
        t, out, supply = data["time"], data["v(out)"], -data["i(vsup)"]
        duties = {}
        for amplitude, (start, stop) in zip(AMPLITUDES, segments()):
            duties[amplitude] = window_duty(t, out, ctx["vdd"] / 2, start, stop, SETTLED)
        start, stop = segments()[AMPLITUDES.index(NOMINAL_AMPLITUDE)]
        power = mean_power(t, supply, ctx["vdd"], start, stop)
        errors = [average_error(t, out, ctx["vdd"], start, stop)]
        capacitance = max(input_capacitance(t, data[f"v(s{side})"], data[f"v(in{side})"], SOURCE_RESISTANCE, FREQUENCY,
                                            start, stop) for side in "pn")

        run(tank_deck(ctx, bias, monitor), ctx["dir"], "tank")
        data = read_wrdata(ctx["dir"] / "tank.dat")
        duty_tank = window_duty(data["time"], data["v(out)"], ctx["vdd"] / 2, TANK_SETTLE, TANK_STOP, SETTLED)
        errors.append(average_error(data["time"], data["v(out)"], ctx["vdd"], TANK_SETTLE, TANK_STOP))
    except (SimulationError, ValueError, KeyError, OSError) as exc:
        print(f"outbuf: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    for amplitude in AMPLITUDES:
        print(f"duty_{round(amplitude * 1000)}mv_pct = {duties[amplitude]:.3f}")
    print(f"duty_tank_pct = {duty_tank:.3f}")
    print(f"duty_pct = {worst(list(duties.values()) + [duty_tank], 50.0):.3f}")
    print(f"average_error_pct = {max(errors, key=abs):.3f}")
    print(f"p_outbuf_mw = {power * 1e3:.3f}")
    print(f"c_in_ff = {capacitance * 1e15:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
