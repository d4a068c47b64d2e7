"""Logic bench: pll_ctrl's self-checking testbench and reset test under Icarus Verilog."""

import re
import shutil
import subprocess
import sys

from liplcsynth.spice import ROOT, cpu_seconds, signoff_context

DESIGN = (ROOT / "rtl" / "pll_ctrl.f").read_text().split()
BAND_TABLE = "rtl/tb/band_table.txt"

# name: testbench files and top module
RUNS = {
    "bench": (["rtl/tb/analog_model.sv", "rtl/tb/pll_ctrl_tb.sv"], "pll_ctrl_tb"),
    "reset": (["rtl/tb/pll_ctrl_reset_tb.sv"], "pll_ctrl_reset_tb"),
}
TIMEOUT = 900
# losses of lock the bench counts in its slip and off-frequency cases, each a row
LOSS_FIGURES = ("slip_late_lol", "slip_early_lol", "offset_lol")


class BenchError(RuntimeError):
    pass


def parse_summary(text):
    """Checks and failures from a testbench's output, as (checks, failures).

    The output must hold exactly one "checks = N" and one "failures = N" line, with at
    least one check, no more failures than checks, and one "FAIL:" line per failure.
    """
    if not text or not text.strip():
        raise ValueError("no output")
    found = parse_figures(text, ("checks", "failures"))
    checks, failures = found["checks"], found["failures"]
    if checks == 0:
        raise ValueError("the testbench ran no check")
    if failures > checks:
        raise ValueError(f"{failures} failures out of {checks} checks")
    listed = len(re.findall(r"^FAIL:", text, re.MULTILINE))
    if listed != failures:
        raise ValueError(f"{listed} FAIL lines against failures = {failures}")
    return checks, failures


def parse_figures(text, names):
    """The named "name = N" lines of a testbench's output, as a dict of whole numbers.

    Each name must appear on exactly one line, with a whole number of zero or more.
    """
    found = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise ValueError(f"expected one '{name} = N' line, found {len(lines)}")
        if not re.fullmatch(r"\d+", lines[0]):
            raise ValueError(f"'{name} = {lines[0]}' is not a whole number")
        found[name] = int(lines[0])
    return found


def simulate(name, workdir):
    """Compile and run one testbench in workdir; returns its output."""
    files, top = RUNS[name]
    binary = workdir / f"{name}.vvp"
    sources = [str(ROOT / path) for path in DESIGN + files]
    compile_log = workdir / f"{name}_compile.log"
    proc = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + sources,
                          cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT)
    compile_log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"{name}: iverilog exited with {proc.returncode}; see {compile_log}")
    try:
        proc = subprocess.run(["vvp", "-n", str(binary), f"+bands={ROOT / BAND_TABLE}"],
                              cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}: vvp ran out of time ({TIMEOUT} s)") from exc
    output = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(output)
    if proc.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {proc.returncode}; see {name}.log")
    return output


def main():
    ctx = signoff_context()
    workdir = ctx["dir"]
    results = {}
    figures = {}
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        for name in RUNS:
            output = simulate(name, workdir)
            try:
                results[name] = parse_summary(output)
                if name == "bench":
                    figures = parse_figures(output, LOSS_FIGURES)
            except ValueError as exc:
                raise BenchError(f"{name}: {exc}; see {name}.log") from exc
            for line in output.splitlines():
                if line.startswith("FAIL:"):
                    print(f"{name}: {line}", file=sys.stderr)
    except (BenchError, subprocess.TimeoutExpired, OSError) as exc:
        print(exc, file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    for name, (checks, failures) in results.items():
        print(f"{name}_checks = {checks}")
        print(f"{name}_failures = {failures}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"checks = {sum(checks for checks, _ in results.values())}")
    print(f"failures = {sum(failures for _, failures in results.values())}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
