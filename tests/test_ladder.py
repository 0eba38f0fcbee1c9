import numpy as np
import pytest

from rumpa.equations import stages
from rumpa.errors import RumpaError
from rumpa.sizing import ladder


def test_solve_settles_on_the_precharge(tmp_path):
    solved = ladder.solve(0.22, 1.2, 450.0, tmp_path)

    for name, level in stages.precharge(1.2).items():
        assert solved.levels[name] == pytest.approx(level, abs=2e-3)
    assert solved.drop == pytest.approx(solved.switch * solved.moment)
    assert 0 < solved.moment < solved.peak
    assert 0 < solved.duty < 0.5
    assert 5e-6 < solved.current < 12e-6


def test_solve_records_every_node(tmp_path):
    solved = ladder.solve(0.22, 1.2, 450.0, tmp_path)
    span = solved.time[-1] - solved.time[0]

    for name, level in solved.levels.items():
        assert np.trapezoid(solved.voltage(name), solved.time) / span == pytest.approx(level, abs=1e-9)
    assert np.trapezoid(solved.voltage("in"), solved.time) / span == pytest.approx(solved.levels["ref"], abs=2e-3)

    # the lowest switch's current from its recorded voltage, and the switches of each side in series
    lowest = np.maximum(solved.across("4n"), 0) / solved.switch
    assert np.trapezoid(lowest, solved.time) / span == pytest.approx(solved.current, rel=1e-3)
    positive = sum(solved.across(name) for name in ("1p", "2p", "3p", "4p"))
    negative = sum(solved.across(name) for name in ("1n", "2n", "3n", "4n"))
    assert np.allclose(positive, solved.voltage("ref") - 1.2)
    assert np.allclose(negative, -solved.voltage("ref"))


def test_solve_with_bad_input_fails(tmp_path):
    with pytest.raises(RumpaError, match="positive peak"):
        ladder.solve(0.22, 1.2, 0.0, tmp_path)


def test_ladder_runs_each_resistance_once(tmp_path):
    solves = ladder.Ladder(0.22, 1.2, tmp_path, 250.0, 100e-6, 10e-3)

    first = solves.solve(450.0004)
    again = solves.solve(450.0)

    assert again is first
    assert sorted(path.name for path in tmp_path.iterdir()) == ["solve_450.000"]
