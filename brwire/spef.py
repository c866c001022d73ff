import math
import numbers
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import __version__, corners, files, reduce

STA_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "stage.tcl"

NET = "line"
DRIVER = "u_drv"
RECEIVER = "u_rcv"
RECEIVER_INPUT = "A"
RECEIVER_OUTPUT = "Y"
INPUT_PORT = "in"
OUTPUT_PORT = "out"
CLOCK = "vclk"
CLOCK_PERIOD = 10.0
DIGITS = ".8g"

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
CELL = re.compile(r"(sky130_fd_sc_[a-z]+)__\w+")

# IEEE Standard for Verilog Hardware Description Language (1364-2005), Annex B
VERILOG_KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign default
    defparam design disable edge else end endcase endconfig endfunction endgenerate endmodule endprimitive
    endspecify endtable endtask event for force forever fork function generate genvar highz0 highz1 if ifnone
    incdir include initial inout input instance integer join large liblist library localparam macromodule
    medium module nand negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge
    primitive pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real realtime reg
    release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled signed small specify specparam
    strong0 strong1 supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg
    unsigned use uwire vectored wait wand weak0 weak1 while wire wor xnor xor
""".split())

# the figures are compared in these units, so a library in other units is refused
STA_UNITS = {"time": "1ns", "capacitance": "1pF", "resistance": "1kohm"}

# figures are printed with 8 decimals from single precision
TOLERANCE = 2e-5

SECTIONS = ("units", "lumped", "annotation", "net", "driver", "receiver")
SECTION = re.compile(r"^== (\w+)$")
UNIT = re.compile(r"^ (\w+) (\S+)$")
ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$")
PI_MODEL = re.compile(r"^Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)$")
DELAY = re.compile(r"^Delay = (\S+)$")
SLEW = re.compile(r"^Slew = (\S+)$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
LISTED = re.compile(r"^ +(\S+)$")
CAPACITANCE = re.compile(r"^ (Pin|Wire|Total) capacitance: ([0-9.]+)(?:-([0-9.]+))?$")
EDGES = {"^": "rise", "v": "fall"}


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class StageNet:
    design: str
    driver: str
    driver_input: str
    driver_output: str
    receiver: str
    resistance_ohm: float
    capacitance_f: float
    sections: int
    input_slew: float
    output_load: float
    side: tuple = ()


def check_stage(net):
    design = net.design
    if not isinstance(design, str) or not design:
        raise SpefError("stage: empty design name")
    if not IDENTIFIER.fullmatch(design) or design in VERILOG_KEYWORDS:
        raise SpefError(f"stage {design!r}: design name is not a Verilog identifier")

    match = CELL.fullmatch(net.driver) if isinstance(net.driver, str) else None
    if match is None or match.group(1) not in corners.TWINS.values():
        raise SpefError(f"stage {design}: driver {net.driver!r} is not a cell of the {' or '.join(corners.TWINS)} twin")
    receiver = f"{match.group(1)}__inv_2"
    if net.receiver != receiver:
        raise SpefError(f"stage {design}: receiver {net.receiver!r} is not {receiver}, the inv_2 of the driver's twin")
    if design in (net.driver, net.receiver):
        raise SpefError(f"stage {design}: design name is a cell name")

    for role, pin in (("driver input", net.driver_input), ("driver output", net.driver_output)):
        if not isinstance(pin, str) or not IDENTIFIER.fullmatch(pin):
            raise SpefError(f"stage {design}: {role} pin {pin!r} is not an identifier")
    if net.driver_input == net.driver_output:
        raise SpefError(f"stage {design}: driver input and output are both pin {net.driver_input}")

    for name, value in (("resistance", net.resistance_ohm), ("capacitance", net.capacitance_f),
                        ("input slew", net.input_slew)):
        if not _number(value) or not math.isfinite(value) or value <= 0:
            raise SpefError(f"stage {design}: {name} {value!r} is not a positive finite number")
    if not _number(net.output_load) or not math.isfinite(net.output_load) or net.output_load < 0:
        raise SpefError(f"stage {design}: output load {net.output_load!r} is not a finite number of zero or more")
    if not isinstance(net.sections, numbers.Integral) or isinstance(net.sections, bool) or net.sections < 1:
        raise SpefError(f"stage {design}: sections {net.sections!r}, needs a whole number of at least 1")

    if not isinstance(net.side, tuple):
        raise SpefError(f"stage {design}: side inputs {net.side!r} are not a tuple of (pin, level) pairs")
    seen = set()
    for entry in net.side:
        if not isinstance(entry, tuple) or len(entry) != 2:
            raise SpefError(f"stage {design}: side input {entry!r} is not a (pin, level) pair")
        pin, level = entry
        if not isinstance(pin, str) or not IDENTIFIER.fullmatch(pin):
            raise SpefError(f"stage {design}: side pin {pin!r} is not an identifier")
        if pin in (net.driver_input, net.driver_output):
            raise SpefError(f"stage {design}: side pin {pin} is the driver's {'input' if pin == net.driver_input else 'output'}")
        if pin in seen:
            raise SpefError(f"stage {design}: side pin {pin} is tied twice")
        if not isinstance(level, numbers.Integral) or isinstance(level, bool) or level not in (0, 1):
            raise SpefError(f"stage {design}: side pin {pin} tied to {level!r}, needs 0 or 1")
        seen.add(pin)


def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _format(value):
    return format(value, DIGITS)


@dataclass(frozen=True)
class Chain:
    """Ground capacitors in pF from the driver pin to the receiver pin, and the resistors between, in kohm."""

    capacitances: tuple
    resistances: tuple


def ladder(net):
    """The detailed line of N equal pi sections."""
    count = net.sections
    capacitance = net.capacitance_f * 1e12
    caps = (capacitance / (2 * count),) + (capacitance / count,) * (count - 1) + (capacitance / (2 * count),)
    return Chain(caps, (net.resistance_ohm * 1e-3 / count,) * count)


def reduced(load, pin_capacitance_pf):
    """A reduced load (fF, kohm) whose far capacitor holds the receiver pin, with the pin taken out, because
    OpenSTA adds the pin's own capacitance to its node."""
    caps = [value * 1e-3 for value in load.capacitances]
    caps[-1] -= pin_capacitance_pf
    if not caps[-1] > 0:
        raise SpefError(f"the load's far capacitor {load.capacitances[-1]:g} fF does not exceed the receiver pin's "
                        f"{pin_capacitance_pf * 1e3:g} fF")
    if not load.resistances:
        raise SpefError("a lumped load has no node for the receiver pin apart from the driver's")
    return Chain(tuple(caps), tuple(load.resistances))


def _nodes(net, chain):
    count = len(chain.resistances)
    return ([f"{DRIVER}:{net.driver_output}"] + [f"{NET}:{index}" for index in range(1, count)]
            + [f"{RECEIVER}:{RECEIVER_INPUT}"])


def _check_chain(net, chain):
    caps, resistances = chain.capacitances, chain.resistances
    if len(caps) != len(resistances) + 1 or not resistances:
        raise SpefError(f"stage {net.design}: a chain of {len(caps)} capacitors and {len(resistances)} resistors "
                        f"is not a ladder")
    for value in (*caps, *resistances):
        if not _number(value) or not math.isfinite(value) or value <= 0:
            raise SpefError(f"stage {net.design}: chain element {value!r} is not a positive finite number")


def write_spef(path, net, date, chain=None):
    """The stage's net as a *D_NET, the detailed ladder unless a chain is given."""
    check_stage(net)
    date = str(date)
    if not date or '"' in date or not date.isprintable():
        raise SpefError(f"stage {net.design}: date {date!r} cannot be written as a SPEF string")
    chain = ladder(net) if chain is None else chain
    _check_chain(net, chain)
    nodes = _nodes(net, chain)

    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{net.design}"',
        f'*DATE "{date}"',
        '*VENDOR "brwire"',
        '*PROGRAM "brwire"',
        f'*VERSION "{__version__}"',
        '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 KOHM",
        "*L_UNIT 1 HENRY",
        "",
        f"*D_NET {NET} {_format(math.fsum(chain.capacitances))}",
        "",
        "*CONN",
        f"*I {DRIVER}:{net.driver_output} O *D {net.driver}",
        f"*I {RECEIVER}:{RECEIVER_INPUT} I *D {net.receiver}",
        "",
        "*CAP",
    ]
    lines += [f"{index} {node} {_format(cap)}" for index, (node, cap) in enumerate(zip(nodes, chain.capacitances), 1)]
    lines += ["", "*RES"]
    lines += [f"{index} {nodes[index - 1]} {nodes[index]} {_format(value)}"
              for index, value in enumerate(chain.resistances, 1)]
    lines.append("*END")
    files.replace_text(path, "\n".join(lines) + "\n")


def write_verilog(path, net):
    check_stage(net)
    driver_pins = [f".{net.driver_input}({INPUT_PORT})"]
    driver_pins += [f".{pin}(1'b{level})" for pin, level in net.side]
    driver_pins.append(f".{net.driver_output}({NET})")
    text = (
        f"module {net.design} ({INPUT_PORT}, {OUTPUT_PORT});\n"
        f"  input {INPUT_PORT};\n"
        f"  output {OUTPUT_PORT};\n"
        f"  wire {NET};\n"
        "\n"
        f"  {net.driver} {DRIVER} ({', '.join(driver_pins)});\n"
        f"  {net.receiver} {RECEIVER} (.{RECEIVER_INPUT}({NET}), .{RECEIVER_OUTPUT}({OUTPUT_PORT}));\n"
        "endmodule\n"
    )
    files.replace_text(path, text)


def write_sdc(path, net):
    check_stage(net)
    text = (
        f"create_clock -name {CLOCK} -period {_format(CLOCK_PERIOD)}\n"
        f"set_input_delay 0 -clock {CLOCK} [get_ports {INPUT_PORT}]\n"
        f"set_output_delay 0 -clock {CLOCK} [get_ports {OUTPUT_PORT}]\n"
        f"set_input_transition {_format(net.input_slew)} [get_ports {INPUT_PORT}]\n"
        f"set_load {_format(net.output_load)} [get_ports {OUTPUT_PORT}]\n"
    )
    files.replace_text(path, text)


def write_stage(folder, net, date):
    check_stage(net)
    folder = Path(folder)
    paths = {
        "spef": folder / f"{net.design}.spef",
        "verilog": folder / f"{net.design}.v",
        "sdc": folder / f"{net.design}.sdc",
    }
    write_spef(paths["spef"], net, date)
    write_verilog(paths["verilog"], net)
    write_sdc(paths["sdc"], net)
    return paths


# near cap, resistance and far cap of a chain loaded by the receiver pin, matched to
# the first three admittance moments at the driver as OpenSTA reduces a detailed net
def chain_pi(chain, pin_capacitance):
    caps = (*chain.capacitances[:-1], chain.capacitances[-1] + pin_capacitance)
    y1, y2, y3 = reduce.ladder_moments(caps, chain.resistances, 3)
    far = y2 * y2 / y3
    return y1 - far, -y3 * y3 / y2 ** 3, far


def ladder_pi(net, pin_capacitance):
    return chain_pi(ladder(net), pin_capacitance)


# running OpenSTA

def read_with_opensta(liberty, paths, net, chain=None):
    """OpenSTA's reading of a stage's SPEF, held to the chain it was written from (the ladder by default)."""
    check_stage(net)
    chain = ladder(net) if chain is None else chain
    executable = shutil.which("sta")
    if executable is None:
        raise SpefError("sta: not found on PATH")
    spef = Path(paths["spef"])
    for name in ("spef", "verilog", "sdc"):
        if not Path(paths[name]).is_file():
            raise SpefError(f"stage {net.design}: {name} file {paths[name]} does not exist")

    environment = dict(os.environ)
    environment.update({
        "STAGE_LIBERTY": str(Path(liberty).resolve()),
        "STAGE_VERILOG": str(Path(paths["verilog"]).resolve()),
        "STAGE_TOP": net.design,
        "STAGE_SDC": str(Path(paths["sdc"]).resolve()),
        "STAGE_SPEF": str(spef.resolve()),
        "STAGE_DRIVER_INPUT": net.driver_input,
        "STAGE_DRIVER_OUTPUT": net.driver_output,
    })
    command = [executable, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)]
    try:
        done = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace")
    except OSError as error:
        raise SpefError(f"sta: cannot start {executable}: {error.strerror}") from None

    output = done.stdout + done.stderr
    complaints = [line.strip() for line in output.splitlines() if "Warning" in line or "Error" in line]
    if done.returncode != 0:
        detail = complaints[0] if complaints else "no error line"
        raise SpefError(f"{spef}: sta exit status {done.returncode}: {detail}")
    if complaints:
        raise SpefError(f"{spef}: sta printed '{complaints[0]}'")

    return _figures(spef, net, chain, _sections(spef, done.stdout))


def _sections(spef, output):
    sections = {}
    lines = None
    for line in output.splitlines():
        match = SECTION.match(line)
        if match:
            lines = sections.setdefault(match.group(1), [])
        elif lines is not None:
            lines.append(line)
    if tuple(sections) != SECTIONS:
        raise SpefError(f"{spef}: sta printed sections {', '.join(sections) or 'none'}, expected {', '.join(SECTIONS)}")
    return sections


def _float(spef, text, what):
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{spef}: sta printed {what} '{text}', not a number") from None
    if not math.isfinite(value):
        raise SpefError(f"{spef}: sta printed {what} '{text}', not a finite number")
    return value


def _units(spef, lines):
    units = {}
    for line in lines:
        match = UNIT.match(line)
        if match is None:
            raise SpefError(f"{spef}: unparsed line in sta's units '{line}'")
        units[match.group(1)] = match.group(2)
    for name, unit in STA_UNITS.items():
        if units.get(name) != unit:
            raise SpefError(f"{spef}: library {name} unit is {units.get(name, 'not reported')}, figures need {unit}")


def _arcs(spef, lines, section, net):
    arcs = {}
    current = None
    for line in lines:
        match = ARC.match(line)
        if match:
            source, _, sink, edge = match.groups()
            if (source, sink) != (net.driver_input, net.driver_output):
                raise SpefError(f"{spef}: sta reported arc {source}->{sink} in section {section}")
            if EDGES[edge] in arcs:
                raise SpefError(f"{spef}: sta reported two {EDGES[edge]} arcs in section {section}")
            current = arcs[EDGES[edge]] = {"pi": [], "delay": [], "slew": []}
            continue
        if current is None:
            continue
        for name, pattern in (("pi", PI_MODEL), ("delay", DELAY), ("slew", SLEW)):
            match = pattern.match(line)
            if match:
                current[name].append([_float(spef, text, f"{section} {name}") for text in match.groups()])

    if set(arcs) != {"rise", "fall"}:
        raise SpefError(f"{spef}: sta reported the {' and '.join(arcs) or 'no'} arcs of the driver in section {section}")
    for edge, found in arcs.items():
        for name in ("delay", "slew"):
            if len(found[name]) != 1:
                raise SpefError(f"{spef}: sta printed {len(found[name])} {name} lines for the {edge} arc in section {section}")
        if len(found["pi"]) > 1:
            raise SpefError(f"{spef}: sta printed {len(found['pi'])} pi models for the {edge} arc in section {section}")
    return arcs


def _annotation(spef, lines):
    unannotated = []
    partial = []
    counts = {}
    target = None
    for line in lines:
        for name, pattern, listed in (("unannotated", UNANNOTATED, unannotated), ("partial", PARTIAL, partial)):
            match = pattern.match(line)
            if match:
                counts[name] = int(match.group(1))
                target = listed
                break
        else:
            match = LISTED.match(line)
            if match is None or target is None:
                raise SpefError(f"{spef}: unparsed line in sta's annotation report '{line}'")
            # a partly annotated driver is listed with its unreached loads indented below it
            if target is unannotated or not line.startswith("  "):
                target.append(match.group(1))
    if set(counts) != {"unannotated", "partial"}:
        raise SpefError(f"{spef}: sta's annotation report lacks its count of drivers")
    if counts["unannotated"] != len(unannotated) or counts["partial"] != len(partial):
        raise SpefError(f"{spef}: sta's annotation report lists other drivers than it counts")
    return unannotated, partial


def _capacitances(spef, lines):
    found = {}
    for line in lines:
        match = CAPACITANCE.match(line)
        if match:
            name, low, high = match.groups()
            low = _float(spef, low, f"{name.lower()} capacitance")
            found[name.lower()] = (low, low if high is None else _float(spef, high, f"{name.lower()} capacitance"))
    if set(found) != {"pin", "wire", "total"}:
        raise SpefError(f"{spef}: sta's report of net {NET} lacks its pin, wire or total capacitance")
    return found


def _far_end(spef, lines):
    pin = re.compile(rf"^\s*(\S+)\s+(\S+)\s+(\S+) ([\^v]) {RECEIVER}/{RECEIVER_INPUT} \(")
    far = {}
    for line in lines:
        match = pin.match(line)
        if match:
            slew, delay, _, edge = match.groups()
            if EDGES[edge] in far:
                raise SpefError(f"{spef}: sta reported two {EDGES[edge]} paths through {RECEIVER}/{RECEIVER_INPUT}")
            far[EDGES[edge]] = (_float(spef, delay, "wire delay"), _float(spef, slew, "far-end slew"))
    if set(far) != {"rise", "fall"}:
        raise SpefError(f"{spef}: sta reported no path through {RECEIVER}/{RECEIVER_INPUT} for "
                        f"{' and '.join(sorted({'rise', 'fall'} - set(far)))}")
    return far


def _near(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected) + 1e-8


def _figures(spef, net, chain, sections):
    _units(spef, sections["units"])
    lumped = _arcs(spef, sections["lumped"], "lumped", net)
    unannotated, partial = _annotation(spef, sections["annotation"])
    capacitances = _capacitances(spef, sections["net"])
    driver = _arcs(spef, sections["driver"], "driver", net)
    far = _far_end(spef, sections["receiver"])

    pin = f"{DRIVER}/{net.driver_output}"
    if pin in unannotated:
        raise SpefError(f"{spef}: sta reports net {NET} unannotated at {pin}")
    if partial:
        raise SpefError(f"{spef}: sta reports net {NET} partially annotated at {', '.join(partial)}")

    # every edge must carry the line, which a reduced pi net in OpenSTA 3.1.0 does not
    for edge in ("rise", "fall"):
        if not driver[edge]["pi"]:
            raise SpefError(f"{spef}: sta timed the {edge} arc of the driver without a pi model of net {NET}")

    wire = math.fsum(chain.capacitances)
    if not all(_near(value, wire, TOLERANCE) for value in capacitances["wire"]):
        low, high = capacitances["wire"]
        raise SpefError(f"{spef}: sta reads a wire capacitance of {low:g} to {high:g} pF on net {NET}, "
                        f"the written net has {wire:g} pF")

    # the receiver takes its rise or fall capacitance, so the pi may lie anywhere between the two
    bounds = [chain_pi(chain, cap) for cap in capacitances["pin"]]
    figures = {
        "unannotated": tuple(unannotated),
        "pin_capacitance": capacitances["pin"],
        "wire_capacitance": capacitances["wire"],
    }
    for edge in ("rise", "fall"):
        # OpenSTA prints the near cap as C2 and the far cap as C1
        near, resistance, far_cap, ceff = driver[edge]["pi"][0]
        for name, value, index in (("near capacitance", near, 0), ("resistance", resistance, 1),
                                   ("far capacitance", far_cap, 2)):
            low = min(bound[index] for bound in bounds)
            high = max(bound[index] for bound in bounds)
            if not (_near(value, low, TOLERANCE) or _near(value, high, TOLERANCE) or low <= value <= high):
                raise SpefError(f"{spef}: sta's pi of net {NET} on the {edge} edge has {name} {value:g}, "
                                f"the written net gives {low:g} to {high:g}")
        figures[edge] = {
            "lumped_delay": lumped[edge]["delay"][0][0],
            "lumped_slew": lumped[edge]["slew"][0][0],
            "delay": driver[edge]["delay"][0][0],
            "slew": driver[edge]["slew"][0][0],
            "ceff": ceff,
            "pi_near": near,
            "pi_resistance": resistance,
            "pi_far": far_cap,
            "wire_delay": far[edge][0],
            "far_slew": far[edge][1],
        }
    return figures
