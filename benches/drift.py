"""Temperature drift with the band code frozen, at the corner's process.

The band search is taken at one temperature and supply limit and the code
frozen; the loop then runs at the other temperature. The vctrl that holds
3.2 GHz must stay inside the control window, 0.55 V to vdd - 0.5 V.
"""

import re
import sys
from pathlib import Path

import numpy as np

from liplcsynth.oscillator import has_subckt, raised_bias
from liplcsynth.spice import SimulationError, cpu_seconds, signoff_context
from tools.vco_drift import searched_code, supply_name, vctrl_for_target, window_margin

SUPPLIES = (1.71, 1.89)
CASES = ((-40, 125, "heating"), (125, -40, "cooling"))
# The hold sweeps run their points from UPPER below vdd/2 upwards first and go lower only
# when the crossing is not among them. At every corner the searched codes put it higher.
UPPER = 0.2


def context_at(ctx, vdd, temp):
    """The bench's context at another supply and temperature, with the header's own models and seed."""
    workdir = Path(ctx["dir"]) / f"{supply_name(vdd)}_{temp:g}"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(moved_header(Path(ctx["header"]).read_text(), vdd, temp))
    return dict(ctx, dir=workdir, header=str(header), vdd=vdd, temp=temp)


def moved_header(text, vdd, temp):
    """A corner header with its temperature and supply lines replaced.

    The models, passives and mismatch seed stay as given, so the bench also runs at
    corners that pair the transistors with other passives.
    """
    text, temps = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text, flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise SimulationError(f"header has {temps} .temp and {supplies} .param vdd lines, not one of each")
    return text


def main():
    ctx = signoff_context()
    figures = {}
    # Each supply and temperature gets its header and raised bias once. Heating and cooling
    # often end on the same code, and then share their sweeps.
    places, crossings = {}, {}

    def place(vdd, temp):
        if (vdd, temp) not in places:
            moved = context_at(ctx, vdd, temp)
            places[vdd, temp] = moved, raised_bias(moved, has_subckt(moved["netlist"], "bias"))
        return places[vdd, temp]

    def crossing(vdd, temp, code, volts):
        if (vdd, temp, code) not in crossings:
            moved, raised = place(vdd, temp)
            crossings[vdd, temp, code] = vctrl_for_target(moved, code, volts, raised, vdd / 2 - UPPER)[0]
        return crossings[vdd, temp, code]

    # each search starts from the code the one before found
    guess = (8, 9)
    try:
        for vdd in SUPPLIES:
            volts = list(np.round(np.arange(0.3, vdd - 0.25, 0.1), 3))
            for start, end, case in CASES:
                name = f"{supply_name(vdd)}_{case}"
                code = searched_code(*place(vdd, start), first=guess)
                guess = (min(code, 14), min(code, 14) + 1)
                v_start = crossing(vdd, start, code, volts)
                v_end = crossing(vdd, end, code, volts)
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
