"""Oscillator bench: band sweep, local Kvco, its fast and settled value, vtune capacitance and divider check."""

import sys
from pathlib import Path

import numpy as np

from liplcsynth.measure import RATIO, crossings, worst_max, worst_min
from liplcsynth.oscillator import (DOUBLET_FAST, SWEEP_STEP, band_bits, doublet, has_subckt, raised_bias, real_loads,
                                   run_points, tank_frequency, testbench, vtune_capacitance)
from liplcsynth.spice import SimulationError, cpu_seconds, read_wrdata, run, signoff_context

F_LOW, F_HIGH = 3.136e9, 3.264e9
# divider check: settling, and the run's length past it in div periods. One whole
# period is counted from the first edge of div after settling, of either sense, which
# comes within half a period.
CHECK_SETTLE = 6e-9
CHECK_PERIODS = 1.5
CHECK_SPARE = 0.1
CHECK_TOLERANCE = 0.01
# The count needs no exact tank frequency, and the tank and div come from the same run,
# so the check takes the sweep's coarse step.
CHECK_STEP = 10e-12
F_NOMINAL = 3.2e9
# Sweep points stop early: the tank is still creeping up by about 0.05 % a ns,
# which moves the range and overlap rows by a few MHz and Kvco by under 1 %.
SWEEP_STOP = 4.5e-9
# A rail point's frequency is not swept, so its run is sized for one 5 % below
# the nearer window end of its band (at vdd it is about 1 % below the window end).
RAIL_MARGIN = 0.95


# Measurements

def band_overlap(f_top, f_bottom, f_mid):
    """Least overlap of adjacent bands as a share of the band step.

    f_top[c] and f_bottom[c] are band c's frequencies at the window's lower and upper
    vctrl ends (f falls as vctrl rises), f_mid[c] at vdd/2, for codes in rising order.
    Band c+1 sits below band c, so the overlap is f_top[c+1] - f_bottom[c] and the step
    f_mid[c] - f_mid[c+1].
    """
    f_top, f_bottom, f_mid = (np.asarray(a, dtype=float) for a in (f_top, f_bottom, f_mid))
    if not (f_top.size == f_bottom.size == f_mid.size) or f_top.size < 2:
        raise ValueError("need the three frequency lists for at least 2 bands")
    if not np.all(np.isfinite(np.concatenate([f_top, f_bottom, f_mid]))):
        raise ValueError("frequencies contain NaN or infinity")
    step = f_mid[:-1] - f_mid[1:]
    if np.any(step <= 0):
        raise ValueError("band frequencies must fall with the code")
    return float(np.min((f_top[1:] - f_bottom[:-1]) / step))


def kvco_range(vctrl, freqs, low, high, f_low=-np.inf, f_high=np.inf):
    """Least and greatest |df/dV| in Hz/V between neighbouring points from low to high.

    Only intervals whose frequencies meet f_low to f_high count, since the loop can
    only settle where the tank runs at an output frequency. Points must be spaced no
    wider than the range over which Kvco is wanted.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vctrl.size != freqs.size or not np.all(np.isfinite(freqs)):
        raise ValueError("garbled points")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("points must rise in vctrl")
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if inside.sum() < 2:
        raise ValueError("fewer than 2 points inside the range")
    x, y = vctrl[inside], freqs[inside]
    slopes = np.abs(np.diff(y) / np.diff(x))
    meets = (np.maximum(y[:-1], y[1:]) >= f_low) & (np.minimum(y[:-1], y[1:]) <= f_high)
    if not meets.any():
        raise ValueError("no interval reaches the frequency range")
    return float(np.min(slopes[meets])), float(np.max(slopes[meets]))


def divides_right(t, tank, div, vdd, start, tolerance=CHECK_TOLERANCE):
    """Tank frequency after start, and whether div's first whole period after start
    lasts RATIO tank cycles.

    The period runs from div's first edge after start to the next edge of the same sense.
    A record too short to hold it raises ValueError; one long enough that holds no such
    period, as from a divider that has stopped, is a wrong count.
    """
    f_tank = tank_frequency(t, tank, start)
    period = RATIO / f_tank
    t = np.asarray(t, dtype=float)
    if t.size == 0 or t[0] > start:
        raise ValueError("the record starts after the check")
    edges = [crossings(t, div, vdd / 2, rising=sense) for sense in (True, False)]
    edges = [e[e >= start] for e in edges if np.any(e >= start)]
    if not edges:
        if t[-1] < start + period * (1 + tolerance):
            raise ValueError("the record ends before div's first edge")
        return f_tank, False
    first = min(edges, key=lambda e: e[0])
    if first.size < 2:
        if t[-1] < first[0] + period * (1 + tolerance):
            raise ValueError("the record ends before div's first whole period")
        return f_tank, False
    return f_tank, bool(abs(first[1] - first[0] - period) <= tolerance * period)


def reaches_output(f_window):
    """Whether a band's frequency range over the window meets the output range."""
    f_window = np.asarray(f_window, dtype=float)
    if f_window.size < 2 or not np.all(np.isfinite(f_window)):
        raise ValueError("need at least 2 finite frequencies")
    return bool(f_window.min() <= F_HIGH and f_window.max() >= F_LOW)


# Divider check

def check_deck(ctx, bias, points, raised):
    """Deck running the oscillator with the whole divider chain at each (code, vctrl, stop)."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save outp outn div"]
    for index, (code, vctrl, stop) in enumerate(points):
        control += band_bits(code, ctx["vdd"])
        control += [
            f"alter vctrl dc = {vctrl:.4f}",
            f"tran {CHECK_STEP} {stop:.4g} {CHECK_SETTLE - 0.5e-9:.4g} {CHECK_STEP}",
            f"wrdata check{index}.dat v(outp) v(outn) v(div)",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return testbench(ctx, bias, ["vctrl vctrl 0 0.9"], raised=raised, chain=True) + "\n".join(control) + "\n"


def divider_check(ctx, bias, raised, points):
    """Tank frequency and the chain's verdict at each (code, vctrl, lowest expected frequency)."""
    runs = [(code, vctrl, CHECK_SETTLE + (CHECK_PERIODS + CHECK_SPARE) * RATIO / f) for code, vctrl, f in points]
    run(check_deck(ctx, bias, runs, raised), ctx["dir"], "divcheck")
    verdicts = []
    for index, (code, vctrl, _) in enumerate(points):
        data = read_wrdata(Path(ctx["dir"]) / f"check{index}.dat")
        f_tank, ok = divides_right(data["time"], data["v(outp)"] - data["v(outn)"], data["v(div)"],
                                   ctx["vdd"], CHECK_SETTLE)
        verdicts.append({"code": code, "vctrl": vctrl, "f": f_tank, "ok": ok})
    return verdicts


def check_points(results, vdd):
    """Sweep points for the divider check: the window's two extremes, the fastest and slowest
    points if they lie elsewhere, and the point nearest 3.2 GHz."""
    ends = {(0, window_points(vdd)[0]), (15, window_points(vdd)[-1])}
    chosen = [r for r in results if (r["code"], round(r["vctrl"], 4)) in {(c, round(v, 4)) for c, v in ends}]
    chosen += [max(results, key=lambda r: r["f"]), min(results, key=lambda r: r["f"]),
               min(results, key=lambda r: abs(r["f"] - F_NOMINAL))]
    unique = {}
    for r in chosen:
        unique.setdefault((r["code"], round(r["vctrl"], 4)), r["f"])
    return [(code, vctrl, f) for (code, vctrl), f in unique.items()]


def rail_points(results, vdd):
    """Codes 0 and 15 with vtune at either rail, where a stuck pump leaves it.

    Each gets the frequency of its band's nearer window end, lowered by RAIL_MARGIN,
    so that its run covers the counted periods.
    """
    ends = window_points(vdd)[0], window_points(vdd)[-1]
    found = {(r["code"], round(r["vctrl"], 4)): r["f"] for r in results}
    points = []
    for code in (0, 15):
        for rail, end in ((0.0, ends[0]), (vdd, ends[1])):
            if (code, round(end, 4)) not in found:
                raise ValueError(f"code {code} was not swept at {end:.3f} V")
            points.append((code, rail, RAIL_MARGIN * found[(code, round(end, 4))]))
    return points


# Sweep

def window_points(vdd):
    mid = vdd / 2
    return [0.55, mid - 0.3, mid - 0.15, mid, mid + 0.15, mid + 0.3, vdd - 0.5]


def doublet_points(reaching, vdd):
    """Both ends of the lock range of the highest and lowest reaching bands."""
    if not reaching:
        raise ValueError("no reaching band")
    mid = vdd / 2
    return [(code, mid + side) for code in sorted({min(reaching), max(reaching)}) for side in (-0.3, 0.3)]


def band_table(results, codes, volts):
    """Frequencies by code (rows) and vctrl (columns), NaN where a point was not run."""
    table = np.full((codes, len(volts)), np.nan)
    column = {round(v, 4): k for k, v in enumerate(volts)}
    for r in results:
        table[r["code"], column[round(r["vctrl"], 4)]] = r["f"]
    return table


def main():
    ctx = signoff_context()
    for key in ("dir", "header", "netlist"):
        ctx[key] = Path(ctx[key]).resolve()
    vdd = ctx["vdd"]
    mid = vdd / 2
    points_v = window_points(vdd)
    centre = points_v.index(mid)
    edges = [points_v[0], mid, points_v[-1]]
    inner = [v for v in points_v if v not in edges]
    try:
        bias = has_subckt(ctx["netlist"], "bias")
        if not real_loads(ctx["netlist"], bias):
            raise SimulationError("the netlist lacks bias, cmldiv2 or outbuf, so the tank has no real loads")
        raised = raised_bias(ctx, bias)

        # Every band at the window's ends and centre, then the lock range of the bands
        # that reach the output range.
        results, _, _ = run_points(ctx, [(code, v) for code in range(16) for v in edges], "sweep", raised,
                                   SWEEP_STOP, SWEEP_STEP)
        outer = band_table(results, 16, points_v)
        reaching = [c for c in range(16) if reaches_output(outer[c][~np.isnan(outer[c])])]
        if not reaching:
            raise ValueError("no band reaches the output range")
        more, _, _ = run_points(ctx, [(code, v) for code in reaching for v in inner], "lockrange", raised,
                                SWEEP_STOP, SWEEP_STEP)
        results += more
        freq = band_table(results, 16, points_v)

        nominal = min(range(16), key=lambda c: abs(freq[c, centre] - F_NOMINAL))
        capacitance = vtune_capacitance(ctx, bias, raised, nominal, [mid - 0.3, mid, mid + 0.3])
        gates = doublet(ctx, bias, raised, doublet_points(reaching, vdd))
        verdicts = divider_check(ctx, bias, raised, check_points(results, vdd) + rail_points(results, vdd))
    except (SimulationError, ValueError) as exc:
        print(f"vco bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    with open(Path(ctx["dir"]) / "vco_bands.csv", "w") as table:
        table.write("code,vctrl,f\n")
        for r in sorted(results, key=lambda r: (r["code"], r["vctrl"])):
            table.write(f"{r['code']},{r['vctrl']:.4f},{r['f']:.6e}\n")

    kvco = []
    for c in reaching:
        try:
            kvco.append(kvco_range(points_v, freq[c], mid - 0.3, mid + 0.3, F_LOW, F_HIGH))
        except ValueError:
            continue  # the band meets the output range only outside the lock range
    if not kvco:
        print("vco bench failed: no lock point inside the lock range", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    figures = {
        "f_min_ghz": np.nanmin(freq) / 1e9,
        "f_max_ghz": np.nanmax(freq) / 1e9,
        "overlap_min": band_overlap(freq[:, 0], freq[:, -1], freq[:, centre]),
        "kvco_min_mhz_per_v": worst_min([k[0] for k in kvco]) / 1e6,
        "kvco_max_mhz_per_v": worst_max([k[1] for k in kvco]) / 1e6,
        "cvtune_code": nominal,
        "cvtune_pf": capacitance[1] * 1e12,
        "cvtune_min_pf": worst_min(capacitance) * 1e12,
        "cvtune_max_pf": worst_max(capacitance) * 1e12,
        "amplitude_min_v": min(r["amplitude"] for r in results),
        "amplitude_max_v": max(r["amplitude"] for r in results),
        "common_mode_v": float(np.mean([r["common_mode"] for r in results])),
        "power_mw": float(np.mean([r["idd"] for r in results])) * vdd * 1e3,
    }
    for g in gates:
        print(f"# code {g['code']}, vtune {g['vtune']:.3f} V: settled {g['settled'] / 1e6:.1f} MHz/V, "
              f"{DOUBLET_FAST[0] * 1e9:.0f} to {DOUBLET_FAST[1] * 1e9:.0f} ns after the step {g['fast'] / 1e6:.1f} MHz/V, "
              f"share {g['share']:.4f}, "
              f"tau {g['tau'] * 1e6:.2f} us")
    least = min(gates, key=lambda g: g["ratio"])
    figures.update({
        "kvco_fast_ratio": least["ratio"],
        "kvco_fast_min_mhz_per_v": min(abs(g["fast"]) for g in gates) / 1e6,
        "kvco_settled_min_mhz_per_v": min(abs(g["settled"]) for g in gates) / 1e6,
        "doublet_share_max": max(g["share"] for g in gates),
        "doublet_share_min": min(g["share"] for g in gates),
        "doublet_tau_min_us": min(g["tau"] for g in gates) * 1e6,
        "doublet_tau_max_us": max(g["tau"] for g in gates) * 1e6,
    })
    for v in verdicts:
        state = "divides by 32" if v["ok"] else "wrong count"
        print(f"# code {v['code']}, vtune {v['vctrl']:.3f} V, {v['f'] / 1e9:.4f} GHz: {state}")
    figures["div_miscount"] = sum(not v["ok"] for v in verdicts)
    figures["div_miscount_rails"] = sum(not v["ok"] for v in verdicts[-4:])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
