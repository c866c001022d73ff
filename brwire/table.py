from dataclasses import dataclass

import numpy as np

# ends of an index may be missed by this much, relative, for rounding
END_TOLERANCE = 1e-9

AXIS_NAMES = {"index_1": "input transition", "index_2": "output capacitance"}
CURVE_AXIS = "index_1"


class TableError(Exception):
    pass


def _axis(name, values):
    try:
        axis = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"table {name} ({AXIS_NAMES[name]}) is not numeric: {error}") from None
    if axis.ndim != 1 or axis.size == 0:
        raise TableError(f"table {name} ({AXIS_NAMES[name]}) must be a non-empty list, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise TableError(f"table {name} ({AXIS_NAMES[name]}) holds a value that is not finite: {axis.tolist()}")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"table {name} ({AXIS_NAMES[name]}) is not strictly increasing: {axis.tolist()}")
    axis.flags.writeable = False
    return axis


@dataclass(eq=False)
class Table:
    """Values over input transition (index_1) and total output capacitance (index_2)."""

    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = _axis("index_1", self.index_1)
        self.index_2 = _axis("index_2", self.index_2)

        try:
            values = np.array(self.values, dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError(f"table values are not numeric: {error}") from None
        shape = (self.index_1.size, self.index_2.size)
        if values.shape != shape:
            raise TableError(f"table values have shape {values.shape}, expected {shape} from index_1 and index_2")
        if not np.all(np.isfinite(values)):
            row, column = np.argwhere(~np.isfinite(values))[0]
            raise TableError(f"table value at index_1[{row}], index_2[{column}] is not finite: {values[row, column]}")
        values.flags.writeable = False
        self.values = values

    def lookup(self, x1, x2):
        """Bilinear interpolation between the four surrounding points; no extrapolation."""
        low_1, high_1, weight_1 = _bracket("index_1", self.index_1, x1)
        low_2, high_2, weight_2 = _bracket("index_2", self.index_2, x2)

        lower = (1 - weight_2) * self.values[low_1, low_2] + weight_2 * self.values[low_1, high_2]
        upper = (1 - weight_2) * self.values[high_1, low_2] + weight_2 * self.values[high_1, high_2]
        return float((1 - weight_1) * lower + weight_1 * upper)

    def slope_2(self, x1, x2):
        """Slope against index_2 of the bilinear surface, at x2 taken from the interval below a grid value."""
        low_1, high_1, weight_1 = _bracket("index_1", self.index_1, x1)
        low_2, high_2, _ = _bracket("index_2", self.index_2, x2)
        if high_2 == low_2:
            raise TableError("a table of one index_2 value has no slope against it")
        span = self.index_2[high_2] - self.index_2[low_2]
        lower = (self.values[low_1, high_2] - self.values[low_1, low_2]) / span
        upper = (self.values[high_1, high_2] - self.values[high_1, low_2]) / span
        return float((1 - weight_1) * lower + weight_1 * upper)


@dataclass(eq=False)
class Curve:
    """Values over input transition alone (index_1), as a pin's receiver capacitance."""

    index_1: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = _axis(CURVE_AXIS, self.index_1)
        try:
            values = np.array(self.values, dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError(f"curve values are not numeric: {error}") from None
        if values.shape != self.index_1.shape:
            raise TableError(f"curve values have shape {values.shape}, expected {self.index_1.shape} from index_1")
        if not np.all(np.isfinite(values)):
            (point,) = np.argwhere(~np.isfinite(values))[0]
            raise TableError(f"curve value at index_1[{point}] is not finite: {values[point]}")
        values.flags.writeable = False
        self.values = values

    def lookup(self, x):
        """Linear interpolation between the two surrounding points; no extrapolation."""
        low, high, weight = _bracket(CURVE_AXIS, self.index_1, x)
        return float((1 - weight) * self.values[low] + weight * self.values[high])


def _bracket(name, axis, x):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise TableError(f"{AXIS_NAMES[name]} {x!r} for {name} is not a number") from None
    first, last = axis[0], axis[-1]
    if not np.isfinite(x) or x < first - END_TOLERANCE * abs(first) or x > last + END_TOLERANCE * abs(last):
        raise TableError(f"{AXIS_NAMES[name]} {x:.6g} lies outside {name} [{first:.6g}, {last:.6g}]")

    if axis.size == 1:
        return 0, 0, 0.0
    x = min(max(x, first), last)
    high = int(np.searchsorted(axis, x, side="left"))
    high = min(max(high, 1), axis.size - 1)
    low = high - 1
    weight = (x - axis[low]) / (axis[high] - axis[low])
    return low, high, weight
