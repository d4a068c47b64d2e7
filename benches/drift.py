"""Temperature drift with the band code frozen, at the corner's process.

The band search is taken at one temperature and supply limit and the code
frozen; the loop then runs at the other temperature. The vctrl that holds
3.2 GHz must stay inside the control window, 0.55 V to vdd - 0.5 V.
"""

import re
import sys
from pathlib import Path

import numpy as np

from liplcsynth.spice import SimulationError, corner_header, cpu_seconds, signoff_context
from tools.vco_drift import searched_code, supply_name, vctrl_for_target, window_margin

SUPPLIES = (1.71, 1.89)
CASES = ((-40, 125, "heating"), (125, -40, "cooling"))


def context_at(ctx, vdd, temp):
    """The bench's context at another supply and temperature of the same process corner."""
    workdir = Path(ctx["dir"]) / f"{supply_name(vdd)}_{temp:g}"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    # a mismatch sample keeps the seed of the header it was given
    source = Path(ctx["header"]).read_text()
    seed = re.search(r"^\.option seed=(\d+)", source, re.MULTILINE)
    sample = ".param MC_MM_SWITCH=1" in source and seed
    header.write_text(corner_header(ctx["corner"], seed=int(seed.group(1)) if sample else None,
                                    vdd=vdd, temp=temp))
    return dict(ctx, dir=workdir, header=str(header), vdd=vdd, temp=temp)


def main():
    ctx = signoff_context()
    figures = {}
    try:
        for vdd in SUPPLIES:
            volts = list(np.round(np.arange(0.3, vdd - 0.25, 0.1), 3))
            for start, end, case in CASES:
                name = f"{supply_name(vdd)}_{case}"
                first = context_at(ctx, vdd, start)
                code = searched_code(first)
                v_start, _ = vctrl_for_target(first, code, volts)
                v_end, _ = vctrl_for_target(context_at(ctx, vdd, end), code, volts)
                if v_start is None or v_end is None:
                    raise SimulationError(f"3.2 GHz out of reach at {name}, code {code}")
                print(f"code_{name} = {code}")
                figures[f"vctrl_move_{name}_v"] = v_end - v_start
                figures[f"window_margin_{name}_v"] = min(window_margin(v_start, vdd), window_margin(v_end, vdd))
    except (SimulationError, ValueError) as exc:
        print(f"drift bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"vctrl_move_max_v = {max(abs(v) for k, v in figures.items() if k.startswith('vctrl_move')):.4f}")
    print(f"window_margin_min_v = {min(v for k, v in figures.items() if k.startswith('window_margin')):.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
