"""Bias bench: reference currents into their receiving diodes, start-up, compliance and Icp*R."""

import sys
from pathlib import Path

import numpy as np

from liplcsynth.measure import crossings, worst_max, worst_min
from liplcsynth.spice import corner_header, measures, read_wrdata, run_deck, signoff_context

# outputs loaded by their receiving blocks' diodes in the decks
LOADS = ("cp", "op", "cml", "div", "vco", "ob", "mon")

# A core stuck near zero is at 90 % of its own final value at once, so every
# current must also reach half its design value before start-up counts.
NOMINAL = {"cp": 25e-6, "op": 10e-6, "cml": 20e-6, "div": 40e-6, "vco": 20e-6, "ob": 20e-6, "mon": 10e-6}
FLOOR = 0.5

# en's steps and the end of the transient deck
EN_ON = 12e-6
EN_OFF = 22e-6
STOP = 24e-6
WINDOW = 0.5e-6
START_LIMIT = 2e-6
START_FRACTION = 0.9


# Measurements

def settled_value(t, x, start, stop):
    """Mean of x over start <= t <= stop, weighted by time."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.shape != x.shape:
        raise ValueError("garbled waveform")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(x)):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must be strictly increasing")
    if not stop > start or start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start} to {stop} outside the waveform")
    inside = (t >= start) & (t <= stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, x)
    return float(np.trapezoid(values, grid) / (stop - start))


def time_to_fraction(t, x, start, final, fraction=START_FRACTION):
    """Delay from start until a rising x first reaches fraction of its positive final value."""
    if not final > 0:
        raise ValueError("final value must be positive")
    level = fraction * final
    times = crossings(t, x, level, rising=True)
    if not t[0] <= start <= t[-1]:
        raise ValueError(f"start {start} outside the waveform")
    if np.interp(start, t, x) >= level:
        return 0.0
    times = times[times >= start]
    if times.size == 0:
        raise ValueError(f"never reaches {fraction:.0%} of {final:g}")
    return float(times[0] - start)


def spread_percent(x):
    """Peak-to-peak of x as a percentage of its mean."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError("need at least 2 finite values")
    mean = np.mean(x)
    if not mean > 0:
        raise ValueError("mean must be positive")
    return float(100.0 * np.ptp(x) / mean)


def worst_pin(values, largest=True):
    """The pin and value with the largest (or smallest) value in a mapping of pin to number."""
    if not values:
        raise ValueError("no values")
    pick = worst_max if largest else worst_min
    pin = pick(list(values), key=values.get)
    return pin, values[pin]


def below_floor(currents, nominal, fraction=FLOOR):
    """Pins whose current is under fraction of its design value."""
    if set(currents) != set(nominal):
        raise ValueError("currents and design values name different pins")
    low = []
    for pin, value in currents.items():
        if not np.isfinite(value) or not nominal[pin] > 0:
            raise ValueError(f"{pin}: bad current or design value")
        if value < fraction * nominal[pin]:
            low.append(pin)
    return low


def main():
    ctx = signoff_context()
    workdir = Path(ctx["dir"]).resolve()
    ctx["dir"] = workdir

    # start-up and currents
    run_deck(ctx, "bias", name="bias_tran")
    wave = read_wrdata(workdir / "bias_tran.dat")
    t = wave["time"]
    final_start, final_stop = EN_OFF - WINDOW, EN_OFF
    currents, delays, slow_ratio, off = {}, {}, {}, {}
    failures = []
    for pin in LOADS:
        on = wave[f"i(vma{pin})"]
        slow = wave[f"i(vmb{pin})"]
        currents[pin] = settled_value(t, on, final_start, final_stop)
        try:
            delays[pin] = time_to_fraction(t, on, EN_ON, currents[pin])
        except ValueError as error:
            failures.append(f"ib_{pin} start-up: {error}")
        slow_ratio[pin] = settled_value(t, slow, final_start, final_stop) / currents[pin]
        off[pin] = max(abs(settled_value(t, on, EN_ON - WINDOW, EN_ON)),
                       abs(settled_value(t, on, STOP - WINDOW, STOP)))
    power = -ctx["vdd"] * settled_value(t, wave["i(vsupa)"], final_start, final_stop)
    r_lpf = -1.0 / settled_value(t, wave["i(vrlpf)"], final_start, final_stop)
    _, slow_worst = worst_pin(slow_ratio, largest=False)
    failures += [f"ib_{pin} never reaches half its design value" for pin in below_floor(currents, NOMINAL)]
    start_delay = worst_pin(delays)[1] if not failures else None
    startup_ok = int(start_delay is not None and start_delay <= START_LIMIT and slow_worst >= START_FRACTION)

    # compliance over 0.5 to 1.0 V
    run_deck(ctx, "bias_dc")
    sweep = read_wrdata(workdir / "bias_dc.dat")
    spreads = {pin: spread_percent(sweep[f"i(vm{pin})"]) for pin in LOADS}
    _, compliance = worst_pin(spreads)

    # Icp*R against tt nominal
    reference = workdir / "reference"
    reference.mkdir(exist_ok=True)
    (reference / "header.spice").write_text(corner_header("tt"))
    log = run_deck(dict(ctx, dir=reference, header=reference / "header.spice"), "bias_ref")
    found = measures(log)
    if "icp" not in found or "ilpf" not in found:
        raise ValueError("reference run gave no pump current")
    icp_r_tt = found["icp"] / -found["ilpf"]
    icp_r_ratio = currents["cp"] * r_lpf / icp_r_tt

    for pin in LOADS:
        print(f"i_{pin}_ua = {currents[pin] * 1e6:.4g}")
    print(f"p_bias_mw = {power * 1e3:.4g}")
    print(f"startup_ok = {startup_ok}")
    if start_delay is not None:
        print(f"t_start_us = {start_delay * 1e6:.4g}")
    print(f"slow_ramp_min = {slow_worst:.4g}")
    print(f"i_off_na = {worst_pin(off)[1] * 1e9:.4g}")
    print(f"compliance_pct = {compliance:.4g}")
    print(f"r_lpf_kohm = {r_lpf * 1e-3:.4g}")
    print(f"icp_r_ratio = {icp_r_ratio:.4g}")

    # A core that never starts has no start-up time to print, so the bench fails.
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
