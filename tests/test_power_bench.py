from pathlib import Path

import numpy as np
import pytest

from benches import power
from liplcsynth import loopdeck

CTX = {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
POINT = {"code": 9, "presets": {"xpll.vctrl": 0.9}}
CASES = Path(__file__).parent / "cases"


def transients(text):
    return [line.split() for line in text.splitlines() if line.split()[:1] == ["tran"]]


def test_deck_keeps_the_loop_step_unless_told():
    runs = transients(loopdeck.deck(CTX, POINT, [20e-9], None, 72.6e-9, "i(vdd)"))
    assert len(runs) == 1
    assert float(runs[0][1]) == float(runs[0][4]) == pytest.approx(loopdeck.STEP)
    assert float(runs[0][2]) == pytest.approx(72.6e-9)


def test_deck_takes_a_step_of_its_own():
    runs = transients(loopdeck.deck(CTX, POINT, [20e-9], None, 72.6e-9, "i(vdd)", 12.5e-12))
    assert float(runs[0][1]) == float(runs[0][4]) == pytest.approx(12.5e-12)
    assert float(runs[0][2]) == pytest.approx(72.6e-9)


# Routed netlist

def netlist():
    return power.parse_netlist((CASES / "power_netlist.v").read_text(), "pll_ctrl")


def library():
    return power.cell_ports((CASES / "power_cells.spice").read_text())


def test_netlist_ports_instances_and_aliases():
    ports, instances, aliases = netlist()
    assert ports == {"ref_clk": "input", "rst_n": "input", "band[0]": "output", "band[1]": "output",
                     "lock": "output"}
    assert [(cell, name) for cell, name, _ in instances] == [
        ("sky130_fd_sc_hd__dfrtp_1", "edge_counter.gray[0]$_DFF_NN0_"),
        ("sky130_fd_sc_hd__inv_1", "_02_"),
        ("sky130_fd_sc_hd__buf_2", "output3"),
        ("sky130_fd_sc_hd__conb_1", "_03_"),
    ]
    assert instances[0][2] == {"CLK": "ref_clk", "D": "_01_", "RESET_B": "rst_n", "Q": "edge_counter.gray[0]"}
    assert instances[3][2] == {"LO": "net7"}
    assert aliases == [("band[0]", "net7"), ("lock", "net7")]


def test_library_ports_in_their_order_with_continuations():
    ports = library()
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports["sky130_fd_sc_hd__buf_2"] == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_circuit_follows_the_library_order_and_supplies():
    ports, instances, aliases = netlist()
    lines, loads, nodes = power.logic_circuit(ports, instances, aliases, library())
    flop = lines[0].split()
    # the buffer's input is the flop's output
    gray = lines[2].split()[1]
    assert flop == ["xl0", nodes["ref_clk"], flop[2], nodes["rst_n"], "0", "0", "vdl", "vdl", gray,
                    "sky130_fd_sc_hd__dfrtp_1"]
    # the inverter closes the loop onto the flop's D
    assert lines[1].split()[1] == gray and lines[1].split()[6] == flop[2]
    # HI left open gets a node of its own, LO drives both aliased outputs
    tie = lines[3].split()
    assert tie[5].startswith("l_open") and tie[6] == nodes["band[0]"] == nodes["lock"]
    assert loads == []


def test_node_names_are_spice_safe_and_unique_without_case():
    nodes = power.node_names(["a[1]", "a_1", "A_1", "x.y$z"])
    assert len(set(name.lower() for name in nodes.values())) == 4
    assert all(name.replace("_", "").isalnum() for name in nodes.values())


def test_extracted_capacitance_on_each_net():
    caps = power.spef_caps((CASES / "power_net_caps.txt").read_text())
    assert caps == {"ref_clk": pytest.approx(2.1e-15), "edge_counter.gray[0]": pytest.approx(3.5e-15),
                    "_01_": pytest.approx(0.4e-15), "net7": pytest.approx(1.1e-15)}
    ports, instances, aliases = netlist()
    _, loads, nodes = power.logic_circuit(ports, instances, aliases, library(), caps)
    by_node = {line.split()[1]: float(line.split()[3]) for line in loads}
    assert by_node[nodes["ref_clk"]] == pytest.approx(2.1e-15)
    assert by_node[nodes["lock"]] == pytest.approx(1.1e-15)
    assert len(loads) == 4


def test_spef_in_femtofarads():
    text = (CASES / "power_net_caps.txt").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert power.spef_caps(text)["ref_clk"] == pytest.approx(2.1e-18)


@pytest.mark.parametrize("change", [
    ("*C_UNIT 1 PF", ""),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
    ("*D_NET *4 0.0035", "*D_NET *4 lots"),
    ("*D_NET *4 0.0035", "*D_NET *4 -0.0035"),
    ("*D_NET *4 0.0035", "*D_NET *9 0.0035"),
    ("*D_NET *4 0.0035", "*D_NET *4"),
])
def test_garbled_spef_fails(change):
    text = (CASES / "power_net_caps.txt").read_text().replace(*change)
    with pytest.raises(ValueError):
        power.spef_caps(text)


def test_empty_spef_fails():
    with pytest.raises(ValueError):
        power.spef_caps("*C_UNIT 1 PF\n")


def test_extracted_net_missing_from_the_netlist_fails():
    ports, instances, aliases = netlist()
    with pytest.raises(ValueError):
        power.logic_circuit(ports, instances, aliases, library(), {"ghost": 1e-15})


@pytest.mark.parametrize("change", [
    ("endmodule\n", ""),
    (".D(_01_),", ".D(_01_) junk,"),
    ("sky130_fd_sc_hd__inv_1 _02_ (", "sky130_fd_sc_hd__inv_1 _02_ "),
    ("assign lock = net7;", "assign lock = {net7, net7};"),
    ("input rst_n;", "inout rst_n;"),
])
def test_garbled_netlist_fails(change):
    text = (CASES / "power_netlist.v").read_text().replace(*change)
    with pytest.raises(ValueError):
        power.parse_netlist(text, "pll_ctrl")


def test_netlist_needs_its_top_when_it_holds_two_modules():
    with pytest.raises(ValueError):
        power.parse_netlist((CASES / "power_netlist.v").read_text())
    with pytest.raises(ValueError):
        power.parse_netlist((CASES / "power_netlist.v").read_text(), "nokit_top")


def test_cell_or_pin_missing_from_the_library_fails():
    ports, instances, aliases = netlist()
    cells = library()
    del cells["sky130_fd_sc_hd__inv_1"]
    with pytest.raises(ValueError):
        power.logic_circuit(ports, instances, aliases, cells)
    instances[1][2]["B"] = "_01_"
    with pytest.raises(ValueError):
        power.logic_circuit(ports, instances, aliases, library())


# Stimulus and average

def pwl_falls(deck, source):
    """Times where a PWL source of the deck starts to fall."""
    lines = deck.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(source + " "))
    points = []
    for line in lines[start + 1:]:
        if not line.startswith("+ ") or line.strip() == "+ )":
            break
        t, v = line[2:].split()
        points.append((float(t), float(v)))
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 > 0.9 and v1 < 0.9]


def test_logic_circuit_drives_ref_div_and_divq_at_lock():
    ports, instances, aliases = netlist()
    ports = dict(ports, div="input", divq="input", addr="input")
    circuit = power.logic_circuit(ports, instances, aliases, library())
    text = power.logic_circuit_text(CTX, circuit, ports, 60e-9)
    nodes = circuit[2]
    ref, div, divq = ([t for t in pwl_falls(text, f"v_{nodes[name]}") if t >= power.LOCK_START]
                      for name in ("ref_clk", "div", "divq"))
    assert ref[:3] == pytest.approx([12e-9, 22e-9, 32e-9])
    assert div[:3] == pytest.approx(ref[:3])
    # divq falls a quarter div period after each edge of div, falling and rising
    assert divq[:4] == pytest.approx([14.5e-9, 19.5e-9, 24.5e-9, 29.5e-9])
    assert f"r_{nodes['ref_clk']} {nodes['ref_clk']}_s {nodes['ref_clk']} 50" in text
    assert f"r_{nodes['rst_n']} {nodes['rst_n']}_s {nodes['rst_n']} 1000" in text
    assert f"v_{nodes['addr']} {nodes['addr']}_s 0 0" in text
    assert f"cl_{nodes['lock']} {nodes['lock']} 0 1e-14" in text
    assert text.splitlines()[0].startswith("xl0 ")


def test_logic_deck_ramps_the_supply_and_runs_to_the_setup_stop():
    deck = (power.ROOT / "benches" / "decks" / "power_logic.sp").read_text()
    lines = deck.splitlines()
    order = [next(i for i, line in enumerate(lines) if line.startswith(start))
             for start in (".include power_logic_setup.spice", "vlogic ", ".include power_logic_circuit.spice")]
    assert order == sorted(order)
    assert "vlogic vdl 0 pwl(0 0 1.0000e-09 {vdd})" in lines
    options = next(line.split() for line in lines if line.startswith(".options"))
    assert {"method=trap", "klu", "reltol=0.005", "bypass=1", "abstol=1e-9", "vntol=1e-4"} == set(options[1:])
    run = next(line.split() for line in lines if line.startswith("tran"))
    assert float(run[1]) == float(run[4]) == pytest.approx(0.5e-9)
    assert run[2] == "$&tstop" and run[5] == "uic"


def test_reset_is_released_on_quick_ref_edges_before_lock():
    high_first, toggles = power.clock_toggles("ref_clk", 40e-9)
    rises = [t for k, t in enumerate(toggles) if (k % 2 == 0) != high_first]
    assert not high_first
    assert [t for t in rises if t < power.LOCK_START] == pytest.approx([3e-9, 5e-9, 7e-9, 9e-9, 11e-9])
    assert all(t > power.RELEASE for t in rises)
    high_first, toggles = power.clock_toggles("div", 40e-9)
    falls = [t for k, t in enumerate(toggles) if (k % 2 == 0) == high_first]
    assert high_first and falls[:4] == pytest.approx([10e-9, 12e-9, 22e-9, 32e-9])
    # divq rises with each edge of div and falls half way to the next
    high_first, toggles = power.clock_toggles("divq", 40e-9)
    rises = [t for k, t in enumerate(toggles) if (k % 2 == 0) != high_first]
    falls = [t for k, t in enumerate(toggles) if (k % 2 == 0) == high_first]
    assert high_first
    assert rises[:5] == pytest.approx([11e-9, 12e-9, 17e-9, 22e-9, 27e-9])
    assert falls[:5] == pytest.approx([10.5e-9, 11.5e-9, 14.5e-9, 19.5e-9, 24.5e-9])


def test_bus_bits_follow_the_idle_values():
    assert power.bit_value("addr[1]", power.STATIC) == 1
    assert power.bit_value("addr[0]", power.STATIC) == 0
    with pytest.raises(ValueError):
        power.bit_value("scan_in", power.STATIC)


def test_average_power_of_a_known_current():
    t = np.linspace(0, 100e-9, 1001)
    assert power.average_power(t, np.full(t.size, -2e-3), 1.8, 10e-9, 90e-9) == pytest.approx(3.6e-3)
    # 4 mA for the first quarter of each 10 ns cycle, nothing after
    pulses = np.where((t % 10e-9) < 2.5e-9, -4e-3, 0.0)
    assert power.average_power(t, pulses, 1.8, 0.0, 100e-9) == pytest.approx(1.8e-3, rel=0.02)


def test_average_power_fails_outside_the_record_or_without_supply():
    t = np.linspace(0, 100e-9, 101)
    current = np.full(t.size, -1e-3)
    with pytest.raises(ValueError):
        power.average_power(t, current, 1.8, 50e-9, 150e-9)
    with pytest.raises(ValueError):
        power.average_power(t, current, 0.0, 10e-9, 50e-9)
    with pytest.raises(ValueError):
        power.average_power(t, np.append(current[:-1], np.nan), 1.8, 10e-9, 50e-9)


def test_missing_flow_run_fails(monkeypatch, tmp_path):
    with pytest.raises(power.SimulationError):
        power.logic_power(dict(CTX, dir=tmp_path), tmp_path)


# Kit devices written once per size

def device():
    return (CASES / "power_device.spice").read_text()


def test_bin_that_holds_the_size():
    assert "rsh" in power.pick_bin(device(), 0.15, 0.42)
    assert "toxe" in power.pick_bin(device(), 0.15, 1.0)
    assert "toxe" in power.pick_bin(device(), 0.15, 6.5)


@pytest.mark.parametrize("size", [(0.15, 0.3), (1.5, 0.5), (0.15, 7.0)])
def test_size_outside_every_bin_fails(size):
    with pytest.raises(ValueError):
        power.pick_bin(device(), *size)


def test_device_flattened_under_its_prefix():
    text, model, rest = power.flattened(device(), 0.15, 0.65, "fet3")
    lines = text.splitlines()
    assert ".param fet3_l = 0.15" in lines and ".param fet3_w = 0.65" in lines
    assert ".param fet3_nrd = {0.14/fet3_w}" in lines
    assert ".param fet3_swx_vth = {sw_vth0*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(fet3_l*fet3_w*fet3_mult)}" in lines
    assert lines[-1] == ".model fet3_model nmos level=54 lmin=1.5E-7 lmax=1.0E-6 wmin=4.2E-7 wmax=1.0E-6 " \
                        "rsh={89.1*fet3_nf/fet3_w}"
    assert model == "fet3_model"
    assert rest == "l={fet3_l} w={fet3_w} nf={fet3_nf} nrd={fet3_nrd} delvto={fet3_swx_vth*(0.008*8/fet3_l+0.992)}"


def test_cells_point_at_one_model_per_size():
    text = power.flat_cells((CASES / "power_inverter.spice").read_text(), ["sky130_fd_sc_hd__inv_1"],
                            [CASES / "power_device.spice"])
    assert text.count(".model ") == 2
    assert "m0 Y A VGND VNB fet0_model l={fet0_l} w={fet0_w}" in text
    assert "m1 Y A VGND VNB fet1_model l={fet1_l} w={fet1_w}" in text
    assert ".param fet1_w = 2" in text and "toxe=4.1e-9" in text
    assert "sky130_fd_pr__nfet_01v8 w=" not in text


def test_cell_or_device_missing_fails():
    cells = (CASES / "power_inverter.spice").read_text()
    with pytest.raises(ValueError):
        power.flat_cells(cells, ["sky130_fd_sc_hd__buf_2"], [CASES / "power_device.spice"])
    with pytest.raises(ValueError):
        power.flat_cells(cells, ["sky130_fd_sc_hd__inv_1"], [CASES / "power_cells.spice"])
    with pytest.raises(ValueError):
        power.flat_cells(cells.replace("l=150000u", "l=150000u nf=2"), ["sky130_fd_sc_hd__inv_1"],
                         [CASES / "power_device.spice"])


def test_model_files_follow_includes(tmp_path):
    (tmp_path / "inner.spice").write_text("* inner\n")
    (tmp_path / "top.spice").write_text(f".include inner.spice\n.include {CASES / 'power_device.spice'}\n")
    files = power.included_files(tmp_path / "top.spice")
    assert files == [tmp_path / "top.spice", tmp_path / "inner.spice", CASES / "power_device.spice"]
    (tmp_path / "top.spice").write_text(".include missing.spice\n")
    with pytest.raises(power.SimulationError):
        power.included_files(tmp_path / "top.spice")
