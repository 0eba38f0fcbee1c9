import re
import subprocess
import sys
from pathlib import Path

import pytest

from rumpa.layout import extract
from rumpa.layout.extract import main

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, "-m", "rumpa.layout", "--sizes", str(ROOT / "design" / "sizes.toml"),
                    "--out", str(folder)], cwd=ROOT, check=True, capture_output=True)
    return folder


def run_main(capsys, arguments):
    try:
        main([str(argument) for argument in arguments])
        code = 0
    except SystemExit as stop:
        code = stop.code
    return code, *capsys.readouterr()


def fake_magic(tmp_path, monkeypatch, body):
    """A stand-in for Magic that runs the shell lines given, with the kit's set-up file kept."""
    script = tmp_path / "magic"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    magic, rcfile = extract.tools()
    monkeypatch.setattr(extract, "tools", lambda: (str(script), rcfile))


def test_switch_keeps_the_resistance_of_the_nets_asked_for_in_the_port_order(capsys, tmp_path, cells):
    out = tmp_path / "switch_n.spice"

    code, stdout, err = run_main(capsys, [cells / "switch_n.gds", "--cell", "switch_n", "--ports", "A K G VSS",
                                          "--nets", "A K", "--out", out])

    assert code == 0, err
    text = out.read_text()
    assert re.search(r"^\.subckt switch_n A K G VSS$", text, re.MULTILINE)
    for net in ("A", "K"):
        assert re.search(rf"^R\S* {net}\.\S+ ", text, re.MULTILINE)
    assert not re.search(r"^R\S* (G|VSS)\.", text, re.MULTILINE)
    assert len(re.findall(r"^X", text, re.MULTILINE)) == 3


def test_missing_gds_fails(capsys, tmp_path):
    code, out, err = run_main(capsys, [tmp_path / "none.gds", "--cell", "switch_n", "--ports", "A K G VSS",
                                       "--nets", "A K", "--out", tmp_path / "switch_n.spice"])

    assert code == 2
    assert "none.gds: no such GDS" in err
    assert not (tmp_path / "switch_n.spice").exists()


def test_gds_without_the_cell_fails(capsys, tmp_path, cells):
    code, out, err = run_main(capsys, [cells / "switch_n.gds", "--cell", "nokit_cell", "--ports", "A K G VSS",
                                       "--nets", "A K", "--out", tmp_path / "switch_n.spice"])

    assert code == 2
    assert "no cell nokit_cell" in err


@pytest.mark.parametrize("body, message", [
    ("exit 1", "Magic exited with status 1"),
    ("kill -9 $$", "Magic was stopped by signal 9"),
    ("echo loading; exit 0", "Magic did not finish the extraction"),
    ('echo "rumpa: extraction finished"; exit 0', "Magic wrote no netlist"),
])
def test_failed_magic_run_fails(capsys, tmp_path, monkeypatch, cells, body, message):
    fake_magic(tmp_path, monkeypatch, body)

    code, out, err = run_main(capsys, [cells / "switch_n.gds", "--cell", "switch_n", "--ports", "A K G VSS",
                                       "--nets", "A K", "--out", tmp_path / "switch_n.spice"])

    assert code == 2
    assert message in err
    assert not (tmp_path / "switch_n.spice").exists()


@pytest.mark.parametrize("ports, nets, message", [
    ("A K G", "A K", "not A K G"),
    ("A K G VSS", "A K nokit_net", "no wiring resistor of net nokit_net"),
])
def test_netlist_short_of_the_ports_or_resistors_asked_for_fails(capsys, tmp_path, cells, ports, nets, message):
    code, out, err = run_main(capsys, [cells / "switch_n.gds", "--cell", "switch_n", "--ports", ports,
                                       "--nets", nets, "--out", tmp_path / "switch_n.spice"])

    assert code == 2
    assert message in err
    assert not (tmp_path / "switch_n.spice").exists()
