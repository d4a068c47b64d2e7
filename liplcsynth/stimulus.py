"""Clock stimuli for the benches, fed through a real source impedance by the deck."""

FREF = 100e6
EDGE = 50e-12


def reference(vdd, falls, stop, fref=FREF, name="vref", node="refs"):
    """PWL reference, high until its first falling edge, then a clock of period 1/FREF."""
    period = 1 / fref
    points = [(0.0, vdd)]
    for fall in falls:
        points += [(fall, vdd), (fall + EDGE, 0.0), (fall + period / 2, 0.0), (fall + period / 2 + EDGE, vdd)]
    last = falls[-1] + period
    while last < stop:
        points += [(last, vdd), (last + EDGE, 0.0), (last + period / 2, 0.0), (last + period / 2 + EDGE, vdd)]
        last += period
    pairs = [f"{t:.6e} {v:g}" for t, v in points]
    return "\n".join([f"{name} {node} 0 pwl("] + [f"+ {p}" for p in pairs] + ["+ )"])
