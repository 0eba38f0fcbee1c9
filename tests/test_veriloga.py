import shutil
import subprocess
from pathlib import Path

import pytest

from rumpa import spice
from rumpa.kit import model_library, tech_folder
from rumpa.measure.bench import read_log
from rumpa.measure.figures import conduction

REPOSITORY = Path(__file__).parent.parent
MODEL = REPOSITORY / "views" / "active_diode.va"
FAULT = Path(__file__).parent / "faults" / "veriloga_sign.patch"

# the model's corner numbers
CORNERS = {"tt": 0, "ff_hot": 2}

# The model's drop came within 1.4% and its reverse share within 1.5% of the transistor bench's at tt
# and ff_hot. The swapped turn-off threshold moved the reverse share 17% at tt and 5.3% at ff_hot but
# the drop only 1.6 to 1.8%, so the reverse share is the figure that catches it.
DROP_TOLERANCE = 0.02
REVERSE_TOLERANCE = 0.03


def corner_lines(corner):
    """The kit's models at tt, or at ff_hot with the low resistor and capacitor corners as the sign-off
    runs it."""
    if corner == "tt":
        return [f".lib {model_library()} tt", ".temp 27"]
    kit = tech_folder("combined")
    names = [f"continuous/parameters_{kind}" for kind in ("fet_ff", "res_low", "cap_low")]
    names += [f"continuous/models_{kind}" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += ["corners/ff", "corners/ff/specialized_cells", "rescap/res_low__cap_low", "rescap/res_low__cap_low__lin"]
    return [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            *(f".include {kit / name}.spice" for name in names), ".temp 85"]


def run_conduction(folder, lines, init=()):
    """Figures of the conduction bench at 220 mV and 1.2 V with the given cell lines."""
    deck = ["* conduction bench", *lines, ".param vdd=1.2 vpeak=0.22",
            f".include {REPOSITORY / 'benches' / 'conduction.sp'}", ".end", ""]
    init = [f"setcs sourcepath = ( $sourcepath '{REPOSITORY}' )", *init]
    spice.run(folder, "run", "\n".join(deck), init=init)
    return conduction(folder, read_log(folder / "run.log"))


def compile_model(source, target):
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        pytest.fail("openvaf is not on PATH")
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target


def run_model(folder, library, corner):
    lines = [f".model active_diode_model active_diode corner={CORNERS[corner]}",
             f".include {REPOSITORY / 'views' / 'active_diode.spice'}"]
    return run_conduction(folder, lines, init=[f"osdi {library}"])


def differences(model, transistor):
    return (abs(model["drop_mv"] / transistor["drop_mv"] - 1),
            abs(model["reverse_pct"] / transistor["reverse_pct"] - 1))


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return compile_model(MODEL, tmp_path_factory.mktemp("veriloga") / "active_diode.osl")


@pytest.fixture(scope="module")
def transistor(tmp_path_factory):
    figures = {}
    for corner in CORNERS:
        lines = corner_lines(corner) + [f".include {REPOSITORY / 'cells' / name}.spice" for name in ("switch_n", "active_diode")]
        figures[corner] = run_conduction(tmp_path_factory.mktemp(f"transistor_{corner}"), lines)
    return figures


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="openvaf is not on PATH"):
        compile_model(MODEL, tmp_path / "active_diode.osl")


@pytest.mark.parametrize("corner", CORNERS)
def test_model_against_transistor_bench(library, transistor, corner, tmp_path):
    model = run_model(tmp_path, library, corner)
    drop, reverse = differences(model, transistor[corner])
    assert drop <= DROP_TOLERANCE, (model, transistor[corner])
    assert reverse <= REVERSE_TOLERANCE, (model, transistor[corner])


def test_swapped_turn_off_threshold_fails(transistor, tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")

    # patched copy
    copy = tmp_path / "copy"
    (copy / "views").mkdir(parents=True)
    shutil.copy(MODEL, copy / "views" / "active_diode.va")
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    library = compile_model(copy / "views" / "active_diode.va", tmp_path / "swapped.osl")

    for corner in CORNERS:
        drop, reverse = differences(run_model(tmp_path / corner, library, corner), transistor[corner])
        assert drop > DROP_TOLERANCE or reverse > REVERSE_TOLERANCE, corner
