import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from rumpa.errors import RumpaError
from rumpa import spice
from rumpa.gmid import lookup, sweep
from rumpa.kit import model_library

CASES = Path(__file__).parent / "cases"
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture
def tables(tmp_path):
    for device in ("nfet_01v8", "pfet_01v8_lvt"):
        shutil.copy(CASES / f"table_{device}_tt.csv", tmp_path / f"{device}_tt.csv")
    return tmp_path


@pytest.mark.parametrize("device, low, high", [("nfet_01v8", 0.1, 0.2), ("pfet_01v8_lvt", 0.0, 0.1)])
def test_weak_inversion_gm_id_against_the_slope(tables, device, low, high):
    table = lookup.load(tables, device, "tt")
    ratio = table.at("id_w", 0.5, high, 0.9) / table.at("id_w", 0.5, low, 0.9)
    slope_factor = (high - low) / (THERMAL_VOLTAGE * math.log(ratio))

    middle = table.at("gm_id", 0.5, (low + high) / 2, 0.9)

    assert 1.0 < slope_factor < 2.0
    assert middle == pytest.approx(1 / (slope_factor * THERMAL_VOLTAGE), rel=0.15)


def test_off_grid_lookup_against_an_operating_point(tables, tmp_path):
    table = lookup.load(tables, "nfet_01v8", "tt")
    point = dict(l=0.6, vgs=0.6125, vds=0.9, vsb=0.1)

    density, gm_id = sweep.operating_point("nfet_01v8", "tt", point["l"], point["vgs"], point["vds"], point["vsb"],
                                          tmp_path / "op")

    assert table.at("id_w", **point) == pytest.approx(density, rel=0.02)
    assert table.at("gm_id", **point) == pytest.approx(gm_id, rel=0.02)


def test_inverse_lookup_returns_the_asked_gm_id(tables):
    table = lookup.load(tables, "nfet_01v8", "tt")

    for target in (5.0, 12.0, 20.0):
        vgs = table.vgs_for(target, 0.5, 0.9)
        assert table.at("gm_id", 0.5, vgs, 0.9) == pytest.approx(target, rel=1e-3)
        assert table.density_for(target, 0.5, 0.9) == pytest.approx(table.at("id_w", 0.5, vgs, 0.9))

    assert table.vgs_for(20.0, 0.5, 0.9) < table.vgs_for(12.0, 0.5, 0.9)


@pytest.mark.parametrize("call, message", [
    (lambda table: table.at("id_w", 0.3, 0.5, 0.9), "l = 0.3 lies outside"),
    (lambda table: table.at("id_w", 0.5, 1.9, 0.9), "vgs = 1.9 lies outside"),
    (lambda table: table.at("id_w", 0.5, 0.5, 1.2), "vds = 1.2 lies outside"),
    (lambda table: table.at("id_w", 0.5, 0.5, 0.9, vsb=-0.1), "vsb = -0.1 lies outside"),
    (lambda table: table.at("noise", 0.5, 0.5, 0.9), "no quantity noise"),
    (lambda table: table.vgs_for(60.0, 0.5, 0.9), "gm/ID = 60.0 is outside"),
    (lambda table: table.vgs_for(0.01, 0.5, 0.9), "gm/ID = 0.01 is outside"),
    (lambda table: table.vgs_at(1e-6, 0.3, 0.9), "l = 0.3 lies outside"),
    (lambda table: table.vgs_at(1e-6, 1.0, 0.9), "l = 1.0 lies outside"),
    (lambda table: table.vgs_at(1e-6, 0.5, 0.2), "vds = 0.2 lies outside"),
    (lambda table: table.vgs_at(1e-6, 0.5, 1.2), "vds = 1.2 lies outside"),
    (lambda table: table.vgs_at(1e-6, 0.5, 0.9, vsb=-0.1), "vsb = -0.1 lies outside"),
    (lambda table: table.vgs_at(1e-6, 0.5, 0.9, vsb=0.3), "vsb = 0.3 lies outside"),
    (lambda table: table.vgs_at(1e-3, 0.5, 0.9), "ID/W = 0.001 A/um is outside"),
    (lambda table: table.vgs_at(1e-15, 0.5, 0.9), "ID/W = 1e-15 A/um is outside"),
])
def test_lookup_outside_the_grid_fails(tables, call, message):
    table = lookup.load(tables, "nfet_01v8", "tt")

    with pytest.raises(RumpaError, match=message):
        call(table)


@pytest.mark.parametrize("vgs, scale, passes", [(1.8, 0.99, True), (1.8, 1.01, False), (0.0, 1.01, True),
                                                 (0.0, 0.99, False)])
def test_density_just_past_the_ends_of_the_curve_fails(tables, vgs, scale, passes):
    table = lookup.load(tables, "nfet_01v8", "tt")
    density = scale * table.at("id_w", 0.5, vgs, 0.9)

    if passes:
        assert table.vgs_at(density, 0.5, 0.9) == pytest.approx(vgs, abs=0.025)
    else:
        with pytest.raises(RumpaError, match="is outside what L = 0.5"):
            table.vgs_at(density, 0.5, 0.9)


def gate_capacitance(length, vgs, vds, folder):
    """Cgg/W of nfet_01v8 at tt from an ngspice operating point of its own, source and body grounded."""
    name = "@m.xm.msky130_fd_pr__nfet_01v8[cgg]"
    output = spice.run(folder, "op", "\n".join([
        "* gate capacitance of nfet_01v8", f".lib {model_library()} tt", ".temp 27",
        f"vg g 0 {vgs}", f"vd d 0 {vds}", f"xm d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l={length}",
        ".control", "op", f"print {name}", ".endc", ".end", "",
    ]))
    return float(re.search(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE).group(1)) / 5


def test_gate_capacitance_against_an_operating_point(tables, tmp_path):
    built = tmp_path / "built"
    table = sweep.run("nfet_01v8", "tt", built / "run", lengths=(0.5, 1.0), vds=(0.45, 0.9), vsb=(0.0, 0.2))
    sweep.write(table, built / "nfet_01v8_tt.csv", "nfet_01v8", "tt")
    fresh = lookup.load(built, "nfet_01v8", "tt")
    committed = lookup.load(tables, "nfet_01v8", "tt")

    capacitance = gate_capacitance(1.0, 0.6, 0.9, tmp_path / "op")

    # approx's default absolute tolerance of 1e-12 would pass any femtofarad figure, so it is set to zero
    assert fresh.at("cgg_w", 1.0, 0.6, 0.9) == pytest.approx(capacitance, rel=0.02, abs=0)
    assert committed.at("cgg_w", 0.5, 0.6, 0.9) == pytest.approx(fresh.at("cgg_w", 0.5, 0.6, 0.9), rel=0.02, abs=0)


def spoil_rows(path):
    lines = path.read_text().splitlines(True)
    path.write_text("".join(lines[: len(lines) // 2]))


def spoil_text(path):
    path.write_text("\x00\x01 not a table \x02\n" * 10)


def spoil_field(column, text):
    """Overwrite one field of one row of the table."""
    def spoil(path):
        lines = path.read_text().splitlines(True)
        fields = lines[10].split(",")
        fields[column] = text
        lines[10] = ",".join(fields)
        path.write_text("".join(lines))
    return spoil


def spoil_columns(path):
    lines = path.read_text().splitlines(True)
    lines[1] = lines[1].replace("gm_id", "gmid")
    path.write_text("".join(lines))


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "no such table"),
    (spoil_rows, "do not fill a grid"),
    (spoil_text, "columns"),
    (spoil_field(5, "nan"), "NaN or infinite"),
    (spoil_columns, "columns"),
    (spoil_field(4, "-1e-12"), "not positive"),
])
def test_damaged_table_fails(tables, spoil, message):
    spoil(tables / "nfet_01v8_tt.csv")

    with pytest.raises(RumpaError, match=message):
        lookup.load(tables, "nfet_01v8", "tt")


def test_wrong_device_or_corner_fails(tables):
    with pytest.raises(RumpaError, match="unknown device nfet_nokit"):
        lookup.load(tables, "nfet_nokit", "tt")
    with pytest.raises(RumpaError, match="unknown corner sf"):
        lookup.load(tables, "nfet_01v8", "sf")
    with pytest.raises(RumpaError, match="unknown device nfet_nokit"):
        sweep.deck("nfet_nokit", "tt", "sky130A", (0.5,), (0.9,), (0.0,), 1.8, 0.025)


def test_wrong_kit_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        sweep.main(["--kit", "nokit", "--out", str(tmp_path)])

    assert stop.value.code == 2
    assert "no kit nokit" in capsys.readouterr().err


def test_unset_kit_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(SystemExit) as stop:
        sweep.main(["--out", str(tmp_path)])

    assert stop.value.code == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_pmos_table_holds_magnitudes(tables):
    table = lookup.load(tables, "pfet_01v8_lvt", "tt")

    assert table.at("vth", 0.5, 0.9, 0.9) > 0
    assert table.at("id_w", 0.5, 1.2, 0.9) > table.at("id_w", 0.5, 0.6, 0.9) > 0
    assert np.isfinite(table.at("ft", 0.5, 1.2, 0.9))
