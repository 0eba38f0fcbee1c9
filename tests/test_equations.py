import math
import re
from pathlib import Path

import pytest

from rumpa.equations import comparator, rectifier, stages
from rumpa.errors import RumpaError

ROOT = Path(__file__).resolve().parents[1]


def test_open_circuit_of_four_stages():
    assert stages.open_circuit(4, 0.22, 0.02) == pytest.approx(1.6)
    assert stages.open_circuit(4, 0.35, 0.0) == pytest.approx(2.8)


@pytest.mark.parametrize("storage, count", [(1.5, 4), (1.6, 4), (1.601, 5), (0.4, 1), (0.401, 2)])
def test_stage_count_inverts_equation_one(storage, count):
    assert stages.stage_count(storage, 0.22, 0.02) == count


def test_stage_count_without_output_fails():
    with pytest.raises(RumpaError, match="gives no output"):
        stages.stage_count(1.5, 0.02, 0.02)


def test_output_current_and_resistance_by_hand():
    assert stages.output_current(4, 0.22, 0.02, 1.2, 40e3) == pytest.approx(10e-6)
    assert stages.output_resistance(4, 0.22, 1.2, 12e-6) == pytest.approx(0.56 / 12e-6)
    with pytest.raises(RumpaError, match="no output resistance"):
        stages.output_resistance(4, 0.22, 1.2, 0.0)


def test_precharge_adds_an_eighth_a_switch():
    levels = stages.precharge(1.2)

    assert levels["x2n"] == pytest.approx(0.15)
    assert levels["ref"] == pytest.approx(0.6)
    assert levels["x2p"] == pytest.approx(1.05)
    assert list(levels.values()) == sorted(levels.values())


def ic_levels(text, storage):
    """Node levels above VSS that the bench's initial conditions give, from its capacitor and node lines."""
    node = {"0": 0.0, "vst": storage}
    for name, value in re.findall(r"v\((\w+)\)=\{([^}]*)\}", text):
        node[name] = eval(value, {"vdd": storage})
    caps = re.findall(r"^c\w+ (\w+) (\w+) \{c\} ic=\{([^}]*)\}$", text, re.MULTILINE)

    # a zero-volt sense source joins its two nodes
    caps += [(plus, minus, "0") for plus, minus in re.findall(r"^v\w+ (\w+) (\w+) 0$", text, re.MULTILINE)]
    for _ in caps:
        # the in node sits at the reference when the source crosses zero
        if "ref" in node:
            node.setdefault("in", node["ref"])
        for plus, minus, value in caps:
            difference = eval(value, {"vdd": storage})
            if minus in node and plus not in node:
                node[plus] = node[minus] + difference
            elif plus in node and minus not in node:
                node[minus] = node[plus] - difference
    return node, caps


@pytest.mark.parametrize("storage", [1.2, 1.5])
def test_bench_precharge_matches_the_solve(storage):
    text = (ROOT / "benches" / "ladder.inc").read_text()
    node, caps = ic_levels(text, storage)

    for plus, minus, value in caps:
        assert node[plus] - node[minus] == pytest.approx(eval(value, {"vdd": storage}), abs=1e-9)
    for name, level in stages.precharge(storage).items():
        assert node[name] == pytest.approx(level, abs=1e-9)


def test_rectifier_stage_by_hand():
    assert rectifier.rectified_voltage(0.22, 0.02) == pytest.approx(0.4)
    assert rectifier.stage_efficiency(0.4, 0.02) == pytest.approx(0.4 / 0.44)
    with pytest.raises(RumpaError):
        rectifier.stage_efficiency(0.0, 0.02)


def test_thermal_voltage_and_transconductance():
    assert comparator.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert comparator.source_transconductance(25.865e-9, 27) == pytest.approx(1e-6, rel=1e-4)


def test_pelgrom_sigma_from_the_kit():
    assert comparator.threshold_sigma("nfet_01v8", 22, 4) == pytest.approx(3.356e-3 / math.sqrt(88))
    assert comparator.threshold_sigma("pfet_01v8_lvt", 4, 20) == pytest.approx(10.89e-3 / math.sqrt(80))
    with pytest.raises(RumpaError, match="no mismatch coefficient for nfet_nokit"):
        comparator.threshold_sigma("nfet_nokit", 1, 1)


def test_offset_sigma_of_the_first_hand_estimate():
    pair = math.hypot(3.356e-3 / math.sqrt(88), 3.356e-3 / math.sqrt(80))
    loads = math.sqrt(2) * 10.89e-3 / math.sqrt(80)

    # the operating point's gm/ID gives the loads 14.3 /V on average and the inputs 25.4 /V
    sigma = comparator.offset_sigma(25.4, pair, 14.3, loads, 27)

    assert sigma == pytest.approx(0.72e-3, rel=0.02)


def test_ramp_delay_error_by_hand():
    transconductance = 20e-9 / comparator.thermal_voltage(27)
    expected = math.sqrt(2 * 10e-15 * 0.5 * 20 / transconductance)

    assert comparator.ramp_delay_error(10e-15, 0.5, 20, 20e-9, 27) == pytest.approx(expected)
    with pytest.raises(RumpaError):
        comparator.ramp_delay_error(10e-15, 0.5, 0, 20e-9, 27)


@pytest.mark.parametrize("sigma, delay, ok", [(0.5e-3, 1.0e-3, True), (0.5001e-3, 1.0e-3, False),
                                               (0.4e-3, 1.3e-3, True), (0.4e-3, 1.3001e-3, False)])
def test_sensing_margin_just_past_a_tenth(sigma, delay, ok):
    assert (comparator.sensing_margin(sigma, delay, 25e-3) >= -1e-15) is ok
