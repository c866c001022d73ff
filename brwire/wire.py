import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit

LAYERS = ("met1", "met4")
RC_CORNERS = ("nom", "max", "min")

TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{rc}.tlef"

# leading keywords of the statement each value comes from
STATEMENTS = {
    "WIDTH": ("WIDTH",),
    "RPERSQ": ("RESISTANCE", "RPERSQ"),
    "CPERSQDIST": ("CAPACITANCE", "CPERSQDIST"),
    "EDGECAPACITANCE": ("EDGECAPACITANCE",),
}
UNITS = {"CAPACITANCE": "PICOFARADS", "RESISTANCE": "OHMS"}
PICOFARAD = 1e-12

LENGTH_MIN_UM = 20.0
LENGTH_MAX_UM = 4000.0

TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+|(?P<stray>")')


class WireError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    path: str
    line: int
    text: str


@dataclass(frozen=True)
class Wire:
    layer: str
    rc: str
    width_um: float
    ohm_per_um: float
    farad_per_um: float
    sources: dict

    def resistance_ohm(self, length_um):
        return self.ohm_per_um * _length(length_um)

    def capacitance_f(self, length_um):
        return self.farad_per_um * _length(length_um)


def _length(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise WireError(f"wire length {value!r} um is not a positive finite number")
    return float(value)


# kit location
def check_rc(rc):
    if rc not in RC_CORNERS:
        known = ", ".join(RC_CORNERS)
        raise WireError(f"unknown RC corner {rc!r} (known: {known})")
    return rc


def tech_lef_path(rc):
    return kit.pdk_root() / TECH_LEF.format(rc=check_rc(rc))


# reading
def read_wire(layer, rc, path=None):
    check_rc(rc)
    path = tech_lef_path(rc) if path is None else Path(path)
    return _wire(_parse(path), layer, rc)


def read_wires(rc):
    path = tech_lef_path(rc)
    parsed = _parse(path)
    return {layer: _wire(parsed, layer, rc) for layer in LAYERS}


def _wire(parsed, layer, rc):
    path, layers = parsed
    if layer not in layers:
        raise WireError(f"tech LEF {path} has no LAYER {layer}")
    start, statements = layers[layer]
    where = f"tech LEF {path} line {start}: layer {layer}"

    kinds = [words[1:] for _, words in statements if words[0] == "TYPE"]
    if len(kinds) != 1:
        raise WireError(f"{where} has {len(kinds)} TYPE statements, not 1")
    if kinds[0] != ["ROUTING"]:
        raise WireError(f"{where} is TYPE {' '.join(kinds[0])}, not ROUTING")

    # each statement present is checked before any absent one is named, since a dropped ;
    # merges two statements and the first of them is the line to point at
    sources = {}
    values = {}
    for name, keywords in STATEMENTS.items():
        found = [(line, words) for line, words in statements if tuple(words[:len(keywords)]) == keywords]
        if not found:
            continue
        if len(found) > 1:
            raise WireError(f"tech LEF {path} line {found[1][0]}: layer {layer} has a second {' '.join(keywords)} "
                            f"(first at line {found[0][0]})")
        line, words = found[0]
        text = " ".join(words) + " ;"
        if len(words) != len(keywords) + 1:
            raise WireError(f"tech LEF {path} line {line}: layer {layer} statement {text!r} is not "
                            f"{' '.join(keywords)} and one value")
        value = _number(words[-1], f"tech LEF {path} line {line}: layer {layer} {' '.join(keywords)}")
        if value <= 0:
            raise WireError(f"tech LEF {path} line {line}: layer {layer} {' '.join(keywords)} {words[-1]} is not positive")
        values[name] = value
        sources[name] = Source(str(path), line, text)
    for name, keywords in STATEMENTS.items():
        if name not in values:
            raise WireError(f"{where} lacks {' '.join(keywords)}")

    width = values["WIDTH"]
    return Wire(
        layer=layer,
        rc=rc,
        width_um=width,
        ohm_per_um=values["RPERSQ"] / width,
        farad_per_um=(values["CPERSQDIST"] * width + 2 * values["EDGECAPACITANCE"]) * PICOFARAD,
        sources=sources,
    )


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise WireError(f"{where} value {word!r} is not a number") from None
    if not math.isfinite(value):
        raise WireError(f"{where} value {word!r} is not finite")
    return value


def _parse(path):
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise WireError(f"tech LEF {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WireError(f"tech LEF {path} is unreadable: {' '.join(str(error).split())}") from None

    layers = {}
    units = None
    block = None
    for number, line in enumerate(text.splitlines(), 1):
        words = _tokens(path, number, line)
        if not words:
            continue

        # top level
        if block is None:
            if words == ["END", "LIBRARY"]:
                break
            if words[-1] == ";":
                continue
            if words[0] == "END":
                raise WireError(f"tech LEF {path} line {number}: {' '.join(words)} closes no block")
            name = words[1] if len(words) > 1 else words[0]
            block = (words[0], name, number, [], [])
            continue

        # inside a block
        keyword, name, start, statements, pending = block
        if words == ["END", name]:
            if pending:
                raise WireError(f"tech LEF {path} line {pending[0][1]}: statement {pending[0][0]} has no ;")
            if keyword == "LAYER":
                if name in layers:
                    raise WireError(f"tech LEF {path} line {start}: second LAYER {name} (first at line {layers[name][0]})")
                layers[name] = (start, statements)
            elif keyword == "UNITS":
                if units is not None:
                    raise WireError(f"tech LEF {path} line {start}: second UNITS block (first at line {units[0]})")
                units = (start, statements)
            block = None
            continue
        if keyword not in ("LAYER", "UNITS"):
            continue
        for word in words:
            if word != ";":
                pending.append((word, number))
            elif not pending:
                raise WireError(f"tech LEF {path} line {number}: ; with no statement")
            else:
                statements.append((pending[0][1], [item for item, _ in pending]))
                pending.clear()

    if block is not None:
        keyword, name, start, _, _ = block
        raise WireError(f"tech LEF {path} line {start}: {keyword} {name} has no END {name}")
    _check_units(path, units)
    return path, layers


def _tokens(path, number, line):
    words = []
    for match in TOKEN.finditer(line):
        if match.group("stray"):
            raise WireError(f"tech LEF {path} line {number}: unmatched quote")
        if match.group().startswith("#"):
            break
        words.append(match.group())
    return words


def _check_units(path, units):
    if units is None:
        raise WireError(f"tech LEF {path} has no UNITS block")
    start, statements = units
    for quantity, unit in UNITS.items():
        found = [(line, words) for line, words in statements if words[0] == quantity]
        if len(found) != 1:
            raise WireError(f"tech LEF {path} line {start}: UNITS has {len(found)} {quantity} statements, not 1")
        line, words = found[0]
        # values are taken as written, so any other unit or scale is refused rather than converted
        if len(words) != 3 or words[1] != unit or _number(words[2], f"tech LEF {path} line {line}: UNITS {quantity}") != 1:
            raise WireError(f"tech LEF {path} line {line}: UNITS {' '.join(words)} is not {quantity} {unit} 1")


# length limit
def load_limit_um(wire, max_capacitance_f, receiver_f):
    for name, value in (("max_capacitance", max_capacitance_f), ("receiver capacitance", receiver_f)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
            raise WireError(f"{name} {value!r} F is not a finite number of at least 0")

    def fits(length):
        return wire.capacitance_f(length) + receiver_f <= max_capacitance_f

    if not fits(LENGTH_MIN_UM):
        raise WireError(
            f"{wire.layer} at RC {wire.rc}: {LENGTH_MIN_UM:g} um of wire ({wire.capacitance_f(LENGTH_MIN_UM) * 1e15:.4g} fF) "
            f"and a receiver of {receiver_f * 1e15:.4g} fF exceed max_capacitance {max_capacitance_f * 1e15:.4g} fF")
    if fits(LENGTH_MAX_UM):
        return LENGTH_MAX_UM

    # the quotient can round one step past the limit, so step back until the load fits
    length = (max_capacitance_f - receiver_f) / wire.farad_per_um
    while not fits(length):
        length = math.nextafter(length, 0.0)
    return max(length, LENGTH_MIN_UM)


# report
def wire_report_lines(wires):
    if isinstance(wires, dict):
        wires = wires.values()
    lines = [
        f"| Layer | RC corner | Width (um) | R (ohm/um) | C (fF/um) | File | Lines of {', '.join(STATEMENTS)} |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for wire in wires:
        files = {_place(wire.sources[name].path) for name in STATEMENTS}
        if len(files) != 1:
            raise WireError(f"{wire.layer} at RC {wire.rc}: values come from more than one file")
        numbers = ", ".join(str(wire.sources[name].line) for name in STATEMENTS)
        lines.append(f"| {wire.layer} | {wire.rc} | {wire.width_um:g} | {wire.ohm_per_um:.4g} | "
                     f"{wire.farad_per_um * 1e15:.4g} | {files.pop()} | {numbers} |")
    return lines


def _place(name):
    # kit files are named from the kit root so that a report reads the same on every machine
    path = Path(name)
    try:
        root = kit.pdk_root()
    except kit.KitError:
        root = None
    if root is not None and path.is_relative_to(root):
        return f"$PDK_ROOT/{path.relative_to(root)}"
    return str(name)
