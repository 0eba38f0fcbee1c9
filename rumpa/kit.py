import os
from pathlib import Path

from rumpa.errors import RumpaError

KIT = "sky130A"

# the kit's manufacturing grid, um, on which every drawn size and every device width lies
GRID = 0.005


def pdk_root():
    """The kit's root folder, which every command that reads models or rules needs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RumpaError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    if not Path(root, KIT).is_dir():
        raise RumpaError(f"PDK_ROOT={root} holds no {KIT}")
    return Path(root)


def tech_folder(tool, kit=KIT):
    """The kit's folder for one tool under libs.tech, such as combined (ngspice) or magic."""
    return pdk_root() / kit / "libs.tech" / tool


def kit_file(relative, what, kit=KIT):
    """The text of a file of the kit's combined ngspice library."""
    path = tech_folder("combined", kit) / relative
    try:
        return path, path.read_text()
    except FileNotFoundError:
        raise RumpaError(f"{path}: the kit's {what} are missing") from None


def model_library(kit=KIT):
    """The kit's combined ngspice library, which loads several times faster than its ngspice one."""
    path = tech_folder("combined", kit) / "sky130.lib.spice"
    if not path.is_file():
        raise RumpaError(f"no kit {kit} under PDK_ROOT ({path} is missing)")
    return path


def magic_file(suffix, kit=KIT):
    """The kit's Magic start-up or technology file, sky130A.magicrc or sky130A.tech."""
    return tech_folder("magic", kit) / f"{kit}.{suffix}"
