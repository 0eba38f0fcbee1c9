import pytest

from rumpa.measure.times import main

RUSAGE = "No. of Data Rows : 2512\nTotal analysis time (seconds) = {}\nTotal elapsed time (seconds) = 99 \n"


def write_run(folder, *parts, text):
    run = folder.joinpath(*parts)
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def run_main(capsys, arguments):
    try:
        main([str(argument) for argument in arguments])
        code = 0
    except SystemExit as stop:
        code = stop.code
    return code, *capsys.readouterr()


def test_runs_add_up_by_bench_and_fault(capsys, tmp_path):
    folder = tmp_path / "pump"
    write_run(folder, "spec", "steady", "tt_vpeak_0.22", text=RUSAGE.format(12.5))
    write_run(folder, "spec", "steady", "ss_cold_vpeak_0.22", text=RUSAGE.format(40.25))
    write_run(folder, "spec", "power", "tt_vpeak_0.22", text=RUSAGE.format(7))
    write_run(folder, "faults", "pass_shrunk", "run", "spec", "steady", "tt_vpeak_0.22", text=RUSAGE.format(11))

    code, out, err = run_main(capsys, [folder])

    assert code == 0, err
    lines = out.splitlines()
    assert lines[1].split() == ["pump:pass_shrunk", "steady", "1", "11", "11"]
    assert lines[2].split() == ["pump:spec", "power", "1", "7", "7"]
    assert lines[3].split() == ["pump:spec", "steady", "2", "53", "40"]
    assert lines[4].split() == ["all", "71"]


def test_a_rerun_deck_counts_its_last_analysis_time(capsys, tmp_path):
    folder = tmp_path / "pump"
    write_run(folder, "spec", "power", "tt_vpeak_0.22", text=RUSAGE.format(3) + RUSAGE.format(8))

    code, out, err = run_main(capsys, [folder])

    assert code == 0, err
    assert out.splitlines()[-1].split() == ["all", "8"]


@pytest.mark.parametrize("text, message", [
    ("ngspice-45 done\n", "no 'Total analysis time' line"),
    (RUSAGE.format("abc"), "is not a number"),
    (RUSAGE.format("nan"), "is not a time"),
])
def test_a_run_without_its_time_fails(capsys, tmp_path, text, message):
    folder = tmp_path / "pump"
    write_run(folder, "spec", "steady", "tt_vpeak_0.22", text=RUSAGE.format(12))
    write_run(folder, "spec", "steady", "ss_cold_vpeak_0.22", text=text)

    code, out, err = run_main(capsys, [folder])

    assert code == 2
    assert message in err


def test_a_folder_without_runs_fails(capsys, tmp_path):
    code, out, err = run_main(capsys, [tmp_path])

    assert code == 2
    assert "no bench run" in err
