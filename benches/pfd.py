"""Detector bench: up and down pulse widths against the offset of ref and div."""

import sys

import numpy as np

from liplcsynth.measure import crossings, edges
from liplcsynth.spice import SimulationError, read_wrdata, run_deck, signoff_context

# clocks and offsets of div on ref of benches/decks/pfd.sp, one offset a copy
PERIOD = 10e-9
CYCLES = 3
FIRST = 2e-9
OFFSETS = (-1e-9, -100e-12, 0.0, 100e-12, 1e-9)


def pulse_widths(t, v, level=0.0):
    """Start times and widths of the complete pulses of v above level.

    A pulse already high at the first sample or still high at the last is left out.
    """
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    # crossings of one level alternate, so each rise is closed by the next fall
    index = np.searchsorted(falls, rises, side="right")
    keep = index < len(falls)
    return rises[keep], falls[index[keep]] - rises[keep]


def overlap(first, second):
    """Time two pulses, each (start, width), are both high; 0 when apart."""
    end = min(first[0] + first[1], second[0] + second[1])
    return max(0.0, end - max(first[0], second[0]))


def pulse_in(t, v, start, stop):
    """The first complete pulse of v starting between start and stop, as (start, width)."""
    starts, widths = pulse_widths(t, v)
    keep = (starts >= start) & (starts <= stop)
    if not np.any(keep):
        raise SimulationError("no pulse where the clock edges put one")
    pulse = starts[keep][0], widths[keep][0]
    if pulse[1] > PERIOD / 2:
        raise SimulationError(f"pulse of {pulse[1] * 1e9:.2f} ns: detector in the wrong state")
    return pulse


def measure(data, vdd):
    t = data["time"]
    settle = FIRST + (CYCLES - 1.5) * PERIOD
    figures = {}
    errors = []
    for k, offset in enumerate(OFFSETS):
        ref_falls = edges(t, data[f"ref{k}"], vdd, rising=False)
        div_falls = edges(t, data[f"div{k}"], vdd, rising=False)
        if not len(ref_falls) or not len(div_falls) or min(ref_falls[-1], div_falls[-1]) < settle:
            raise SimulationError("missing clock edges at the detector")
        measured = div_falls[-1] - ref_falls[-1]
        window = (min(ref_falls[-1], div_falls[-1]), max(ref_falls[-1], div_falls[-1]) + 1e-9)
        up = pulse_in(t, data[f"up{k}"] - data[f"upb{k}"], *window)
        dn = pulse_in(t, data[f"dn{k}"] - data[f"dnb{k}"], *window)
        difference = up[1] - dn[1]
        name = f"{offset * 1e12:+.0f}".replace("+", "p").replace("-", "m")
        figures[f"up_{name}_ps"] = up[1] * 1e12
        figures[f"dn_{name}_ps"] = dn[1] * 1e12
        if offset == 0.0:
            figures["reset_ps"] = overlap(up, dn) * 1e12
            figures["asym_ps"] = difference * 1e12
            # the same pulses as the pump's steering pairs see them
            sink = pulse_in(t, data[f"snkp{k}"] - data[f"snkn{k}"], *window)
            source = pulse_in(t, data[f"srcp{k}"] - data[f"srcn{k}"], *window)
            figures["snk_on_ps"] = sink[1] * 1e12
            figures["src_on_ps"] = source[1] * 1e12
        else:
            errors.append((offset, (difference - measured) * 1e12))
    figures["gain_error_ps"] = max(abs(e) for _, e in errors)
    near = [abs(e) for o, e in errors if abs(o) < 200e-12]
    figures["gain_ok"] = 1.0 if max(near) <= 10.0 else 0.0
    return figures


def main():
    ctx = signoff_context()
    try:
        run_deck(ctx, "pfd")
        figures = measure(read_wrdata(ctx["dir"] / "pfd.dat"), ctx["vdd"])
    except (SimulationError, ValueError) as exc:
        print(f"pfd bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
