import re

from rumpa.errors import RumpaError
from rumpa.kit import kit_file


def sheet_resistance():
    """The high-sheet poly resistance per square at the nominal corner, from the kit."""
    path, text = kit_file("continuous/parameters_res_nom.spice", "resistor parameters")
    match = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{?\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not match:
        raise RumpaError(f"{path}: no sheet resistance of res_xhigh_po")
    return float(match.group(1))


def effective_width(width):
    """Width of a high-sheet poly body as the kit's model takes it: 56 nm narrower, and narrower again
    below 0.69 um, where current crowds."""
    return width - 0.056 - 0.0672 * max(0.69 - width, 0.0)


def head_resistance(width):
    return 188.2 / (effective_width(width) + 1.41)


def resistor_ohms(length, width):
    """A high-sheet poly resistor's value, body and both heads, at the nominal corner."""
    return sheet_resistance() * (length - 0.0592) / effective_width(width) + 2 * head_resistance(width)


def resistor_length(resistance, width):
    return (resistance - 2 * head_resistance(width)) * effective_width(width) / sheet_resistance() + 0.0592
