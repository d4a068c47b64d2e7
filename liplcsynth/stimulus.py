"""Clock stimuli for the benches, fed through a real source impedance by the deck."""

FREF = 100e6
EDGE = 50e-12


def reference_points(vdd, falls, stop, fref=FREF):
    """Corners (time, level) of a reference that is high until its first falling edge, then a
    clock of period 1/fref."""
    period = 1 / fref
    edges = list(falls)
    last = falls[-1] + period
    while last < stop:
        edges.append(last)
        last += period
    points = [(0.0, vdd)]
    for fall in edges:
        points += [(fall, vdd), (fall + EDGE, 0.0), (fall + period / 2, 0.0), (fall + period / 2 + EDGE, vdd)]
    return points


def reference(vdd, falls, stop, fref=FREF, name="vref", node="refs"):
    """PWL reference source from reference_points."""
    pairs = [f"{t:.6e} {v:g}" for t, v in reference_points(vdd, falls, stop, fref)]
    return "\n".join([f"{name} {node} 0 pwl("] + [f"+ {p}" for p in pairs] + ["+ )"])


# Step marks around each reference edge, falling and rising. The behavioural
# oscillator's div edges come from a source whose steepness the step control
# doesn't see, so a step of up to TMAX could cross one, land its crossing tens of
# ps off, or hand the detector's latches a 1 V jump that sets them wrongly. A mark
# restarts the step small, and div's edges fall within about 0.6 ns of ref's in
# every bench run.
MARKS = (-0.6e-9, -0.25e-9, 0.25e-9, 0.6e-9)


def mark_times(falls, stop, fref=FREF, marks=MARKS):
    """Times of the step marks around ref's edges: each of falls and the rise half a period
    after it, then once a period to stop."""
    if not falls:
        raise ValueError("no reference edges to mark")
    period = 1 / fref
    edges = list(falls)
    while edges[-1] + period < stop:
        edges.append(edges[-1] + period)
    edges += [e + period / 2 for e in edges]
    return sorted({round(e + m, 15) for e in edges for m in marks if 0 < e + m < stop})


def step_marks(falls, stop, fref=FREF, name="vmark", node="mark"):
    """A source on a node of its own, loaded by 1 kohm, whose corners are the step marks."""
    points = " ".join(f"{t:.6e} 0" for t in mark_times(falls, stop, fref))
    return f"{name} {node} 0 pwl(0 0 {points})\nr{name} {node} 0 1k"
