import numpy as np
import pytest

from benches import outbuf
from benches.outbuf import (average_error, defines_subckt, input_capacitance, mean_power, monitor_input, segments,
                            window_duty)
from liplcsynth.spice import SimulationError

PERIOD = 312.5e-12


def clock(high_fraction, stop=40 * PERIOD, step=1e-12, edge=30e-12, vdd=1.8):
    """A trapezoid clock whose high time at vdd/2 is high_fraction of the period."""
    t = np.arange(0, stop, step)
    high = high_fraction * PERIOD
    starts = np.arange(-1, stop / PERIOD + 1) * PERIOD + 0.1 * PERIOD
    corners = np.column_stack([starts - edge / 2, starts + edge / 2, starts + high - edge / 2, starts + high + edge / 2])
    levels = np.tile([0.0, vdd, vdd, 0.0], starts.size)
    return t, np.interp(t, corners.ravel(), levels)


# Duty in a window

def test_duty_of_a_known_clock():
    t, v = clock(0.45)
    assert window_duty(t, v, 0.9, 5 * PERIOD, 35 * PERIOD) == pytest.approx(45.0, abs=0.05)


def test_duty_is_high_time_not_low_time():
    t, v = clock(0.3)
    assert window_duty(t, v, 0.9, 5 * PERIOD, 35 * PERIOD) == pytest.approx(30.0, abs=0.05)
    assert window_duty(t, 1.8 - v, 0.9, 5 * PERIOD, 35 * PERIOD) == pytest.approx(70.0, abs=0.05)


def test_duty_sees_only_its_window():
    t, first = clock(0.40)
    _, second = clock(0.60)
    v = np.where(t < 20 * PERIOD, first, second)
    assert window_duty(t, v, 0.9, 2 * PERIOD, 19 * PERIOD) == pytest.approx(40.0, abs=0.05)
    assert window_duty(t, v, 0.9, 21 * PERIOD, 39 * PERIOD) == pytest.approx(60.0, abs=0.05)


def test_duty_still_moving_fails():
    t, first = clock(0.46)
    _, second = clock(0.50)
    v = np.where(t < 20 * PERIOD, first, second)
    assert window_duty(t, v, 0.9, 21 * PERIOD, 39 * PERIOD, settled=0.2) == pytest.approx(50.0, abs=0.05)
    with pytest.raises(ValueError, match="still moving"):
        window_duty(t, v, 0.9, 8 * PERIOD, 39 * PERIOD, settled=0.2)


def test_duty_bad_input_fails():
    t, v = clock(0.5)
    with pytest.raises(ValueError):
        window_duty(t, v[:-1], 0.9, 5 * PERIOD, 35 * PERIOD)
    with pytest.raises(ValueError):
        window_duty(t, v, 0.9, 35 * PERIOD, 5 * PERIOD)
    with pytest.raises(ValueError):
        window_duty(t, np.full_like(v, 1.8), 0.9, 5 * PERIOD, 35 * PERIOD)
    bad = v.copy()
    bad[3000] = np.nan
    with pytest.raises(ValueError):
        window_duty(t, bad, 0.9, 5 * PERIOD, 35 * PERIOD)


# Average against duty, as the monitor sees it

def bent_clock(rise, fall, stop=40 * PERIOD, step=0.125e-12, vdd=1.8):
    """A clock of 45 % duty whose edges pass vdd/2 at known times; rise and fall are the
    times, in s, from the rail to vdd/2 and from vdd/2 to the other rail."""
    t = np.arange(0, stop, step)
    starts = np.arange(-1, stop / PERIOD + 1) * PERIOD + 0.1 * PERIOD
    ends = starts + 0.45 * PERIOD
    corners = np.column_stack([starts - rise[0], starts, starts + rise[1], ends - fall[0], ends, ends + fall[1]])
    levels = np.tile([0.0, vdd / 2, vdd, vdd, vdd / 2, 0.0], starts.size)
    return t, np.interp(t, corners.ravel(), levels)


def test_average_of_odd_edges_is_the_duty():
    t, v = clock(0.45)
    assert average_error(t, v, 1.8, 5 * PERIOD, 35 * PERIOD) == pytest.approx(0.0, abs=0.01)
    t, v = bent_clock((20e-12, 20e-12), (15e-12, 15e-12))
    assert average_error(t, v, 1.8, 5 * PERIOD, 35 * PERIOD) == pytest.approx(0.0, abs=0.01)


def test_average_of_bent_edges_both_signs():
    # a slow tail below vdd/2 on the fall adds (50 - 10) ps * vdd / 4 a period: +3.2 %
    t, v = bent_clock((20e-12, 20e-12), (10e-12, 50e-12))
    assert average_error(t, v, 1.8, 5 * PERIOD, 35 * PERIOD) == pytest.approx(3.2, abs=0.01)
    # a slow top on the rise takes as much away
    t, v = bent_clock((10e-12, 50e-12), (20e-12, 20e-12))
    assert average_error(t, v, 1.8, 5 * PERIOD, 35 * PERIOD) == pytest.approx(-3.2, abs=0.01)


def test_average_bad_input_fails():
    t, v = clock(0.45)
    with pytest.raises(ValueError):
        average_error(t, v[:-1], 1.8, 5 * PERIOD, 35 * PERIOD)
    with pytest.raises(ValueError):
        average_error(t, v, 1.8, 5 * PERIOD, 6 * PERIOD)
    with pytest.raises(ValueError):
        average_error(t, np.zeros_like(v), 1.8, 5 * PERIOD, 35 * PERIOD)


MONITOR_CELL = """* a monitor
.subckt dutymon clk ref dc_hi dc_lo ib vdd vss
xr1 clk avg vss sky130_fd_pr__res_high_po_0p35 l=40
xc1 avg vss sky130_fd_pr__cap_mim_m3_1 w=10
+ l=10
xu1 vss tap vss sky130_fd_pr__res_high_po_1p41 l=13
xhi avg tap ref dc_hi ib vdd vss cmp
xlo tap avg ref dc_lo ib vdd
+ vss cmp
.ends dutymon
"""


def test_monitor_input_keeps_the_networks_and_drops_the_comparators(tmp_path):
    (tmp_path / "cells.spice").write_text(MONITOR_CELL)
    text = monitor_input(tmp_path / "cells.spice")
    assert text.startswith(".subckt dutymon_input clk ref dc_hi dc_lo ib vdd vss\n")
    assert text.rstrip().endswith(".ends dutymon_input")
    assert "xr1 clk avg" in text and "xu1 " in text
    assert "xc1 avg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in " ".join(text.split())
    assert " cmp" not in text


def test_monitor_input_missing_or_without_comparators_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(MONITOR_CELL.replace("dutymon", "other"))
    with pytest.raises(SimulationError):
        monitor_input(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text(MONITOR_CELL.replace(" cmp", " cmp2"))
    with pytest.raises(ValueError):
        monitor_input(tmp_path / "cells.spice")


def test_deck_hangs_the_monitor_on_the_output():
    ctx = {"corner": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    for text in (outbuf.deck(ctx, "* MONITOR CELL"), outbuf.tank_deck(ctx, False, "* MONITOR CELL")):
        assert "* MONITOR CELL" in text
        assert "xmon out 0 dc_hi dc_lo ib_mon vdd 0 dutymon_input" in text


# Supply power

def test_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 5001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * 3.2e9 * t)
    assert mean_power(t, current, 1.8, 0, 10 * PERIOD) == pytest.approx(3.6e-3, rel=1e-3)


def test_power_window_and_input_checked():
    t = np.linspace(0, 10e-9, 5001)
    current = np.where(t < 5e-9, 1e-3, 3e-3)
    assert mean_power(t, current, 1.8, 6e-9, 9e-9) == pytest.approx(5.4e-3, rel=1e-3)
    with pytest.raises(ValueError):
        mean_power(t, current, 1.8, 6e-9, 11e-9)
    with pytest.raises(ValueError):
        mean_power(t, current[:-1], 1.8, 1e-9, 2e-9)
    with pytest.raises(ValueError):
        mean_power(t[::-1], current, 1.8, 1e-9, 2e-9)


# Input capacitance

def driven_capacitor(capacitance, resistance=50.0, frequency=3.2e9, amplitude=0.6):
    """Source and pin voltages of a capacitor to ground driven through resistance."""
    t = np.arange(0, 10 / frequency, 0.5e-12)
    omega = 2 * np.pi * frequency
    gain = 1 / (1 + 1j * omega * resistance * capacitance)
    source = 0.9 + amplitude * np.sin(omega * t)
    pin = 0.9 + amplitude * np.abs(gain) * np.sin(omega * t + np.angle(gain))
    return t, source, pin


def test_capacitance_of_a_known_load():
    for value in (10e-15, 20e-15):
        t, source, pin = driven_capacitor(value)
        found = input_capacitance(t, source, pin, 50.0, 3.2e9, 2 / 3.2e9, 9 / 3.2e9)
        assert found == pytest.approx(value, rel=1e-3)


def test_capacitance_sign_and_resistance():
    t, source, pin = driven_capacitor(20e-15, resistance=100.0)
    assert input_capacitance(t, source, pin, 100.0, 3.2e9, 0, 9 / 3.2e9) == pytest.approx(20e-15, rel=1e-3)
    # swapping source and pin reads a negative capacitance
    assert input_capacitance(t, pin, source, 100.0, 3.2e9, 0, 9 / 3.2e9) < 0


def test_capacitance_bad_input_fails():
    t, source, pin = driven_capacitor(20e-15)
    with pytest.raises(ValueError):
        input_capacitance(t, source, pin[:-1], 50.0, 3.2e9, 0, 5e-10)
    with pytest.raises(ValueError):
        input_capacitance(t, source, pin, 50.0, 3.2e9, 0, 1e-10)
    with pytest.raises(ValueError):
        input_capacitance(t, source, pin, 0.0, 3.2e9, 0, 1e-9)
    with pytest.raises(ValueError):
        input_capacitance(t, source, np.full_like(pin, np.inf), 50.0, 3.2e9, 0, 1e-9)
    with pytest.raises(ValueError):
        input_capacitance(t, source, pin, 50.0, 3.2e9, 0, 1.0)


# Netlist contents

def test_subckt_found_through_includes(tmp_path):
    (tmp_path / "bias.sp").write_text("* bias\n.subckt bias en ib vdd vss\n.ends bias\n")
    (tmp_path / "biasx.sp").write_text(".SUBCKT biasx a b\n.ends\n")
    (tmp_path / "cells.spice").write_text(f".include {tmp_path / 'biasx.sp'}\n.include bias.sp\n")
    assert defines_subckt(tmp_path / "cells.spice", "bias")
    assert defines_subckt(tmp_path / "cells.spice", "BIASX")
    assert not defines_subckt(tmp_path / "cells.spice", "vco")
    assert not defines_subckt(tmp_path / "biasx.sp", "bias")


def test_subckt_missing_file_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".include gone.sp\n")
    with pytest.raises(FileNotFoundError):
        defines_subckt(tmp_path / "cells.spice", "bias")
    with pytest.raises(FileNotFoundError):
        defines_subckt(tmp_path / "none.spice", "bias")


# Amplitude segments of the sine run

def test_segments_follow_each_other_and_the_first_settles_longest():
    found = segments()
    assert len(found) == len(outbuf.AMPLITUDES)
    cycles = [(stop - start) * outbuf.FREQUENCY for start, stop in found]
    assert cycles == pytest.approx([outbuf.MEASURE_CYCLES] * len(found))
    gaps = [found[0][0]] + [later[0] - earlier[1] for earlier, later in zip(found, found[1:])]
    lead = [(outbuf.RAMP_CYCLES + outbuf.FIRST_SETTLE_CYCLES) / outbuf.FREQUENCY] + \
        [(outbuf.RAMP_CYCLES + outbuf.SETTLE_CYCLES) / outbuf.FREQUENCY] * (len(found) - 1)
    assert gaps == pytest.approx(lead)
    assert outbuf.FIRST_SETTLE_CYCLES > outbuf.SETTLE_CYCLES


def test_deck_ramps_to_each_amplitude_before_its_segment():
    ctx = {"corner": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    text = outbuf.deck(ctx, "")
    ramp = text[text.index("pwl(") + 4:text.index(")", text.index("pwl("))].split()
    times, levels = np.array(ramp[0::2], dtype=float), np.array(ramp[1::2], dtype=float)
    for amplitude, (start, stop) in zip(outbuf.AMPLITUDES, segments()):
        inside = (times >= start - 1e-15) & (times <= stop + 1e-15)
        assert np.all(levels[inside] == amplitude)
        assert np.interp(start, times, levels) == pytest.approx(amplitude)
    assert f"tran {PERIOD / outbuf.STEPS_PER_CYCLE:.4e} {segments()[-1][1]:.4e}" in text
