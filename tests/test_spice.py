import pytest

from rumpa import spice
from rumpa.errors import RumpaError

DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"


def test_good_deck_runs_and_logs(tmp_path):
    output = spice.run(tmp_path, "divider", DIVIDER)

    assert "v(b) = 5.000000e-01" in output
    assert (tmp_path / "divider.log").read_text() == output
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_deck_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(RumpaError, match="ngspice failed on broken.sp"):
        spice.run(tmp_path, "broken", DIVIDER.replace("r2 b 0 1k", "x2 b 0 nosuchcell"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(RumpaError, match="ngspice is not on PATH"):
        spice.run(tmp_path, "divider", DIVIDER)


def test_run_past_its_time_fails(tmp_path):
    slow = "* slow\nv1 a 0 sin(0 1 1k)\nr1 a 0 1k\n.control\ntran 1n 10\n.endc\n.end\n"

    with pytest.raises(RumpaError, match="did not finish slow.sp"):
        spice.run(tmp_path, "slow", slow, minutes=0.02)
