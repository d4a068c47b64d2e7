"""Model bench: every block measured at the corner, the behavioural loop's bandwidth, margin and lock time.

The lock run carries the oscillator's start-up settling. The start-up bench's measurement
(liplcsynth.startup) runs at this corner and fref, and the tank frequency's error from the
oscillator's own slow nodes (gate common mode and tail gate) over the search is fitted as an
error at the first count decaying with one time constant, which the model's oscillator adds
to its frequency. vtune's settling through the hold path is left out of it, since the model's
hold source and filter already give it, and so is the gates' share of that settling after
pre falls, which the model's doublet gives.
"""

import os
import sys
from pathlib import Path

from liplcsynth import loopgain, model, startup
from liplcsynth.spice import SimulationError, cpu_seconds, signoff_context


def reference_frequency():
    """The bench's fref in Hz, which signoff passes as SIGNOFF_FREF."""
    text = os.environ.get("SIGNOFF_FREF")
    if not text:
        raise ValueError("SIGNOFF_FREF is not set: the model's rows are taken at fref = 98 and 102 MHz")
    fref = float(text)
    if not 50e6 < fref < 200e6:
        raise ValueError(f"SIGNOFF_FREF = {text} is not a reference frequency in Hz")
    return fref


def write_points(path, points):
    with open(path, "w") as table:
        table.write("code,place,vctrl_v,icp_ua,kvco_mhz_per_v,share,bw_mhz,pm_deg,f3db_mhz\n")
        for p in points:
            table.write(f"{p['code']},{p['place']},{p['vctrl']:.4f},{p['icp'] * 1e6:.3f},{p['kvco'] / 1e6:.2f},"
                        f"{p['share']:.4f},{p['bw'] / 1e6:.4f},{p['pm']:.3f},{p['f3db'] / 1e6:.4f}\n")


def main():
    try:
        fref = reference_frequency()
        ctx = signoff_context()
        fit = model.measure_blocks(ctx, fref)
        points = model.operating_points(fit, fref)
        low, high, margin = loopgain.worst(points)
        settling = model.start_settling(ctx, fit, fref)
        lock = model.lock_time(ctx, fit, fref, settling)
    except (SimulationError, ValueError, OSError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    write_points(Path(ctx["dir"]) / "loop_points.csv", points)
    for name, p in (("least bandwidth", low), ("greatest bandwidth", high), ("least margin", margin)):
        print(f"# {name}: code {p['code']}, vctrl {p['vctrl']:.3f} V ({p['place']}), Icp {p['icp'] * 1e6:.2f} uA, "
              f"Kvco {p['kvco'] / 1e6:.1f} MHz/V settled, doublet share {p['share']:.4f}")
    low_end, high_end = fit["doublet"]["ends"]
    up, dn = model.pump_line(fit, "up")[0], model.pump_line(fit, "dn")[0]
    curve, gain = fit["slope"], model.detector_gain(fit)
    for offset, charge in zip(curve["offsets"], curve["charges"]):
        print(f"# cell's charge per cycle with div {offset * 1e12:+.0f} ps on ref: {charge * 1e15:.3f} fC")
    figures = {
        "bw_min_mhz": low["bw"] / 1e6,
        "f3db_at_bw_min_mhz": low["f3db"] / 1e6,
        "bw_max_mhz": high["bw"] / 1e6,
        "f3db_at_bw_max_mhz": high["f3db"] / 1e6,
        "pm_min_deg": margin["pm"],
        "lock_us": lock["lock"] * 1e6,
        "lock_code": lock["code"],
        "lock_vctrl_v": lock["vctrl"],
        "acquire_vctrl_min_v": lock["vctrl_least"],
        "acquire_vctrl_max_v": lock["vctrl_most"],
        "startup_error_mhz": settling["error"] / 1e6,
        "startup_tau_us": settling["tau"] * 1e6,
        "startup_window_counts": startup.worst(settling["counts"]),
        "startup_carried_counts": startup.worst(settling["carried_counts"]),
        "startup_fit_miss_counts": max(abs(f - c) for f, c in zip(settling["fit_counts"], settling["carried_counts"])),
        "bands_reaching": len({p["code"] for p in points}),
        "kvco_min_mhz_per_v": min(abs(p["kvco"]) for p in points) / 1e6,
        "kvco_max_mhz_per_v": max(abs(p["kvco"]) for p in points) / 1e6,
        "i_up_ua": up * 1e6,
        "i_dn_ua": dn * 1e6,
        "i_up_zero_v": fit["rails"]["up"][0],
        "i_up_width_v": fit["rails"]["up"][1],
        "i_dn_zero_v": fit["rails"]["dn"][0],
        "i_dn_width_v": fit["rails"]["dn"][1],
        "cell_slope_ua": curve["slope"] * 1e6,
        "loop_current_ua": model.loop_current(fit, fit["vdd"] / 2) * 1e6,
        "gain_error_pct": (model.loop_current(fit, fit["vdd"] / 2) / curve["slope"] - 1) * 100,
        "cell_gain_ratio": gain["ratio"],
        "cell_raised_ps": gain["t_excess"] * 1e12,
        "cell_sink_excess_fc": gain["sink_excess"] * 1e15,
        "cell_source_excess_fc": gain["source_excess"] * 1e15,
        "cell_balance_ps": curve["balance"] * 1e12,
        "on_snk_ps": fit["detector"]["snk"] * 1e12,
        "on_src_ps": fit["detector"]["src"] * 1e12,
        "on_charge_fc": fit["detector"]["charge"] * 1e15,
        "r_kohm": fit["filter"]["r"] / 1e3,
        "c1_pf": fit["filter"]["c1"] * 1e12,
        "c2_pf": fit["filter"]["c2"] * 1e12,
        "cb_ff": fit["filter"]["cb"] * 1e15,
        "fb_mhz": fit["filter"]["fb"] / 1e6,
        "follower_pole_mhz": fit["follower"]["pole"] / 1e6,
        "follower_offset_mv": fit["follower"]["offset"] * 1e3,
        "follower_gain": fit["follower"]["gain"],
        "chain_delay_ps": (fit["divider"]["cml"] + fit["divider"]["conv"] + fit["divider"]["tspc"]) * 1e12,
        "band_fit_error_ppm": fit["fit_error"] * 1e6,
        "kvco_fast_ratio_low": low_end["ratio"],
        "kvco_fast_ratio_high": high_end["ratio"],
        "doublet_share_low": low_end["share"],
        "doublet_share_high": high_end["share"],
        "doublet_tau_us": fit["doublet"]["tau"] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
