from pathlib import Path

import numpy as np
import pandas
from scipy.interpolate import RegularGridInterpolator

from rumpa import gmid
from rumpa.errors import RumpaError

AXES = ("l", "vsb", "vds", "vgs")

# Quantities that span decades are interpolated in their logarithm.
LOGARITHMIC = ("id_w",)


class Table:
    """One device at one corner: the sweep's quantities on its grid of L, VSB, VDS and VGS."""

    def __init__(self, path):
        self.path = Path(path)
        table = read(self.path)
        self.axes = [np.array(sorted(table[axis].unique())) for axis in AXES]
        shape = tuple(len(axis) for axis in self.axes)
        table = table.sort_values(list(AXES))
        self.grid = (np.log(self.axes[0]), *self.axes[1:])
        self.interpolators = {}
        for quantity in gmid.QUANTITIES:
            values = table[quantity].to_numpy().reshape(shape)
            if quantity in LOGARITHMIC:
                values = np.log(values)
            self.interpolators[quantity] = RegularGridInterpolator(self.grid, values, bounds_error=False, fill_value=None)

    def check(self, l, vsb, vds, vgs):
        for axis, name, value in zip(self.axes, AXES, (l, vsb, vds, vgs)):
            if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
                raise RumpaError(f"{self.path}: {name} = {value} lies outside the table's {axis[0]:g} to {axis[-1]:g}")

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        """A quantity at one point of the grid's span, interpolated; outside the span it fails."""
        if quantity not in self.interpolators:
            raise RumpaError(f"no quantity {quantity}; the tables hold {', '.join(gmid.QUANTITIES)}")
        self.check(l, vsb, vds, vgs)
        value = float(self.interpolators[quantity]([(np.log(l), vsb, vds, vgs)])[0])
        return float(np.exp(value)) if quantity in LOGARITHMIC else value

    def vgs_for(self, gm_id, l, vds, vsb=0.0):
        """The gate voltage at which gm/ID falls to the given value, on the fine grid between sweep points."""
        self.check(l, vsb, vds, self.axes[3][0])
        vgs = np.linspace(self.axes[3][0], self.axes[3][-1], 20 * (len(self.axes[3]) - 1) + 1)
        points = np.column_stack([np.full_like(vgs, np.log(l)), np.full_like(vgs, vsb), np.full_like(vgs, vds), vgs])
        curve = self.interpolators["gm_id"](points)

        # the first crossing from weak inversion downwards, past the peak of gm/ID
        peak = int(np.argmax(curve))
        below = np.flatnonzero(curve[peak:] <= gm_id)
        if gm_id > curve[peak] or not len(below):
            raise RumpaError(f"{self.path}: gm/ID = {gm_id} is outside the {curve[peak:].min():.3g} to {curve[peak]:.3g} "
                             f"that L = {l}, VDS = {vds}, VSB = {vsb} reaches")
        index = peak + below[0]
        if index == peak:
            return float(vgs[peak])
        low, high = curve[index - 1], curve[index]
        return float(vgs[index - 1] + (vgs[index] - vgs[index - 1]) * (low - gm_id) / (low - high))

    def vgs_at(self, density, l, vds, vsb=0.0):
        """The gate voltage at which ID/W reaches the given density, in A/um."""
        self.check(l, vsb, vds, self.axes[3][0])
        vgs = np.linspace(self.axes[3][0], self.axes[3][-1], 20 * (len(self.axes[3]) - 1) + 1)
        points = np.column_stack([np.full_like(vgs, np.log(l)), np.full_like(vgs, vsb), np.full_like(vgs, vds), vgs])
        curve = self.interpolators["id_w"](points)
        target = np.log(density)
        if not (curve[0] <= target <= curve[-1]) or np.any(np.diff(curve) <= 0):
            raise RumpaError(f"{self.path}: ID/W = {density:.3g} A/um is outside what L = {l}, VDS = {vds}, "
                             f"VSB = {vsb} reaches between VGS {vgs[0]:g} and {vgs[-1]:g} V")
        return float(np.interp(target, curve, vgs))

    def density_for(self, gm_id, l, vds, vsb=0.0):
        """ID/W in A/um at the given gm/ID."""
        return self.at("id_w", l, self.vgs_for(gm_id, l, vds, vsb), vds, vsb)


def read(path):
    """A table file, checked for its columns, a complete grid and finite values."""
    try:
        table = pandas.read_csv(path, comment="#")
    except FileNotFoundError:
        raise RumpaError(f"{path}: no such table; run make tables") from None
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise RumpaError(f"{path}: not a readable table ({' '.join(str(error).split())})") from None
    if tuple(table.columns) != gmid.COLUMNS:
        raise RumpaError(f"{path}: columns {', '.join(map(str, table.columns))}, not {', '.join(gmid.COLUMNS)}")
    try:
        table = table.astype(float)
    except ValueError as error:
        raise RumpaError(f"{path}: a value is not a number ({error})") from None
    if not np.isfinite(table.to_numpy()).all():
        raise RumpaError(f"{path}: the table holds NaN or infinite values")
    sizes = [table[axis].nunique() for axis in AXES]
    if min(sizes) < 2 or len(table) != np.prod(sizes) or table.duplicated(list(AXES)).any():
        raise RumpaError(f"{path}: {len(table)} rows do not fill a grid of {' x '.join(map(str, sizes))} points")
    if (table["id_w"] <= 0).any():
        raise RumpaError(f"{path}: a drain current that is not positive")
    return table


def load(folder, device, corner):
    if device not in gmid.DEVICES:
        raise RumpaError(f"unknown device {device}; the tables cover {', '.join(gmid.DEVICES)}")
    if corner not in gmid.CORNERS:
        raise RumpaError(f"unknown corner {corner}; the tables cover {', '.join(gmid.CORNERS)}")
    return Table(Path(folder) / f"{device}_{corner}.csv")
