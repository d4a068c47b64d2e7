"""Op amp as the dump follower: tracking error over the input range, and phase margin."""

import sys

import numpy as np

from liplcsynth.measure import crossover
from liplcsynth.spice import SimulationError, cpu_seconds, read_wrdata, run, signoff_context

# Input range the follower must track over, as offsets from the rails
LOW = 0.5
TOP_MARGIN = 0.45


def largest_error(vin, vout, low, high):
    """Largest |vout - vin| in volts over the points with low <= vin <= high.

    The sweep must reach both ends of the range, so a sweep cut short fails here.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 2:
        raise ValueError("vin and vout must be 1-D and of equal length, at least 2 points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ValueError("vin or vout contains NaN or infinity")
    if not low < high:
        raise ValueError("low must be below high")
    step = np.max(np.abs(np.diff(vin)))
    if vin.min() > low + step / 2 or vin.max() < high - step / 2:
        raise ValueError(f"sweep {vin.min():.3f} to {vin.max():.3f} V does not cover {low} to {high} V")
    inside = (vin >= low - step / 2) & (vin <= high + step / 2)
    return float(np.max(np.abs(vout[inside] - vin[inside])))


def deck(ctx, analysis):
    vdd = ctx["vdd"]
    return f"""opamp follower with the pump's dump node as load
.include {ctx["header"]}
.include {ctx["netlist"]}

vdd vdd 0 {vdd}

* stand-ins for the bias block: ib_cp copies vdd over a res_high_po (25 uA at tt),
* the constant-gm currents are 10 uA
xrcp vdd rcp 0 sky130_fd_pr__res_high_po_0p35 l=71.4
vrcp rcp 0 0
fcp vdd ib_cp vrcp 1
iop vdd ib_op 10u
icml_p vdd ib_cml_p 10u
icml_n vdd ib_cml_n 10u

* detector outputs held idle
vidle idle 0 0
vbusy busy 0 {vdd}
xbufp idle busy snkp snkn ib_cml_p vdd 0 cmlbuf_p
xbufn idle busy srcp srcn ib_cml_n vdd 0 cmlbuf_n

* the pump in its idle state steers both currents through dump
xcp snkp snkn srcp srcn vctrl dump busy ib_cp vdd 0 cp

* input through the loop filter's series resistor
vin src 0 dc 0.9 ac 0
xrf src vctrl 0 sky130_fd_pr__res_high_po_0p35 l=44
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* follower; vprobe breaks the feedback for the loop-gain run only
xop vctrl fb dump ib_op vdd 0 opamp
vprobe fb dump dc 0 ac {1 if analysis == "ac" else 0}

.control
set wr_singlescale
set wr_vecnames
{"dc vin %g %g 0.005" % (LOW - 0.05, vdd - TOP_MARGIN + 0.05) if analysis == "dc" else "ac dec 40 10 1g"}
{"wrdata track.dat v(vctrl) v(dump)" if analysis == "dc" else "let gain = -v(dump)/v(fb)" + chr(10) + "wrdata loop.dat real(gain) imag(gain)"}
.endc
.end
"""


def main():
    ctx = signoff_context()
    vdd = ctx["vdd"]
    try:
        for name in ("track.dat", "loop.dat"):
            (ctx["dir"] / name).unlink(missing_ok=True)
        run(deck(ctx, "dc"), ctx["dir"], "opamp_dc")
        track = read_wrdata(ctx["dir"] / "track.dat")
        run(deck(ctx, "ac"), ctx["dir"], "opamp_ac")
        loop = read_wrdata(ctx["dir"] / "loop.dat")
    except SimulationError as exc:
        print(exc, file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    error = largest_error(track["v(vctrl)"], track["v(dump)"], LOW, vdd - TOP_MARGIN)
    names = list(loop)
    gain = loop[names[1]] + 1j * loop[names[2]]
    f_unity, margin = crossover(loop[names[0]], gain)
    print(f"track_err_mv = {1e3 * error:.3f}")
    print(f"ugf_mhz = {f_unity / 1e6:.2f}")
    print(f"pm_deg = {margin:.1f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
