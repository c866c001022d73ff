import gzip
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString, Group

from . import corners


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Header:
    twin: str | None
    corner: str | None
    path: Path
    library: str
    group: Group = field(repr=False, compare=False)
    time_unit_s: float
    cap_unit_f: float
    voltage_unit_v: float
    vdd: float
    temperature: float
    process: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    derate: float
    default_max_transition: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float


LIBERTY = {
    "hd": ("sky130A/libs.ref/sky130_fd_sc_hd/lib", ".lib"),
    "hdll": ("sky130_fd_sc_hdll/nldm", ".lib.gz"),
}

NETLIST = {
    "hd": "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    "hdll": "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
}

LEF = {
    "hd": "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    "hdll": "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
}

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

UNIT = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*$")

CELL_GROUP = re.compile(r"^\s*cell\s*\(")
CELL_NAME = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)')

# device parameters kept from the CDL, and those dropped as layout-only
CDL_KEPT = ("w", "l", "m", "mult", "sa", "sb", "sd")
CDL_DROPPED = ("topography", "area", "perim")

DEVICE_PREFIX = "sky130_fd_pr__"


# kit location
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT {value} is not a folder")
    return root.resolve()


def check_twin(twin):
    if twin not in corners.TWINS:
        known = ", ".join(corners.TWINS)
        raise KitError(f"unknown twin {twin!r} (known: {known})")
    return corners.TWINS[twin]


def liberty_path(twin, corner):
    prefix = check_twin(twin)
    folder, suffix = LIBERTY[twin]
    return pdk_root() / folder / f"{prefix}__{corner}{suffix}"


def check_corner(twin, corner):
    path = liberty_path(twin, corner)
    if not path.is_file():
        raise KitError(f"corner {corner}: twin {twin} has no Liberty {path}")
    if corner not in corners.CORNERS:
        known = ", ".join(corners.CORNERS)
        raise KitError(f"corner {corner} is not a study corner (known: {known}); Liberty {path}")
    return corners.CORNERS[corner]


# liberty header
def read_header(twin, corner):
    check_corner(twin, corner)
    return read_header_file(liberty_path(twin, corner), twin, corner)


def read_header_file(path, twin=None, corner=None):
    path = Path(path)
    group = _parse_header(path, _header_text(path))

    library = _text(group.args[0]) if group.args else ""
    if group.group_name != "library" or not library:
        raise KitError(f"Liberty {path}: top group is {group.group_name}({library}), not a named library")
    if twin is not None and corner is not None:
        expected = f"{check_twin(twin)}__{corner}"
        if library != expected:
            raise KitError(f"Liberty {path}: library {library} is not {expected}")

    conditions_name = _text(_attribute(group, "default_operating_conditions", path))
    matches = [g for g in group.get_groups("operating_conditions") if g.args and _text(g.args[0]) == conditions_name]
    if len(matches) != 1:
        raise KitError(f"Liberty {path}: {len(matches)} operating_conditions groups named {conditions_name}")
    conditions = matches[0]
    where = f"{path} operating_conditions({conditions_name})"

    load_unit = _attribute(group, "capacitive_load_unit", path)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"Liberty {path}: capacitive_load_unit {load_unit} is not (value, unit)")
    cap_scale = _number(load_unit[0], "capacitive_load_unit", path)
    cap_unit_f = cap_scale * _unit(f"1{_text(load_unit[1])}", "F", "capacitive_load_unit", path)

    values = dict(
        time_unit_s=_unit(_text(_attribute(group, "time_unit", path)), "s", "time_unit", path),
        cap_unit_f=cap_unit_f,
        voltage_unit_v=_unit(_text(_attribute(group, "voltage_unit", path)), "V", "voltage_unit", path),
        vdd=_number(_attribute(conditions, "voltage", where), "voltage", where),
        temperature=_number(_attribute(conditions, "temperature", where), "temperature", where),
        process=_number(_attribute(conditions, "process", where), "process", where),
        nom_voltage=_read_number(group, "nom_voltage", path),
        nom_temperature=_read_number(group, "nom_temperature", path),
        nom_process=_read_number(group, "nom_process", path),
        derate=_read_number(group, "slew_derate_from_library", path),
        default_max_transition=_read_number(group, "default_max_transition", path),
    )

    # thresholds
    for name, attribute in (
        ("input_rise", "input_threshold_pct_rise"),
        ("input_fall", "input_threshold_pct_fall"),
        ("output_rise", "output_threshold_pct_rise"),
        ("output_fall", "output_threshold_pct_fall"),
        ("slew_lower_rise", "slew_lower_threshold_pct_rise"),
        ("slew_lower_fall", "slew_lower_threshold_pct_fall"),
        ("slew_upper_rise", "slew_upper_threshold_pct_rise"),
        ("slew_upper_fall", "slew_upper_threshold_pct_fall"),
    ):
        percent = _read_number(group, attribute, path)
        if not 0 < percent < 100:
            raise KitError(f"Liberty {path}: {attribute} {percent} is outside 0 to 100")
        values[name] = percent / 100
    for edge in ("rise", "fall"):
        lower, upper = values[f"slew_lower_{edge}"], values[f"slew_upper_{edge}"]
        if lower >= upper:
            raise KitError(f"Liberty {path}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")

    # limits
    if not 0 < values["derate"] <= 1:
        raise KitError(f"Liberty {path}: slew_derate_from_library {values['derate']} is outside (0, 1]")
    for name in ("vdd", "default_max_transition"):
        if values[name] <= 0:
            raise KitError(f"Liberty {path}: {name} {values[name]} is not positive")

    return Header(twin=twin, corner=corner, path=path, library=library, group=group, **values)


def _liberty_lines(path):
    opener = gzip.open if path.name.endswith(".gz") else open
    try:
        with opener(path, "rt", encoding="utf-8") as stream:
            yield from stream
    except FileNotFoundError:
        raise KitError(f"Liberty {path} not found") from None
    except (OSError, UnicodeDecodeError, EOFError) as error:
        raise KitError(f"Liberty {path} is unreadable: {_one_line(error)}") from None


def _header_text(path):
    lines = []
    for line in _liberty_lines(path):
        if CELL_GROUP.match(line):
            return "".join(lines) + "}\n"
        lines.append(line)
    raise KitError(f"Liberty {path} has no cell group, so its header has no end")


def liberty_cells(path):
    """The names of the cell groups of the Liberty at path, read line by line."""
    matches = (CELL_NAME.match(line) for line in _liberty_lines(Path(path)))
    return {match.group(1) for match in matches if match}


def check_liberty_cells(twin, corner, cells):
    """Each cell must be in the kit Liberty of the corner, whose tables sign-off compares against."""
    path = liberty_path(twin, corner)
    present = liberty_cells(path)
    for cell in cells:
        name = f"{check_twin(twin)}__{cell}"
        if name not in present:
            raise KitError(f"corner {corner}: cell {name} is not in the kit Liberty {path}")


def _parse_header(path, text):
    # the parser counts lines from 0 and raises assertions as well as its own errors
    try:
        return parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise KitError(f"Liberty {path} header is garbled at line {error.line_num + 1}: {_parse_problem(error.e)}") from None
    except Exception as error:
        raise KitError(f"Liberty {path} header is garbled: {_parse_problem(error)}") from None


def _parse_problem(error):
    if isinstance(error, UnexpectedToken):
        return f"expected {error.expected}, found {error.actual!r}"
    if isinstance(error, UnexpectedEndOfFile):
        return "unexpected end of text"
    return f"{type(error).__name__} {_one_line(error)}".strip()


def _one_line(error):
    return " ".join(str(error).split())


def _text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _attribute(group, name, where):
    found = group.get_attributes(name)
    if not found:
        raise KitError(f"Liberty {where} lacks {name}")
    if len(found) > 1:
        raise KitError(f"Liberty {where} has {len(found)} values of {name}")
    return found[0]


def _number(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"Liberty {where}: {name} {value} is not a number")
    return float(value)


def _read_number(group, name, where):
    return _number(_attribute(group, name, where), name, where)


def _unit(text, base, name, where):
    match = UNIT.match(text)
    unit = match.group(2) if match else ""
    if not match or unit[-1:].lower() != base.lower() or unit[:-1] not in PREFIXES:
        raise KitError(f"Liberty {where}: {name} {text!r} is not a unit of {base}")
    size = float(match.group(1)) * PREFIXES[unit[:-1]]
    if size <= 0:
        raise KitError(f"Liberty {where}: {name} {text!r} is not positive")
    return size


# device models
def model_header(corner):
    if isinstance(corner, corners.Corner):
        section = corner.models
    elif corner in corners.CORNERS:
        section = corners.CORNERS[corner].models
    else:
        section = corner
    path = pdk_root() / MODEL_LIBRARY
    statements = _statements(_read_text(path, "model library"), f"{path}")

    start = [i for i, line in enumerate(statements) if _is_directive(line, ".lib") and line.split()[1:] == [section]]
    if len(start) != 1:
        raise KitError(f"model library {path} has {len(start)} .lib {section} sections")
    end = next((i for i in range(start[0] + 1, len(statements)) if _is_directive(statements[i], ".endl")), None)
    if end is None:
        raise KitError(f"model library {path}: .lib {section} has no .endl")

    # the section is written out as its own includes: ngspice 45 takes about 6 s to
    # load the .lib section and about 0.5 s for the same files included directly
    lines = []
    for line in statements[start[0] + 1:end]:
        if _is_directive(line, ".param"):
            lines.append(line)
        elif _is_directive(line, ".include") or _is_directive(line, ".inc"):
            name = line.split(None, 1)[1].strip().strip("\"'") if len(line.split()) > 1 else ""
            included = (path.parent / name).resolve()
            if not name or not included.is_file():
                raise KitError(f"model library {path}: .lib {section} includes missing file {name or '(none)'}")
            lines.append(f".include {included}")
        else:
            raise KitError(f"model library {path}: .lib {section} has an unexpected line: {line}")
    return "\n".join(lines) + "\n"


def _is_directive(line, keyword):
    words = line.split()
    return bool(words) and words[0].lower() == keyword


def _read_text(path, what):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise KitError(f"{what} {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{what} {path} is unreadable: {_one_line(error)}") from None


def _statements(text, where):
    # continuation lines join the last statement, skipping comments between them as ngspice does
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise KitError(f"{where}: continuation line with nothing to continue: {stripped}")
            statements[-1] += " " + stripped[1:].strip()
        else:
            statements.append(stripped)
    return statements


# cell netlists
def cell_netlist(twin, cell):
    name = f"{check_twin(twin)}__{cell}"
    path = pdk_root() / NETLIST[twin]
    lines = _read_text(path, "netlist").splitlines()

    starts = [i for i, line in enumerate(lines) if _is_directive(line, ".subckt") and line.split()[1:2] == [name]]
    if not starts:
        raise KitError(f"cell {cell} is not in netlist {path}")
    if len(starts) > 1:
        raise KitError(f"cell {cell} is defined {len(starts)} times in netlist {path}")
    end = next((i for i in range(starts[0] + 1, len(lines)) if _is_directive(lines[i], ".ends")), None)
    if end is None:
        raise KitError(f"cell {cell} in netlist {path} has no .ends")

    block = "\n".join(lines[starts[0]:end + 1]) + "\n"
    if twin == "hdll":
        return convert_cdl(block)
    return block


def convert_cdl(text):
    lines = []
    cell = None
    for statement in _statements(text, "CDL"):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise KitError(f"cell {cell}: .subckt inside the subcircuit")
            if len(words) < 2:
                raise KitError("CDL .subckt line has no name")
            cell = words[1]
            lines.append(" ".join([".subckt", *words[1:]]))
        elif keyword == ".ends":
            if cell is None:
                raise KitError("CDL .ends without a .subckt")
            if len(words) > 1 and words[1] != cell:
                raise KitError(f"cell {cell}: .ends names {words[1]}")
            lines.append(f".ends {cell}")
            cell = None
        elif cell is None:
            raise KitError(f"CDL line outside a subcircuit: {statement}")
        elif keyword.startswith("m"):
            lines.append(_convert_device(cell, words))
        else:
            raise KitError(f"cell {cell}: device {words[0]} is not a MOSFET")
    if cell is not None:
        raise KitError(f"cell {cell}: no .ends")
    return "\n".join(lines) + "\n"


def _convert_device(cell, words):
    device = words[0]
    positional = []
    parameters = []
    seen = set()
    for word in words[1:]:
        if "=" not in word:
            if parameters or seen:
                raise KitError(f"cell {cell}: device {device} has {word} among its parameters")
            positional.append(word)
            continue
        key, value = word.split("=", 1)
        key = key.lower()
        if key in seen or not value:
            raise KitError(f"cell {cell}: device {device} has a repeated or empty parameter {key}")
        seen.add(key)
        if key in CDL_DROPPED:
            continue
        if key not in CDL_KEPT:
            raise KitError(f"cell {cell}: device {device} has unknown parameter {key}")
        parameters.append(f"{key}={value}")

    if len(positional) != 5:
        raise KitError(f"cell {cell}: device {device} has {len(positional)} nodes and model, not 5")
    for required in ("w", "l"):
        if required not in seen:
            raise KitError(f"cell {cell}: device {device} lacks {required}")
    *nodes, model = positional
    return " ".join([f"X{device}", *nodes, DEVICE_PREFIX + model, *parameters])


def subckt_ports(netlist):
    found = [line.split() for line in _statements(netlist, "netlist") if _is_directive(line, ".subckt")]
    if len(found) != 1:
        raise KitError(f"netlist has {len(found)} .subckt lines, not 1")
    words = found[0]
    if len(words) < 2:
        raise KitError("netlist .subckt line has no name")
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return ports


# cell area
def cell_area(twin, cell):
    name = f"{check_twin(twin)}__{cell}"
    path = pdk_root() / LEF[twin]
    inside = False
    sizes = []
    for line in _read_text(path, "LEF").splitlines():
        words = line.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:2] == ["END", name]:
            break
        elif inside and words[:1] == ["SIZE"]:
            sizes.append(words)
    if not inside:
        raise KitError(f"cell {cell} has no MACRO in LEF {path}")
    if len(sizes) != 1:
        raise KitError(f"cell {cell} has {len(sizes)} SIZE lines in LEF {path}")

    words = sizes[0]
    try:
        if len(words) < 4 or words[2] != "BY":
            raise ValueError
        width, height = float(words[1]), float(words[3])
    except ValueError:
        raise KitError(f"cell {cell} in LEF {path} has an unreadable SIZE: {' '.join(words)}") from None
    return width * height
