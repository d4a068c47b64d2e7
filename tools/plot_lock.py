#!/usr/bin/env python3
"""Plot the model's lock from reset release, band search included.

    python3 tools/plot_lock.py --run DIR --out doc/img/lock_tt.png

DIR is a model bench folder at one corner and fref (spec/model/tt_fref_98000000.0 of a
`signoff sim signoff/pll.toml model` run). Its lock deck is run again in build/plots/
with the waveforms written out and a short run past lock.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from liplcsynth.measure import edges  # noqa: E402
from liplcsynth.model import N, set_parameters  # noqa: E402
from liplcsynth.spice import ROOT, SimulationError, read_wrdata, run  # noqa: E402

AFTER_LOCK = 2e-6
# div periods averaged for the output frequency: 16 periods hold the 40 ps step's timing to 0.03 %
AVERAGE = 16
NODES = ("v(xpll.vctrl)", "v(xpll.vtune)", "v(div)", "v(b0)", "v(b1)", "v(b2)", "v(b3)", "v(hold)",
         "v(cp_en)", "v(lock)")


def parameter(deck, name):
    match = re.search(rf"^\.param\b[^\n]*\s{name}=(\S+)", deck, re.MULTILINE)
    if not match:
        raise ValueError(f"the lock deck sets no {name}")
    return float(match.group(1))


def lock_time(log):
    """Time in s at which the bench's lock run stopped on lock."""
    match = re.search(r"^time\[last\]\s*=\s*(\S+)", log, re.MULTILINE)
    if not match or "condition met" not in log:
        raise ValueError("the bench's lock run did not stop on lock")
    return float(match.group(1))


def waveform_deck(deck, stop):
    """The bench's lock deck run to stop, writing the nodes of the plot, without its stop at lock."""
    deck = set_parameters(deck, {"t_stop": stop})
    lines = []
    for line in deck.splitlines():
        if line.startswith("stop when") or line.startswith("* the run stops at lock"):
            continue
        if line.startswith("save "):
            line = "set wr_singlescale\nset wr_vecnames\nsave " + " ".join(NODES)
        lines.append(line)
        if line == "run":
            lines.append("wrdata lock.dat " + " ".join(NODES))
    text = "\n".join(lines) + "\n"
    if "wrdata lock.dat" not in text or "set wr_vecnames" not in text:
        raise ValueError("the lock deck has no save and run lines to extend")
    return text


def first_rise(t, v, vdd):
    """Time of the first rising crossing of vdd/2."""
    rises = edges(t, v, vdd, rising=True)
    if rises.size == 0:
        raise ValueError("lock never rises in the rerun")
    return float(rises[0])


def band_code(data, vdd):
    return sum((data[f"v(b{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))


def output_frequency(t, div, vdd):
    """Times and output frequency (N over div's period), averaged over AVERAGE periods."""
    falls = edges(t, div, vdd, rising=False)
    if falls.size <= AVERAGE:
        raise ValueError(f"{falls.size} falling edges of div")
    spans = falls[AVERAGE:] - falls[:-AVERAGE]
    return (falls[AVERAGE:] + falls[:-AVERAGE]) / 2, N * AVERAGE / spans


def plot(data, release, fref, vdd, locked, corner, out):
    t = data["time"]
    us = (t - release) * 1e6
    times, freq = output_frequency(t, data["v(div)"], vdd)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 2, 1.4]})
    top.plot((times - release) * 1e6, freq / 1e9, linewidth=0.8)
    top.axhline(N * fref / 1e9, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("output (GHz)", fontsize=8)
    top.set_title(f"Model at {corner}, ref {fref / 1e6:g} MHz: lock {locked * 1e6:.2f} us after reset release",
                  fontsize=9)

    middle.plot(us, data["v(xpll.vctrl)"], linewidth=0.8, label="vctrl")
    middle.plot(us, data["v(xpll.vtune)"], linewidth=0.8, label="vtune")
    middle.set_ylabel("(V)", fontsize=8)
    middle.legend(fontsize=7, loc="upper right")

    bottom.step(us, band_code(data, vdd), where="post", linewidth=0.9, color="black")
    bottom.set_ylabel("band", fontsize=8)
    bottom.set_ylim(-1, 16)
    bottom.set_xlabel("time from reset release (us)", fontsize=8)

    # states from the logic's outputs: hold (bias and search), cp_en (acquire), lock
    states = (("v(hold)", "0.9", "bias, search"), ("v(cp_en)", "#dde8f4", "acquire"), ("v(lock)", "#dcefdc", "lock"))
    for name, colour, label in states:
        high = data[name] > vdd / 2
        rises = us[1:][high[1:] & ~high[:-1]]
        falls = us[1:][~high[1:] & high[:-1]]
        starts = np.concatenate([[us[0]] if high[0] else [], rises])
        ends = np.concatenate([falls, [us[-1]] if high[-1] else []])
        for start, end in zip(starts, ends):
            for axes in (top, middle, bottom):
                axes.axvspan(start, end, color=colour, zorder=0, linewidth=0)
            bottom.text(start + 0.1, 13, label, fontsize=7, va="center")
    for axes in (top, middle, bottom):
        axes.axvline(locked * 1e6, color="green", linewidth=0.6)
        axes.tick_params(labelsize=7)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, required=True, help="a model bench folder at one corner and fref")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        deck = (args.run / "lock" / "lock.sp").read_text()
        release = parameter(deck, "t_release")
        locked = lock_time((args.run / "lock" / "lock.log").read_text()) - release
        corner = args.run.name.split("_")[0]
        folder = ROOT / "build" / "plots" / f"lock_{args.run.name}"
        run(waveform_deck(deck, release + locked + AFTER_LOCK), folder, "lock")
        data = read_wrdata(folder / "lock.dat")
        rerun = first_rise(data["time"], data["v(lock)"], parameter(deck, "vdd")) - release
        if abs(rerun - locked) > 2 * parameter(deck, "osc_tstep"):
            raise ValueError(f"the rerun locks at {rerun * 1e6:.3f} us against the bench's {locked * 1e6:.3f} us")
        plot(data, release, parameter(deck, "fref"), parameter(deck, "vdd"), locked, corner, args.out)
    except (OSError, SimulationError, ValueError) as exc:
        print(f"lock plot not drawn: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
