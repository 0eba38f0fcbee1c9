import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rumpa import spice
from rumpa.measure.__main__ import main
from rumpa.measure.decay import main as decay_main
from rumpa.measure.waveform import forward

CASES = Path(__file__).parent / "cases"
REPOSITORY = Path(__file__).parent.parent

PERIOD = 1e-3
SETTLE = 2
WINDOW = 2
AMPLITUDE = 1e-3


def simulate(deck, folder, log):
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout
    (folder / log).write_text(result.stdout)


@pytest.fixture(scope="module")
def conduction_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conduction")
    simulate("measure_conduction.sp", folder, "run.log")
    return folder


@pytest.fixture(scope="module")
def power_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    simulate("measure_power_active.sp", folder, "run.log")
    simulate("measure_power_quiet.sp", folder, "quiet.log")
    return folder


def measure(capsys, bench, folder):
    try:
        main([bench, "--dir", str(folder)])
        code = 0
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    values = {}
    for line in out.splitlines():
        name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
        values[name] = float(value)
    return values


def write_log(folder, period=PERIOD, settle=SETTLE, window=WINDOW):
    (folder / "run.log").write_text(
        f"bench_period        =  {period:.5e}\n"
        f"bench_settle        =  {settle:.5e}\n"
        f"bench_window        =  {window:.5e}\n"
    )


def write_raw(path, columns, plotname="Transient Analysis"):
    """A binary raw file laid out as ngspice writes it."""
    names = list(columns)
    header = [
        "Title: * synthetic bench",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns[names[0]])}",
        "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'notype'}" for index, name in enumerate(names)),
        "Binary:",
    ]
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def grid(cycles=SETTLE + 2 * WINDOW):
    """Time points of a run, none of them on a window boundary."""
    return np.linspace(0, cycles * PERIOD, 12345 * cycles // 6)


def half_wave(time, reverse=0.0):
    wave = np.sin(2 * np.pi * time / PERIOD)
    return AMPLITUDE * (np.maximum(wave, 0) + reverse * np.minimum(wave, 0))


def ramp(time, spread, settle=SETTLE, window=WINDOW):
    """A current whose charge per cycle in window 2 exceeds that in window 1 by the spread, in % of window 2."""
    share = spread / 100
    slope = share / (window - share * (settle + 1.5 * window))
    return AMPLITUDE * (1 + slope * time / PERIOD)


def write_conduction(folder, devices, istore=None, time=None, raw="conduction.raw", extra=None):
    """A synthetic conduction run; devices maps each name to its resistance and reverse share, and extra
    gives more vectors as functions of time."""
    time = grid() if time is None else time
    columns = {"time": time, "i(istore)": half_wave(time) if istore is None else istore}
    columns.update({name: wave(time) for name, wave in (extra or {}).items()})
    for name, (resistance, reverse) in devices.items():
        current = half_wave(time, reverse)
        columns[f"i(i_{name})"] = current
        columns[f"v(vf_{name})"] = resistance * current
    write_raw(folder / raw, columns)
    write_log(folder)


def drop_by_hand(resistance):
    """R times the integral of i squared over the integral of i, for a half-sine current, in mV."""
    squared = AMPLITUDE**2 * PERIOD / 4
    charge = AMPLITUDE * PERIOD / math.pi
    return 1000 * resistance * squared / charge


def test_drop_and_reverse_share_against_hand_calculation(capsys, conduction_run):
    code, out, err = measure(capsys, "conduction", conduction_run)
    assert code == 0, err
    values = figures(out)

    assert values["drop_mv_half"] == pytest.approx(drop_by_hand(40), rel=1e-3)
    assert values["drop_mv_leaky"] == pytest.approx(drop_by_hand(20), rel=1e-3)
    assert values["reverse_pct_half"] == pytest.approx(0, abs=1e-6)
    assert values["reverse_pct_leaky"] == pytest.approx(3, rel=1e-3)
    assert values["drop_mv"] == values["drop_mv_half"]
    assert values["reverse_pct"] == values["reverse_pct_leaky"]
    assert values["storage_nc_per_cycle"] == pytest.approx(1e9 * AMPLITUDE * PERIOD / math.pi, rel=1e-3)
    assert values["window_agreement_pct"] < 0.01


def test_power_against_supplies_into_resistors(capsys, power_run):
    code, out, err = measure(capsys, "power", power_run)
    assert code == 0, err
    values = figures(out)

    assert values["active_uw"] == pytest.approx(1e6 * 1.5**2 / 10e3, rel=1e-5)
    assert values["quiescent_uw"] == pytest.approx(1e6 * (1.5**2 / 10e3 + 1.2**2 / 40e3), rel=1e-5)
    assert values["storage_nc_per_cycle"] == pytest.approx(1e9 * AMPLITUDE * PERIOD / math.pi, rel=1e-3)


def test_segment_crossing_zero_splits_at_the_crossing():
    time = np.array([0.0, 1.0])
    current = np.array([2.0, -2.0])
    voltage = np.array([0.0, 2.0])

    # forward from 0 to 0.5 s with i = 2 - 4t and v = 2t
    assert forward(time, current, voltage) == pytest.approx((0.5, 1 / 6))
    assert forward(time, -current, voltage)[0] == pytest.approx(0.5)


# 1% times a / (1 - a) at 40 cycles over the same at the window, with a = exp(-cycles / 42), by hand
AGREEMENT_LIMITS = [(10, 0.168877), (40, 1.0)]


@pytest.mark.parametrize("window, limit", AGREEMENT_LIMITS)
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_storage_charge_agreement_limit(capsys, tmp_path, window, limit, share, passes):
    spread = share * limit
    time = grid(SETTLE + 2 * window)
    write_conduction(tmp_path, {"d1": (40, 0)}, istore=ramp(time, spread, window=window), time=time)
    write_log(tmp_path, window=window)

    code, out, err = measure(capsys, "conduction", tmp_path)

    if passes:
        assert code == 0, err
        assert figures(out)["window_agreement_pct"] == pytest.approx(spread, rel=1e-5)
    else:
        assert code == 2
        assert out == ""
        assert "storage charge per cycle" in err


@pytest.mark.parametrize("storage_share, power_share, passes", [(0.9, 0.3, True), (0.3, 0.9, True),
                                                                (1.01, 0.3, False)])
def test_power_agreement_is_the_greater_of_storage_and_power(capsys, tmp_path, storage_share, power_share, passes):
    window, limit = AGREEMENT_LIMITS[0]
    time = grid(SETTLE + 2 * window)
    write_log(tmp_path, window=window)
    write_raw(tmp_path / "power_active.raw", {"time": time, "istore": ramp(time, storage_share * limit, window=window),
                                              "pvddc": 1e-6 + 0 * time})
    write_raw(tmp_path / "power_quiet.raw", {"time": time, "istore": 0 * time,
                                             "pvddc": ramp(time, power_share * limit, window=window)})

    code, out, err = measure(capsys, "power", tmp_path)

    if passes:
        assert code == 0, err
        spread = max(storage_share, power_share) * limit
        assert figures(out)["window_agreement_pct"] == pytest.approx(spread, rel=1e-5)
    else:
        assert code == 2
        assert out == ""
        assert "storage charge per cycle" in err


@pytest.mark.parametrize("window, limit", AGREEMENT_LIMITS)
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_quiescent_power_agreement_limit(capsys, tmp_path, window, limit, share, passes):
    spread = share * limit
    time = grid(SETTLE + 2 * window)
    write_log(tmp_path, window=window)
    write_raw(tmp_path / "power_active.raw", {"time": time, "istore": half_wave(time), "pvddc": 1e-6 + 0 * time})
    write_raw(tmp_path / "power_quiet.raw", {"time": time, "istore": 0 * time,
                                             "pvddc": ramp(time, spread, window=window)})

    code, out, err = measure(capsys, "power", tmp_path)

    if passes:
        assert code == 0, err
        assert figures(out)["window_agreement_pct"] == pytest.approx(spread, rel=1e-5)
    else:
        assert code == 2
        assert out == ""
        assert "mean input power" in err


@pytest.mark.parametrize("order", [("steep", "leaky"), ("leaky", "steep")])
def test_worst_device_is_the_greater_in_either_place(capsys, tmp_path, order):
    # the steep device has the greater drop and the leaky one the greater reverse share, and each is
    # written last in one of the raw files
    devices = {"steep": (50, 0.01), "leaky": (30, 0.04)}
    write_conduction(tmp_path, {name: devices[name] for name in order})

    code, out, err = measure(capsys, "conduction", tmp_path)

    assert code == 0, err
    values = figures(out)

    # R times pi / 4 of the 1 mA peak
    assert values["drop_mv_steep"] == pytest.approx(39.27, abs=0.01)
    assert values["drop_mv_leaky"] == pytest.approx(23.56, abs=0.01)
    assert values["drop_mv"] == values["drop_mv_steep"]
    assert values["reverse_pct"] == pytest.approx(4, rel=1e-3)
    assert values["reverse_pct"] == values["reverse_pct_leaky"]


# 48.98% of a 350 mV peak's matched power, 0.35**2 / (8 * 250) = 61.25 uW. Each wave's ripple averages
# out over whole cycles.
HARVEST = {"pharvest": lambda time: 30e-6 + 5e-6 * np.sin(2 * np.pi * time / PERIOD),
           "pmatched": lambda time: 61.25e-6 * (1 - np.cos(4 * np.pi * time / PERIOD))}


def test_steady_reports_every_pump_position_and_the_worst(capsys, tmp_path):
    positions = {"d1p": (20, 0.0), "d2p": (60, 0.0), "d3p": (30, 0.02), "d4p": (40, 0.0),
                 "d1n": (25, 0.0), "d2n": (35, 0.0), "d3n": (45, 0.005), "d4n": (15, 0.0)}
    write_conduction(tmp_path, positions, raw="steady.raw", extra=HARVEST)

    code, out, err = measure(capsys, "steady", tmp_path)

    assert code == 0, err
    values = figures(out)
    for name, (resistance, reverse) in positions.items():
        assert values[f"drop_mv_{name}"] == pytest.approx(drop_by_hand(resistance), rel=1e-3)
        assert values[f"reverse_pct_{name}"] == pytest.approx(100 * reverse, rel=1e-3, abs=1e-9)
    assert values["drop_mv"] == values["drop_mv_d2p"]
    assert values["reverse_pct"] == values["reverse_pct_d3p"]
    assert values["efficiency_pct"] == pytest.approx(100 * 30 / 61.25, rel=1e-4)


@pytest.mark.parametrize("missing", ["pharvest", "pmatched"])
def test_steady_without_a_power_vector_fails(capsys, tmp_path, missing):
    extra = {name: wave for name, wave in HARVEST.items() if name != missing}
    write_conduction(tmp_path, {"d4n": (15, 0.0)}, raw="steady.raw", extra=extra)

    code, out, err = measure(capsys, "steady", tmp_path)

    assert code == 2
    assert out == ""
    assert f"no vector {missing}" in err


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_efficiency_agreement_limit(capsys, tmp_path, share, passes):
    window, limit = AGREEMENT_LIMITS[0]
    spread = share * limit
    time = grid(SETTLE + 2 * window)
    extra = {"pharvest": lambda time: 30e-6 * ramp(time, spread, window=window) / AMPLITUDE,
             "pmatched": HARVEST["pmatched"]}
    write_conduction(tmp_path, {"d4n": (15, 0.0)}, time=time, raw="steady.raw", extra=extra)
    write_log(tmp_path, window=window)

    code, out, err = measure(capsys, "steady", tmp_path)

    if passes:
        assert code == 0, err
        assert figures(out)["window_agreement_pct"] == pytest.approx(spread, rel=1e-5)
    else:
        assert code == 2
        assert out == ""
        assert "efficiency of window 1" in err


def test_efficiency_of_unequal_windows_fails(capsys, tmp_path):
    boundary = (SETTLE + WINDOW) * PERIOD
    extra = {"pharvest": lambda time: np.where(time < boundary, 30e-6, 40e-6), "pmatched": HARVEST["pmatched"]}
    write_conduction(tmp_path, {"d4n": (15, 0.0)}, raw="steady.raw", extra=extra)

    code, out, err = measure(capsys, "steady", tmp_path)

    assert code == 2
    assert out == ""
    assert "efficiency of window 1 (48.9" in err and "window 2 (65.3" in err


def test_efficiency_over_both_windows_against_hand_calculation(capsys, tmp_path):
    window, limit = AGREEMENT_LIMITS[1]
    spread = 0.9 * limit
    time = grid(SETTLE + 2 * window)
    extra = {"pharvest": lambda time: 30e-6 * ramp(time, spread, window=window) / AMPLITUDE,
             "pmatched": HARVEST["pmatched"]}
    write_conduction(tmp_path, {"d4n": (15, 0.0)}, time=time, raw="steady.raw", extra=extra)
    write_log(tmp_path, window=window)

    code, out, err = measure(capsys, "steady", tmp_path)

    assert code == 0, err
    values = figures(out)
    assert values["window_agreement_pct"] == pytest.approx(spread, rel=1e-5)

    # The harvest rises in a straight line, so its mean over both windows is its value where window 2
    # begins. Window 2's mean alone stands about half the spread higher.
    harvest = 30e-6 * ramp(np.array((SETTLE + window) * PERIOD), spread, window=window) / AMPLITUDE
    assert values["efficiency_pct"] == pytest.approx(100 * harvest / 61.25e-6, rel=1e-4)


@pytest.mark.parametrize("harvest, matched", [(30e-6, 0.0), (30e-6, -1e-12), (-30e-6, -61.25e-6)],
                         ids=["dead", "just-below-zero", "both-negative"])
def test_steady_without_a_positive_matched_load_fails(capsys, tmp_path, harvest, matched):
    extra = {"pharvest": lambda time: harvest + 0 * time, "pmatched": lambda time: matched + 0 * time}
    write_conduction(tmp_path, {"d4n": (15, 0.0)}, raw="steady.raw", extra=extra)

    code, out, err = measure(capsys, "steady", tmp_path)

    assert code == 2
    assert out == ""
    assert f"the matched load takes {matched:.6g} W" in err


def test_matched_load_against_peak_squared_over_eight_source_resistances(tmp_path):
    """The steady and power benches' matched-load lines, run alone, against V_peak^2 / (8 R_s)."""
    bench = (Path(__file__).resolve().parents[1] / "benches" / "held.inc").read_text()
    lines = [line for line in bench.splitlines() if line.split()[:1] in (["vmatch"], ["rmatchsource"], ["rmatch"])]
    assert len(lines) == 3
    deck = "\n".join([
        "* matched load", ".param vpeak=0.35 period=10m source=250", *lines,
        ".tran 10u 40m", ".meas tran matched avg par('v(match)*v(match)/source') from=0 to=40m",
        ".control", "run", "quit", ".endc", ".end", ""])

    output = spice.run(tmp_path, "matched", deck)

    matched = float(re.search(r"^matched\s*=\s*(\S+)", output, re.MULTILINE).group(1))
    assert matched == pytest.approx(0.35**2 / (8 * 250), rel=2e-3)


def test_steady_reads_no_other_bench_raw(capsys, tmp_path):
    write_conduction(tmp_path, {"d4n": (15, 0.0)})

    code, out, err = measure(capsys, "steady", tmp_path)

    assert code != 0
    assert "steady.raw: no such raw file" in err


def write_phase(folder, pulses):
    """A conduction run whose phase signal turns on at the given places of each cycle (shares of a period)."""
    time = grid()
    cycle, place = np.divmod(time / PERIOD, 1)
    phase = np.zeros_like(time)
    for number, starts in pulses.items():
        for begin in starts:
            phase[(cycle == number) & (place >= begin) & (place < begin + 0.1)] = 1.0
    for number in range(SETTLE + 2 * WINDOW):
        if number not in pulses:
            phase[(cycle == number) & (place >= 0.2) & (place < 0.3)] = 1.0
    columns = {"time": time, "i(istore)": half_wave(time), "i(i_d1)": half_wave(time), "v(vf_d1)": 20 * half_wave(time)}
    write_raw(folder / "conduction.raw", {**columns, "phase": phase})
    write_log(folder)


@pytest.mark.parametrize("pulses, irregular", [
    ({}, 0),
    ({SETTLE: [0.2, 0.6]}, 1),
    ({SETTLE + 1: []}, 1),
    ({SETTLE + 1: [], SETTLE + 2 * WINDOW - 1: [0.1, 0.4, 0.7]}, 2),
    ({0: [0.1, 0.5]}, 0),
])
def test_irregular_cycles_count_missed_and_repeated_turn_ons(capsys, tmp_path, pulses, irregular):
    write_phase(tmp_path, pulses)

    code, out, err = measure(capsys, "conduction", tmp_path)

    assert code == 0, err
    assert figures(out)["irregular_cycles"] == irregular


def remove_raw(folder):
    (folder / "conduction.raw").unlink()


def truncate_raw(folder):
    raw = folder / "conduction.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size * 2 // 3])


def garble_raw(folder):
    (folder / "conduction.raw").write_text("this is the deck's listing, not a raw file\n" * 20)


def garble_values(folder):
    raw = folder / "conduction.raw"
    header = raw.read_bytes().split(b"Binary:\n")[0]
    raw.write_bytes(header + b"Values:\n 0\tzero\n\tone\n" * 50)


def drop_vf(folder):
    time = grid()
    write_raw(folder / "conduction.raw", {"time": time, "istore": half_wave(time), "i_d1": half_wave(time)})


def drop_istore(folder):
    time = grid()
    write_raw(folder / "conduction.raw", {"time": time, "i_d1": half_wave(time), "vf_d1": half_wave(time)})


def drop_period(folder):
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "bench_period" not in line))


def garble_period(folder):
    log = folder / "run.log"
    log.write_text(re.sub(r"bench_period\s*=.*", "bench_period        =  failed", log.read_text()))


def repeat_period(folder):
    log = folder / "run.log"
    log.write_text(log.read_text() + f"bench_period        =  {2 * PERIOD:.5e}\n")


def fractional_window(folder):
    write_log(folder, window=1.5)


def shorten_run(folder):
    write_log(folder, settle=SETTLE + 1)


def reverse_device(folder):
    time = grid()
    write_raw(folder / "conduction.raw", {
        "time": time, "istore": half_wave(time),
        "i_d1": half_wave(time), "vf_d1": 40 * half_wave(time),
        "i_d2": -half_wave(time), "vf_d2": -40 * half_wave(time),
    })


def poison_istore(folder):
    time = grid()
    istore = half_wave(time)
    istore[100] = np.nan
    write_raw(folder / "conduction.raw", {"time": time, "istore": istore, "i_d1": half_wave(time), "vf_d1": half_wave(time)})


def reverse_time(folder):
    time = grid()
    time[[200, 201]] = time[[201, 200]]
    write_raw(folder / "conduction.raw", {"time": time, "istore": half_wave(time), "i_d1": half_wave(time), "vf_d1": half_wave(time)})


def sweep_instead(folder):
    sweep = grid()
    write_raw(
        folder / "conduction.raw",
        {"v-sweep": sweep, "istore": half_wave(sweep), "i_d1": half_wave(sweep), "vf_d1": half_wave(sweep)},
        plotname="DC transfer characteristic",
    )


@pytest.mark.parametrize("spoil, message", [
    (remove_raw, "no such raw file"),
    (truncate_raw, "not a readable ngspice raw file"),
    (garble_raw, "not a readable ngspice raw file"),
    (garble_values, "not a readable ngspice raw file"),
    (drop_vf, "i_d1 has no vf_d1"),
    (drop_istore, "no vector istore"),
    (drop_period, "0 bench_period lines"),
    (garble_period, "bench_period = 'failed' is not a number"),
    (repeat_period, "2 bench_period lines disagree"),
    (fractional_window, "bench_window = 1.5 must be a whole number"),
    (shorten_run, "before window 2 ends"),
    (reverse_device, "device d2 carries no forward charge"),
    (poison_istore, "istore holds NaN"),
    (reverse_time, "time runs backwards"),
    (sweep_instead, "not a transient run"),
])
def test_conduction_failures(capsys, tmp_path, conduction_run, spoil, message):
    shutil.copytree(conduction_run, tmp_path, dirs_exist_ok=True)
    spoil(tmp_path)

    code, out, err = measure(capsys, "conduction", tmp_path)

    assert code == 2
    assert out == ""
    assert err.startswith("rumpa: error:") and err.count("\n") == 1
    assert message in err


@pytest.mark.parametrize("raw, columns, message", [
    ("power_quiet.raw", None, "power_quiet.raw: no such raw file"),
    ("power_active.raw", {"istore": 1e-6}, "no vector pvddc"),
    ("power_quiet.raw", {"istore": 0.0, "pvddc": 0.0}, "zero in both windows"),
])
def test_power_failures(capsys, tmp_path, power_run, raw, columns, message):
    shutil.copytree(power_run, tmp_path, dirs_exist_ok=True)
    (tmp_path / raw).unlink()
    if columns is not None:
        time = grid()
        write_raw(tmp_path / raw, {"time": time, **{name: value + 0 * time for name, value in columns.items()}})

    code, out, err = measure(capsys, "power", tmp_path)

    assert code == 2
    assert out == ""
    assert message in err


def test_repeated_bench_lines_that_agree_pass(capsys, tmp_path, conduction_run):
    shutil.copytree(conduction_run, tmp_path, dirs_exist_ok=True)
    log = tmp_path / "run.log"
    log.write_text(log.read_text() * 2)

    code, out, err = measure(capsys, "conduction", tmp_path)

    assert code == 0, err
    assert "drop_mv" in figures(out)


def test_command_reads_the_run_folder_from_signoff_dir(conduction_run):
    environment = {**os.environ, "SIGNOFF_DIR": str(conduction_run)}
    result = subprocess.run(
        [sys.executable, "-m", "rumpa.measure", "conduction"],
        cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=60,
    )

    assert result.returncode == 0, result.stderr
    assert "drop_mv_half" in figures(result.stdout)


def test_command_without_a_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    with pytest.raises(SystemExit) as stop:
        main(["conduction"])

    assert stop.value.code == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_DIR" in err


def write_ceiling(folder, events, vf_name="vf_d4n", columns=None):
    """A ceiling run: the forward voltage is a sine of 10 mV, and in each listed cycle the gate is held at
    the given share of its supply over the given span of the period."""
    time = grid()
    cycle, place = np.divmod(time / PERIOD, 1)
    gate = np.zeros_like(time)
    for number, (level, begin, end) in events.items():
        gate[(cycle == number) & (place >= begin) & (place < end)] = level
    waves = {"time": time, vf_name: 1e-2 * np.sin(2 * np.pi * time / PERIOD), "gate": gate}
    write_raw(folder / "ceiling.raw", {**waves, **(columns or {})})
    write_log(folder)


FORWARD = (0.1, 0.4)
REVERSE = (0.6, 0.9)


@pytest.mark.parametrize("events, reverse_on, turn_on", [
    ({}, 0, 0),
    ({SETTLE: (1.0, *FORWARD)}, 0, 1),
    ({SETTLE: (1.0, *REVERSE)}, 1, 1),
    ({SETTLE: (1.0, 0.3, 0.55), SETTLE + 3: (1.0, *FORWARD)}, 1, 2),
    ({SETTLE + 1: (0.51, *REVERSE)}, 1, 1),
    ({SETTLE + 1: (0.49, *REVERSE)}, 0, 0),
    ({SETTLE - 1: (1.0, *REVERSE)}, 0, 0),
    ({SETTLE + 2 * WINDOW - 1: (1.0, *REVERSE)}, 1, 1),
])
def test_ceiling_counts_cycles_with_the_gate_on_in_reverse(capsys, tmp_path, events, reverse_on, turn_on):
    write_ceiling(tmp_path, events)

    code, out, err = measure(capsys, "ceiling", tmp_path)

    assert code == 0, err
    assert figures(out) == {"reverse_on_cycles": reverse_on, "turn_on_cycles": turn_on}


def test_ceiling_gate_just_past_zero_reverse_bias(capsys, tmp_path):
    # the gate is on over a stretch where the forward voltage stays above zero, then just below it
    time = grid()
    gate = ((time / PERIOD) % 1 > 0.45) & ((time / PERIOD) % 1 < 0.501)
    vf = 1e-2 * np.sin(2 * np.pi * time / PERIOD)
    write_raw(tmp_path / "ceiling.raw", {"time": time, "vf_d4n": vf, "gate": gate.astype(float)})
    write_log(tmp_path)

    code, out, err = measure(capsys, "ceiling", tmp_path)

    assert code == 0, err
    assert figures(out)["reverse_on_cycles"] == 2 * WINDOW
    gate = ((time / PERIOD) % 1 > 0.45) & ((time / PERIOD) % 1 < 0.4999)
    write_raw(tmp_path / "ceiling.raw", {"time": time, "vf_d4n": vf, "gate": gate.astype(float)})
    code, out, err = measure(capsys, "ceiling", tmp_path)
    assert code == 0, err
    assert figures(out)["reverse_on_cycles"] == 0


def drop_gate(folder):
    time = grid()
    write_raw(folder / "ceiling.raw", {"time": time, "vf_d4n": 0 * time})
    write_log(folder)


def two_voltages(folder):
    write_ceiling(folder, {}, columns={"vf_d3n": 0 * grid()})


def no_voltage(folder):
    write_ceiling(folder, {}, vf_name="v_d4n")


def shorten_ceiling(folder):
    write_ceiling(folder, {})
    write_log(folder, settle=SETTLE + 1)


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: write_log(folder), "ceiling.raw: no such raw file"),
    (drop_gate, "no vector gate"),
    (two_voltages, "2 vf_NAME vectors"),
    (no_voltage, "0 vf_NAME vectors"),
    (shorten_ceiling, "before window 2 ends"),
])
def test_ceiling_failures(capsys, tmp_path, spoil, message):
    spoil(tmp_path)

    code, out, err = measure(capsys, "ceiling", tmp_path)

    assert code == 2
    assert out == ""
    assert message in err


@pytest.mark.parametrize("shortfall, passes", [(0.9e-5, True), (1.1e-5, False)])
def test_run_short_of_its_last_window_by_the_end_tolerance(capsys, tmp_path, shortfall, passes):
    # bench.py allows a run to end 1e-5 of its length before window 2 ends, for the logged period's digits
    write_conduction(tmp_path, {"d1": (40, 0)}, time=grid() * (1 - shortfall))

    code, out, err = measure(capsys, "conduction", tmp_path)

    if passes:
        assert code == 0, err
        assert figures(out)["drop_mv"] == pytest.approx(drop_by_hand(40), rel=1e-3)
    else:
        assert code == 2
        assert out == ""
        assert "before window 2 ends" in err


def write_phase_shape(folder, places, levels):
    """A conduction run whose phase signal passes through the given levels (shares of its supply) at the
    given places of every cycle, straight between them."""
    time = grid()
    phase = np.interp((time / PERIOD) % 1, places, levels)
    columns = {"time": time, "i(istore)": half_wave(time), "i(i_d1)": half_wave(time), "v(vf_d1)": 20 * half_wave(time)}
    write_raw(folder / "conduction.raw", {**columns, "phase": phase})
    write_log(folder)


@pytest.mark.parametrize("places, levels", [
    ((0, 0.1, 0.6, 0.7, 0.95, 1), (0, 0, 1, 1, 0, 0)),
    ((0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 1), (0, 0, 0.5, 0.2, 1, 1, 0, 0)),
    ((0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 1), (0, 0, 0.65, 0.2, 1, 1, 0, 0)),
    ((0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 1), (0, 0, 1, 0.5, 1, 1, 0, 0)),
    ((0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 1), (0, 0, 1, 0.35, 1, 1, 0, 0)),
], ids=["slow", "low-crossed-twice", "near-high-and-back", "high-crossed-twice", "near-low-and-back"])
def test_irregular_cycles_count_one_turn_on_per_edge_through_both_levels(capsys, tmp_path, places, levels):
    write_phase_shape(tmp_path, places, levels)

    code, out, err = measure(capsys, "conduction", tmp_path)

    assert code == 0, err
    assert figures(out)["irregular_cycles"] == 0


# the deck also writes x1p, which is on no well junction
JUNCTION_NODES = ("vst", "ref", "x2p", "y1p", "x1n", "x2n", "y1n", "xdut.xd4n.xswitch.w",
                  "xdut.xd3n.xswitch.w", "xdut.xd2n.w", "xdut.xd1n.w", "xdut.xd1p.w")
COLDSTART_NODES = ("x1p", *JUNCTION_NODES)


def write_coldstart(folder, nodes, time=None, cycles=None, level=0.5, scale=10):
    """A cold-start run from node voltages, with the lines the deck prints; its window ends at the last
    time point unless cycles says otherwise."""
    time = PERIOD * np.arange(len(nodes["x1p"])) if time is None else time
    cycles = time[-1] / PERIOD if cycles is None else cycles
    write_raw(folder / "coldstart.raw", {"time": time, **{f"v({name})": wave for name, wave in nodes.items()}})
    (folder / "run.log").write_text(
        f"bench_cycles = {cycles:.10e}\n"
        f"bench_period = {PERIOD:.10e}\n"
        f"bench_level = {level:.10e}\n"
        f"bench_scale = {scale:.10e}\n"
    )


def quiet_nodes():
    """Anodes 0.3 V below their p-wells, and wells and PMOS cathodes at 0.5 V, over four time points."""
    nodes = {name: np.full(4, 0.5) for name in COLDSTART_NODES}
    for name in ("ref", "x1n", "x2n", "y1n"):
        nodes[name] = np.full(4, 0.2)
    return nodes


def test_coldstart_well_bias_against_hand_calculation(capsys, tmp_path):
    write_coldstart(tmp_path, {
        "vst": np.array([0.0, 0.1, 0.2, 0.3]),
        "ref": np.array([0.0, 0.56, 0.2, 0.0]),
        "x1p": np.array([0.0, -0.5, 0.2, 0.3]),
        "x2p": np.array([0.0, -0.007, 0.2, 0.4]),
        "y1p": np.array([0.0, 0.1, -0.025, 0.3]),
        "x1n": np.array([0.026, 0.2, 0.5, 0.6]),
        "x2n": np.array([0.0, 0.45, -0.2, 0.6]),
        "y1n": np.array([0.05, 0.15, 0.38, 0.2]),
        "xdut.xd4n.xswitch.w": np.array([0.0, -0.012, 0.3, 0.5]),
        "xdut.xd3n.xswitch.w": np.array([0.002, 0.4, 0.1, 0.9]),
        "xdut.xd2n.w": np.array([0.1, 0.2, 0.3, 0.25]),
        "xdut.xd1n.w": np.array([-0.004, 0.3, 0.6, 0.6]),
        "xdut.xd1p.w": np.array([0.2, 0.5, 0.7, 0.8]),
    })

    code, out, err = measure(capsys, "coldstart", tmp_path)

    assert code == 0, err
    expected = {
        "d4n_pwell": 12, "d4n_dnw": 12, "d3n_pwell": 50, "d3n_dnw": -2, "d2n_pwell": 80, "d2n_dnw": -100,
        "d1n_pwell": 30, "d1n_dnw": 4, "d1p_pwell": 60, "d1p_dnw": -200, "d2p_dnw": 25, "d3p_dnw": 7, "d4p_dnw": 0,
    }
    values = figures(out)
    assert values == pytest.approx({**{f"well_forward_mv_{name}": mv for name, mv in expected.items()},
                                    "well_forward_mv": 80, "vstore_v": 0.3}, abs=1e-9)


@pytest.mark.parametrize("pwell, cathode", [(0.03, 0.05), (0.05, 0.03)])
def test_coldstart_worst_junction_is_the_greater(capsys, tmp_path, pwell, cathode):
    nodes = quiet_nodes()
    nodes["x1n"][1] = 0.5 + pwell
    nodes["x2p"][2] = -cathode
    write_coldstart(tmp_path, nodes)

    code, out, err = measure(capsys, "coldstart", tmp_path)

    assert code == 0, err
    values = figures(out)
    worst = "d1n_pwell" if pwell > cathode else "d3p_dnw"
    assert values["well_forward_mv"] == pytest.approx(1000 * max(pwell, cathode), abs=1e-9)
    assert values["well_forward_mv"] == values[f"well_forward_mv_{worst}"]


@pytest.mark.parametrize("name", JUNCTION_NODES)
def test_coldstart_missing_node_fails(capsys, tmp_path, name):
    nodes = quiet_nodes()
    del nodes[name]
    write_coldstart(tmp_path, nodes)

    code, out, err = measure(capsys, "coldstart", tmp_path)

    assert code == 2
    assert out == ""
    assert f"no vector {name};" in err


def remove_coldstart_raw(folder):
    (folder / "coldstart.raw").unlink()


def garble_coldstart_raw(folder):
    (folder / "coldstart.raw").write_text("this is the deck's listing, not a raw file\n" * 20)


def truncate_coldstart_raw(folder):
    raw = folder / "coldstart.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size * 2 // 3])


@pytest.mark.parametrize("spoil, message", [
    (remove_coldstart_raw, "coldstart.raw: no such raw file"),
    (garble_coldstart_raw, "not a readable ngspice raw file"),
    (truncate_coldstart_raw, "not a readable ngspice raw file"),
])
def test_coldstart_unreadable_raw_fails(capsys, tmp_path, spoil, message):
    time = np.linspace(0, 6 * PERIOD, 1000)
    write_coldstart(tmp_path, {name: 0.5 + 0 * time for name in COLDSTART_NODES}, time=time)
    spoil(tmp_path)

    code, out, err = measure(capsys, "coldstart", tmp_path)

    assert code == 2
    assert out == ""
    assert err.startswith("rumpa: error:") and err.count("\n") == 1
    assert message in err


# A stopped run ends at 3.1 ms, the first point past the level, long before the 200 ms window ends.
STOPPED_TIME = 1e-3 * np.array([0, 0.7, 1.9, 2.6, 3.1])
STOPPED_STORAGE = np.array([0, 0.05, 0.3, 0.45, 0.6])


@pytest.mark.parametrize("level, scale, crossing", [
    (0.5, 10, 2.6e-3 + 0.5e-3 * 0.05 / 0.15),
    (0.5, 1, 2.6e-3 + 0.5e-3 * 0.05 / 0.15),
    (0.4, 10, 1.9e-3 + 0.7e-3 * 0.1 / 0.15),
    (0.3, 10, 1.9e-3),
])
def test_coldstart_start_time_against_hand_calculation(capsys, tmp_path, level, scale, crossing):
    nodes = {name: np.zeros(len(STOPPED_TIME)) for name in COLDSTART_NODES}
    nodes["vst"] = STOPPED_STORAGE
    write_coldstart(tmp_path, nodes, time=STOPPED_TIME, cycles=200, level=level, scale=scale)

    code, out, err = measure(capsys, "coldstart", tmp_path)

    assert code == 0, err
    values = figures(out)
    assert values["vstore_v"] == pytest.approx(0.6, abs=1e-9)
    assert values["start_s"] == pytest.approx(scale * crossing, rel=1e-5)


def test_coldstart_start_time_is_the_first_crossing(capsys, tmp_path):
    nodes = {name: np.zeros(5) for name in COLDSTART_NODES}
    nodes["vst"] = np.array([0.1, 0.7, 0.3, 0.9, 0.45])
    write_coldstart(tmp_path, nodes)

    code, out, err = measure(capsys, "coldstart", tmp_path)

    assert code == 0, err
    values = figures(out)
    assert values["vstore_v"] == pytest.approx(0.45, abs=1e-9)
    assert values["start_s"] == pytest.approx(10 * PERIOD * 0.4 / 0.6, rel=1e-5)


def test_coldstart_short_of_the_level_gives_the_last_value_and_no_start(capsys, tmp_path):
    time = np.linspace(0, 200 * PERIOD, 4567)
    nodes = {name: np.zeros(len(time)) for name in COLDSTART_NODES}
    nodes["vst"] = 0.42 * np.sqrt(time / time[-1])
    write_coldstart(tmp_path, nodes, time=time, cycles=200)

    code, out, err = measure(capsys, "coldstart", tmp_path)

    assert code == 0, err
    values = figures(out)
    assert values["vstore_v"] == pytest.approx(0.42, abs=1e-9)
    assert "start_s" not in values
    assert "well_forward_mv" in values


@pytest.mark.parametrize("end, passes", [(1 - 2e-6, True), (0.75, False), (0.1, False)])
def test_coldstart_run_cut_short_of_the_window_fails(capsys, tmp_path, end, passes):
    time = np.linspace(0, end * 200 * PERIOD, 1000)
    nodes = {name: np.zeros(len(time)) for name in COLDSTART_NODES}
    nodes["vst"] = 0.4 * time / time[-1]
    write_coldstart(tmp_path, nodes, time=time, cycles=200)

    code, out, err = measure(capsys, "coldstart", tmp_path)

    if passes:
        assert code == 0, err
        assert figures(out)["vstore_v"] == pytest.approx(0.4, abs=1e-9)
    else:
        assert code == 2
        assert out == ""
        assert err.startswith("rumpa: error:") and err.count("\n") == 1
        assert "before the window ends at 0.2 s" in err


def drop_log_line(name):
    def spoil(folder):
        log = folder / "run.log"
        log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith(name)))
    return spoil


def garble_log_line(name):
    def spoil(folder):
        log = folder / "run.log"
        log.write_text(re.sub(rf"{name} = .*", f"{name} = failed", log.read_text()))
    return spoil


def remove_coldstart_log(folder):
    (folder / "run.log").unlink()


@pytest.mark.parametrize("spoil, message", [
    (remove_coldstart_log, "run.log: no such log"),
    *((drop_log_line(name), f"0 {name} lines") for name in ("bench_cycles", "bench_period", "bench_level", "bench_scale")),
    *((garble_log_line(name), f"{name} = 'failed' is not a number")
      for name in ("bench_cycles", "bench_period", "bench_level", "bench_scale")),
])
def test_coldstart_log_failures(capsys, tmp_path, spoil, message):
    nodes = {name: np.zeros(len(STOPPED_TIME)) for name in COLDSTART_NODES}
    nodes["vst"] = STOPPED_STORAGE
    write_coldstart(tmp_path, nodes, time=STOPPED_TIME, cycles=200)
    spoil(tmp_path)

    code, out, err = measure(capsys, "coldstart", tmp_path)

    assert code == 2
    assert out == ""
    assert err.startswith("rumpa: error:") and err.count("\n") == 1
    assert message in err


@pytest.mark.parametrize("slope, vstore, start", [(40, 0.5, 12.5), (20, 0.4, None)])
def test_coldstart_deck_stops_at_the_level(capsys, tmp_path, slope, vstore, start):
    # the bench deck on a stand-in pump whose storage ramps at slope V/s over a 20 ms window
    deck = tmp_path / "run.sp"
    stand_in = (CASES / "measure_coldstart_pump.sp").read_text()
    deck.write_text((REPOSITORY / "benches/coldstart.sp").read_text() + stand_in + f".param slope={slope}\n.end\n")
    simulate(deck, tmp_path, "run.log")

    code, out, err = measure(capsys, "coldstart", tmp_path)

    assert code == 0, err
    values = figures(out)
    if start is None:
        assert values["vstore_v"] == pytest.approx(vstore, abs=1e-6)
        assert "start_s" not in values
    else:
        # ngspice stops at the first time point past the level, at most one 20 us step on
        assert vstore < values["vstore_v"] < vstore + slope * 20e-6
        assert values["start_s"] == pytest.approx(start, rel=1e-5)


def decay(capsys, folder):
    try:
        decay_main([str(folder)])
        code = 0
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_decay_prints_every_cycle_against_hand_calculation(capsys, tmp_path, names):
    steep, leaky = names
    write_conduction(tmp_path, {steep: (40, 0.0), leaky: (20, 0.03)})

    code, out, err = decay(capsys, tmp_path)

    assert code == 0, err
    lines = out.splitlines()[1:]
    time = grid()
    assert len(lines) == SETTLE + 2 * WINDOW
    for index, line in enumerate(lines):
        cycle, points, storage, drop, reverse = line.split()
        assert int(cycle) == index
        assert int(points) == np.count_nonzero((time >= index * PERIOD) & (time < (index + 1) * PERIOD))
        assert float(storage) == pytest.approx(1e9 * AMPLITUDE * PERIOD / math.pi, rel=1e-3)
        assert float(drop) == pytest.approx(drop_by_hand(40), rel=1e-3)
        assert float(reverse) == pytest.approx(3, rel=1e-3)


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "conduction.raw").unlink(), "0 of steady.raw, conduction.raw"),
    (lambda folder: (folder / "run.log").write_text("bench_period = ten\n"), "is not a number"),
])
def test_decay_without_a_readable_run_fails(capsys, tmp_path, spoil, message):
    write_conduction(tmp_path, {"d1": (40, 0.0)})
    spoil(tmp_path)

    code, out, err = decay(capsys, tmp_path)

    assert code == 2
    assert message in err
