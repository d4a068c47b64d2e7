"""Running ngspice decks on the kit, as the benches and design scripts do."""

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

from liplcsynth import simcache

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# corner name: (fet, res and cap, rescap file stem, vdd, temp)
CORNERS = {
    "tt": ("tt", "nom", "res_typical__cap_typical", 1.8, 27),
    "ss": ("ss", "high", "res_high__cap_high", 1.71, 125),
    "ff": ("ff", "low", "res_low__cap_low", 1.89, -40),
}

# levels above the listed cells, included by decks rather than listed
LEVELS = ("pll",)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def corner_header(corner="tt", seed=None, vdd=None, temp=None):
    """Model includes for a corner, in the form that signoff writes them."""
    fet, rc, rescap, vdd0, temp0 = CORNERS[corner]
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={1 if seed else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{fet}.spice",
        f".include {KIT}/continuous/parameters_res_{rc}.spice",
        f".include {KIT}/continuous/parameters_cap_{rc}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{fet}.spice",
        f".include {KIT}/corners/{fet}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".option seed={seed or 1}",
        f".temp {temp0 if temp is None else temp}",
        f".param vdd={vdd0 if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def signoff_context():
    """The corner, header and cell netlist that signoff hands a command bench.

    Outside signoff (design runs) the corner comes from SIGNOFF_CORNER or tt,
    the header is written here, and the cells are read from blocks/.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "design" / corner))
    workdir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = workdir / "header.spice"
        header.write_text(corner_header(corner))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = workdir / "cells.spice"
        leaves = [p for p in sorted((ROOT / "blocks").glob("*.sp")) if p.stem not in LEVELS]
        netlist.write_text("".join(f".include {p}\n" for p in leaves))
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS.get(corner, CORNERS["tt"])[3]))
    temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS.get(corner, CORNERS["tt"])[4]))
    return {"corner": corner, "dir": Path(workdir), "header": str(header),
            "netlist": str(netlist), "vdd": vdd, "temp": temp}


def levels(*names):
    """Include lines for the levels above the listed cells (pll)."""
    return "".join(f".include {ROOT / 'blocks' / (name + '.sp')}\n" for name in names)


def setup_text(ctx, params=None, csparams=None, includes=()):
    """A deck's setup file: the corner's header, the cells, any further includes, and its parameters.

    Values are written as given, so a caller that needs a number's exact text passes a string.
    """
    lines = [f".include {Path(path).resolve()}" for path in (ctx["header"], ctx["netlist"], *includes)]
    for kind, values in ((".param", params), (".csparam", csparams)):
        for name, value in (values or {}).items():
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise ValueError(f"{name!r} is not a parameter name")
            text = "" if value is None else str(value).strip()
            if not text or any(char.isspace() for char in text):
                raise ValueError(f"{name}: the value {value!r} is empty or holds a space")
            lines.append(f"{kind} {name}={text}")
    return "\n".join(lines) + "\n"


def write_setup(ctx, name, params=None, csparams=None, includes=()):
    """Write name_setup.spice into the bench's folder for a deck of benches/decks/ and return its path."""
    workdir = Path(ctx["dir"])
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}_setup.spice"
    path.write_text(setup_text(ctx, params, csparams, includes))
    return path


def deck_text(deck, lines=None):
    """Text of benches/decks/<deck>.sp, with every line that starts with a key of lines replaced
    by its value. Each key must start exactly one line of the deck."""
    text = (ROOT / "benches" / "decks" / f"{deck}.sp").read_text().split("\n")
    for start, line in (lines or {}).items():
        found = [k for k, old in enumerate(text) if old.startswith(start)]
        if len(found) != 1:
            raise SimulationError(f"the deck {deck}.sp has {len(found)} lines starting {start!r}, one expected")
        text[found[0]] = line
    return "\n".join(text)


def run_deck(ctx, deck, params=None, csparams=None, includes=(), name=None, lines=None):
    """Write the setup of benches/decks/<deck>.sp and run the deck, its lines replaced as deck_text
    does, in the bench's folder as name (deck by default)."""
    write_setup(ctx, deck, params, csparams, includes)
    return run(deck_text(deck, lines), ctx["dir"], name or deck)


def _netlist_text(path, seen=()):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no netlist {path}")
    text = path.read_text(errors="replace")

    def expand(match):
        other = Path(match[1].strip("'\""))
        other = other if other.is_absolute() else path.parent / other
        return "" if other in seen else _netlist_text(other, (*seen, path))

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", expand, text)


def subckt(netlist, cell):
    """Ports and body lines of the first definition of cell in the netlist, includes followed."""
    text = _netlist_text(netlist).replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise SimulationError(f"the netlist {netlist} does not define {cell}")
    return match[1].split(), match[2]


def is_flat(netlist, cell):
    """Whether the first definition of cell in the netlist holds kit devices only, as an extraction does.

    An extracted cell is flat, and its inner nets are named by their schematic path
    joined with _ (xpfd/ubar becomes xpfd_ubar).
    """
    for line in subckt(netlist, cell)[1].split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names and not names[-1].lower().startswith("sky130_fd_pr__"):
                return False
    return True


def inner(netlist, cell, prefix, path):
    """The node at path (dotted, below cell's instance) in a deck where cell's instance is prefix."""
    return f"{prefix}.{path.replace('.', '_') if is_flat(netlist, cell) else path}"


_ERROR = re.compile(r"^\s*(error|.*fatal)", re.IGNORECASE | re.MULTILINE)


def run(deck, workdir, name="run", timeout=3600):
    """Write deck to workdir/name.sp, run ngspice in batch and return its log.

    Raises SimulationError when ngspice exits non-zero, reports an error,
    or runs out of time. Within a sign-off run, a deck that an earlier run of the
    same sign-off simulated on the same files is not simulated again: the files it
    wrote are copied in from liplcsynth.simcache's store.
    Each run's CPU seconds are added as a line "name seconds" to workdir/cpu.log,
    with "stored" after it for a deck copied from the store.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    root = simcache.store_root()
    if root is None:
        return _simulate(path, timeout)
    key = simcache.deck_key(deck, workdir, _context(), _MEMO)
    with simcache.Lock(root, key):
        log = simcache.fetch(root / key, workdir)
        if log is not None:
            (workdir / f"{name}.log").write_text(log)
            with (workdir / "cpu.log").open("a") as handle:
                handle.write(f"{name} 0.0 stored\n")
            return log
        before = simcache.snapshot(workdir)
        log = _simulate(path, timeout)
        skip = {path.name, f"{name}.log", "cpu.log", ".spiceinit"}
        simcache.keep(root / key, workdir, simcache.written(workdir, before, skip), log)
        return log


def write_spiceinit(workdir):
    """Put .spiceinit in workdir by renaming a full copy over it.

    Two runs can share a folder (the ISF bench starts two at once), and a plain
    rewrite lets the second ngspice read a truncated file: it then starts without
    ng_nomodcheck and stops on the kit's parameter checks.
    """
    target = Path(workdir) / ".spiceinit"
    if target.exists() and target.read_text() == SPICEINIT:
        return
    spare = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(SPICEINIT)
    os.replace(spare, target)


# file identities already hashed by this process
_MEMO = {}


def _context():
    """What else a run's result depends on: the .spiceinit and the ngspice binary."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    stat = Path(binary).resolve().stat()
    return f"{SPICEINIT}\n{Path(binary).resolve()} {stat.st_size} {stat.st_mtime_ns}".encode()


def _simulate(path, timeout):
    """Run the deck at path in its folder and return its log."""
    workdir, name = path.parent, path.stem
    before = cpu_seconds()
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{path}: ngspice ran out of time ({timeout} s)") from exc
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not on PATH") from exc
    # each deck's CPU seconds, one line a run, so that a bench's cost can be read deck by deck
    with (workdir / "cpu.log").open("a") as handle:
        handle.write(f"{name} {cpu_seconds() - before:.1f}\n")
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {proc.returncode}; see {name}.log")
    bad = [m.group(0).strip() for m in _ERROR.finditer(log)]
    if bad:
        raise SimulationError(f"{path}: {bad[0]}")
    return log


def cpu_seconds():
    """CPU seconds of every simulation this process has run and waited for."""
    import resource

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no such output")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names against {data.shape[1] if data.size else 0} columns")
    columns = {name: data[:, i] for i, name in enumerate(names)}
    if "time" in columns:
        # XSPICE events can write one time point twice; keep the later sample
        time = columns["time"]
        if np.any(np.diff(time) < 0):
            raise SimulationError(f"{path}: time runs backwards")
        keep = np.append(np.diff(time) > 0, True)
        columns = {name: values[keep] for name, values in columns.items()}
    return columns


def measures(log):
    """Values of the .meas lines in an ngspice log; a failed measure is left out."""
    found = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found
