"""The behavioural loop: its blocks measured at a corner, the deck's parameters, and its runs."""

import re
import subprocess
from pathlib import Path

import numpy as np

from liplcsynth import bandtable, detector, divider, follower, loopfilter, loopgain, measure, pump, startup
from liplcsynth.oscillator import doublet, has_subckt
from liplcsynth.spice import ROOT, SimulationError, read_wrdata, run
from liplcsynth.stimulus import reference

DECK = ROOT / "benches" / "decks" / "model.sp"
LOOP = ROOT / "model" / "loop.sp"
VERILOG_A = ROOT / "model" / "vco.va"
WRAPPER = ROOT / "model" / "pll_ctrl_cosim.sv"
RTL = ROOT / "rtl"
# the paths the deck names, relative to the repository's root
DECK_PATHS = {"loop": "model/loop.sp", "osdi": "build/model/vco.osdi", "logic": "build/model/pll_ctrl.vvp"}

N = 32
LOCK_RANGE = 0.3
WINDOW = (0.62, 0.57)
# The lock run only has to find the lock, so it takes 40 ps steps (31 a cycle of the states)
# and no fine steps at the edges. The step response is timed to about 1 ps.
LOCK_STEP, LOCK_EDGE = 40e-12, 0.0
STEP_STEP, STEP_EDGE = 10e-12, 1e-12
RELEASE = 100e-9
LOCK_STOP = 30e-6
# the deck's stop level on lock, whose first step above it ends the run; it is a
# fixed level, under vdd/2 at ff, so the check below uses it too
LOCK_LEVEL = 0.9


def resolved(ctx):
    """The context with absolute paths, since every deck runs in its own folder."""
    return dict(ctx, dir=Path(ctx["dir"]).resolve(), header=str(Path(ctx["header"]).resolve()),
                netlist=str(Path(ctx["netlist"]).resolve()))


# Block measurements

def nearest_band(table, target):
    return min(range(bandtable.CODES), key=lambda code: abs(float(bandtable.frequency(table, code, table.v0))
                                                          - target))


def block_context(ctx):
    """The context with the header's fref parameter left out, for the block measurements.

    No block deck reads fref, so the model bench's runs at both reference frequencies and
    the loop and jitter benches at the corner run the same decks, under the same header
    name, and the sign-off's store (liplcsynth.simcache) simulates them once. A deck that
    did read fref would stop on an unknown parameter.
    """
    header = Path(ctx["dir"]) / "header_blocks.spice"
    text = Path(ctx["header"]).read_text()
    header.write_text(re.sub(r"(?im)^\.param\s+fref\s*=.*\n", "", text))
    return dict(ctx, header=str(header))


def measure_blocks(ctx, fref, gates=None):
    """Every block of the loop at the context's corner, as the model's parameters take them.

    gates is the oscillator's doublet (liplcsynth.oscillator.doublet) where the caller has
    measured it; otherwise it is measured at both ends of the lock range of the band
    nearest N fref.
    """
    ctx = block_context(resolved(ctx))
    mid = ctx["vdd"] / 2
    table, points, raised = bandtable.measure(ctx)
    code = nearest_band(table, N * fref)
    ends = [mid - LOCK_RANGE, mid + LOCK_RANGE]
    if gates is None:
        gates = doublet(ctx, has_subckt(ctx["netlist"], "bias"), raised, [(code, v) for v in ends])
    line, rails = pump.currents(ctx, ends)
    curve = detector.charge_slope(dict(ctx, dir=Path(ctx["dir"]) / "slope"), mid)
    return {
        "corner": ctx["corner"], "vdd": ctx["vdd"], "fref": fref, "code": code,
        "table": table, "points": points,
        "fit_error": bandtable.fit_error(table, points),
        "doublet": doublet_line(gates, table.v0),
        "pump": line,
        "rails": pump_rails(line, rails, mid),
        "slope": curve,
        "detector": detector.on_times(ctx, mid),
        "divider": divider.chain_delays(ctx),
        "follower": follower.measure(ctx, code, raised, mid),
        "filter": loopfilter.measure(ctx, code),
        "hold": loopfilter.hold(ctx),
    }


def doublet_line(gates, v0):
    """The doublet's share at v0 and its slope in vtune, through two measured ends (or flat
    through one), and the mean tau."""
    if len(gates) == 1:
        return {"share": gates[0]["share"], "slope": 0.0, "tau": gates[0]["tau"], "ends": [gates[0], gates[0]]}
    if len(gates) != 2 or gates[0]["vtune"] == gates[1]["vtune"]:
        raise ValueError("the doublet needs one level or two distinct ones")
    low, high = sorted(gates, key=lambda g: g["vtune"])
    slope = (high["share"] - low["share"]) / (high["vtune"] - low["vtune"])
    return {"share": low["share"] + slope * (v0 - low["vtune"]), "slope": slope,
            "tau": (low["tau"] + high["tau"]) / 2, "ends": [low, high]}


def share_at(fit, vtune):
    """The doublet's share at vtune, held inside [0, 0.5]."""
    line = fit["doublet"]
    return float(np.clip(line["share"] + line["slope"] * (vtune - fit["table"].v0), 0.0, 0.5))


def line_through(points, direction, mid):
    """Current in A at mid and its slope in A/V, through the first and last of points."""
    low, high = points[0], points[-1]
    slope = (high[direction] - low[direction]) / (high["vctrl"] - low["vctrl"])
    return low[direction] + slope * (mid - low["vctrl"]), slope


def pump_line(fit, direction):
    """Current in A at vdd/2 and its slope in A/V, through the two measured levels."""
    return line_through(fit["pump"], direction, fit["vdd"] / 2)


def pump_rails(line, rails, mid):
    """UP's limit near vss and DN's near vdd, each (zero, width) in V (liplcsynth.pump.rail_limit)."""
    found = {}
    for direction, toward in (("up", "vss"), ("dn", "vdd")):
        middle, slope = line_through(line, direction, mid)
        found[direction] = pump.rail_limit(rails[direction], lambda v: middle + slope * (v - mid), toward)
    return found


def detector_gain(fit):
    """The cell's gain near lock over its pumps' mean current at vdd/2, and the raised part's
    length (liplcsynth.detector.excess)."""
    return detector.excess(fit["slope"], pump_line(fit, "up")[0], pump_line(fit, "dn")[0])


def loop_current(fit, vctrl):
    """The current that sets the loop's gain at vctrl: the pumps' mean there, raised by the
    cell's gain near lock over that mean at vdd/2."""
    mean = (pump_current(fit, "up", vctrl) + pump_current(fit, "dn", vctrl)) / 2
    return mean * detector_gain(fit)["ratio"]


def pump_current(fit, direction, vctrl):
    middle, slope = pump_line(fit, direction)
    zero, width = fit["rails"][direction]
    share = pump.limit(vctrl, zero, width, "vss" if direction == "up" else "vdd")
    return (middle + slope * (vctrl - fit["vdd"] / 2)) * float(share)


def vtune_of(fit, vctrl):
    mid = fit["vdd"] / 2
    return mid + fit["follower"]["offset"] + fit["follower"]["gain"] * (vctrl - mid)


# Loop gain over the bands

def operating_points(fit, fref, steps=13):
    """The loop over the lock range, and at its lock point, of every band that reaches the output.

    The lock range is swept in steps, since the varactor's gain peaks inside it.
    The loop's gain is the cell's charge slope near lock (loop_current), and every
    point carries the oscillator's doublet at its vtune.
    """
    mid = fit["vdd"] / 2
    sweep = np.linspace(mid - LOCK_RANGE, mid + LOCK_RANGE, steps)
    table = fit["table"]
    span = sorted(vtune_of(fit, v) for v in (sweep[0], sweep[-1]))
    codes = bandtable.reaching(table, *span)
    if not codes:
        raise ValueError("no band reaches the output range over the lock range")
    filt = fit["filter"]
    found = []
    for code in codes:
        places = [("sweep", float(v)) for v in sweep]
        vtune = bandtable.lock_point(table, code, N * fref, *span)
        if vtune is not None:
            places.append(("lock point", mid + (vtune - mid - fit["follower"]["offset"]) / fit["follower"]["gain"]))
        for place, vctrl in places:
            icp = loop_current(fit, vctrl)
            kvco = float(bandtable.kvco(table, code, vtune_of(fit, vctrl))) * fit["follower"]["gain"]
            share = share_at(fit, vtune_of(fit, vctrl))
            loop = loopgain.Loop(icp, kvco, filt["r"], filt["c1"], filt["c2"], N, fref,
                                 fit["follower"]["pole"], None, filt["cb"], filt["fb"], share, fit["doublet"]["tau"])
            found.append(dict(code=code, place=place, vctrl=vctrl, icp=icp, kvco=kvco, share=share,
                              **loopgain.figures(loop)))
    return found


# The deck's parameters

def pulse_widths(det, i_up, i_dn):
    """UP and DN on-times for coincident edges that leave the measured net charge.

    The steering pairs' inputs are on for det["snk"] and det["src"], but the pump's
    own switching moves the charge it delivers, so the model keeps their sum and
    splits it to give the charge measured on vctrl.
    """
    total = det["snk"] + det["src"]
    dn_on = (det["charge"] + i_up * total) / (i_up + i_dn)
    return total - dn_on, dn_on


def parameters(fit, fref, step, edge):
    """Values of the deck's .param lines."""
    table = fit["table"]
    det = fit["detector"]
    both = max(det["snk_delay"], det["src_delay"]) + 1e-12
    i_up, i_up_slope = pump_line(fit, "up")
    i_dn, i_dn_slope = pump_line(fit, "dn")
    up_on, dn_on = pulse_widths(det, i_up, i_dn)
    gain = detector_gain(fit)
    values = {
        "vdd": fit["vdd"], "fref": fref,
        "t_up": det["snk_delay"], "t_dn": det["src_delay"],
        "t_up_reset": det["snk_delay"] + up_on - both,
        "t_dn_reset": det["src_delay"] + dn_on - both,
        "i_up": i_up, "i_dn": i_dn, "i_up_slope": i_up_slope, "i_dn_slope": i_dn_slope,
        "up_zero": fit["rails"]["up"][0], "up_width": fit["rails"]["up"][1],
        "dn_zero": fit["rails"]["dn"][0], "dn_width": fit["rails"]["dn"][1],
        "i_raise": gain["ratio"] - 1, "t_raise": gain["t_excess"],
        "r_lpf": fit["filter"]["r"], "c1_lpf": fit["filter"]["c1"], "c2_lpf": fit["filter"]["c2"],
        "cb_lpf": max(fit["filter"]["cb"], 1e-18), "fb_lpf": fit["filter"]["fb"],
        "v_hold": fit["hold"]["voltage"], "r_hold": fit["hold"]["resistance"],
        "fol_offset": fit["follower"]["offset"], "fol_gain": fit["follower"]["gain"],
        "fol_pole": fit["follower"]["pole"],
        "osc_v0": table.v0, "osc_code0": table.code0, "osc_prescale": 4,
        "osc_share": fit["doublet"]["share"], "osc_share_slope": fit["doublet"]["slope"],
        "osc_tau": fit["doublet"]["tau"],
        "osc_tstep": step, "osc_tedge": edge, "osc_dlow": table.dlow, "osc_dhigh": table.dhigh,
        "t_cml": fit["divider"]["cml"], "t_conv": fit["divider"]["conv"], "t_tspc": fit["divider"]["tspc"],
        "win_lo": WINDOW[0], "win_hi": WINDOW[1],
    }
    for code, a in enumerate(table.a):
        values[f"osc_a{code}"] = a
    for k in range(3):
        values[f"osc_c{k + 1}"] = table.c[k]
        values[f"osc_e{k + 1}"] = table.e[k]
    for name in ("t_up_reset", "t_dn_reset"):
        if values[name] <= 0:
            raise ValueError(f"{name} came out {values[name] * 1e12:.1f} ps")
    return values


def set_parameters(text, values):
    """text with each name's value replaced on its .param line; every name must be there once."""
    for name, value in values.items():
        pattern = re.compile(rf"(^\.param\b[^\n]*?\s){re.escape(name)}=\S+", re.MULTILINE)
        text, count = pattern.subn(lambda m: f"{m.group(1)}{name}={value:.9g}", text)
        if count != 1:
            raise ValueError(f"the deck has {count} .param entries for {name}")
    return text


def set_paths(text, paths):
    """text with the deck's root-relative paths replaced; each must be there."""
    for key, path in paths.items():
        if DECK_PATHS[key] not in text:
            raise ValueError(f"the deck does not name {DECK_PATHS[key]}")
        text = text.replace(DECK_PATHS[key], str(path))
    return text


def compile_model(workdir, logic):
    """The oscillator's OSDI and, with logic, the co-simulated logic, built afresh in workdir."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    built = {"loop": LOOP, "osdi": workdir / "vco.osdi"}
    commands = [["openvaf", str(VERILOG_A), "-o", str(built["osdi"])]]
    if logic:
        built["logic"] = workdir / "pll_ctrl.vvp"
        sources = [str(WRAPPER)] + sorted(str(p) for p in RTL.glob("*.sv"))
        commands.append(["iverilog", "-g2012", "-s", "pll_ctrl_cosim", "-o", str(built["logic"])] + sources)
    for command in commands:
        try:
            done = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise SimulationError(f"{command[0]}: {exc}") from exc
        if done.returncode != 0:
            raise SimulationError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-2000:]}")
    return built


# Start-up settling of the oscillator's bias

def first_edge_phase(release, fref):
    """Share of a period from release to ref's next rising edge; the deck's ref rises at whole periods."""
    if not (release >= 0 and fref > 0):
        raise ValueError("garbled release or fref")
    return float(-release * fref % 1.0)


def start_settling(ctx, fit, fref):
    """The oscillator's start-up frequency error at the context's corner, timed as the lock run's
    logic times it, fitted over the search (liplcsynth.startup.settling).

    The model's doublet already gives the gates' move from vtune's settling after pre
    falls, so it is taken off the carried error, with the share at the hold level.
    """
    ctx = resolved(ctx)
    share = share_at(fit, vtune_of(fit, fit["hold"]["voltage"]))
    return startup.settling(dict(ctx, dir=ctx["dir"] / "startup"), fref, first_edge_phase(RELEASE, fref),
                            doublet=(share, fit["doublet"]["tau"]))


def start_parameters(settling):
    """The pll_model instance's parameters for a settling, timed from the deck's reset release."""
    if not (np.isfinite(settling["fraction"]) and settling["tau"] > 0 and settling["after_release"] >= 0):
        raise ValueError("garbled start-up settling")
    return {"osc_start_error": settling["fraction"], "osc_start_time": RELEASE + settling["after_release"],
            "osc_start_tau": settling["tau"]}


def set_instance(text, values):
    """text with values added to its one pll_model instance line."""
    pattern = re.compile(r"^(x\S+\s[^\n]*\spll_model)[ \t]*$", re.MULTILINE | re.IGNORECASE)
    added = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    text, count = pattern.subn(lambda m: f"{m.group(1)} {added}", text)
    if count != 1:
        raise ValueError(f"the deck has {count} pll_model instances")
    return text


# Lock from reset release

def lock_time(ctx, fit, fref, settling=None):
    """Reset release to lock in s with the logic through d_cosim, the band and vctrl at lock, and
    vctrl's least and greatest value once the pump is on.

    settling is the oscillator's start-up settling (start_settling); without it the
    oscillator starts settled.
    """
    ctx = resolved(ctx)
    workdir = Path(ctx["dir"]) / "lock"
    values = parameters(fit, fref, LOCK_STEP, LOCK_EDGE)
    values.update(t_release=RELEASE, t_stop=LOCK_STOP)
    deck = set_parameters(DECK.read_text(), values)
    if settling is not None:
        deck = set_instance(deck, start_parameters(settling))
    deck = set_paths(deck, compile_model(workdir, logic=True))
    log = run(deck, workdir, "lock", timeout=3600)
    found = {}
    names = [f"{name}[last]" for name in ("time", "v(lock)", "v(b0)", "v(b1)", "v(b2)", "v(b3)", "v(xpll.vctrl)")]
    for name in names + ["vctrl_least", "vctrl_most"]:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise SimulationError(f"the lock run printed no {name}")
        found[name.removesuffix("[last]")] = float(match.group(1))
    if not (found["v(lock)"] > LOCK_LEVEL and found["time"] < LOCK_STOP):
        raise SimulationError(f"no lock within {LOCK_STOP * 1e6:.0f} us of the start")
    if not -fit["vdd"] < found["vctrl_least"] <= found["vctrl_most"] < 2 * fit["vdd"]:
        raise SimulationError("the lock run gives no vctrl with the pump on")
    code = sum(1 << bit for bit in range(4) if found[f"v(b{bit})"] > fit["vdd"] / 2)
    return {"lock": found["time"] - RELEASE, "code": code, "vctrl": found["v(xpll.vctrl)"],
            "vctrl_least": found["vctrl_least"], "vctrl_most": found["vctrl_most"]}


# Step response from a preset lock point

def step_deck(fit, fref, paths, code, vctrl, falls, enable, stop):
    vdd = fit["vdd"]
    values = parameters(fit, fref, STEP_STEP, STEP_EDGE)
    lines = ["* behavioural loop from a preset lock point"]
    lines += [f".param {name}={value:.9g}" for name, value in values.items()]
    lines += [f".include {paths['loop']}", f"vdd vdd 0 {vdd}"]
    lines.append(reference(vdd, falls, stop, fref) if falls else f"vref refs 0 {vdd}")
    lines += ["rref refs ref 50",
              f"vbias bias_en 0 {vdd}", "vpre pre 0 0", "vhold hold 0 0",
              f"vcp cp_en 0 pwl(0 0 {enable:.6e} 0 {enable + 100e-12:.6e} {vdd})"]
    lines += [f"vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]
    lines += ["xpll ref bias_en pre hold cp_en b0 b1 b2 b3 div divq vc_lo vc_hi vdd 0 pll_model",
              "rlo vc_lo 0 1meg", "rhi vc_hi 0 1meg",
              f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.zero)={vctrl:.5f} v(xpll.vtune)={vtune_of(fit, vctrl):.5f}",
              ".ic v(xpll.x)=1 v(xpll.y)=0",
              f".tran {STEP_STEP:g} {stop:.6e} 0 {STEP_STEP:g}",
              ".control", f"pre_osdi {paths['osdi']}", "set wr_singlescale", "set wr_vecnames",
              "save v(ref) v(div) v(xpll.vctrl)", "run", "wrdata step.dat v(ref) v(div) v(xpll.vctrl)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def falling(data, node, vdd, start=0.0):
    times = measure.edges(data["time"], data[f"v({node})"], vdd, rising=False)
    return times[times > start]


def default_start(anchor, error, fref):
    """ref's falling edges before the step, and the pump's enable time.

    Until ref moves, div's edges leave the detector with DN set; one ref edge a
    quarter period after a div edge clears it. ref then falls with div for ten
    cycles with the pump on, so the pump's mirrors are up, and from anchor on it
    leads div by error.
    """
    period = 1 / fref
    clear = anchor - 11 * period + period / 4
    falls = [clear] + [anchor - k * period for k in range(10, 0, -1)] + [anchor - error]
    return falls, clear + period / 4


def model_step(ctx, fit, code, vctrl, error, stop, start=None, fref=None):
    """Reference falling-edge times, from the first compared edge, and the reference-to-div
    offsets at them (positive when div lags), for a phase step of error.

    The loop starts from band code and vctrl as the transistor loop bench starts it.
    stop is the run's length after the first compared edge. start(anchor, error) gives
    ref's falling edges up to and including the first compared one, anchor - error, and
    the pump's enable time; anchor is a falling edge of div in a free run.
    """
    ctx = resolved(ctx)
    fref = fit["fref"] if fref is None else fref
    period = 1 / fref
    workdir = Path(ctx["dir"]) / "step"
    paths = compile_model(workdir, logic=False)

    run(step_deck(fit, fref, paths, code, vctrl, [], 1.0, 14 * period), workdir, "free")
    free = falling(read_wrdata(workdir / "step.dat"), "div", fit["vdd"], 12 * period)
    if free.size == 0:
        raise SimulationError("the model's divider gave no falling edge in a free run")
    anchor = float(free[0])

    falls, enable = (start or (lambda a, e: default_start(a, e, fref)))(anchor, error)
    first = falls[-1]
    run(step_deck(fit, fref, paths, code, vctrl, falls, enable, first + stop), workdir, "step")
    data = read_wrdata(workdir / "step.dat")
    ref = falling(data, "ref", fit["vdd"], first - period / 2)
    div = falling(data, "div", fit["vdd"])
    if ref.size < 2 or div.size < 2:
        raise SimulationError("too few edges in the model's step response")
    return ref - ref[0], np.array(measure.phase_offset(ref, div))


# Re-trim under a slow drift of the tank

# The drift starts after the first lock and ramps over DRIFT_TIME, some 160 times the
# loop's time constant. vctrl still runs on about 10 mV past the trip point in the 67
# cycles from the window flag to the step, which a real temperature drift would not.
# DRIFT_AFTER leaves the loop time to lock again.
DRIFT_START = 20e-6
DRIFT_TIME = 20e-6
DRIFT_AFTER = 8e-6
RETRIM_SAMPLE = 2e-9
RETRIM_NODES = ("v(lock)", "v(hold)", "v(b0)", "v(b1)", "v(b2)", "v(b3)", "v(vc_lo)", "v(vc_hi)", "v(xpll.vctrl)")


def drift_error(table, code, vtune, target):
    """Fractional frequency offset of the tank that moves band code's lock point on target to vtune."""
    f = float(bandtable.frequency(table, code, vtune))
    if not (np.isfinite(target) and target > 0):
        raise ValueError(f"no target {target}")
    return target / f - 1


def retrim_deck(fit, fref, paths, trips, error, start=DRIFT_START, ramp=DRIFT_TIME, after=DRIFT_AFTER):
    """The lock deck with the tank drifting by error from start over ramp, vcwin's trip points
    (low, high) on vtune, and its nodes written every RETRIM_SAMPLE."""
    low, high = trips
    if not 0 < low < high < fit["vdd"]:
        raise ValueError(f"trip points {low} and {high} V do not make a window")
    values = parameters(fit, fref, LOCK_STEP, LOCK_EDGE)
    values.update(t_release=RELEASE, t_stop=start + ramp + after, win_lo=low, win_hi=fit["vdd"] - high)
    deck = set_parameters(DECK.read_text(), values)
    deck = set_instance(deck, {"osc_drift_error": error, "osc_drift_start": start, "osc_drift_time": ramp})
    deck = set_paths(deck, paths)
    transient = re.compile(r"^\.tran\s+\{osc_tstep\}\s+\{t_stop\}\s+0\s+\{osc_tstep\}\s*$", re.MULTILINE)
    deck, count = transient.subn(f".tran {RETRIM_SAMPLE:g} {{t_stop}} 0 {{osc_tstep}}", deck)
    if count != 1 or deck.count(".control") != 1:
        raise ValueError("the lock deck's .tran or .control line has moved")
    nodes = " ".join(RETRIM_NODES)
    control = [".control", f"pre_osdi {paths['osdi']}", "set wr_singlescale", "set wr_vecnames",
               f"save {nodes}", "run", f"linearize {nodes}", f"wrdata retrim.dat {nodes}", ".endc", ".end"]
    return deck[:deck.index(".control")] + "\n".join(control) + "\n"


def cycle_mean(t, v, period):
    """v averaged over the period centred on each sample, the window held inside the record at its ends."""
    if not t[-1] - t[0] > period:
        raise ValueError("the record is shorter than one period")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    centre = np.clip(t, t[0] + period / 2, t[-1] - period / 2)
    return (np.interp(centre + period / 2, t, charge) - np.interp(centre - period / 2, t, charge)) / period


def retrim_figures(t, waves, vdd, window, fref, start=DRIFT_START):
    """The re-trim run's figures from its waveforms.

    waves holds RETRIM_NODES by name. window is the control window's (bottom, drop from
    vdd) in V, and margins are the distance of vctrl, averaged over each reference
    cycle to take out the pump's ripple, to its nearer edge. Every band change
    after the first lock counts as a re-trim. The loop is locked again when lock is high
    at the end, and fell after the last re-trim where there was one. The first re-trim
    is timed from the last rise of either window flag before it, in cycles of fref.
    """
    t = np.asarray(t, dtype=float)
    arrays = {name: np.asarray(waves[name], dtype=float) for name in RETRIM_NODES}
    if t.size < 2 or any(a.size != t.size for a in arrays.values()):
        raise ValueError("garbled re-trim waveforms")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(a)) for a in arrays.values())):
        raise ValueError("the re-trim waveforms hold NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    if not t[0] < start < t[-1]:
        raise ValueError("the drift starts outside the run")
    high = {name: a > vdd / 2 for name, a in arrays.items()}
    code = sum(high[f"v(b{bit})"].astype(int) << bit for bit in range(4))
    locked = high["v(lock)"]
    if not locked[t < start].any():
        raise SimulationError(f"no lock before the drift starts at {start * 1e6:.0f} us")
    first = int(np.argmax(locked))
    changes = first + 1 + np.flatnonzero(np.diff(code[first:]) != 0)
    last = int(changes[-1]) if changes.size else first
    vctrl = cycle_mean(t, arrays["v(xpll.vctrl)"], 1 / fref)
    bottom, drop = window
    margin = np.minimum(vctrl - bottom, vdd - drop - vctrl)
    before = int(np.searchsorted(t, start))
    flagged = high["v(vc_lo)"] | high["v(vc_hi)"]
    rises = 1 + np.flatnonzero(~flagged[:-1] & flagged[1:])
    if changes.size:
        rises = rises[(rises > first) & (rises < changes[0])]
    flag = int(rises[-1]) if changes.size and rises.size else None
    return {
        "lock_us": float(t[first] - RELEASE) * 1e6,
        "code_locked": int(code[first]),
        "vctrl_locked_v": float(vctrl[before]),
        "retrim_events": int(changes.size),
        "retrim_us": float(t[changes[0]]) * 1e6 if changes.size else float("nan"),
        "vctrl_at_retrim_v": float(vctrl[changes[0] - 1]) if changes.size else float("nan"),
        "vctrl_at_flag_v": float(vctrl[flag]) if flag is not None else float("nan"),
        "flag_cycles": float((t[changes[0]] - t[flag]) * fref) if flag is not None else float("nan"),
        "searches": int(np.sum(np.diff(high["v(hold)"][first:].astype(int)) > 0)),
        "relocked": int(bool(locked[-1]) and (not changes.size or not locked[last:].all())),
        "code_final": int(code[-1]),
        "vctrl_final_v": float(vctrl[-1]),
        "margin_final_v": float(margin[-1]),
        "margin_least_v": float(margin[first:].min()),
    }


def retrim(ctx, fit, fref, trips, error, window, name="retrim"):
    """Runs the re-trim deck from reset release with the logic through d_cosim; its figures."""
    ctx = resolved(ctx)
    workdir = Path(ctx["dir"]) / name
    deck = retrim_deck(fit, fref, compile_model(workdir, logic=True), trips, error)
    run(deck, workdir, "retrim", timeout=7200)
    data = read_wrdata(workdir / "retrim.dat")
    return retrim_figures(data["time"], data, fit["vdd"], window, fref)
