"""Oscillator start-up: frequency error over the band search's count windows.

The bias, oscillator, follower, hold and filter run on transistors from a vdd ramp, with
bias_en, hold and pre driven as the logic registers them on ref and BIAS_CYCLES,
SETTLE_CYCLES and WINDOW read from rtl/pll_ctrl.sv. A 3.2 GHz tank can't run for the
13 us of the search within the bench's CPU time, so in this run the coil is replaced by
its series resistance and the core rests at its DC point, biased as the running tank is.

The frequency error is therefore taken from the transistor oscillator's own sensitivity
to each slow node (gate common mode, tail gate, vtune): short runs of one oscillator at
the corner, at code 8 (the first trial) with the first divider and the output buffer as
loads, once settled and once with each node moved by a small step. A tail step also
moves the tank's common mode and with it the AC-coupled gates, so that shift is measured
and taken out. The error over each window is the mean of the slopes times the nodes'
distance from the op's settled values, in counts of WINDOW.
"""

import sys

import numpy as np

from liplcsynth import startup
from liplcsynth.spice import SimulationError, cpu_seconds, signoff_context


def main():
    try:
        found = startup.measure(signoff_context())
        t, error, start = found["slow"]["time"], found["error"], found["start"]
        left = float(np.interp(start, t, error))
        tau = startup.decay_time(t, error, start)
    except (SimulationError, ValueError, OSError) as exc:
        print(f"startup bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    timing, times, slow, final = found["timing"], found["times"], found["slow"], found["final"]
    slopes, counts = found["slopes"], found["counts"]
    at_off = {node: float(np.interp(times["off"], slow["time"], slow[node]) - final[node])
              for node in ("gate", "tgate", "vtune", "va", "vgb")}
    figures = {
        "window_error_counts": abs(startup.worst(counts)),
        "window_error_signed_counts": startup.worst(counts),
        **{f"window{index}_counts": value for index, value in enumerate(counts)},
        "bias_cycles": timing["BIAS_CYCLES"],
        "bias_us": (times["off"] - times["on"]) * 1e6,
        "f_ghz": found["f0"] / 1e9,
        "s_gate_mhz_per_v": slopes["gate"] / 1e6,
        "s_tail_mhz_per_v": slopes["tgate"] / 1e6,
        "s_vtune_mhz_per_v": slopes["vtune"] / 1e6,
        **{f"{node}_at_pre_fall_mv": value * 1e3 for node, value in at_off.items()},
        "start_error_mhz": left / 1e6,
        "start_error_tau_us": tau * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
