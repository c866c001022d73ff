import copy
import math
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .table import Curve, Table, TableError

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RECEIVER_NAMES = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
                  "receiver_capacitance2_rise", "receiver_capacitance2_fall")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output")

SKY130_PG_PINS = (
    ("VGND", "primary_ground", "VGND"),
    ("VNB", "pwell", "VNB"),
    ("VPB", "nwell", "VPB"),
    ("VPWR", "primary_power", "VPWR"),
)

HEADER_ATTRIBUTES = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "default_max_transition",
    "default_operating_conditions",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
)

DIGITS = ".10g"


class LibertyError(Exception):
    pass


@dataclass
class Pin:
    """A signal pin; capacitances in the library's capacitive_load_unit."""

    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_capacitance: float | None = None
    three_state: str | None = None
    # receiver_capacitance1_rise and the like, each a Curve over input transition
    receiver_capacitance: dict | None = None


@dataclass
class Timing:
    """One timing arc; its tables are in the library's time and capacitive_load_unit."""

    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str | None = None
    tables: dict = field(default_factory=dict)


@dataclass
class CellModel:
    """A characterised cell; timings are keyed by output pin name, area is in um^2."""

    name: str
    area: float
    pins: list
    timings: dict
    pg_pins: list = field(default_factory=lambda: list(SKY130_PG_PINS))


def _text(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def _one_line(error):
    return " ".join(str(error).split())


def _number(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        raise LibertyError(f"{where} is not a finite number: {value!r}")
    return format(number, DIGITS)


def _row(values, where):
    return ", ".join(_number(value, where) for value in values)


def _quoted(name, value):
    return Attribute(name, EscapedString(value))


def _index(values, where):
    row = _row(values, where)
    written = [float(item) for item in row.split(",")]
    if any(later <= earlier for earlier, later in zip(written, written[1:])):
        raise LibertyError(f"{where} is no longer strictly increasing once written: {row}")
    return [EscapedString(row)]


# header copy

def _header_groups(header):
    source = f"kit header {header.path}"
    kit = header.group
    attributes = []
    for attribute in kit.attributes:
        if attribute.name in HEADER_ATTRIBUTES or attribute.name == "voltage_map":
            attributes.append(copy.deepcopy(attribute))

    for name in HEADER_ATTRIBUTES:
        count = len(kit.get_attributes(name))
        if count != 1:
            raise LibertyError(f"{source}: needs exactly one {name}, found {count}")
    voltages = {}
    for value in kit.get_attributes("voltage_map"):
        if not isinstance(value, list) or len(value) != 2:
            raise LibertyError(f"{source}: voltage_map {value} is not (name, voltage)")
        voltages[_text(value[0])] = value[1]

    conditions = _text(kit.get_attribute("default_operating_conditions"))
    groups = [g for g in kit.get_groups("operating_conditions") if g.args and _text(g.args[0]) == conditions]
    if len(groups) != 1:
        raise LibertyError(f"{source}: needs one operating_conditions group {conditions!r}, found {len(groups)}")
    return attributes, copy.deepcopy(groups[0]), voltages


# cell groups

def _check_cell(cell, voltages):
    where = f"cell {cell.name}"
    area = cell.area if isinstance(cell.area, (int, float)) else math.nan
    if not math.isfinite(area) or area <= 0:
        raise LibertyError(f"{where}: area {cell.area!r} is not a positive number")

    pins = {}
    for pin in cell.pins:
        if pin.name in pins:
            raise LibertyError(f"{where}: pin {pin.name} appears twice")
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"{where} pin {pin.name}: direction {pin.direction!r} is not input or output")
        if pin.direction == "output" and not pin.function:
            raise LibertyError(f"{where} pin {pin.name}: output has no function")
        if pin.direction == "input":
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if getattr(pin, name) is None:
                    raise LibertyError(f"{where} pin {pin.name}: input has no {name}")
            _check_receiver(pin, f"{where} pin {pin.name}")
        elif pin.receiver_capacitance is not None:
            raise LibertyError(f"{where} pin {pin.name}: an output carries no receiver_capacitance")
        pins[pin.name] = pin

    for output, timings in cell.timings.items():
        if output not in pins or pins[output].direction != "output":
            raise LibertyError(f"{where}: timings given for {output}, which is not an output pin")
        for timing in timings:
            arc = f"{where} arc {timing.related_pin}->{output}"
            related = pins.get(timing.related_pin)
            if related is None or related.direction != "input":
                raise LibertyError(f"{arc}: related_pin {timing.related_pin} is not an input pin")
            if timing.timing_sense not in TIMING_SENSES:
                raise LibertyError(f"{arc}: timing_sense {timing.timing_sense!r} is not one of {', '.join(TIMING_SENSES)}")
            if not timing.tables:
                raise LibertyError(f"{arc}: no tables")
            for name, table in timing.tables.items():
                if name not in TABLE_NAMES:
                    raise LibertyError(f"{arc}: table {name} is not one of {', '.join(TABLE_NAMES)}")
                if not isinstance(table, Table):
                    raise LibertyError(f"{arc} {name}: not a Table")
            for edge in ("rise", "fall"):
                if (f"cell_{edge}" in timing.tables) != (f"{edge}_transition" in timing.tables):
                    raise LibertyError(f"{arc}: cell_{edge} and {edge}_transition must come together")

    kinds = [pg_type for _, pg_type, _ in cell.pg_pins]
    for kind in ("primary_power", "primary_ground"):
        if kinds.count(kind) != 1:
            raise LibertyError(f"{where}: needs exactly one {kind} pg_pin, found {kinds.count(kind)}")
    for name, _, voltage_name in cell.pg_pins:
        if voltage_name not in voltages:
            raise LibertyError(f"{where} pg_pin {name}: voltage_name {voltage_name} has no voltage_map in the kit header")


def _check_receiver(pin, where):
    curves = pin.receiver_capacitance
    if not isinstance(curves, dict):
        raise LibertyError(f"{where}: input has no receiver_capacitance")
    missing = [name for name in RECEIVER_NAMES if name not in curves]
    if missing:
        raise LibertyError(f"{where}: receiver_capacitance lacks {', '.join(missing)}")
    extra = [name for name in curves if name not in RECEIVER_NAMES]
    if extra:
        raise LibertyError(f"{where}: receiver_capacitance table {extra[0]} is not one of {', '.join(RECEIVER_NAMES)}")
    for name in RECEIVER_NAMES:
        curve = curves[name]
        if not isinstance(curve, Curve):
            raise LibertyError(f"{where} {name}: not a Curve")
        if np.any(curve.values <= 0):
            raise LibertyError(f"{where} {name}: a capacitance is not positive: {curve.values.tolist()}")


def _curve_template(curve):
    return f"receiver_cap_{curve.index_1.size}"


def _curve_group(name, curve, where):
    return Group(
        name,
        [EscapedString(_curve_template(curve))],
        attributes=[
            Attribute("index_1", _index(curve.index_1, f"{where} {name} index_1")),
            Attribute("values", [EscapedString(_row(curve.values, f"{where} {name} values"))]),
        ],
    )


def _table_group(name, table, where):
    template = f"nldm_{table.index_1.size}x{table.index_2.size}"
    rows = [EscapedString(_row(row, f"{where} {name} values")) for row in table.values]
    return Group(
        name,
        [EscapedString(template)],
        attributes=[
            Attribute("index_1", _index(table.index_1, f"{where} {name} index_1")),
            Attribute("index_2", _index(table.index_2, f"{where} {name} index_2")),
            Attribute("values", rows),
        ],
    )


def _cell_group(cell):
    where = f"cell {cell.name}"
    power = next(name for name, pg_type, _ in cell.pg_pins if pg_type == "primary_power")
    ground = next(name for name, pg_type, _ in cell.pg_pins if pg_type == "primary_ground")

    groups = []
    for name, pg_type, voltage_name in cell.pg_pins:
        groups.append(
            Group("pg_pin", [EscapedString(name)], attributes=[
                _quoted("pg_type", pg_type),
                _quoted("voltage_name", voltage_name),
            ])
        )

    for pin in cell.pins:
        pin_where = f"{where} pin {pin.name}"
        attributes = [_quoted("direction", pin.direction)]
        for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            value = getattr(pin, name)
            if value is not None:
                text = _number(value, f"{pin_where} {name}")
                if float(text) < 0:
                    raise LibertyError(f"{pin_where}: {name} {value!r} is negative")
                attributes.append(Attribute(name, text))
        for name in ("function", "three_state"):
            value = getattr(pin, name)
            if value is not None:
                attributes.append(_quoted(name, value))
        attributes.append(_quoted("related_power_pin", power))
        attributes.append(_quoted("related_ground_pin", ground))

        receiver_groups = []
        if pin.receiver_capacitance is not None:
            curves = [_curve_group(name, pin.receiver_capacitance[name], pin_where) for name in RECEIVER_NAMES]
            receiver_groups.append(Group("receiver_capacitance", [], groups=curves))

        timing_groups = []
        for timing in cell.timings.get(pin.name, []):
            arc = f"{where} arc {timing.related_pin}->{pin.name}"
            timing_attributes = [
                _quoted("related_pin", timing.related_pin),
                _quoted("timing_sense", timing.timing_sense),
                _quoted("timing_type", timing.timing_type),
            ]
            if timing.when is not None:
                timing_attributes.append(_quoted("when", timing.when))
            tables = [
                _table_group(name, timing.tables[name], arc)
                for name in TABLE_NAMES
                if name in timing.tables
            ]
            timing_groups.append(Group("timing", [], attributes=timing_attributes, groups=tables))
        groups.append(Group("pin", [EscapedString(pin.name)], attributes=attributes,
                            groups=receiver_groups + timing_groups))

    area = Attribute("area", _number(cell.area, f"{where} area"))
    return Group("cell", [EscapedString(cell.name)], attributes=[area], groups=groups)


def _templates(cells):
    sizes = sorted({
        (table.index_1.size, table.index_2.size)
        for cell in cells
        for timings in cell.timings.values()
        for timing in timings
        for table in timing.tables.values()
    })
    templates = []
    for rows, columns in sizes:
        templates.append(
            Group("lu_table_template", [EscapedString(f"nldm_{rows}x{columns}")], attributes=[
                _quoted("variable_1", "input_net_transition"),
                _quoted("variable_2", "total_output_net_capacitance"),
                Attribute("index_1", [EscapedString(", ".join(str(i + 1) for i in range(rows)))]),
                Attribute("index_2", [EscapedString(", ".join(str(i + 1) for i in range(columns)))]),
            ])
        )
    points = sorted({
        curve.index_1.size
        for cell in cells
        for pin in cell.pins if pin.receiver_capacitance
        for curve in pin.receiver_capacitance.values()
    })
    for count in points:
        templates.append(
            Group("lu_table_template", [EscapedString(f"receiver_cap_{count}")], attributes=[
                _quoted("variable_1", "input_net_transition"),
                Attribute("index_1", [EscapedString(", ".join(str(i + 1) for i in range(count)))]),
            ])
        )
    return templates


def render_library(header, cells, generator):
    """The library text that write_library puts in the file."""
    if not cells:
        raise LibertyError(f"library {header.library}: no cells to write")
    if "\n" in generator or "*/" in generator:
        raise LibertyError(f"library {header.library}: generator {generator!r} cannot sit in a one-line comment")

    attributes, conditions, voltages = _header_groups(header)
    library = Group("library", [EscapedString(header.library)], attributes=attributes)

    names = set()
    for cell in cells:
        if cell.name in names:
            raise LibertyError(f"library {header.library}: cell {cell.name} appears twice")
        names.add(cell.name)
        _check_cell(cell, voltages)

    library.groups.append(conditions)
    library.groups.extend(_templates(cells))
    library.groups.extend(_cell_group(cell) for cell in cells)
    return f"/* brwire generated this library: {generator} */\n{library}\n"


def write_library(path, header, cells, generator):
    """Writes cells under the kit header as one library, replacing path only on success and only with other text."""
    path = Path(path)
    text = render_library(header, cells, generator)
    try:
        if path.read_text(encoding="utf-8") == text:
            return
    except (OSError, UnicodeDecodeError):
        pass

    try:
        handle = tempfile.NamedTemporaryFile(
            "w", dir=path.parent, prefix=f".{path.name}.", suffix=".tmp", delete=False, encoding="utf-8"
        )
    except OSError as error:
        raise LibertyError(f"{path}: cannot write library: {_one_line(error)}") from None

    temporary = Path(handle.name)
    try:
        with handle:
            handle.write(text)
            handle.flush()
            os.fsync(handle.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException as error:
        temporary.unlink(missing_ok=True)
        if isinstance(error, OSError):
            raise LibertyError(f"{path}: cannot write library: {_one_line(error)}") from None
        raise


# reading back

def _single(group, name, where, required):
    values = group.get_attributes(name)
    if not values:
        if required:
            raise LibertyError(f"{where}: no {name}")
        return None
    if len(values) > 1:
        raise LibertyError(f"{where}: {name} appears {len(values)} times")
    return values[0]


def _float(group, name, where, required=True):
    value = _single(group, name, where, required)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {name} {_text(value)!r} is not a number")
    return float(value)


def _string(group, name, where, required=True):
    value = _single(group, name, where, required)
    return None if value is None else _text(value)


def _array(group, name, where):
    value = group.get_attributes(name)
    if len(value) != 1 or not isinstance(value[0], list) or not value[0]:
        raise LibertyError(f"{where}: needs one {name} list")
    rows = []
    for row in value[0]:
        try:
            rows.append([float(item) for item in _text(row).replace("\\", " ").split(",")])
        except ValueError:
            raise LibertyError(f"{where}: {name} row {_text(row)!r} is not a list of numbers") from None
    if len({len(row) for row in rows}) != 1:
        raise LibertyError(f"{where}: {name} rows differ in length")
    return np.array(rows)


def _read_table(group, where):
    index_1 = _array(group, "index_1", where)
    index_2 = _array(group, "index_2", where)
    values = _array(group, "values", where)
    if index_1.shape[0] != 1 or index_2.shape[0] != 1:
        raise LibertyError(f"{where}: index_1 and index_2 must be single rows")
    try:
        return Table(index_1[0], index_2[0], values)
    except TableError as error:
        raise LibertyError(f"{where}: {error}") from None


def _read_receiver(pin_group, where):
    groups = pin_group.get_groups("receiver_capacitance")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"{where}: receiver_capacitance appears {len(groups)} times")
    curves = {}
    for curve_group in groups[0].groups:
        name = curve_group.group_name
        curve_where = f"{where} {name}"
        if name not in RECEIVER_NAMES:
            raise LibertyError(f"{where}: receiver_capacitance table {name} is not one of {', '.join(RECEIVER_NAMES)}")
        if name in curves:
            raise LibertyError(f"{curve_where}: appears twice")
        index_1 = _array(curve_group, "index_1", curve_where)
        values = _array(curve_group, "values", curve_where)
        if index_1.shape[0] != 1 or values.shape[0] != 1:
            raise LibertyError(f"{curve_where}: index_1 and values must be single rows")
        try:
            curves[name] = Curve(index_1[0], values[0])
        except TableError as error:
            raise LibertyError(f"{curve_where}: {error}") from None
    missing = [name for name in RECEIVER_NAMES if name not in curves]
    if missing:
        raise LibertyError(f"{where}: receiver_capacitance lacks {', '.join(missing)}")
    return curves


def _read_cell(group, source):
    name = _text(group.args[0]) if group.args else ""
    where = f"{source} cell {name}"
    area = _float(group, "area", where)

    pg_pins = []
    for pg_pin in group.get_groups("pg_pin"):
        pg_where = f"{where} pg_pin {_text(pg_pin.args[0]) if pg_pin.args else ''}"
        if not pg_pin.args:
            raise LibertyError(f"{pg_where}: no name")
        pg_pins.append((
            _text(pg_pin.args[0]),
            _string(pg_pin, "pg_type", pg_where),
            _string(pg_pin, "voltage_name", pg_where),
        ))
    kinds = {pg_type: pg_name for pg_name, pg_type, _ in pg_pins}

    pins = []
    timings = {}
    for pin_group in group.get_groups("pin"):
        if not pin_group.args:
            raise LibertyError(f"{where}: pin without a name")
        pin_name = _text(pin_group.args[0])
        pin_where = f"{where} pin {pin_name}"
        direction = _string(pin_group, "direction", pin_where)
        if direction not in DIRECTIONS:
            raise LibertyError(f"{pin_where}: direction {direction!r} is not input or output")
        for attribute, kind in (("related_power_pin", "primary_power"), ("related_ground_pin", "primary_ground")):
            related = _string(pin_group, attribute, pin_where)
            if related != kinds.get(kind):
                raise LibertyError(f"{pin_where}: {attribute} {related} is not the cell's {kind} pg_pin")

        capacitances = {
            attribute: _float(pin_group, attribute, pin_where, required=False)
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
        }
        pins.append(Pin(
            pin_name,
            direction,
            function=_string(pin_group, "function", pin_where, required=False),
            three_state=_string(pin_group, "three_state", pin_where, required=False),
            receiver_capacitance=_read_receiver(pin_group, pin_where),
            **capacitances,
        ))

        for timing_group in pin_group.get_groups("timing"):
            related_pin = _string(timing_group, "related_pin", pin_where + " timing")
            arc = f"{where} arc {related_pin}->{pin_name}"
            tables = {}
            for table_group in timing_group.groups:
                if table_group.group_name not in TABLE_NAMES:
                    raise LibertyError(f"{arc}: table {table_group.group_name} is not one of {', '.join(TABLE_NAMES)}")
                if table_group.group_name in tables:
                    raise LibertyError(f"{arc}: table {table_group.group_name} appears twice")
                tables[table_group.group_name] = _read_table(
                    table_group, f"{arc} {table_group.group_name}"
                )
            timings.setdefault(pin_name, []).append(Timing(
                related_pin,
                _string(timing_group, "timing_sense", arc),
                _string(timing_group, "timing_type", arc, required=False) or "combinational",
                _string(timing_group, "when", arc, required=False),
                tables,
            ))

    return CellModel(name, area, pins, timings, pg_pins)


def read_library(path):
    """Parse a library written by write_library into (library name, cell models) in its own units."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read library: {_one_line(error)}") from None
    # the parser counts lines from 0
    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"{path}: garbled at line {error.line_num + 1}: {_one_line(repr(error.e))}") from None
    except Exception as error:
        raise LibertyError(f"{path}: garbled: {type(error).__name__} {_one_line(error)}") from None

    if library.group_name != "library" or not library.args:
        raise LibertyError(f"{path}: top group is {library.group_name}, not a named library")

    cells = [_read_cell(group, str(path)) for group in library.get_groups("cell")]
    if not cells:
        raise LibertyError(f"{path}: library holds no cells")
    return _text(library.args[0]), cells
