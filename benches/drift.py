"""Temperature drift of the held band code, frozen and with the re-trim, over the output range's ends and worst search residuals."""

import re
import sys
from pathlib import Path

import numpy as np

from liplcsynth.oscillator import has_subckt, raised_bias, run_points
from liplcsynth.spice import SimulationError, cpu_seconds, signoff_context

SUPPLIES = (1.71, 1.89)
CASES = ((-40, 125, "heating"), (125, -40, "cooling"))
OUTPUT_RANGE = (3.136e9, 3.264e9)
WINDOW_LOW = 0.55
WINDOW_TOP_DROP = 0.5

# band search as pll_ctrl runs it
CODES = 16
WINDOW = 256
TOP_MARGIN = 3

# Hold points lie on a grid through vdd/2, so the band table's points are on it too. At
# 0.2 V apart a quadratic through three of them reads the crossing within about 2 mV,
# with half the points of the 0.1 V sweep that a straight line needs.
GRID = 0.2
LOWEST = 0.3
TOP_DROP = 0.25
KVCO_GUESS = -170e6
ROUNDS = 8

# Hold points run at a 10 ps step and are read as a 5 ps run would show them, as in the
# oscillator bench.
SWEEP_STEP = 10e-12
# The bias block's start-up node leaves gmin stepping to fail at most points before source
# stepping converges, which took about half of each run, so the operating point goes
# straight to source stepping.
OPERATING_POINT = "\n.option gminsteps=0\n"


class Unmeasured(LookupError):
    """The search or the target list needs a code that has not been measured."""

    def __init__(self, code):
        super().__init__(f"code {code} is not measured")
        self.code = code


# Band search

def window_count(f, target):
    """Falling edges of div in 256 ref cycles for an oscillator at f, target being 32 fref."""
    f, target = float(f), float(target)
    if not (np.isfinite(f) and np.isfinite(target) and f > 0 and target > 0):
        raise ValueError(f"no count for {f} Hz against {target} Hz")
    return int(np.floor(WINDOW * f / target))


def search(count):
    """Code that the search ends on, and whether it sets search_fail, from count(code).

    Trial bits go from the MSB down and a bit is kept when its count is 256 or more. The
    last kept code c and c + 1 have both been counted, and the search takes the one
    whose count is nearer 256, c on a tie. Code 0 gets a count of its own.
    """
    code, above, below = 0, None, None
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        counted = count(trial)
        if counted >= WINDOW:
            code, above = trial, counted
        else:
            below = counted
    if code == 0:
        above = count(0)
        if above < WINDOW:
            return 0, True
    if code == CODES - 1:
        return code, above > WINDOW + TOP_MARGIN
    return (code if above - WINDOW <= WINDOW - below else code + 1), False


def searched_code(table, target):
    """Code the search ends on for target, from the band table's frequencies at vdd/2."""
    def count(code):
        if code not in table:
            raise Unmeasured(code)
        return window_count(table[code], target)

    code, failed = search(count)
    if failed:
        raise ValueError(f"the band search fails for {target / 1e9:.4f} GHz at code {code}")
    return code


def span(table, low, high):
    """Codes that a target from low to high may end on, with a neighbour each side."""
    if not 0 < low < high:
        raise ValueError(f"range {low} to {high} Hz is not a range of frequencies")
    top, bottom = searched_code(table, high), searched_code(table, low)
    return list(range(max(top - 1, 0), min(bottom + 1, CODES - 1) + 1))


def wanted_codes(table, low, high):
    """Codes still to measure before worst_targets can answer; empty once it can."""
    wanted = set()
    for target in (low, high):
        try:
            searched_code(table, target)
        except Unmeasured as missing:
            wanted.add(missing.code)
    if wanted:
        return wanted
    return set(span(table, low, high)) - set(table)


def worst_targets(table, low, high):
    """(target, code) pairs from low to high that the search leaves farthest from their code's centre.

    The search can end on code c for a target up to S/2 + q from c's frequency at vdd/2,
    S being the step to the neighbour on that side and q one count. Each code that some
    target in the range can end on holds the two ends of its reach, cut to the range.
    """
    codes = span(table, low, high)
    for code in codes:
        if code not in table:
            raise Unmeasured(code)
    freqs = np.array([table[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError(f"garbled band frequencies {freqs}")
    if np.any(np.diff(freqs) >= 0):
        raise ValueError("band frequencies must fall as the code rises")
    q = 1 / WINDOW
    found = []
    # An outer neighbour left unmeasured reaches past the range, so its side stays open.
    for code in codes:
        bottom = (table[code] + table[code + 1]) / 2 / (1 + q) if code + 1 in table else 0.0
        top = (table[code - 1] + table[code]) / 2 / (1 - q) if code - 1 in table else np.inf
        start, end = max(bottom, low), min(top, high)
        if start < end:
            found += [(float(start), code), (float(end), code)]
        elif start == end:
            found.append((float(start), code))
    return found


# Hold points

def grid(vdd):
    """Hold voltages GRID apart through vdd/2, from LOWEST to vdd - TOP_DROP."""
    mid = vdd / 2
    below = int(np.floor((mid - LOWEST) / GRID + 1e-9))
    above = int(np.floor((vdd - TOP_DROP - mid) / GRID + 1e-9))
    return np.round(mid + GRID * np.arange(-below, above + 1), 4)


def crossing_vctrl(volts, freqs, target):
    """vctrl at which the frequency falls through target.

    The frequency falls as vctrl rises, but rises again at the bottom of the sweep where
    the varactor accumulates, so the crossing is searched from the top of the sweep down.
    A quadratic through the bracketing pair and a third falling point places it, or a
    line where there is no third. Returns None when the falling branch does not reach target.
    """
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size != freqs.size or volts.size < 2 or not np.all(np.isfinite(freqs)):
        raise ValueError("garbled sweep")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("vctrl must rise through the sweep")
    for index in range(volts.size - 1, 0, -1):
        high, low = freqs[index - 1], freqs[index]
        if high < low:
            return None  # left the falling branch
        if low <= target <= high:
            if high == low:
                return float(volts[index])
            return _between(volts, freqs, index, target)
    return None


def _between(volts, freqs, index, target):
    share = (freqs[index - 1] - target) / (freqs[index - 1] - freqs[index])
    linear = float(volts[index - 1] + share * (volts[index] - volts[index - 1]))
    below = index >= 2 and freqs[index - 2] > freqs[index - 1]
    above = index + 1 < volts.size and freqs[index + 1] < freqs[index]
    if not (below or above):
        return linear
    third = index + 1 if above and (share > 0.5 or not below) else index - 2
    picked = sorted((index - 1, index, third))
    x = volts[picked] - volts[index - 1]
    coefficients = np.polyfit(x, freqs[picked] - target, 2)
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-12]
    width = volts[index] - volts[index - 1]
    inside = [r for r in roots if -1e-9 * width <= r <= width * (1 + 1e-9)]
    if len(inside) != 1:
        return linear
    return float(volts[index - 1] + inside[0])


def hold_step(volts, freqs, target, guess):
    """The crossing of target on one code's hold points, or the grid points to run next.

    volts is the grid and freqs holds NaN where a point has not run; the points run form
    one unbroken block. guess is the expected crossing, used while nothing has run.
    Returns (vctrl, reached, wanted). wanted lists grid indices and is empty once the
    answer is known. reached is False when the falling branch does not get to target
    within the grid, and vctrl is then the grid's end on that side, a bound.
    """
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size != freqs.size or volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise ValueError("garbled hold grid")
    done = np.flatnonzero(~np.isnan(freqs))
    if done.size == 0:
        upper = int(np.clip(np.searchsorted(volts, guess), 1, volts.size - 1))
        return None, False, [upper - 1, upper]
    first, last = int(done[0]), int(done[-1])
    block = freqs[first:last + 1]
    if np.any(np.isnan(block)) or np.any(np.isinf(block)):
        raise ValueError("hold points must form one unbroken block")
    if block.size >= 2:
        vctrl = crossing_vctrl(volts[first:last + 1], block, target)
        if vctrl is not None:
            return vctrl, True, []

    def slope(lower):
        if block.size < 2:
            return KVCO_GUESS
        gain = (block[lower + 1] - block[lower]) / (volts[first + lower + 1] - volts[first + lower])
        return gain if gain < 0 else KVCO_GUESS

    def steps(distance, gain):
        return max(1, int(np.ceil(distance / -gain / (volts[1] - volts[0]) - 1e-9)))

    if target < block[-1]:
        if last == volts.size - 1:
            return float(volts[-1]), False, []
        more = steps(block[-1] - target, slope(block.size - 2))
        return None, False, list(range(last + 1, min(last + more, volts.size - 1) + 1))
    if np.any(np.diff(block) > 0) or first == 0:
        return float(volts[0]), False, []
    more = steps(target - block[0], slope(0))
    return None, False, list(range(max(first - more, 0), first))


def window_margin(vctrl, vdd):
    """Distance in V from vctrl to the nearer edge of the control window, negative outside it."""
    if vctrl is None or not np.isfinite(vctrl):
        raise ValueError("no vctrl")
    return float(min(vctrl - WINDOW_LOW, vdd - WINDOW_TOP_DROP - vctrl))


# Places

def supply_name(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def context_at(ctx, vdd, temp):
    """The bench's context at another supply and temperature, with the header's own models and seed."""
    workdir = Path(ctx["dir"]) / f"{supply_name(vdd)}_{temp:g}"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(moved_header(Path(ctx["header"]).read_text(), vdd, temp) + OPERATING_POINT)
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


class Place:
    """One supply and temperature: its deck context and every frequency measured there."""

    def __init__(self, ctx, vdd, temp):
        self.ctx = context_at(ctx, vdd, temp)
        self.raised = raised_bias(self.ctx, has_subckt(self.ctx["netlist"], "bias"))
        self.volts = grid(vdd)
        self.mid = int(np.argmin(np.abs(self.volts - vdd / 2)))
        self.table = {}
        self.holds = {}

    def hold(self, code):
        return self.holds.setdefault(code, np.full(self.volts.size, np.nan))

    def measure(self, points):
        """Runs (code, grid index) points in one deck."""
        results, _, _ = run_points(self.ctx, [(code, self.volts[i]) for code, i in points], "drift", self.raised,
                                   step=SWEEP_STEP)
        for (code, index), result in zip(points, results):
            self.hold(code)[index] = result["f"]
            if index == self.mid:
                self.table[code] = result["f"]

    def search(self, low, high):
        """Measures the band table until the worst targets from low to high are known."""
        for _ in range(ROUNDS):
            wanted = wanted_codes(self.table, low, high)
            if not wanted:
                return worst_targets(self.table, low, high)
            self.measure([(code, self.mid) for code in sorted(wanted)])
        raise SimulationError("the band table did not close")

    def vctrl(self, requests, guess):
        """{(target, code): (vctrl, reached)} for each request, runs shared between codes."""
        found = {}
        for _ in range(ROUNDS):
            wanted = {}
            for target, code in requests:
                if (target, code) in found:
                    continue
                vctrl, reached, more = hold_step(self.volts, self.hold(code), target, guess(code, target))
                if more:
                    wanted.setdefault(code, set()).update(more)
                else:
                    found[target, code] = (vctrl, reached)
            if not wanted:
                return found
            points = []
            # keep each code's points one block
            for code, indices in sorted(wanted.items()):
                done = np.flatnonzero(~np.isnan(self.hold(code)))
                ends = sorted(indices | set(int(i) for i in done))
                points += [(code, i) for i in range(ends[0], ends[-1] + 1) if np.isnan(self.hold(code)[i])]
            self.measure(points)
        raise SimulationError("the hold points did not close")


def mid_guess(place, other, code):
    """A code's frequency at vdd/2 here, from this place's table or the other's scaled by the
    codes both hold, or else carried on from this place's two nearest codes."""
    if code in place.table:
        return place.table[code]
    common = sorted(set(place.table) & set(other.table))
    if code in other.table and common:
        return other.table[code] * float(np.median([place.table[c] / other.table[c] for c in common]))
    if len(place.table) < 2:
        raise SimulationError(f"no frequency to start code {code}'s hold points from")
    first, second = sorted(place.table, key=lambda c: (abs(c - code), c))[:2]
    slope = (place.table[second] - place.table[first]) / (second - first)
    return place.table[first] + slope * (code - first)


# The re-trim

class Unheld(LookupError):
    """The vctrl of a code at one end is not measured yet."""

    def __init__(self, code, temp):
        super().__init__(f"code {code} is not held at {temp} C")
        self.code = code
        self.temp = temp


def window_trips(ctx):
    """vcwin's trip points (low, high) in V at the context's corner, supply and temperature."""
    try:
        from liplcsynth.window import trip_points
    except ImportError as exc:
        raise SimulationError(f"vcwin's trip points can't be measured: {exc}") from exc
    trips = trip_points(ctx)
    try:
        low, high = (float(v) for v in trips)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"garbled trip points {trips!r}") from exc
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high < ctx["vdd"]):
        raise ValueError(f"trip points {low} and {high} V do not make a window under {ctx['vdd']} V")
    return low, high


def held(code, start, end, vctrl, trips, vdd):
    """Least window margin of the vctrl that the loop holds from start to end, with the re-trim.

    vctrl(code, temp) is the vctrl holding the target on code at temp, and trips[temp] the
    window comparator's (low, high) there. A vctrl under the low trip point steps the code
    one lower (the next higher band), one over the high trip point one higher, and the loop
    locks again on it. At the start the loop first locks where the search left it. On the
    way to the end the drift is slow against the 64 cycles the flag is held, so vctrl goes
    only as far as the trip point. Returns the margin, the code at the end and the steps.
    """
    margins, steps = [], 0
    for temp, drifted in ((start, False), (end, True)):
        low, high = trips[temp]
        left = set()
        while True:
            v = vctrl(code, temp)
            if v < low and code > 0:
                move, trip = -1, low
            elif v > high and code < CODES - 1:
                move, trip = 1, high
            else:
                margins.append(window_margin(v, vdd))
                break
            margins.append(window_margin(trip if drifted else v, vdd))
            left.add(code)
            if code + move in left:
                break  # the neighbour would step straight back
            code, steps, drifted = code + move, steps + 1, False
    return min(margins), code, steps


def drift(ctx, supplies=SUPPLIES):
    """Figures of every case, comment lines, and each case's frozen worst target with its re-trim."""
    figures, notes, cases, retrims = {}, [], [], 0
    low, high = OUTPUT_RANGE
    for vdd in supplies:
        places = {temp: Place(ctx, vdd, temp) for temp in sorted({case[0] for case in CASES})}
        targets = {start: places[start].search(low, high) for start, _, _ in CASES}
        if not all(targets.values()):
            raise ValueError(f"no target of the output range is reached at {supply_name(vdd)}")
        requests = sorted({pair for pairs in targets.values() for pair in pairs})
        found, guesses = {}, {}
        for temp, place in places.items():
            other = places[next(t for t in places if t != temp)]

            def guess(code, target, place=place, other=other):
                return vdd / 2 + (target - mid_guess(place, other, code)) / KVCO_GUESS

            guesses[temp] = guess
            found[temp] = place.vctrl(requests, guess)

        trips = {temp: window_trips(place.ctx) for temp, place in places.items()}
        for temp, (trip_low, trip_high) in trips.items():
            notes.append(f"vcwin at {supply_name(vdd)} and {temp:g} C trips at {trip_low:.4f} and {trip_high:.4f} V")
        for _ in range(ROUNDS):
            wanted, outcome = {temp: set() for temp in places}, {}
            for start, end, _ in CASES:
                for target, code in targets[start]:
                    used = []

                    def vctrl(code, temp, target=target, used=used):
                        if (target, code) not in found[temp]:
                            raise Unheld(code, temp)
                        used.append(found[temp][target, code][1])
                        return found[temp][target, code][0]
                    try:
                        outcome[start, target, code] = (*held(code, start, end, vctrl, trips, vdd), all(used))
                    except Unheld as missing:
                        wanted[missing.temp].add((target, missing.code))
            if not any(wanted.values()):
                break
            for temp, pairs in wanted.items():
                if pairs:
                    found[temp].update(places[temp].vctrl(sorted(pairs), guesses[temp]))
        else:
            raise SimulationError("the re-trimmed codes' hold points did not close")

        for start, end, case in CASES:
            name = f"{supply_name(vdd)}_{case}"
            table = places[start].table
            figures[f"code_high_{name}"] = searched_code(table, high)
            figures[f"code_low_{name}"] = searched_code(table, low)
            least, frozen, move = None, None, 0.0
            for target, code in targets[start]:
                v_start, reached_start = found[start][target, code]
                v_end, reached_end = found[end][target, code]
                margin = min(window_margin(v_start, vdd), window_margin(v_end, vdd))
                if not (reached_start and reached_end):
                    notes.append(f"{name}: {target / 1e9:.4f} GHz on code {code} is out of reach within "
                                 f"{places[start].volts[0]:.3f} to {places[start].volts[-1]:.3f} V; its margin is a bound")
                elif abs(v_end - v_start) > abs(move):
                    move = v_end - v_start
                retrimmed, last, steps, reached = outcome[start, target, code]
                if steps:
                    retrims += 1
                    notes.append(f"{name}: {target / 1e9:.4f} GHz re-trims from code {code} to {last} "
                                 f"in {steps} step{'s' if steps > 1 else ''}, least margin {retrimmed:.4f} V"
                                 + ("" if reached else ", a bound, since a code is out of reach"))
                record = dict(supply=vdd, case=name, start=start, end=end, target=target, code=code,
                              v_start=v_start, v_end=v_end, frozen=margin, margin=retrimmed, last=last,
                              steps=steps, trips=trips)
                if least is None or retrimmed < least["margin"]:
                    least = record
                if frozen is None or margin < frozen["frozen"]:
                    frozen = record
            figures[f"vctrl_move_{name}_v"] = move
            figures[f"window_margin_{name}_v"] = least["margin"]
            figures[f"worst_target_{name}_ghz"] = least["target"] / 1e9
            figures[f"worst_code_{name}"] = least["code"]
            cases.append(dict(least=least, frozen=frozen))

    least = min((case["least"] for case in cases), key=lambda r: r["margin"])
    frozen = min((case["frozen"] for case in cases), key=lambda r: r["frozen"])
    notes.append(f"least margin {least['margin']:.4f} V at {least['case']}: {least['target'] / 1e9:.4f} GHz on "
                 f"code {least['code']}, vctrl {least['v_start']:.3f} V at {least['start']} C and "
                 f"{least['v_end']:.3f} V at {least['end']} C on that code, ending on code {least['last']}")
    notes.append(f"frozen, least margin {frozen['frozen']:.4f} V at {frozen['case']}: {frozen['target'] / 1e9:.4f} GHz "
                 f"on code {frozen['code']}, vctrl {frozen['v_start']:.3f} V at {frozen['start']} C and "
                 f"{frozen['v_end']:.3f} V at {frozen['end']} C")
    figures["vctrl_move_max_v"] = max(abs(v) for k, v in figures.items() if k.startswith("vctrl_move_"))
    figures["window_margin_min_v"] = least["margin"]
    figures["window_margin_frozen_v"] = frozen["frozen"]
    figures["retrim_cases"] = retrims
    figures["worst_target_ghz"] = least["target"] / 1e9
    figures["worst_code"] = least["code"]
    return figures, notes, cases


def main():
    ctx = signoff_context()
    try:
        figures, notes, _ = drift(ctx)
    except (SimulationError, ValueError) as exc:
        print(f"drift bench failed: {exc}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
