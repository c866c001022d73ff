import json
import math
from dataclasses import dataclass
from pathlib import Path

from .characterize import CharacterizeError
from .corners import CELLS
from .files import write_if_changed

# index values are rounded to 6 significant digits, half a unit of which lets an end pass its limit by
# up to 5e-6, relative
ROUNDING = 5e-6
LEAST_POINTS = 2
AXES = ("slews", "loads")


class IndexFileError(Exception):
    pass


def _past(value, limit):
    return value > limit * (1 + ROUNDING)


def _unique_keys(pairs):
    keys = [key for key, _ in pairs]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise IndexFileError(f"{repeated[0]} is listed twice")
    return dict(pairs)


@dataclass(frozen=True)
class Index:
    path: Path
    library: str
    cells: dict

    def check_cells(self, cells):
        for cell in cells:
            if cell not in self.cells:
                raise IndexFileError(f"index {self.path} has no entry for cell {cell}")

    def check_loads(self, cell, max_capacitance):
        loads = self.cells[cell][1]
        if _past(loads[-1], max_capacitance):
            raise IndexFileError(f"index {self.path}: cell {cell}: loads end at {loads[-1]:.6g}, "
                                 f"past its measured max_capacitance {max_capacitance:.6g}")


def _axis(path, cell, name, values, limit):
    where = f"index {path}: cell {cell}: {name}"
    if not isinstance(values, list) or len(values) < LEAST_POINTS:
        raise IndexFileError(f"{where} must be a list of at least {LEAST_POINTS} numbers")
    for value in values:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise IndexFileError(f"{where}: {value!r} is not a positive number")
    for low, high in zip(values, values[1:]):
        if high <= low:
            raise IndexFileError(f"{where}: {high:.6g} follows {low:.6g}, so the axis is not strictly increasing")
    if limit is not None and _past(values[-1], limit):
        raise IndexFileError(f"{where}: {values[-1]:.6g} is past the limit {limit:.6g}")
    return tuple(float(value) for value in values)


def read(path, header, short_name):
    """The committed index at path, checked against the header's library and limits.

    short_name maps a cell name of the file, short or full, to the short name.
    """
    path = Path(path)
    try:
        data = json.loads(path.read_text(), object_pairs_hook=_unique_keys)
    except OSError as error:
        raise IndexFileError(f"index {path} can't be read: {error.strerror}") from None
    except (ValueError, IndexFileError) as error:
        raise IndexFileError(f"index {path} can't be read: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict) or "library" not in data:
        raise IndexFileError(f"index {path} holds no library and cells")
    unknown = sorted(set(data) - {"generated_by", "library", "cells"})
    if unknown:
        raise IndexFileError(f"index {path} has an unknown key {unknown[0]}")
    if data["library"] != header.library:
        raise IndexFileError(f"index {path} is for {data['library']}, not {header.library}")

    cells = {}
    for name, entry in data["cells"].items():
        try:
            cell = short_name(name)
        except CharacterizeError as error:
            raise IndexFileError(f"index {path}: {error}") from None
        if cell in cells:
            raise IndexFileError(f"index {path}: cell {cell} is listed twice")
        if cell not in CELLS:
            raise IndexFileError(f"index {path}: cell {name} is not one that brwire characterises")
        if not isinstance(entry, dict) or sorted(entry) != sorted(AXES):
            raise IndexFileError(f"index {path}: cell {name} must hold exactly {' and '.join(AXES)}")
        slews = _axis(path, cell, "slews", entry["slews"], header.default_max_transition)
        loads = _axis(path, cell, "loads", entry["loads"], None)
        cells[cell] = (slews, loads)
    return Index(path, header.library, cells)


def write(path, library, generator, done):
    data = {
        "generated_by": generator,
        "library": library,
        "cells": {item.cell: {"slews": list(item.refined.slews), "loads": list(item.refined.loads)} for item in done},
    }
    write_if_changed(Path(path), json.dumps(data, indent=1) + "\n")
