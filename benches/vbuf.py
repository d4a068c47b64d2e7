"""vctrl follower: range, offset, bandwidth into the varactor node, input capacitance and noise."""

import sys
from pathlib import Path

import numpy as np

from liplcsynth.measure import series
from liplcsynth.spice import ROOT, SimulationError, cpu_seconds, read_wrdata, run, signoff_context

DECK = ROOT / "benches" / "decks" / "vbuf.sp"

# input range the follower must hold, as in the op amp's
LOW = 0.5
TOP_MARGIN = 0.45

# Range ends are where the error leaves the mid-supply offset by more than this.
# The offset itself cancels between band search and lock.
TOLERANCE = 0.010

# MIM side for 1.3 pF at tt, the most the oscillator bench measured on vtune
VARACTOR_SIDE_UM = 25.4

CIN_FREQUENCY = 1e6
NOISE_BAND = (1e6, 50e6)


def follow_range(vin, vout, center, tolerance):
    """Offset at center and the lowest and highest inputs followed within tolerance of it.

    Walks out from center on each side and stops at the first crossing of the
    tolerance, interpolated between points. A side that never leaves the tolerance
    ends at the sweep's end. Returns (low, high, offset) in volts.
    """
    vin = series("vin", vin)
    vout = series("vout", vout)
    if vin.size != vout.size:
        raise ValueError(f"vin has {vin.size} points, vout has {vout.size}")
    if np.any(np.diff(vin) <= 0):
        raise ValueError("vin must be strictly increasing")
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    if not vin[0] <= center <= vin[-1]:
        raise ValueError(f"center {center} V is outside the sweep {vin[0]:.3f} to {vin[-1]:.3f} V")

    error = vout - vin
    offset = float(np.interp(center, vin, error))
    excess = np.abs(error - offset) - tolerance
    split = int(np.searchsorted(vin, center))

    high = vin[-1]
    for i in range(split, vin.size):
        if excess[i] > 0:
            high = _crossing(vin[i - 1], vin[i], excess[i - 1], excess[i]) if i > 0 else vin[i]
            break
    low = vin[0]
    for i in range(split - 1, -1, -1):
        if excess[i] > 0:
            low = _crossing(vin[i + 1], vin[i], excess[i + 1], excess[i])
            break
    return float(low), float(high), offset


def _crossing(x_in, x_out, e_in, e_out):
    if e_in >= 0:
        return x_in
    return x_in + (x_out - x_in) * (-e_in) / (e_out - e_in)


def bandwidth(freq, gain):
    """-3 dB frequency of a gain magnitude against its value at the lowest frequency.

    Interpolated on log frequency; fails when the sweep never falls 3 dB.
    """
    freq = series("freq", freq)
    gain = series("gain", gain)
    if freq.size != gain.size:
        raise ValueError(f"freq has {freq.size} points, gain has {gain.size}")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("freq must be positive and strictly increasing")
    if gain[0] <= 0:
        raise ValueError("gain at the lowest frequency must be positive")
    level = 20 * np.log10(np.maximum(gain / gain[0], 1e-30))
    below = np.nonzero(level < -3.0103)[0]
    if below.size == 0:
        raise ValueError(f"gain never falls 3 dB up to {freq[-1]:.3g} Hz")
    k = below[0]
    span = np.log(freq[k - 1:k + 1])
    return float(np.exp(np.interp(3.0103, -level[k - 1:k + 1], span)))


def lowest_bandwidth(sweeps):
    """Lowest -3 dB frequency over sweeps, each a mapping with frequency and gain."""
    if not sweeps:
        raise ValueError("no sweeps")
    return min(bandwidth(sweep["frequency"], sweep["gain"]) for sweep in sweeps)


def largest_capacitance(sweeps, target):
    """Largest input capacitance at target over sweeps, each with frequency and cin."""
    if not sweeps:
        raise ValueError("no sweeps")
    return max(at_frequency(sweep["frequency"], sweep["cin"], target) for sweep in sweeps)


def at_frequency(freq, values, target):
    """values interpolated on log frequency at target, which must lie inside the sweep."""
    freq = series("freq", freq)
    values = series("values", values)
    if freq.size != values.size:
        raise ValueError(f"freq has {freq.size} points, values has {values.size}")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("freq must be positive and strictly increasing")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target:.3g} Hz is outside the sweep")
    return float(np.interp(np.log(target), np.log(freq), values))


def own_noise(columns, instance):
    """Output noise density of one instance's own devices, from ngspice's per-device columns.

    A device's total is the column whose last part names the kit's inner device
    (onoise.m.<instance>....msky130_...); resistors count their body and heads. The
    sum must not exceed onoise_spectrum, and at least one device must be found.
    """
    if "onoise_spectrum" not in columns:
        raise ValueError("no onoise_spectrum column")
    total = series("onoise_spectrum", columns["onoise_spectrum"])
    power = np.zeros_like(total)
    found = 0
    for name, values in columns.items():
        parts = name.split(".")
        mos = name.startswith(f"onoise.m.{instance}.") and parts[-1].startswith("msky130_")
        res = name.startswith(f"onoise_r.{instance}.") and parts[-1] in ("rbody", "rhead")
        if mos or res:
            values = series(name, values)
            if values.size != total.size:
                raise ValueError(f"{name}: {values.size} points against {total.size}")
            power += values ** 2
            found += 1
    if found == 0:
        raise ValueError(f"no noise source found under {instance}")
    if np.any(power > total ** 2 * 1.001):
        raise ValueError(f"{instance}'s own noise exceeds the total")
    return np.sqrt(power)


def integrated(freq, density, low, high):
    """RMS of a density over low to high, trapezoidal in frequency."""
    freq = series("freq", freq)
    density = series("density", density)
    if freq.size != density.size:
        raise ValueError(f"freq has {freq.size} points, density has {density.size}")
    if not freq[0] <= low < high <= freq[-1]:
        raise ValueError(f"{low:.3g} to {high:.3g} Hz is outside the sweep")
    inside = (freq > low) & (freq < high)
    f = np.concatenate(([low], freq[inside], [high]))
    p = np.interp(f, freq, density ** 2)
    return float(np.sqrt(np.sum(np.diff(f) * (p[1:] + p[:-1]) / 2)))


def setup(ctx, low, high):
    return (f".include {Path(ctx['header']).resolve()}\n.include {Path(ctx['netlist']).resolve()}\n"
            f".param vlow={low} vhigh={high} side={VARACTOR_SIDE_UM}\n")


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    work = Path(ctx["dir"])
    high = round(vdd - TOP_MARGIN, 4)
    outputs = ("track.dat", "ac_low.dat", "ac_mid.dat", "ac_high.dat", "noise.dat")
    try:
        for name in outputs:
            (work / name).unlink(missing_ok=True)
        work.mkdir(parents=True, exist_ok=True)
        (work / "vbuf_setup.spice").write_text(setup(ctx, LOW, high))
        run(DECK.read_text(), work, "vbuf")
        track = read_wrdata(work / "track.dat")
        sweeps = [read_wrdata(work / f"ac_{point}.dat") for point in ("low", "mid", "high")]
        noise = read_wrdata(work / "noise.dat")
    except SimulationError as exc:
        print(exc, file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    low_end, high_end, offset = follow_range(track["v(in)"], track["v(tune)"], vdd / 2, TOLERANCE)
    band = lowest_bandwidth(sweeps)
    band_mid = bandwidth(sweeps[1]["frequency"], sweeps[1]["gain"])
    cin = largest_capacitance(sweeps, CIN_FREQUENCY)
    # The source resistor and the bias have shares of their own in the noise budget.
    freq = noise["frequency"]
    density = own_noise(noise, "xbuf")

    print(f"range_low_v = {low_end:.4f}")
    print(f"range_high_v = {high_end:.4f}")
    print(f"range_headroom_v = {vdd - high_end:.4f}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"offset_abs_mv = {1e3 * abs(offset):.3f}")
    print(f"bw_mhz = {band / 1e6:.2f}")
    print(f"bw_mid_mhz = {band_mid / 1e6:.2f}")
    print(f"cin_ff = {1e15 * cin:.2f}")
    print(f"noise_1mhz_nv = {1e9 * at_frequency(freq, density, 1e6):.2f}")
    print(f"noise_10mhz_nv = {1e9 * at_frequency(freq, density, 10e6):.2f}")
    print(f"noise_uv = {1e6 * integrated(freq, density, *NOISE_BAND):.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
