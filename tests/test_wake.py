import numpy as np
import pytest

from test_measure import CASES, JUNCTION_NODES, PERIOD, REPOSITORY, figures, measure, simulate, write_raw

from rumpa.errors import RumpaError
from rumpa.measure.devices import device_terminals, greatest_voltage

DECK = """* stand-in bench
xdut x1p x2p x1n x2n y1p y1n ref vst vddc 0 clockb clockt pump
.include cells.spice
.end
"""

CELLS = """* stand-in cells
.subckt pump in1p in2p in1n in2n y1p y1n ref vstore vddc vss clkb clkt
xd1p ref in1p gate vss slave
mtop vstore vddc vss vss nmos w=1
+ l=1
rload vstore vss 1k
.ends

.subckt slave a k g vss
xpass k g a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
"""

POSITIONS = ("d1p", "d2p", "d3p", "d4p", "d1n", "d2n", "d3n", "d4n")


def write_wake(folder, nodes, time, currents=None, cycles=None, level=1.2, cells=CELLS):
    """A wake run from node voltages and switch currents, with the lines the deck prints and a netlist;
    every position carries a forward half wave unless currents says otherwise."""
    cycles = time[-1] / PERIOD if cycles is None else cycles
    columns = {"time": time}
    for name in JUNCTION_NODES + ("x1p", "vddc", "xdut.gate"):
        columns[f"v({name})"] = nodes.get(name, np.zeros_like(time))
    currents = currents or {}
    for name in POSITIONS:
        current, voltage = currents.get(name, (np.ones_like(time), np.full_like(time, 0.05)))
        columns[f"i_{name}"] = current
        columns[f"vf_{name}"] = voltage
    write_raw(folder / "wake.raw", columns)
    (folder / "run.log").write_text(
        f"bench_cycles = {cycles:.10e}\n"
        f"bench_period = {PERIOD:.10e}\n"
        f"bench_level = {level:.10e}\n"
        f"bench_scale = {10:.10e}\n"
    )
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(cells)


def test_wake_against_hand_calculation(capsys, tmp_path):
    time = PERIOD * np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    nodes = {
        "vst": np.array([0.7, 0.9, 1.1, 1.3, 1.3]),
        "vddc": np.array([0.0, 0.9, 1.1, 1.3, 1.3]),
        "x1p": np.array([0.5, 0.6, 0.7, 0.8, 0.8]),
        "ref": np.array([0.4, 0.5, 0.6, 0.7, 0.7]),
        "xdut.gate": np.array([1.2, -0.3, 0.0, 0.0, 0.0]),
    }
    # d2p conducts forward 1 A at 0.1 V for the first three points and backwards after them
    current = np.array([1.0, 1.0, 1.0, -1.0, -1.0])
    currents = {"d2p": (current, 0.1 * current)}
    write_wake(tmp_path, nodes, time, currents)

    code, out, err = measure(capsys, "wake", tmp_path)

    assert code == 0, err
    values = figures(out)
    assert values["level_passed"] == 1
    # the storage crosses 1.2 V half way from 1.1 V at 2 cycles to 1.3 V at 3 cycles
    assert values["cycles_to_level"] == pytest.approx(2.5, rel=1e-6)
    # the pass device sees at most 1.2 V (its gate against VSS at the start), the storage 1.3 V
    assert values["device_max_v"] == pytest.approx(1.3, abs=1e-9)
    # forward charge from trapezoids of 1 A over 2.5 cycles less the crossing, reverse by symmetry of the rest
    forward_charge = 2 * PERIOD + PERIOD / 2 * 0.5
    reverse_charge = PERIOD / 2 * 0.5 + PERIOD
    assert values["reverse_pct_d2p"] == pytest.approx(100 * reverse_charge / forward_charge, rel=1e-6)
    assert values["reverse_pct"] == values["reverse_pct_d2p"]


@pytest.mark.parametrize("gate, storage, worst", [
    (np.array([1.6, 0.0, 0.0]), np.array([0.7, 0.8, 0.9]), 1.6),
    (np.array([0.2, 0.0, 0.0]), np.array([0.7, 0.8, 1.7]), 1.7),
], ids=["pass-device", "storage"])
def test_wake_device_voltage_is_the_greater(capsys, tmp_path, gate, storage, worst):
    time = PERIOD * np.arange(3.0)
    write_wake(tmp_path, {"xdut.gate": gate, "vst": storage, "vddc": storage}, time, level=2.0)

    code, out, err = measure(capsys, "wake", tmp_path)

    assert code == 0, err
    assert figures(out)["device_max_v"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_wake_worst_reverse_share_is_the_greater(capsys, tmp_path, first, second):
    time = PERIOD * np.arange(5.0)
    def backwards(share):
        current = np.array([1.0, 1.0, 1.0, 1.0, -share])
        return current, 0.05 * current
    write_wake(tmp_path, {}, time, {"d1p": backwards(first), "d4n": backwards(second)}, level=2.0)

    code, out, err = measure(capsys, "wake", tmp_path)

    assert code == 0, err
    values = figures(out)
    assert values["reverse_pct"] == max(values["reverse_pct_d1p"], values["reverse_pct_d4n"])
    assert values["reverse_pct_d1p"] != values["reverse_pct_d4n"]


def test_wake_short_of_the_level_gives_no_cycles(capsys, tmp_path):
    time = PERIOD * np.arange(5.0)
    write_wake(tmp_path, {"vst": np.full(5, 1.19)}, time)

    code, out, err = measure(capsys, "wake", tmp_path)

    assert code == 0, err
    values = figures(out)
    assert values["level_passed"] == 0
    assert "cycles_to_level" not in values


def test_wake_run_ended_early_short_of_the_level_fails(capsys, tmp_path):
    time = PERIOD * np.arange(5.0)
    write_wake(tmp_path, {"vst": np.full(5, 1.0)}, time, cycles=6)

    code, out, err = measure(capsys, "wake", tmp_path)

    assert code == 2
    assert "before the window ends" in err


def test_wake_missing_device_node_fails(capsys, tmp_path):
    time = PERIOD * np.arange(3.0)
    write_wake(tmp_path, {}, time, cells=CELLS.replace("xpass k g a vss", "xpass k gate2 a vss"))

    code, out, err = measure(capsys, "wake", tmp_path)

    assert code == 2
    assert "no vector for node xdut.xd1p.gate2" in err


@pytest.mark.parametrize("cells, message", [
    (CELLS.replace(".ends\n\n.subckt slave", "\n.subckt slave"), "no .ends"),
    (CELLS.removesuffix(".ends\n"), "slave has no .ends"),
    (CELLS.replace("xd1p ref in1p gate vss slave", "xd1p ref in1p gate slave"), "gives 3 nodes to slave"),
    (CELLS.replace("rload vstore vss 1k", "rload vstore"), "fewer than 2"),
    (CELLS.replace("rload vstore vss 1k", "lcoil vstore vss 1u"), "of a kind the device check does not know"),
    (CELLS.replace(".subckt pump", ".subckt other"), "is of pump, which no netlist of the run defines"),
], ids=["nested", "no-ends", "port-count", "short-element", "unknown-kind", "no-pump"])
def test_wake_garbled_netlist_fails(capsys, tmp_path, cells, message):
    time = PERIOD * np.arange(3.0)
    write_wake(tmp_path, {}, time, cells=cells)

    code, out, err = measure(capsys, "wake", tmp_path)

    assert code == 2
    assert message in err


def test_wake_missing_deck_fails(capsys, tmp_path):
    time = PERIOD * np.arange(3.0)
    write_wake(tmp_path, {}, time)
    (tmp_path / "run.sp").unlink()

    code, out, err = measure(capsys, "wake", tmp_path)

    assert code == 2
    assert "run.sp: no such deck" in err


def test_device_terminals_flatten_with_ngspice_names(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)

    devices = device_terminals([tmp_path / "run.sp", tmp_path / "cells.spice"], "xdut")

    assert devices == {
        "xdut.xd1p.xpass": ["x1p", "xdut.gate", "ref", "0"],
        "xdut.mtop": ["vst", "vddc", "0", "0"],
        "xdut.rload": ["vst", "0"],
    }


def test_greatest_voltage_against_ngspice(tmp_path):
    # a divider inside two levels of subcircuit, with 1.5 V across the 2k and 3k resistors in series
    deck = tmp_path / "run.sp"
    deck.write_text(
        "* divider\n"
        ".subckt half a b\nrtop a m 2k\nrbottom m b 3k\n.ends\n"
        ".subckt block a\nxhalf a 0 half\n.ends\n"
        "vsupply supply 0 pwl(0 0 1m 1.5)\n"
        "xdut supply block\n"
        ".tran 10u 1m\n.control\nrun\nwrite wake.raw\nquit\n.endc\n.end\n"
    )
    simulate(deck, tmp_path, "run.log")
    from rumpa.measure.raw import read
    waves = read(tmp_path / "wake.raw", ["supply", "xdut.xhalf.m"])

    devices = device_terminals([deck], "xdut")
    worst, where = greatest_voltage(devices, waves, deck)

    assert worst == pytest.approx(1.5 * 3 / 5, rel=1e-6)
    assert where == "xdut.xhalf.rbottom"


def test_greatest_voltage_without_devices_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* empty\nxdut a empty\n.subckt empty a\n.ends\n")

    with pytest.raises(RumpaError, match="holds no device"):
        device_terminals([tmp_path / "run.sp"], "xdut")


def test_wake_deck_stops_at_the_level(capsys, tmp_path):
    # the bench deck on a stand-in pump whose storage ramps from 1 V at 20 V/s, past 1.2 V at 10 ms
    deck = tmp_path / "run.sp"
    stand_in = (CASES / "measure_wake_pump.sp").read_text()
    deck.write_text((REPOSITORY / "benches/wake.sp").read_text() + stand_in + ".param slope=20 vstart=1.0\n.end\n")
    simulate(deck, tmp_path, "run.log")

    code, out, err = measure(capsys, "wake", tmp_path)

    assert code == 0, err
    values = figures(out)
    assert values["level_passed"] == 1
    assert values["cycles_to_level"] == pytest.approx(1.0, rel=1e-4)
    assert 1.2 < values["vstore_v"] < 1.2 + 20 * 20e-6
    # the ramp source from the storage to VSS is the stand-in's greatest device voltage
    assert values["device_max_v"] == pytest.approx(values["vstore_v"], rel=1e-9)
