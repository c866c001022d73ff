import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, reduce, stage, study
from .corners import CELLS, CORNERS, TWINS, full_name

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
LOAD_FIGURES = {"load_delay": "cell_delay", "load_slew": "driver_transition"}
PI_FIGURES = {"pi_delay": "cell_delay", "pi_slew": "driver_transition"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Signoff:
    corner: str
    header: Path
    netlist: Path
    folder: Path


def signoff_environment(environment=None):
    """What sign-off gives a command bench, each variable set and each file there."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    corner = environment["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        raise BenchError(f"SIGNOFF_CORNER {corner!r} is not a corner brwire characterises ({', '.join(CORNERS)})")
    header, netlist, folder = (Path(environment[name]) for name in ENVIRONMENT[1:])
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise BenchError(f"{name} {path} is not a file")
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    return Signoff(corner, header, netlist, folder)


def signoff_bench(twin, cell, signoff, library_dir=stage.LIB):
    """The bench of a twin at sign-off's corner, simulating sign-off's models and its netlist of the cell."""
    if twin not in TWINS:
        raise BenchError(f"unknown twin {twin!r} (known: {', '.join(TWINS)})")
    if cell not in CELLS:
        raise BenchError(f"unknown cell {cell!r} (known: {', '.join(CELLS)})")
    bench = stage.Bench.load(twin, signoff.corner, library_dir)
    netlist = _read("SIGNOFF_NETLIST", signoff.netlist)
    name = full_name(twin, cell)
    try:
        ports = kit.subckt_ports(netlist)
    except kit.KitError as error:
        raise BenchError(f"SIGNOFF_NETLIST {signoff.netlist}: {error}") from None
    if not re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", netlist, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"SIGNOFF_NETLIST {signoff.netlist} holds no subcircuit {name}")
    if [port.lower() for port in ports] != [port.lower() for port in kit.subckt_ports(bench.netlists[cell])]:
        raise BenchError(f"SIGNOFF_NETLIST {signoff.netlist}: {name} has ports {' '.join(ports)}, not those of "
                         f"the kit's netlist")
    bench.models = _read("SIGNOFF_HEADER", signoff.header)
    bench.netlists = {**bench.netlists, cell: netlist}
    return bench


def _read(name, path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{name} {path} can't be read: {error}") from None


# errors as shares of the bound

def share(value, reference, time_unit_s):
    """Distance from the reference as a share of 5% of it or 2 ps, whichever is larger, in library time units."""
    ps = time_unit_s / 1e-12
    return reduce.share(value * ps, reference * ps)


@dataclass(frozen=True)
class Point:
    identity: str
    order: int
    reference: float
    value: float
    share: float
    time_unit_s: float

    @property
    def error_pct(self):
        return (self.value / self.reference - 1) * 100

    @property
    def error_ps(self):
        return (self.value - self.reference) * self.time_unit_s / 1e-12


def worst(points):
    """The point furthest from its reference, the first of equals."""
    points = list(points)
    if not points:
        raise BenchError("no point to judge")
    found = points[0]
    for point in points[1:]:
        if point.share > found.share:
            found = point
    return found


# the load and pi rows

def load_points(entries, lines, loads, time_unit_s, figures=LOAD_FIGURES):
    """Points of each named figure: the driving point on a reduced load against the capacitor-ended line.

    entries are (id, order of the load run) in the order of the runs, lines the capacitor-ended runs, loads the
    figures of each stage's load.
    """
    points = {name: [] for name in figures}
    for (identity, order), line, load in zip(entries, lines, loads, strict=True):
        for name, figure in figures.items():
            reference = line.figures[figure]
            value = load[figure]
            points[name].append(Point(identity, order, reference, value, share(value, reference, time_unit_s),
                                      time_unit_s))
    return points


def run_load_gate(sets, benches, runner, twin, corner, cell, name="held_out"):
    """The held-out stages of one driver at one corner, each on its committed load and on the full line."""
    committed = study.read_study(sets)
    picked = [(identity, item) for set_name, identity, item in committed.stages
              if set_name == name and (item.twin, item.corner, item.cell) == (twin, corner, cell)]
    if not picked:
        raise BenchError(f"{sets} has no {name} stage of {twin} {cell} at {corner}")
    mine = (twin, corner, cell)
    study.check_sets([limit for limit in committed.limits if limit.key()[:3] == mine],
                     [entry for entry in committed.stages if (entry[2].twin, entry[2].corner, entry[2].cell) == mine],
                     benches)

    bench = benches[(twin, corner)]
    entries, requests = [], []
    for identity, item in picked:
        order = committed.orders[identity]
        entries.append((identity, order))
        requests.append((item, {f"order {order}": study.load_of(bench, item, order)}))
    lines = stage.run_stages(benches, [item for _, item in picked], runner, "full lines", ("capacitor",))
    loads = stage.run_loads(benches, requests, runner, "chosen loads")
    figures = [next(iter(result.values())) for result in loads]

    # the pi of a stage of a higher order runs in decks of its own, so the chosen loads' decks stay as they were
    higher = [(item, {"pi": study.load_of(bench, item, 1)})
              for (_, item), (_, order) in zip(picked, entries) if order != 1]
    found = iter(stage.run_loads(benches, higher, runner, "pi loads") if higher else [])
    pis = [figure if order == 1 else next(found)["pi"] for (_, order), figure in zip(entries, figures)]

    references = [result.runs["capacitor"] for result in lines]
    unit = bench.header.time_unit_s
    points = load_points(entries, references, figures, unit)
    points.update(load_points([(identity, 1) for identity, _ in entries], references, pis, unit, PI_FIGURES))
    return entries, points, dict(picked)


def load_lines(points):
    """What the bench prints: each figure's worst share, its error in percent and ps, and where it falls."""
    lines = []
    for name, found in ((name, worst(points[name])) for name in points):
        lines += [
            f"{name} = {found.share:.4f}",
            f"{name}_error_pct = {found.error_pct:.4f}",
            f"{name}_error_ps = {found.error_ps:.4f}",
            f"worst {name} at {found.identity}: order {found.order}, full line "
            f"{found.reference * found.time_unit_s / 1e-12:.2f} ps, load {found.value * found.time_unit_s / 1e-12:.2f} ps",
        ]
    return lines


def outside_lines(points, stages):
    """Every point outside the bound, with its stage's layer, length and slew."""
    lines = []
    for name, found in points.items():
        for point in found:
            if point.share <= 1:
                continue
            if point.identity not in stages:
                raise BenchError(f"{name} at {point.identity}: no such held-out stage")
            item = stages[point.identity]
            lines.append(f"outside {name} at {point.identity}: {point.share:.4f} of the bound "
                         f"({point.error_pct:+.2f}%), {item.layer} {item.length_um:g} um, slew "
                         f"{item.slew * point.time_unit_s / 1e-12:.4g} ps")
    return lines
