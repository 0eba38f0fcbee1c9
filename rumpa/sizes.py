import math
import os
import tomllib
from pathlib import Path

from rumpa.errors import RumpaError

MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "res_xhigh_po")
MIN_LENGTH = 0.35
GRID = 0.005


def pdk_root():
    """The kit's root folder, which every command that reads models or rules needs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RumpaError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    if not Path(root, "sky130A").is_dir():
        raise RumpaError(f"PDK_ROOT={root} holds no sky130A")
    return Path(root)


def kit_file(relative, what, kit="sky130A"):
    """The text of a file of the kit's combined ngspice library."""
    path = pdk_root() / kit / "libs.tech" / "combined" / relative
    try:
        return path, path.read_text()
    except FileNotFoundError:
        raise RumpaError(f"{path}: the kit's {what} are missing") from None


def load(path):
    """The device sizes of design/sizes.toml, each entry checked for its model, width, length and fingers."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RumpaError(f"{path}: no such sizes file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RumpaError(f"{path}: not valid TOML ({error})") from None
    devices = {}
    for cell, entries in table.items():
        if not isinstance(entries, dict) or not entries:
            raise RumpaError(f"{path}: [{cell}] must be a table of devices")
        for name, entry in entries.items():
            devices[f"{cell}.{name}"] = device(path, f"{cell}.{name}", entry)
    if not devices:
        raise RumpaError(f"{path}: no devices")
    return table


def device(path, key, entry):
    if not isinstance(entry, dict):
        raise RumpaError(f"{path}: {key} must be a table with model, w, l")
    if entry.get("model") not in MODELS:
        raise RumpaError(f"{path}: {key}: model {entry.get('model')!r} is not one of {', '.join(MODELS)}")
    for name in ("w", "l"):
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RumpaError(f"{path}: {key}: {name} must be a positive number of um, not {value!r}")
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise RumpaError(f"{path}: {key}: {name} = {value} is off the {GRID} um grid")
    if entry["model"] != "res_xhigh_po" and entry["l"] < MIN_LENGTH:
        raise RumpaError(f"{path}: {key}: l = {entry['l']} is under the {MIN_LENGTH} um that the tables start at")
    fingers = entry.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise RumpaError(f"{path}: {key}: fingers must be a whole number of at least 1, not {fingers!r}")
    finger = entry["w"] / fingers
    if abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise RumpaError(f"{path}: {key}: a finger of {finger} um is off the {GRID} um grid")
    return entry
