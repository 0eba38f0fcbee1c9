import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rumpa import gmid
from rumpa.errors import RumpaError

# the pump's slave switches, and for each phase the active diode that senses it with its gate drive
# as a share of the storage
PUMP_POSITIONS = ("d2n", "d1n", "d1p", "d2p", "d3p", "d4p")
SENSED = {"b": ("d4n", 1.0), "t": ("d3n", 0.75)}


@dataclass(frozen=True)
class Corner:
    name: str
    table: str
    temp: float


@dataclass(frozen=True)
class Spec:
    vpeak: float
    storage: float
    drop_limit: float
    corners: tuple


def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RumpaError(f"{path}: no such {what}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RumpaError(f"{path}: the {what} is not valid TOML ({error})") from None


def read_spec(path):
    """The drop row's operating point and the corners, from the locked specification of the cell."""
    table = read_toml(path, "specification")
    rows = [row for row in table.get("spec", []) if isinstance(row, dict) and row.get("name") == "forward_drop"]
    if len(rows) != 1:
        raise RumpaError(f"{path}: the specification needs one forward_drop row, not {len(rows)}")
    row = rows[0]
    point = row.get("at", {})
    try:
        vpeak, storage, limit = float(point["vpeak"]), float(point["vdd"]), float(row["max"]) / 1000
    except (KeyError, TypeError, ValueError):
        raise RumpaError(f"{path}: the forward_drop row needs a max and at = {{vpeak, vdd}} as single numbers") from None

    corners = []
    for entry in table.get("corner", []):
        process, temp = entry.get("process"), entry.get("temp")
        if process not in gmid.CORNERS:
            raise RumpaError(f"{path}: corner {entry.get('name')} has process {process!r}, which the tables lack")
        if temp != gmid.CORNERS[process]:
            raise RumpaError(f"{path}: corner {entry.get('name')} is at {temp} C, the tables of {process} at "
                             f"{gmid.CORNERS[process]} C")
        corners.append(Corner(entry["name"], process, float(temp)))
    if not corners:
        raise RumpaError(f"{path}: the specification names no corner")
    return Spec(vpeak, storage, limit, tuple(corners))


def design_options(parser):
    """The inputs that every sizing command reads."""
    parser.add_argument("--spec", default="signoff/active_diode.limits.toml")
    parser.add_argument("--targets", default="design/targets.toml")
    parser.add_argument("--tables", default="build/tables")


def read_targets(path):
    targets = read_toml(path, "design targets")
    for section in ("pump", "pass", "selector", "comparator", "driver", "switch_p", "startup", "pump_switches", "clamp"):
        if not isinstance(targets.get(section), dict):
            raise RumpaError(f"{path}: the design targets need a [{section}] table")
    check_pump_switches(path, targets["pump_switches"])
    check_startup(path, targets["startup"])
    check_clamp(path, targets["clamp"])
    return targets


def number(item):
    return isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)


def check_pump_switches(path, switches):
    """Fails unless [pump_switches] holds the band of each phase, the storage range, the wake supplies,
    the bounds, the lengths and every slave position."""
    where = f"{path}: [pump_switches]"
    known = {"band", "storage_range", "wake_supplies", "leakage_share", "finger_width", "lengths", *PUMP_POSITIONS}
    unknown = sorted(set(switches) - known)
    if unknown:
        raise RumpaError(f"{where}: unknown entries {', '.join(unknown)}")
    bands = switches.get("band")
    if not (isinstance(bands, dict) and set(bands) == set(SENSED)):
        raise RumpaError(f"{where}: band must give each phase ({', '.join(SENSED)}) its edges, not {bands!r}")
    for phase, band in bands.items():
        if not (isinstance(band, list) and len(band) == 2 and all(map(number, band)) and 0 < band[0] < band[1]):
            raise RumpaError(f"{where}: band of phase {phase} must be two positive numbers, the lower first, "
                             f"not {band!r}")
    storage = switches.get("storage_range")
    if not (isinstance(storage, list) and len(storage) == 2 and all(map(number, storage))
            and 0 < storage[0] <= storage[1]):
        raise RumpaError(f"{where}: storage_range must be two positive voltages, the lower first, not {storage!r}")
    wake = switches.get("wake_supplies")
    if not (isinstance(wake, list) and wake and all(number(supply) and supply > 0 for supply in wake)):
        raise RumpaError(f"{where}: wake_supplies must be a list of positive voltages, not {wake!r}")
    for key in ("leakage_share", "finger_width"):
        if not (number(switches.get(key)) and switches[key] > 0):
            raise RumpaError(f"{where}: {key} must be a positive number, not {switches.get(key)!r}")
    lengths = switches.get("lengths")
    if not (isinstance(lengths, list) and lengths and all(number(length) and length in gmid.LENGTHS
                                                          for length in lengths)):
        raise RumpaError(f"{where}: lengths must be a list of the tables' lengths "
                         f"({', '.join(map(str, gmid.LENGTHS))} um), not {lengths!r}")

    for name in PUMP_POSITIONS:
        entry = switches.get(name)
        if not isinstance(entry, dict):
            raise RumpaError(f"{where}: no {name} = {{phase, drive, models, idles}}")
        if entry.get("phase") not in SENSED:
            raise RumpaError(f"{where}: {name} has phase {entry.get('phase')!r}, not one of {', '.join(SENSED)}")
        drive = entry.get("drive")
        if not (number(drive) and 0 < drive <= 1):
            raise RumpaError(f"{where}: {name} has drive {drive!r}, not a share of the storage over 0 and up to 1")
        models = entry.get("models")
        if not (isinstance(models, list) and models and all(model in gmid.DEVICES for model in models)):
            raise RumpaError(f"{where}: {name} has models {models!r}, not a list of {', '.join(gmid.DEVICES)}")
        if not isinstance(entry.get("idles"), bool):
            raise RumpaError(f"{where}: {name} has idles {entry.get('idles')!r}, not true or false")
        unknown = sorted(set(entry) - {"phase", "drive", "models", "idles"})
        if unknown:
            raise RumpaError(f"{where}: {name} has unknown entries {', '.join(unknown)}")


CLAMP_NUMBERS = ("knee", "knee_current", "knee_tolerance", "knee_max", "idle_supply", "idle_current", "divider",
                 "common", "resistor_width")
CLAMP_DEVICES = ("high", "low", "tail", "mirror", "inverter_p", "inverter_n", "shunt")


def check_clamp(path, clamp):
    """Fails unless [clamp] holds its knee, bounds, divider, starting gaps and a model and size for each device."""
    where = f"{path}: [clamp]"
    unknown = sorted(set(clamp) - {*CLAMP_NUMBERS, *CLAMP_DEVICES, "gap_start"})
    if unknown:
        raise RumpaError(f"{where}: unknown entries {', '.join(unknown)}")
    for key in CLAMP_NUMBERS:
        if not (number(clamp.get(key)) and clamp[key] > 0):
            raise RumpaError(f"{where}: {key} must be a positive number, not {clamp.get(key)!r}")
    if not clamp["knee"] < clamp["knee_max"]:
        raise RumpaError(f"{where}: knee {clamp['knee']} must lie under knee_max {clamp['knee_max']}")
    gaps = clamp.get("gap_start")
    if not (isinstance(gaps, list) and len(gaps) == 2 and all(number(gap) and gap > 0 for gap in gaps)
            and gaps[0] != gaps[1]):
        raise RumpaError(f"{where}: gap_start must be two different positive shares, not {gaps!r}")
    for name in CLAMP_DEVICES:
        device = clamp.get(name)
        if not (isinstance(device, dict) and device.get("model") in gmid.DEVICES
                and all(number(device.get(key)) and device[key] > 0 for key in ("w", "l"))):
            raise RumpaError(f"{where}: {name} must be {{model, w, l}} with a model of the tables, not {device!r}")


def check_startup(path, startup):
    """Fails unless [startup] holds the forward voltage, the resistance target and a model for each type."""
    where = f"{path}: [startup]"
    unknown = sorted(set(startup) - {"forward", "resistance", "nmos", "pmos"})
    if unknown:
        raise RumpaError(f"{where}: unknown entries {', '.join(unknown)}")
    for key in ("forward", "resistance"):
        if not (number(startup.get(key)) and startup[key] > 0):
            raise RumpaError(f"{where}: {key} must be a positive number, not {startup.get(key)!r}")
    for kind in ("nmos", "pmos"):
        model = startup.get(kind)
        if not (isinstance(model, str) and model in gmid.DEVICES and model.startswith(kind[0])):
            raise RumpaError(f"{where}: {kind} must name one of the tables' {kind[0]}fet devices, not {model!r}")
