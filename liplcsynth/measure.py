"""Measurements on sampled waveforms, edge lists and loop gains."""

import numpy as np


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {values.shape}")
    if values.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return values


def series(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name}: expected a 1-D sequence of at least 2 points")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return values


def _increasing(name, values):
    values = _finite(name, values)
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name}: must be strictly increasing")
    return values


def _waveform(t, v):
    t = _increasing("t", t)
    v = _finite("v", v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points, v has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least 2 points")
    return t, v


def _number(value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"expected a finite number, got {value}")
    return value


def _after(times, start):
    return times if start is None else times[times >= start]


# Waveforms

def crossings(t, v, level, rising=True):
    """Times where v crosses level (rising, falling or, with rising=None, both), interpolated linearly."""
    t, v = _waveform(t, v)
    level = _number(level)

    # A sample exactly on the level counts as below it, so rising and falling crossings alternate.
    above = v > level
    up = np.flatnonzero(~above[:-1] & above[1:])
    down = np.flatnonzero(above[:-1] & ~above[1:])
    if rising is None:
        index = np.union1d(up, down)
    else:
        index = up if rising else down

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edges(t, v, vdd, rising):
    """Crossings of a CMOS signal at vdd/2 (the third argument is the supply, not the level)."""
    vdd = _number(vdd)
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    return crossings(t, v, vdd / 2, rising)


def frequency(t, v, level, start=None):
    """Mean frequency in Hz, from a least-squares line through the rising crossings after start."""
    times = _after(crossings(t, v, level, rising=True), start)
    if times.size < 3:
        raise ValueError(f"{times.size} rising crossings, at least 3 needed")
    period = np.polyfit(np.arange(times.size), times - times[0], 1)[0]
    return 1.0 / period


def duty(t, v, level, start=None):
    """High time over period in percent, over the whole periods that begin after start."""
    rises = _after(crossings(t, v, level, rising=True), start)
    falls = crossings(t, v, level, rising=False)
    if rises.size < 3:
        raise ValueError(f"{max(rises.size - 1, 0)} whole periods, at least 2 needed")

    # Crossings of one level alternate, so the first fall after each rise lies inside its period.
    first_fall = falls[np.searchsorted(falls, rises[:-1], side="right")]
    return 100.0 * np.sum(first_fall - rises[:-1]) / (rises[-1] - rises[0])


# Edge lists

def phase_offset(t_ref, t_fb):
    """Offset fb - ref in s for each ref edge and its nearest fb edge (positive when fb lags)."""
    ref = _increasing("t_ref", t_ref)
    fb = _increasing("t_fb", t_fb)

    index = np.searchsorted(fb, ref)
    after = np.minimum(index, fb.size - 1)
    before = np.maximum(index - 1, 0)
    nearest = np.where(np.abs(fb[after] - ref) < np.abs(ref - fb[before]), after, before)
    return fb[nearest] - ref


def _tail(offsets, last):
    offsets = _finite("offsets", offsets)
    if int(last) != last or last < 2:
        raise ValueError("last must be a whole number of at least 2")
    if offsets.size < last:
        raise ValueError(f"{offsets.size} offsets, {last} needed")
    return offsets[-int(last):]


def settled_peak_to_peak(offsets, last):
    """Peak-to-peak of the last `last` offsets."""
    return float(np.ptp(_tail(offsets, last)))


def drift(offsets, last):
    """Movement of the offsets' mean over the last `last` (least-squares slope times the span)."""
    tail = _tail(offsets, last)
    index = np.arange(tail.size)
    return float(np.polyfit(index, tail, 1)[0] * (tail.size - 1))


def still_moving(offsets, last, tol):
    """Whether the offsets' mean moves by more than tol over the last `last`."""
    return abs(drift(offsets, last)) > tol


# Worst of a set

def _keys(values, key):
    values = list(values)
    if not values:
        raise ValueError("no values")
    keys = np.array([float(value if key is None else key(value)) for value in values])
    if not np.all(np.isfinite(keys)):
        raise ValueError("values contain NaN or infinity")
    return values, keys


def worst(values, target, key=None):
    """The value furthest from target; key picks the number out of each value, as in max()."""
    values, keys = _keys(values, key)
    return values[int(np.argmax(np.abs(keys - _number(target))))]


def worst_max(values, key=None):
    """The largest value."""
    values, keys = _keys(values, key)
    return values[int(np.argmax(keys))]


def worst_min(values, key=None):
    """The smallest value."""
    values, keys = _keys(values, key)
    return values[int(np.argmin(keys))]


# Loop gain

def local_slope(x, y):
    """Slope dy/dx at each point, central differences inside and one-sided at the ends."""
    x = _increasing("x", x)
    y = _finite("y", y)
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points, y has {y.size}")
    if x.size < 2:
        raise ValueError("a slope needs at least 2 points")
    return np.gradient(y, x)


def crossover(freq, loop_gain):
    """Unity-gain frequency and phase margin in degrees of a complex open-loop gain on a grid.

    The first fall of |G| through 1 is interpolated on log scales. The phase is unwrapped
    from the first point taken as a lag (between -360 and 0 degrees), as for a type-I or
    type-II loop, and the margin is 180 plus the phase there.
    """
    freq = _increasing("freq", freq)
    gain = np.asarray(loop_gain, dtype=complex)
    if gain.ndim != 1 or gain.size != freq.size:
        raise ValueError(f"freq has {freq.size} points, loop_gain has shape {gain.shape}")
    if freq.size < 2 or freq[0] <= 0:
        raise ValueError("need at least 2 positive frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("loop_gain contains NaN, infinity or zero")

    magnitude = np.log(np.abs(gain))
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if falls.size == 0:
        raise ValueError("|loop_gain| never falls through 1 on this grid")
    i = falls[0]

    log_freq = np.log(freq)
    fraction = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    f_unity = np.exp(log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i]))

    phase = np.unwrap(np.angle(gain))
    phase += 2 * np.pi * np.floor(-phase[0] / (2 * np.pi))
    phase_unity = phase[i] + fraction * (phase[i + 1] - phase[i])
    return float(f_unity), float(180.0 + np.degrees(phase_unity))


RATIO = 32


def count_ok(t, v, f_in, level, start, periods=4, ratio=RATIO, tolerance=0.01):
    """True when v's falling edges in a window of `periods` output periods from start
    number exactly `periods` and are spaced ratio / f_in apart within tolerance."""
    if f_in <= 0 or periods < 2:
        raise ValueError("count_ok: needs a positive input frequency and two periods or more")
    period = ratio / f_in
    stop = start + periods * period
    t = np.asarray(t, dtype=float)
    if t.size == 0 or t[0] > start or t[-1] < stop:
        raise ValueError("count_ok: the record does not cover the counting window")
    falling = crossings(t, v, level, rising=False)
    inside = falling[(falling >= start) & (falling < stop)]
    if inside.size != periods:
        return False
    spacing = np.diff(inside)
    return bool(np.all(np.abs(spacing - period) <= tolerance * period))


# Loop transients

def slope(t, v, start, stop):
    """Least-squares slope of v over [start, stop], in units of v per second."""
    t, v = _waveform(t, v)
    start, stop = _number(start), _number(stop)
    window = (t >= start) & (t <= stop)
    if window.sum() < 2:
        raise ValueError(f"{window.sum()} samples in [{start:g}, {stop:g}], at least 2 needed")
    return float(np.polyfit(t[window] - start, v[window], 1)[0])


def lag_share(t_lead, t_lag):
    """Mean delay from each leading edge to the first lagging edge after it, as a share of the
    leading edges' mean period. Every leading edge but the last must be followed by a lagging
    edge before the next one; lagging edges after the first are ignored, so the lagging clock
    may run faster."""
    lead = _increasing("t_lead", t_lead)
    lag = _increasing("t_lag", t_lag)
    if lead.size < 2:
        raise ValueError("at least 2 leading edges are needed for a period")
    following = np.searchsorted(lag, lead[:-1], side="right")
    if np.any(following >= lag.size) or np.any(lag[np.minimum(following, lag.size - 1)] >= lead[1:]):
        raise ValueError("a leading edge has no lagging edge before the next one")
    period = (lead[-1] - lead[0]) / (lead.size - 1)
    return float(np.mean(lag[following] - lead[:-1]) / period)


def response_gap(t_reference, reference, t_other, other):
    """Largest gap between two responses, in percent of the first one's peak magnitude.

    Both start at time 0 (the step). The second is interpolated onto the first one's
    times over the span that both cover, so they may differ in length and sampling.
    """
    t_reference, reference = _waveform(t_reference, reference)
    t_other, other = _waveform(t_other, other)
    begin, end = max(t_reference[0], t_other[0]), min(t_reference[-1], t_other[-1])
    common = (t_reference >= begin) & (t_reference <= end)
    if common.sum() < 2:
        raise ValueError("the responses share fewer than 2 points of time")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the first response is zero throughout")
    gap = np.abs(reference[common] - np.interp(t_reference[common], t_other, other))
    return float(100 * np.max(gap) / peak)


def regular_count(times, start, count, period, tolerance):
    """True when exactly count edges fall in [start, start + count * period) and every spacing
    between them is within tolerance of period."""
    times = _increasing("times", times)
    start, period, tolerance = _number(start), _number(period), _number(tolerance)
    if int(count) != count or count < 2:
        raise ValueError("count must be a whole number of at least 2")
    if period <= 0 or not 0 <= tolerance < period / 2:
        raise ValueError("the period must be positive and the tolerance under half of it")
    inside = times[(times >= start) & (times < start + count * period)]
    return bool(inside.size == count and np.all(np.abs(np.diff(inside) - period) <= tolerance))


def change(t, v, start, stop):
    """v at stop less v at start, interpolated; both times must lie inside the record."""
    t, v = _waveform(t, v)
    start, stop = _number(start), _number(stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"[{start:g}, {stop:g}] is not inside the record")
    return float(np.interp(stop, t, v) - np.interp(start, t, v))


# Averages

def record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and values must be 1-D sequences of equal length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record contains NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    return t, v


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal on the record's own samples."""
    t, v = record(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("the window must lie inside the record")
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])

    def integral(x):
        k = min(max(int(np.searchsorted(t, x, side="right")) - 1, 0), t.size - 2)
        share = (x - t[k]) / (t[k + 1] - t[k])
        return area[k] + (x - t[k]) * (v[k] + (v[k] + share * (v[k + 1] - v[k]))) / 2

    return float((integral(stop) - integral(start)) / (stop - start))
