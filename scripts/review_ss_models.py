import argparse
import datetime
import gzip
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from liberty.parser import parse_liberty  # noqa: E402
from liberty.types import EscapedString  # noqa: E402

from brwire import characterize, kit, sim, testbench  # noqa: E402
from brwire.corners import CELLS, CORNERS, full_name  # noqa: E402

TWINS = ("hd", "hdll")
STUDY_CELLS = ("inv_2", "buf_8")
STUDY_CORNERS = ("tt_025C_1v80", "ss_n40C_1v44")
MODEL_SETS = ("combined", "ngspice")
NGSPICE_LIBRARY = "sky130A/libs.tech/ngspice/sky130.lib.spice"
TABLES = characterize.QUANTITIES

# second and fifth of the kit's seven slews and of its seven loads
PICKS = (1, 4)

# wiring capacitance on buf_8, (internal node, output) in fF
ADDED_FF = ((0, 0), (4, 0), (8, 0), (0, 4), (0, 8), (4, 4), (8, 8))


class ReviewError(Exception):
    pass


# model headers
def ngspice_models(section):
    """The section of the kit's older model set, loaded by .lib as its library file is meant to be."""
    path = kit.pdk_root() / NGSPICE_LIBRARY
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise ReviewError(f"model library {path}: {error.strerror}") from None
    found = [line for line in lines if line.split()[:1] == [".lib"] and line.split()[1:] == [section]]
    if len(found) != 1:
        raise ReviewError(f"model library {path} has {len(found)} .lib {section} sections")
    return f".lib {path} {section}\n"


def models(model_set, section):
    return kit.model_header(section) if model_set == "combined" else ngspice_models(section)


# kit tables
def _name(value):
    return str(value.value) if isinstance(value, EscapedString) else str(value)


def kit_cell_text(path, name):
    opener = gzip.open if path.name.endswith(".gz") else open
    lines, inside = [], False
    try:
        with opener(path, "rt", encoding="utf-8") as stream:
            for line in stream:
                match = kit.CELL_NAME.match(line)
                if match:
                    if inside:
                        break
                    inside = match.group(1) == name
                if inside:
                    lines.append(line)
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise ReviewError(f"kit Liberty {path} is unreadable: {error}") from None
    if not lines:
        raise ReviewError(f"kit Liberty {path} has no cell {name}")
    return "".join(lines)


def kit_tables(header, twin, cell):
    """The kit's four delay and transition tables of the cell, with their shared index."""
    path = kit.liberty_path(twin, header.corner)
    name = full_name(twin, cell)
    where = f"kit Liberty {path} cell {name}"
    try:
        group = parse_liberty("library (kit) {\n" + kit_cell_text(path, name) + "}\n").get_groups("cell")[0]
        pins = [pin for pin in group.get_groups("pin") if pin.args and _name(pin.args[0]) == CELLS[cell].output]
        if len(pins) != 1:
            raise ReviewError(f"{where} has {len(pins)} pins {CELLS[cell].output}")
        timings = pins[0].get_groups("timing")
        if len(timings) != 1:
            raise ReviewError(f"{where} has {len(timings)} timing groups on {CELLS[cell].output}")
        templates = {_name(template.args[0]): template for template in header.group.get_groups("lu_table_template")}

        tables, index = {}, None
        for table in TABLES:
            found = timings[0].get_groups(table)
            if len(found) != 1:
                raise ReviewError(f"{where} has {len(found)} {table} tables")
            template = templates.get(_name(found[0].args[0])) if found[0].args else None
            if template is None or [_name(template.get_attribute(f"variable_{k}")) for k in (1, 2)] != [
                    "input_net_transition", "total_output_net_capacitance"]:
                raise ReviewError(f"{where} {table} is not indexed by input transition and output load")
            slews = found[0].get_array("index_1")[0]
            loads = found[0].get_array("index_2")[0]
            values = found[0].get_array("values")
            if values.shape != (len(slews), len(loads)):
                raise ReviewError(f"{where} {table} has values of shape {values.shape}")
            if index is not None and (list(slews) != index[0] or list(loads) != index[1]):
                raise ReviewError(f"{where} {table} has an index of its own")
            index = (list(slews), list(loads))
            tables[table] = values
    except ReviewError:
        raise
    except Exception as error:
        raise ReviewError(f"{where} is garbled: {type(error).__name__} {' '.join(str(error).split())}") from None
    if len(index[0]) <= max(PICKS) or len(index[1]) <= max(PICKS):
        raise ReviewError(f"{where} has a {len(index[0])} by {len(index[1])} index, too small for the entries")
    return index, tables


def entries(index, tables):
    """The kit's value of every table at every picked (slew, load) point."""
    slews, loads = index
    pairs = [(i, j) for i in PICKS for j in PICKS]
    points = [(float(slews[i]), float(loads[j])) for i, j in pairs]
    values = {(point, table): float(tables[table][i, j]) for point, (i, j) in zip(points, pairs) for table in TABLES}
    return points, values


# netlist with wiring capacitance
def internal_node(netlist):
    ports = {port.lower() for port in kit.subckt_ports(netlist)}
    nodes = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            nodes.update((word.lower(), word) for word in words[1:5] if word.lower() not in ports)
    if len(nodes) != 1:
        raise ReviewError(f"netlist has {len(nodes)} internal nodes ({', '.join(sorted(nodes.values()))}), not 1")
    return next(iter(nodes.values()))


def with_wiring(netlist, cell, internal_ff, output_ff):
    """The netlist with capacitors from the internal node and the output to VGND inside the subcircuit."""
    if not internal_ff and not output_ff:
        return netlist
    lines = netlist.rstrip("\n").splitlines()
    if not lines[-1].lower().startswith(".ends"):
        raise ReviewError(f"netlist of {cell} does not end in .ends")
    added = []
    if internal_ff:
        added.append(f"cwire_internal {internal_node(netlist)} vgnd {internal_ff}f")
    if output_ff:
        added.append(f"cwire_output {CELLS[cell].output.lower()} vgnd {output_ff}f")
    return "\n".join(lines[:-1] + added + lines[-1:]) + "\n"


# runs
class Study:
    def __init__(self, jobs, cache_dir):
        self.jobs = jobs
        self.cache_dir = cache_dir
        self.progress = sim.Progress()
        self.results = []
        self.headers = {}
        self.tables = {}

    def header(self, twin, corner):
        if (twin, corner) not in self.headers:
            self.headers[twin, corner] = kit.read_header(twin, corner)
        return self.headers[twin, corner]

    def kit_entries(self, twin, corner, cell):
        if (twin, corner, cell) not in self.tables:
            self.tables[twin, corner, cell] = entries(*kit_tables(self.header(twin, corner), twin, cell))
        return self.tables[twin, corner, cell]

    def sweeps(self, twin, corner, cell, model_text, netlist, label):
        header = self.header(twin, corner)
        setup = characterize.Setup(twin, corner, header, model_text, netlists={cell: netlist})
        points, _ = self.kit_entries(twin, corner, cell)
        job = characterize.Job(cell, CELLS[cell].arcs[0], points, characterize.grid_tail(setup), label)
        return setup, job, characterize.arc_sweeps(setup, job)

    def run(self, plans, stage):
        """Runs every plan's sweeps in one batch and gives each plan's ratios to the kit, entry by entry."""
        sweeps, spans = [], []
        for plan in plans:
            spans.append((len(sweeps), len(sweeps) + len(plan[2])))
            sweeps += plan[2]
        results = sim.run_sweeps(sweeps, jobs=self.jobs, cache_dir=self.cache_dir, run_root=ROOT / "build" / "run",
                                 progress=self.progress, stage=stage)
        self.results += results
        ratios = []
        for (setup, job, _), (first, last) in zip(plans, spans):
            measured = characterize.to_library(setup, job.points, results[first:last])
            _, reference = self.kit_entries(setup.twin, setup.corner, job.cell)
            ratios.append({(point, table): measured[point][table] / reference[point, table]
                           for point in job.points for table in TABLES})
        return ratios


def geometric_mean(ratios):
    logs = [math.log(ratio) for ratio in ratios]
    return math.exp(sum(logs) / len(logs))


def provenance():
    try:
        def git(*words):
            return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        commit = git("log", "-1", "--format=%h")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReviewError(f"git cannot name the commit of {ROOT}: {error}") from None
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def study(args):
    lines = []

    def say(text=""):
        lines.append(text)

    say(f"{provenance()}, run on {datetime.date.today().isoformat()}, {sim.ngspice_version()}")
    runs = Study(args.jobs, args.cache)
    netlists = {(twin, cell): kit.cell_netlist(twin, cell) for twin in TWINS for cell in STUDY_CELLS}
    sections = [CORNERS[corner].models for corner in STUDY_CORNERS]
    texts = {(model_set, section): models(model_set, section) for model_set in MODEL_SETS for section in sections}
    tt, ss = STUDY_CORNERS

    # entries
    say()
    say("Entries: the kit's cell_rise, cell_fall, rise_transition and fall_transition at the 2nd and 5th slew "
        "by the 2nd and 5th load of its own index.")
    for twin in TWINS:
        for cell in STUDY_CELLS:
            for corner in STUDY_CORNERS:
                header = runs.header(twin, corner)
                points, _ = runs.kit_entries(twin, corner, cell)
                slews = ", ".join(f"{slew * header.time_unit_s * 1e12:.4g}" for slew in sorted({x for x, _ in points}))
                loads = ", ".join(f"{load * header.cap_unit_f * 1e15:.4g}" for load in sorted({y for _, y in points}))
                say(f"- {twin} {cell} {corner}: slews {slews} ps by loads {loads} fF")

    # both model sets, each corner with its own section, and the tt section at the ss conditions
    keys = [(cell, twin, model_set, corner, CORNERS[corner].models) for cell in STUDY_CELLS for twin in TWINS
            for model_set in MODEL_SETS for corner in STUDY_CORNERS]
    keys += [(cell, twin, model_set, ss, CORNERS[tt].models) for cell in STUDY_CELLS for twin in TWINS
             for model_set in MODEL_SETS]
    plans = [runs.sweeps(twin, corner, cell, texts[model_set, section], netlists[twin, cell],
                         f"review {model_set} models {section}")
             for cell, twin, model_set, corner, section in keys]
    ratios = dict(zip(keys, runs.run(plans, "model sets")))
    say()
    say("| Cell | Twin | Models | brwire/kit at tt | brwire/kit at ss | ss/tt |")
    say("| --- | --- | --- | --- | --- | --- |")
    for cell in STUDY_CELLS:
        for twin in TWINS:
            for model_set in MODEL_SETS:
                at_tt, at_ss = (geometric_mean(ratios[cell, twin, model_set, corner, CORNERS[corner].models].values())
                                for corner in STUDY_CORNERS)
                say(f"| {cell} | {twin} | {model_set} | {at_tt:.3f} | {at_ss:.3f} | {at_ss / at_tt:.3f} |")

    say()
    say(f"Combined against ngspice models on the same entries. The middle column runs the tt section at the "
        f"temperature and supply of {ss}.")
    say()
    say(f"| Cell | Twin | tt section at {tt} | tt section at {ss} | ss section at {ss} |")
    say("| --- | --- | --- | --- | --- |")
    for cell in STUDY_CELLS:
        for twin in TWINS:
            figures = []
            for corner, section in ((tt, "tt"), (ss, "tt"), (ss, "ss")):
                combined, older = (ratios[cell, twin, model_set, corner, section] for model_set in MODEL_SETS)
                figures.append(geometric_mean(combined[entry] / older[entry] for entry in combined))
            say(f"| {cell} | {twin} | " + " | ".join(f"{figure:.3f}" for figure in figures) + " |")

    # wiring capacitance on buf_8
    keys = [(twin, added, corner) for twin in TWINS for added in ADDED_FF for corner in STUDY_CORNERS]
    plans = []
    for twin, (internal_ff, output_ff), corner in keys:
        netlist = with_wiring(netlists[twin, "buf_8"], "buf_8", internal_ff, output_ff)
        section = CORNERS[corner].models
        plans.append(runs.sweeps(twin, corner, "buf_8", texts["combined", section], netlist,
                                 f"review combined models {section}"))
    means = {key: geometric_mean(found.values()) for key, found in zip(keys, runs.run(plans, "wiring"))}
    say()
    nodes = ", ".join(f"{twin} {internal_node(netlists[twin, 'buf_8'])}" for twin in TWINS)
    say(f"buf_8 with the combined models and capacitors to VGND inside the subcircuit, on the internal node ({nodes}) "
        f"and on the output X.")
    say()
    say("| Twin | internal node (fF) | output (fF) | brwire/kit at tt | brwire/kit at ss | ss/tt |")
    say("| --- | --- | --- | --- | --- | --- |")
    for twin in TWINS:
        for added in ADDED_FF:
            at_tt, at_ss = (means[twin, added, corner] for corner in STUDY_CORNERS)
            say(f"| {twin} | {added[0]} | {added[1]} | {at_tt:.3f} | {at_ss:.3f} | {at_ss / at_tt:.3f} |")

    # record
    simulated = [result for result in runs.results if not result.cached]
    dates = sorted({result.simulated for result in runs.results})
    say()
    say(f"{len(runs.results)} sweeps, {len(runs.results) - len(simulated)} of them from the cache, simulated on "
        f"{', '.join(dates)} with {sum(result.cpu_s for result in runs.results):.1f} s of ngspice CPU time in all "
        f"({sum(result.cpu_s for result in simulated):.1f} s in this run).")
    return lines


def main():
    parser = argparse.ArgumentParser(
        description="brwire against the kit's tables at tt and ss, with the combined and the older ngspice model set, "
                    "for inv_2 and buf_8 of both twins, and buf_8 with wiring capacitance added")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cache", type=Path, default=ROOT / "build" / "cache")
    args = parser.parse_args()
    try:
        lines = study(args)
    except (ReviewError, kit.KitError, sim.SimError, characterize.CharacterizeError, testbench.TestbenchError) as error:
        sys.exit(f"review_ss_models: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
