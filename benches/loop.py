"""Closed loop in two runs: settling on the behavioural oscillator, ten reference cycles on transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

from liplcsynth import bandtable, measure
from liplcsynth.loopdeck import (FREF, LEAD_CYCLES, N, deck, detector_reset, falling, first_edges, lock_point,
                                 locked_start, start)
from liplcsynth.model import LOCK_RANGE, measure_blocks, model_step, vtune_of
from liplcsynth.oscillator import doublet, vtune_capacitance
from liplcsynth.pfdcpdeck import RESUME, loop_deck, ref_falls
from liplcsynth.spice import SimulationError, cpu_seconds, read_wrdata, run, signoff_context

PERIOD = 1 / FREF
ERROR = 1e-9
LAST = 32
SLOPE_LIMIT = 1.0
# The loop's pole-zero tail (R C1 = 365 ns) sets the settling run's length. After 160
# cycles vctrl's slope over the last LAST cycles is -0.27 mV/us at ss and 0.11 at ff,
# and after 120 it is -1.1 at tt.
SETTLE_CYCLES = 160

# Transistor run. A slip of one count of 32 moves div's edge by 312 ps, so
# TOLERANCE stays well clear of that and of the loop's own correction.
RUN_LEAD_CYCLES = 2
CYCLES = 10
LEAD = 50e-12
TOLERANCE = 50e-12
# vctrl is read at the same phase of the first and the last cycle, clear of the pump's pulses
SAMPLE = 1e-9


def settling_run(ctx, point):
    """The transistor detector-pump cell, filter, hold and follower on the behavioural
    oscillator fitted to the lock point, from lock through a step of ERROR.

    vtune carries the window comparator's network without its comparators, which would
    add about a third to the run's CPU time. Their kicks reach vtune through the
    network's filter, which passes about 1/50 of their charge at the ref rate, and give
    at most -88 dBc of spur (vcwin bench, ff). The pfdcp bench's locks carry the whole window.
    """
    vtune = point["vctrl"] + point["follower_offset"]
    capacitance = vtune_capacitance(ctx, point["bias"], point["raised"], point["code"], [vtune])[0]
    if not capacitance > 0:
        raise SimulationError(f"the oscillator's capacitance on vtune came out {capacitance * 1e12:.3f} pF")
    gates = doublet(ctx, point["bias"], point["raised"], [(point["code"], vtune)])
    falls = ref_falls([0.0] * LEAD_CYCLES + [ERROR])
    stop = falls[-1] + (SETTLE_CYCLES + LAST - 0.5) * PERIOD
    run(loop_deck(ctx, point["vctrl"], vtune, point["kvco"], capacitance, falls, stop, share=gates[0]["share"],
                  tau=gates[0]["tau"], window=False), ctx["dir"], "settling")
    kept = (Path(ctx["dir"]) / "loop.dat").replace(Path(ctx["dir"]) / "settling.dat")
    data = read_wrdata(kept)
    vdd = ctx["vdd"]
    ref = falling(data, "ref", vdd, RESUME)
    div = falling(data, "div", vdd, RESUME)
    if ref.size != LEAD_CYCLES + SETTLE_CYCLES + LAST:
        raise SimulationError(f"{ref.size} ref edges in the settling run, {LEAD_CYCLES + SETTLE_CYCLES + LAST} expected")
    offsets = np.array(measure.phase_offset(ref, div))
    t = data["time"]
    return {
        "capacitance": capacitance,
        "gates": gates,
        "ref": ref,
        "offsets": offsets,
        "slope": measure.slope(t, data["v(vctrl)"], ref[-1] - LAST * PERIOD, ref[-1]) * 1e-3,
    }


def transistor_run(ctx, point):
    """Ten reference cycles of the whole transistor deck from its lock point, ref LEAD ahead.

    The pump is on from the operating point, with the detector preset to its reset state,
    since enabling it later pulls vctrl down by 30 mV for some 30 ns while its mirrors
    come up, which would hide the correction.
    """
    edges, div_high = first_edges(ctx, point)
    falls, anchor = locked_start(edges, RUN_LEAD_CYCLES, LEAD)
    first = anchor - LEAD
    stop = first + CYCLES * PERIOD - SAMPLE / 2
    locked = dict(point, presets={**point["presets"], **detector_reset(ctx["vdd"], div_high, ctx["netlist"])})
    run(deck(ctx, locked, falls, None, stop, "v(div) v(divq) v(ref) v(xpll.vctrl)"), ctx["dir"], "cycles")
    data = read_wrdata(Path(ctx["dir"]) / "loop.dat")
    vdd = ctx["vdd"]
    ref = falling(data, "ref", vdd)
    div = falling(data, "div", vdd)
    if ref.size != RUN_LEAD_CYCLES + CYCLES:
        raise SimulationError(f"{ref.size} ref edges in the transistor run, {RUN_LEAD_CYCLES + CYCLES} expected")
    offsets = np.array(measure.phase_offset(ref, div))
    counted = div[div >= anchor - PERIOD / 2]
    return {
        "prestep": float(np.mean(offsets[:RUN_LEAD_CYCLES])),
        "offsets": offsets[RUN_LEAD_CYCLES:],
        "count": measure.regular_count(div, anchor - PERIOD / 2, CYCLES, PERIOD, TOLERANCE),
        "move": measure.change(data["time"], data["v(xpll.vctrl)"], first - SAMPLE, stop - SAMPLE / 2),
        "lag": measure.lag_share(counted, falling(data, "divq", vdd, counted[0])),
    }


def whole_run(ctx, point, span):
    """The whole transistor deck from its lock point through a step of ERROR, for span after it.

    Returns ref's falling edges from the step on, the offsets at them and vctrl's slope
    over the last LAST cycles in mV/us.
    """
    edges, div_high = first_edges(ctx, point)
    falls, anchor = locked_start(edges, RUN_LEAD_CYCLES, ERROR)
    first = anchor - ERROR
    stop = first + span
    locked = dict(point, presets={**point["presets"], **detector_reset(ctx["vdd"], div_high, ctx["netlist"])})
    run(deck(ctx, locked, falls, None, stop, "v(div) v(ref) v(xpll.vctrl)"), ctx["dir"], "whole", timeout=6 * 3600)
    data = read_wrdata(Path(ctx["dir"]) / "loop.dat")
    ref = falling(data, "ref", ctx["vdd"], first - PERIOD / 2)
    div = falling(data, "div", ctx["vdd"])
    if ref.size < LAST + 2:
        raise SimulationError(f"{ref.size} ref edges in the whole loop's run")
    offsets = np.array(measure.phase_offset(ref, div))
    slope = measure.slope(data["time"], data["v(xpll.vctrl)"], ref[-1] - LAST * PERIOD, ref[-1]) * 1e-3
    return ref, offsets, slope


def whole_loop(span):
    """The whole transistor loop against the model with the doublet, outside sign-off."""
    ctx = signoff_context()
    try:
        point = lock_point(ctx, FREF)
        vtune = point["vctrl"] + point["follower_offset"]
        gates = doublet(ctx, point["bias"], point["raised"], [(point["code"], vtune)])
        ref, offsets, slope = whole_run(ctx, point, span)
        times = ref - ref[0]
        final = np.mean(offsets[-LAST:])
        model_vctrl, model_times, model_offsets = model_response(ctx, point["code"], times[-1] + PERIOD / 2, gates)
        model_final = np.mean(model_offsets[model_times >= times[-LAST]])
        gap = measure.response_gap(times, offsets - final, model_times, model_offsets - model_final)
    except (SimulationError, ValueError) as exc:
        return failed(exc)
    with open(Path(ctx["dir"]) / "whole_offsets.csv", "w") as table:
        table.write("t_ref,offset\n")
        for when, offset in zip(times, offsets):
            table.write(f"{when:.6e},{offset:.6e}\n")
    print("# whole transistor loop at its lock point from a 1 ns lead of ref, against the model")
    print(f"band_code = {point['code']}")
    print(f"vctrl_preset_v = {point['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {point['kvco'] / 1e6:.2f}")
    print(f"kvco_fast_ratio = {gates[0]['ratio']:.4f}")
    print(f"doublet_share = {gates[0]['share']:.4f}")
    print(f"doublet_tau_us = {gates[0]['tau'] * 1e6:.3f}")
    print(f"first_offset_ps = {offsets[0] * 1e12:.1f}")
    print(f"final_offset_ps = {final * 1e12:.2f}")
    print(f"settle_pp_ps = {measure.settled_peak_to_peak(offsets, LAST) * 1e12:.3f}")
    print(f"vctrl_slope_mv_per_us = {slope:.3f}")
    print(f"model_vctrl_preset_v = {model_vctrl:.4f}")
    print(f"model_final_offset_ps = {model_final * 1e12:.2f}")
    print(f"step_error_pct = {gap:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def model_response(ctx, code, after, gates):
    """The behavioural loop's phase-error response to the same start, on the same time base,
    with the doublet that the settling run had.

    The model starts from its own lock point in the band, not the transistors' vctrl.
    Off that point its div drifts from ref before the step (65 ps at tt, 212 ps at ss)
    and its offset ends elsewhere, which the gap would count as the model's error.
    """
    fit = measure_blocks(ctx, FREF, gates)
    mid = fit["vdd"] / 2
    span = sorted(vtune_of(fit, mid + side * LOCK_RANGE) for side in (-1, 1))
    vtune = bandtable.lock_point(fit["table"], code, N * FREF, *span)
    if vtune is None:
        raise SimulationError(f"band {code} of the model does not reach {N * FREF / 1e9:.2f} GHz")
    vctrl = mid + (vtune - mid - fit["follower"]["offset"]) / fit["follower"]["gain"]

    def begin(anchor, error):
        falls, enable, _ = start(anchor - (LEAD_CYCLES + 1) * PERIOD, error)
        return falls, enable

    times, offsets = model_step(ctx, fit, code, vctrl, ERROR, after, start=begin, fref=FREF)
    return vctrl, times, offsets


def failed(message):
    print(f"loop bench failed: {message}", file=sys.stderr)
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 1


def main():
    ctx = signoff_context()
    try:
        point = lock_point(ctx, FREF)
        settling = settling_run(ctx, point)
        cycles = transistor_run(ctx, point)
    except (SimulationError, ValueError) as exc:
        return failed(exc)

    # lock point
    print("# lock point: transistor oscillator, follower and dividers")
    print(f"band_code = {point['code']}")
    print(f"vctrl_preset_v = {point['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {point['kvco'] / 1e6:.2f}")
    print(f"follower_offset_mv = {point['follower_offset'] * 1e3:.2f}")
    print(f"cvtune_pf = {settling['capacitance'] * 1e12:.4f}")
    gates = settling["gates"][0]
    print(f"kvco_fast_ratio = {gates['ratio']:.4f}")
    print(f"doublet_share = {gates['share']:.4f}")
    print(f"doublet_tau_us = {gates['tau'] * 1e6:.3f}")

    # settling run
    offsets = settling["offsets"]
    response = offsets[LEAD_CYCLES:]
    times = settling["ref"][LEAD_CYCLES:] - settling["ref"][LEAD_CYCLES]
    with open(Path(ctx["dir"]) / "offsets.csv", "w") as table:
        table.write("t_ref,offset,stepped\n")
        for index, (when, offset) in enumerate(zip(settling["ref"], offsets)):
            table.write(f"{when:.6e},{offset:.6e},{int(index >= LEAD_CYCLES)}\n")
    print("# settling run: transistor detector-pump cell, filter, hold, follower and bias on the behavioural "
          "oscillator and dividers")
    print(f"prestep_offset_ps = {np.mean(offsets[LEAD_CYCLES // 2:LEAD_CYCLES]) * 1e12:.1f}")
    print(f"first_offset_ps = {response[0] * 1e12:.1f}")
    print(f"final_offset_ps = {np.mean(response[-LAST:]) * 1e12:.2f}")
    print(f"vctrl_slope_mv_per_us = {settling['slope']:.3f}")
    settled = abs(settling["slope"]) <= SLOPE_LIMIT
    if settled:
        print(f"settle_pp_ps = {measure.settled_peak_to_peak(response, LAST) * 1e12:.3f}")

    # transistor run
    print(f"# transistor run: ten reference cycles on the whole transistor deck, ref {LEAD * 1e12:.0f} ps ahead")
    print(f"cycles_prestep_offset_ps = {cycles['prestep'] * 1e12:.1f}")
    print(f"cycles_first_offset_ps = {cycles['offsets'][0] * 1e12:.1f}")
    print(f"cycles_last_offset_ps = {cycles['offsets'][-1] * 1e12:.1f}")
    print(f"cycles_mean_offset_ps = {np.mean(cycles['offsets']) * 1e12:.1f}")
    print(f"cycles_vctrl_move_mv = {cycles['move'] * 1e3:.3f}")
    print(f"count_right = {int(cycles['count'])}")
    print(f"correction_right = {int(cycles['move'] < 0 < np.mean(cycles['offsets']))}")
    print(f"divq_lag_share = {cycles['lag']:.4f}")

    if not settled:
        return failed(f"vctrl still moves by {settling['slope']:.2f} mV/us over the last {LAST} cycles of the "
                      f"settling run, so its offset is not yet static")

    # model
    try:
        model_vctrl, model_times, model_offsets = model_response(ctx, point["code"], times[-1] + PERIOD / 2,
                                                                 settling["gates"])
        final = np.mean(response[-LAST:])
        model_final = np.mean(model_offsets[model_times >= times[-LAST]])
        gap = measure.response_gap(times, response - final, model_times, model_offsets - model_final)
    except (SimulationError, ValueError) as exc:
        return failed(f"the model's step response: {exc}")
    print("# model: behavioural loop against the settling run")
    print(f"model_vctrl_preset_v = {model_vctrl:.4f}")
    print(f"model_first_offset_ps = {model_offsets[0] * 1e12:.1f}")
    print(f"model_final_offset_ps = {model_final * 1e12:.2f}")
    print(f"step_error_pct = {gap:.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="loop bench; --whole runs the whole transistor loop instead")
    parser.add_argument("--whole", type=float, metavar="SECONDS", help="length of the whole loop's run after the step")
    args = parser.parse_args()
    sys.exit(whole_loop(args.whole) if args.whole else main())
