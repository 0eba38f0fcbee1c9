import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rumpa.checks import antenna
from rumpa.checks.antenna import Violation, parse
from rumpa.errors import RumpaError
from rumpa.layout import rules
from rumpa.layout.cells import write
from rumpa.layout.primitives import Box, Figure, mos, nm, pin, wire
from rumpa.kit import magic_file

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, "-m", "rumpa.layout", "--sizes", str(ROOT / "design" / "sizes.toml"),
                    "--out", str(folder)], cwd=ROOT, check=True, capture_output=True)
    return folder


def kit_rule():
    """The met1 ratio limit of a gate that no diffusion ties down, and the met1 thickness, from the
    kit's Magic tech."""
    text = magic_file("tech").read_text()
    limit = re.search(r"^\s*antenna\s+(?:\S+,)?m1(?:,\S+)?\s+sidewall\s+(\S+)", text, re.M)
    thickness = re.search(r"^\s*height\s+allm1\s+\S+\s+(\S+)", text, re.M)
    return float(limit[1]), float(thickness[1])


def gate_on_wire(length):
    """An n-channel gate of 0.42 by 0.35 um whose met1 pad runs `length` um to the left on a met1 wire
    of the least width, with the pin G at its end."""
    figure = Figure()
    device = figure.place(mos("n", "01v8", 0.42, 0.35), name="device")
    x, y = device.terminal("gate").center
    end = x - nm(length)
    figure.place(wire("met1", [(x, y), (end, y)]))
    half = nm(rules.M1_WIDTH) // 2
    figure.place(pin("met1", Box(end - half, y - half, end + half, y + half), "G"))
    return figure


def region(figure, layer):
    return db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for box in figure.boxes(layer)])


def drawn_ratio(figure, thickness):
    """The met1 sidewall area on the gate net, outline times thickness, over the gate area."""
    gate = (region(figure, "poly") & region(figure, "diff")).area() * 1e-6
    pad = figure.terminal("device.gate")
    net = region(figure, "met1").merged().interacting(db.Region(db.Box(pad.x0, pad.y0, pad.x1, pad.y1)))
    return thickness * net.perimeter() * 1e-3 / gate


def run(paths, capsys):
    """The exit status and the printed lines of the check on the given GDS files."""
    try:
        antenna.main([str(path) for path in paths])
        status = 0
    except SystemExit as stop:
        status = stop.code
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err


def test_clean_cells_pass(cells, capsys):
    status, lines, _ = run([cells / f"{cell}.gds" for cell in ("active_diode", "switch_n", "switch_p")], capsys)

    assert status == 0
    assert lines[-1] == "antenna rules: PASS"
    assert sum(line.endswith("antenna violations: 0") for line in lines) == 3


def test_gate_on_a_long_met1_wire_fails(tmp_path, capsys):
    limit, thickness = kit_rule()
    figure = gate_on_wire(200)
    drawn = drawn_ratio(figure, thickness)
    assert drawn > 2 * limit

    status, lines, _ = run([write(figure, "antenna_gate", tmp_path)], capsys)

    assert status == 1
    assert lines[-1] == "antenna rules: FAIL"
    (violation,) = [line for line in lines if " ratio " in line]
    found = re.search(rf"antenna_gate: metal1 ratio (\S+) > limit {limit:g}, gate net G at \(0\.455, 0\.210\)$",
                      violation)
    assert found, violation
    # Magic's ratio stands 0.2 above the drawn outline's, since it adds 0.08 um of sidewall for the mcon cut
    # inside the gate pad
    assert float(found[1]) == pytest.approx(drawn + 0.2, abs=0.05)


def test_gate_just_under_the_met1_limit_passes(tmp_path, capsys):
    limit, thickness = kit_rule()
    figure = gate_on_wire(80)
    assert 0.98 * limit < drawn_ratio(figure, thickness) < 0.99 * limit

    status, lines, _ = run([write(figure, "antenna_gate", tmp_path)], capsys)

    assert status == 0
    assert lines[-1] == "antenna rules: PASS"


@pytest.mark.parametrize("failing_first", [True, False])
def test_one_failing_gds_fails_the_run_in_either_place(cells, tmp_path, capsys, failing_first):
    failing = write(gate_on_wire(200), "antenna_gate", tmp_path)
    clean = cells / "switch_n.gds"
    paths = [failing, clean] if failing_first else [clean, failing]

    status, lines, _ = run(paths, capsys)

    assert status == 1
    assert lines[-1] == "antenna rules: FAIL"
    assert f"{failing}: cell antenna_gate, antenna violations: 1" in lines
    assert f"{clean}: cell switch_n, antenna violations: 0" in lines


@pytest.mark.parametrize("label, net", [(None, "antenna_gate_0/G"), ("IN", "IN")])
def test_violation_in_a_mirrored_instance_is_named_by_its_net(tmp_path, capsys, label, net):
    parent = Figure()
    placed = parent.instance(gate_on_wire(200), "antenna_gate", nm(300), nm(10), mirrored=True)
    if label:
        parent.place(pin("met1", placed.terminal("G"), label))

    status, lines, _ = run([write(parent, "antenna_parent", tmp_path)], capsys)

    assert status == 1
    assert any(line.endswith(f"gate net {net} at (299.545, 10.210)") for line in lines)


def test_missing_and_garbled_gds_cannot_be_judged(tmp_path, capsys):
    status, lines, error = run([tmp_path / "absent.gds"], capsys)
    assert (status, lines) == (2, [])
    assert error.startswith("rumpa: error: ") and "no such GDS" in error

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    status, lines, error = run([garbled], capsys)
    assert (status, lines) == (2, [])
    assert "not a readable GDS" in error


def recorded():
    return (CASES / "antenna_long_wire.stdout").read_text(), (CASES / "antenna_long_wire.stderr").read_text()


def test_recorded_report_parses():
    units, violations = parse("antenna_gate.gds", *recorded())

    assert units == pytest.approx(0.005)
    assert violations == [Violation("antenna_gate", "metal1", 982.262, 400, (56, 0, 126, 84))]


def test_report_line_that_the_parser_does_not_know_cannot_be_judged(cells, monkeypatch, capsys):
    stdout, stderr = recorded()
    reworded = stderr.replace("Effective antenna ratio 982.262 > limit 400", "Antenna ratio 982.262 exceeds 400")
    monkeypatch.setattr(antenna, "run_magic", lambda *arguments: (stdout, reworded))

    with pytest.raises(RumpaError, match="does not know: 'Antenna ratio 982.262 exceeds 400'"):
        parse("antenna_gate.gds", stdout, reworded)
    status, lines, error = run([cells / "switch_n.gds"], capsys)
    assert (status, lines) == (2, [])
    assert "does not know" in error


def without_line(text, marker):
    lines = text.splitlines(keepends=True)
    assert sum(line.strip() == marker for line in lines) == 1
    return "".join(line for line in lines if line.strip() != marker)


def cut_after(text, marker):
    return text[:text.index(marker) + len(marker)] + "\n"


@pytest.mark.parametrize("spoil", [
    lambda stdout, stderr: (stdout, without_line(stderr, antenna.ENDS)),
    lambda stdout, stderr: (stdout, cut_after(stderr, antenna.STARTS)),
    lambda stdout, stderr: (without_line(stdout, antenna.FINISHED), stderr),
], ids=["report-without-end", "report-cut-after-start", "progress-without-end"])
def test_report_without_its_end_marker_cannot_be_judged(spoil):
    stdout, stderr = spoil(*recorded())
    assert antenna.UNITS.search(stdout)

    with pytest.raises(RumpaError, match="did not finish the antenna check"):
        parse("antenna_gate.gds", stdout, stderr)


@pytest.mark.parametrize("body, message", [
    ("exit 0", "did not finish the antenna check"),
    ("echo 'antennacheck finished.'", "did not finish the antenna check"),
    ("kill -SEGV $$", "stopped by signal 11"),
    ("exit 3", "exited with status 3"),
    ("exec sleep 30", "did not finish the antenna check in 1 s"),
])
def test_magic_that_does_not_finish_is_no_pass(cells, tmp_path, monkeypatch, capsys, body, message):
    fake = tmp_path / "magic"
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    monkeypatch.setattr(antenna, "TIMEOUT_SECONDS", 1)

    status, lines, error = run([cells / "switch_n.gds"], capsys)

    assert (status, lines) == (2, [])
    assert message in error


@pytest.mark.parametrize("variable, empty, message", [
    ("PATH", True, "magic is not on PATH"),
    ("PDK_ROOT", False, "PDK_ROOT is not set"),
    ("PDK_ROOT", True, "holds no sky130A"),
])
def test_missing_magic_or_kit_cannot_be_judged(cells, tmp_path, monkeypatch, capsys, variable, empty, message):
    if empty:
        monkeypatch.setenv(variable, str(tmp_path))
    else:
        monkeypatch.delenv(variable, raising=False)

    status, lines, error = run([cells / "switch_n.gds"], capsys)

    assert (status, lines) == (2, [])
    assert message in error
