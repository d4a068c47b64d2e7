"""Jitter bench: the locked loop's phase noise by source and its integrated random jitter, as estimates."""

import sys
from pathlib import Path

import numpy as np

from liplcsynth import detector, follower, isf, loopfilter, loopgain, model, noise
from liplcsynth.oscillator import has_subckt, nearest_band, raised_bias, run_points
from liplcsynth.spice import SimulationError, cpu_seconds, is_flat, signoff_context

FREF = 100e6
N = 32
LOCK_RANGE = 0.3
# offsets of the spectra and of phase_noise.csv
FREQ = np.geomspace(1e3, 1e8, 101)
# The gain is read over KVCO_STEP of vtune around a first guess of the lock point, made with
# KVCO_GUESS; the pair's line then gives the lock point itself.
KVCO_STEP = 0.1
KVCO_GUESS = -170e6
BAND_STOP = 4.5e-9
KVCO_STOP = 4e-9

FIGURES = {"rj_osc_ps": "osc", "rj_pump_ps": "pump", "rj_filter_ps": "filter", "rj_follower_ps": "follower",
           "rj_detector_ps": "detector", "rj_bias_ps": "bias"}


def lock_point(ctx):
    """Band nearest N fref at vdd/2, the vtune where it runs at N fref, the gain there and the
    varactor's raised gate bias."""
    mid = ctx["vdd"] / 2
    target = N * FREF
    raised = raised_bias(ctx, has_subckt(ctx["netlist"], "bias"))
    code, known = nearest_band(ctx, target, mid, raised, stop=BAND_STOP)
    guess = min(max(mid + (target - known[code]) / KVCO_GUESS, mid - LOCK_RANGE), mid + LOCK_RANGE)
    pair = [(code, guess - KVCO_STEP / 2), (code, guess + KVCO_STEP / 2)]
    (low, high), _, _ = run_points(ctx, pair, "kvco", raised, KVCO_STOP)
    kvco = (high["f"] - low["f"]) / KVCO_STEP
    if not kvco < 0:
        raise SimulationError(f"band {code} gains {kvco / 1e6:.1f} MHz/V at {guess:.3f} V; it must fall with vtune")
    vtune = low["vctrl"] + (target - low["f"]) / kvco
    if abs(vtune - mid) > LOCK_RANGE:
        raise SimulationError(f"band {code} reaches {target / 1e9:.3f} GHz at vtune {vtune:.3f} V, "
                              "outside the lock range")
    return code, vtune, kvco, raised


def measure_loop(ctx, code, vtune, kvco, raised):
    """The loop at the lock point, as loopgain.Loop with the cell's charge slope near lock as its
    current, the vctrl that holds it, the loop deck's noise runs there and the pump's currents."""
    mid = ctx["vdd"] / 2
    buffer = follower.measure(ctx, code, raised, vtune)
    vctrl = mid + (vtune - mid - buffer["offset"]) / buffer["gain"]
    runs, currents = noise.loop_runs(dict(ctx, dir=Path(ctx["dir"]) / "loop"), code, vctrl)
    curve = detector.charge_slope(dict(ctx, dir=Path(ctx["dir"]) / "slope"), vctrl)
    filt = loopfilter.measure(ctx, code)
    loop = loopgain.Loop(curve["slope"], kvco * buffer["gain"], filt["r"],
                         filt["c1"], filt["c2"], N, FREF, buffer["pole"], None, filt["cb"], filt["fb"])
    return loop, vctrl, runs, currents


def spectra_at_lock(ctx, kvco, loop, vctrl, runs, oscillator):
    """S_phi of the locked output by source, the free-running oscillator's, and the pump's on-times.

    oscillator is isf.oscillator_phase_noise's result at the lock point.
    """
    work = Path(ctx["dir"])
    detector, on = noise.detector_edges(ctx, vctrl, work / "detector")
    dividers = noise.divider_edges(ctx, N * FREF, work / "divider")
    duty = (on["up"] + on["dn"]) / 2 * FREF
    vctrl_psd = noise.gated_groups(runs, noise.vctrl_groups(ctx["netlist"]), duty, FREF, FREQ)
    tune_psd = noise.group_power(runs["tune"], noise.TUNE_GROUPS, FREQ)
    edge_psd = noise.edge_groups(detector + dividers, FREF, FREQ)
    spectra = noise.output_spectra(loop, kvco, FREQ, oscillator["sources"], vctrl_psd, tune_psd, edge_psd)
    free = sum(np.asarray(s, dtype=float) for s in oscillator["sources"].values())
    return spectra, free, on


def write_csv(path, freq, spectra, free):
    names = list(spectra)
    total = sum(spectra.values())
    with open(path, "w") as table:
        table.write(",".join(["offset_hz"] + names + ["total", "oscillator_free"]) + "\n")
        for k, f in enumerate(freq):
            values = [spectra[name][k] for name in names] + [total[k], free[k]]
            table.write(",".join([f"{f:.6g}"] + [f"{v:.6e}" for v in values]) + "\n")


def report(freq, spectra, free, f0):
    """The bench's figures: rms jitter in ps by source and in all, and L(1 MHz) free-running."""
    jitter = noise.budget(freq, spectra, f0)
    figures = {"rj_ps": jitter["total"] * 1e12}
    figures.update({name: jitter[part] * 1e12 for name, part in FIGURES.items()})
    figures["l_free_1mhz_dbc"] = float(noise.dbc(noise.at_offset(freq, free, 1e6)))
    return figures


def main():
    print("# Random jitter estimated from simulated sensitivities and device noise, not from a noise"
          " simulation in time")
    try:
        ctx = model.resolved(signoff_context())
        print(f"# pfdcp from its {'extracted layout' if is_flat(ctx['netlist'], 'pfdcp') else 'schematic'},"
              " every other cell from its schematic")
        code, vtune, kvco, raised = lock_point(ctx)
        loop, vctrl, runs, currents = measure_loop(ctx, code, vtune, kvco, raised)
        spent = [cpu_seconds()]
        oscillator = isf.oscillator_phase_noise(dict(ctx, dir=Path(ctx["dir"]) / "oscillator"), code, vtune, FREQ)
        spent.append(cpu_seconds())
        spectra, free, on = spectra_at_lock(ctx, kvco, loop, vctrl, runs, oscillator)
        figures = report(FREQ, spectra, free, N * FREF)
        write_csv(Path(ctx["dir"]) / "phase_noise.csv", FREQ, spectra, free)
        shape = loopgain.figures(loop)
    except (RuntimeError, ValueError) as exc:
        print(f"jitter bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    print(f"# CPU seconds: {spent[0]:.0f} for the lock point and the loop, {spent[1] - spent[0]:.0f} for the "
          f"oscillator's phase noise, {cpu_seconds() - spent[1]:.0f} for the edges")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"band_code = {code}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"cell_slope_ua = {loop.icp * 1e6:.3f}")
    print(f"i_up_ua = {currents['up'] * 1e6:.3f}")
    print(f"i_dn_ua = {currents['dn'] * 1e6:.3f}")
    print(f"bw_mhz = {shape['bw'] / 1e6:.4f}")
    print(f"pm_deg = {shape['pm']:.2f}")
    print(f"on_snk_ps = {on['up'] * 1e12:.1f}")
    print(f"on_src_ps = {on['dn'] * 1e12:.1f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
