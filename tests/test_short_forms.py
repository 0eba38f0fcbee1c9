import pytest

from rumpa.checks.short_forms import Record, Row, compare, main, margin, read_records, round_up, write_records

LIMITS = '''kind = "analog"

[[spec]]
name = "forward_drop"
figure = "steady.drop_mv"
max = 40

[[spec]]
name = "efficiency"
figure = "steady.efficiency_pct"
min = 35

[[spec]]
name = "efficiency_50pct"
figure = "steady.efficiency_pct"
min = 50
stretch = true

[[spec]]
name = "core_area"
figure = "pump.area_um2"
max = 50000
'''


def write_run(folder, bench, point, text):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "run.log").write_text("bench_window = 10\n")
    if text is not None:
        (run / "post.log").write_text(text)


def write_config(folder, extra=""):
    (folder / "pump.limits.toml").write_text(LIMITS)
    config = folder / "pump.toml"
    config.write_text(f'include = ["{folder / "pump.limits.toml"}", "{folder / "pump.margins.toml"}"]\n{extra}')
    return config


def run_main(capsys, arguments):
    try:
        main([str(argument) for argument in arguments])
        code = 0
    except SystemExit as stop:
        code = stop.code
    return code, *capsys.readouterr()


@pytest.mark.parametrize("order", [(0.2, -0.1), (-0.1, 0.2)])
def test_margin_of_a_maximum_is_the_greatest_long_less_short(order):
    records = [Record("steady", f"p{index}", "drop_mv", 30 + difference, 30) for index, difference in enumerate(order)]

    assert margin(records, Row("forward_drop", "steady", "drop_mv", 40, True)) == pytest.approx(0.2)


@pytest.mark.parametrize("order", [(0.3, -0.5), (-0.5, 0.3)])
def test_margin_of_a_minimum_is_the_greatest_short_less_long(order):
    records = [Record("steady", f"p{index}", "efficiency_pct", 60, 60 + difference) for index, difference in enumerate(order)]

    assert margin(records, Row("efficiency", "steady", "efficiency_pct", 35, False)) == pytest.approx(0.3)


def test_margin_is_zero_where_the_short_form_reads_on_the_failing_side():
    records = [Record("steady", "p", "drop_mv", 30, 30.4), Record("steady", "q", "drop_mv", 29, 29.1)]

    assert margin(records, Row("forward_drop", "steady", "drop_mv", 40, True)) == 0


def test_margin_of_a_figure_outside_the_comparison_is_none():
    records = [Record("steady", "p", "drop_mv", 30, 30)]

    assert margin(records, Row("active_power", "power", "active_uw", 1, True)) is None


def test_comparison_records_every_figure_and_the_points_without_a_long_value(tmp_path):
    long, short = tmp_path / "long", tmp_path / "short"
    write_run(long, "steady", "tt_vpeak_0.22", "drop_mv = 29.2\nreverse_pct = 4.16\n")
    write_run(long, "steady", "tt_vpeak_0.4", "")
    write_run(long, "coldstart", "tt_vpeak_0.35", "vstore_v = 0.5\n")
    write_run(short, "steady", "tt_vpeak_0.22", "drop_mv = 29.0\nreverse_pct = 4.2\n")
    write_run(short, "steady", "tt_vpeak_0.22_window_40", "drop_mv = 29.1\nreverse_pct = 4.18\n")
    write_run(short, "steady", "tt_vpeak_0.4", "drop_mv = 90\n")

    records, lacking = compare(long, short, {"steady"})

    assert records == [Record("steady", "tt_vpeak_0.22", "drop_mv", 29.2, 29.0),
                       Record("steady", "tt_vpeak_0.22", "reverse_pct", 4.16, 4.2),
                       Record("steady", "tt_vpeak_0.22_window_40", "drop_mv", 29.2, 29.1),
                       Record("steady", "tt_vpeak_0.22_window_40", "reverse_pct", 4.16, 4.18)]
    assert lacking == [("steady", "tt_vpeak_0.4")]


def test_comparison_round_trip_through_its_file(tmp_path):
    records = [Record("steady", "tt_vpeak_0.22", "drop_mv", 29.2, 29.0)]
    write_records(tmp_path / "pump.csv", records)

    assert read_records(tmp_path / "pump.csv") == records


@pytest.mark.parametrize("short_text, message", [
    (None, "no such post log"),
    ("drop_mv = 29.0\n", "no reverse_pct, which the long form printed"),
    ("drop_mv = 29.0\nreverse_pct = nan\n", "reverse_pct = nan is not a finite number"),
    ("drop_mv = 29.0\nrumpa: error: the bench has not settled\n", "is no 'name = number' line"),
])
def test_comparison_with_a_short_run_that_lacks_a_value_fails(capsys, tmp_path, short_text, message):
    long, short = tmp_path / "long", tmp_path / "short"
    write_run(long, "steady", "tt_vpeak_0.22", "drop_mv = 29.2\nreverse_pct = 4.16\n")
    write_run(short, "steady", "tt_vpeak_0.22", short_text)

    code, out, err = run_main(capsys, ["compare", long, short, "--bench", "steady", "--out", tmp_path / "pump.csv"])

    assert code == 2
    assert message in err
    assert not (tmp_path / "pump.csv").exists()


def test_comparison_without_the_short_run_fails(capsys, tmp_path):
    long, short = tmp_path / "long", tmp_path / "short"
    write_run(long, "steady", "tt_vpeak_0.22", "drop_mv = 29.2\n")
    write_run(long, "steady", "tt_vpeak_0.4", "drop_mv = 90\n")
    write_run(short, "steady", "tt_vpeak_0.22", "drop_mv = 29.0\n")

    code, out, err = run_main(capsys, ["compare", long, short, "--bench", "steady", "--out", tmp_path / "pump.csv"])

    assert code == 2
    assert "no run of steady at tt_vpeak_0.4, which the long form has" in err


def test_comparison_with_a_short_run_the_long_form_lacks_fails(capsys, tmp_path):
    long, short = tmp_path / "long", tmp_path / "short"
    write_run(long, "steady", "tt_vpeak_0.22", "drop_mv = 29.2\n")
    write_run(short, "steady", "tt_vpeak_0.22", "drop_mv = 29.0\n")
    write_run(short, "steady", "tt_vpeak_0.3_window_40", "drop_mv = 29.0\n")

    code, out, err = run_main(capsys, ["compare", long, short, "--bench", "steady", "--out", tmp_path / "pump.csv"])

    assert code == 2
    assert "no run of steady at tt_vpeak_0.3, which the short form has" in err


def test_goals_hold_each_binding_row_by_its_margin(capsys, tmp_path):
    config = write_config(tmp_path)
    write_records(tmp_path / "pump.csv", [
        Record("steady", "tt_vpeak_0.22", "drop_mv", 29.2, 29.0),
        Record("steady", "ff_hot_vpeak_0.22", "drop_mv", 20.01, 20.0),
        Record("steady", "tt_vpeak_0.35", "efficiency_pct", 61.1, 61.35),
    ])

    code, out, err = run_main(capsys, ["goals", config, tmp_path / "pump.csv", "--schematic", "--out", tmp_path / "pump.margins.toml"])

    assert code == 0, err
    text = (tmp_path / "pump.margins.toml").read_text()
    assert text.startswith("# Generated by python -m rumpa.checks.short_forms")
    assert 'value = "spec.forward_drop.schematic + 0.2000"\nmax = 40' in text
    assert 'value = "spec.efficiency.schematic - 0.2500"\nmin = 35' in text
    assert "efficiency_50pct" not in text
    assert "core_area" not in text


def test_goal_margin_is_rounded_up():
    assert round_up(0.00001) == 0.0001
    assert round_up(0.1234) == 0.1234


@pytest.mark.parametrize("text, message", [
    ("bench,point,figure,long,short\n", "no comparison line"),
    ("bench,point,figure\nsteady,p,drop_mv\n", "the first line must be"),
    ("bench,point,figure,long,short\nsteady,p,drop_mv,29.2\n", "line 2 has 4 fields"),
    ("bench,point,figure,long,short\nsteady,p,drop_mv,29.2,abc\n", "line 2 holds no finite"),
])
def test_goals_from_a_garbled_comparison_fail(capsys, tmp_path, text, message):
    config = write_config(tmp_path)
    (tmp_path / "pump.csv").write_text(text)

    code, out, err = run_main(capsys, ["goals", config, tmp_path / "pump.csv", "--out", tmp_path / "pump.margins.toml"])

    assert code == 2
    assert message in err
    assert not (tmp_path / "pump.margins.toml").exists()


def test_goals_from_a_missing_comparison_fail(capsys, tmp_path):
    config = write_config(tmp_path)

    code, out, err = run_main(capsys, ["goals", config, tmp_path / "pump.csv", "--out", tmp_path / "pump.margins.toml"])

    assert code == 2
    assert "no such comparison" in err


def test_goals_of_a_comparison_that_no_row_reads_fail(capsys, tmp_path):
    config = write_config(tmp_path)
    write_records(tmp_path / "pump.csv", [Record("coldstart", "tt", "vstore_v", 0.5, 0.5)])

    code, out, err = run_main(capsys, ["goals", config, tmp_path / "pump.csv", "--out", tmp_path / "pump.margins.toml"])

    assert code == 2
    assert "no row reads a figure of the comparison" in err
