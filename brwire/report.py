import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import files, receiver
from .bench import LOAD_FIGURES, share
from .characterize import CHARGE_CHECK_PCT, receiver_loads
from .corners import CELLS, CORNERS
from .grid import BOUND_PCT, BOUND_PS, REFINE_MARGIN, REFINE_ROUNDS
from .reduce import ADOPTED, LADDER_SECTIONS, LADDER_SHARE, MAX_ORDER, RULES
from .rules import MAP_KNEE_POINTS, MAP_KNEE_UM, MAP_SLEWS, MAP_STEP_UM, score
from .stage import FIGURES, LOOKUP_PCT, LOOKUP_ROUNDS, SETTLED_PCT, TERMINATIONS, TWO_PIECE
from .study import LENGTH_STEP_UM, LIMIT_BISECTIONS, MARGIN, limit_table
from .wire import LENGTH_MAX_UM, LENGTH_MIN_UM, wire_report_lines

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("brwire", "decks", "pyproject.toml")
RECORD = "The tables were simulated"


def provenance(inputs=()):
    """The last commit that changed the sources behind a result, and whether they differ from it.

    The sources are the package, the deck templates and the project file, with any input
    file inside the checkout, such as a committed index. Generated files are left out, so that
    writing one library does not mark the next as made from changed sources.
    """
    paths = list(SOURCES)
    for name in inputs:
        path = Path(name).resolve()
        if path.is_relative_to(ROOT):
            paths.append(str(path.relative_to(ROOT)))
    try:
        def git(*words):
            return subprocess.run(["git", *words, "--", *paths], cwd=ROOT, capture_output=True, text=True,
                                  check=True).stdout.strip()
        commit = git("log", "-1", "--format=%h")
        changed = git("status", "--porcelain", "--untracked-files=normal")
    except (OSError, subprocess.CalledProcessError):
        return "no git commit (run outside a checkout)"
    if not commit:
        return "no commit of its sources"
    return f"commit {commit}" + (" with uncommitted changes to its sources" if changed else "")


def _values(values, digits=4):
    return ", ".join(f"{value:.{digits}g}" for value in values)


# what scripts/review_ss_models.py showed, stated in every characterisation report
MODELS_NOTE = (
    "Against the kit's own tables, buf_8 lies furthest below them at ss_n40C_1v44, for two causes of about equal "
    "weight found by `scripts/review_ss_models.py --jobs 2` at commit 766203a on 2026-12-20. buf_8 is already low at "
    "tt (a geometric mean of 0.806 of the kit's delays and transitions for hd and 0.728 for hdll), and 8 fF on its "
    "internal node and on its output raises it to 1.018 and 0.973, as wiring capacitance that the netlists lack "
    "would. The rest belongs to the ss section of the combined models, with which every cell falls by 8 to 19% "
    "against the kit from tt to ss, while with the kit's older ngspice model set the same decks move by -6 to +8%. "
    "The combined models are kept.")


def write_characterisation(path, setup, done, generator, commit):
    """Writes the report, unless it differs from the file only in the record of the run that simulated it."""
    header = setup.header
    lines = [
        f"# Characterisation of {header.library}",
        "",
        f"Written by `{generator}` from the sources of {commit}.",
        "",
        f"Each table is measured by the kit header's thresholds with a slew derate of {header.derate:g}. "
        f"The grid starts at 8 by 8 points and is refined on the midpoint of every interval and the centre of every grid cell, "
        f"where a miss of more than {REFINE_MARGIN:g} of the bound ({BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger) "
        f"splits the interval, for at most {REFINE_ROUNDS} rounds. A run on a committed index tests no point.",
        "",
        f"Every deck includes the kit's combined device models, section {CORNERS[setup.corner].models}. {MODELS_NOTE}",
        "",
        "| Cell | max_capacitance (pF) | input rise / fall capacitance (fF) | slews | loads | rounds | points tested | worst tested share of bound | result |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    cap = header.cap_unit_f / 1e-12
    for item in done:
        refined = item.refined
        rounds = refined.rounds
        tested = sum(entry.tested for entry in rounds)
        worst = max((entry.worst_share for entry in rounds), default=None)
        result = "pass" if refined.passed and rounds else ("not tested" if refined.passed else "miss, left out")
        lines.append(
            f"| {item.cell} | {item.max_capacitance * cap:.5g} | "
            f"{item.capacitance[0] * cap * 1000:.4g} / {item.capacitance[1] * cap * 1000:.4g} | "
            f"{len(refined.slews)} | {len(refined.loads)} | {max(len(rounds) - 1, 0)} | {tested} | "
            f"{'' if worst is None else f'{worst:.3f}'} | {result} |")
    for item in done:
        refined = item.refined
        lines += ["", f"## {item.cell}", "",
                  f"Slew index ({header.time_unit_s / 1e-9:g} ns): {_values(refined.slews)}.", "",
                  f"Load index ({cap:g} pF): {_values(refined.loads)}.", ""]
        if not refined.rounds:
            continue
        lines += ["| Round | points tested | misses | added slews | added loads | worst share of bound | at (slew, load, table) |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for number, entry in enumerate(refined.rounds):
            at = ""
            if entry.worst_point:
                (slew, load), quantity = entry.worst_point
                at = f"{slew:.4g}, {load:.4g}, {quantity}"
            lines.append(f"| {number} | {entry.tested} | {len(entry.missed)} | {_values(entry.added_slews)} | "
                         f"{_values(entry.added_loads)} | {entry.worst_share:.3f} | {at} |")

    for item in done:
        lines += receiver_lines(setup, item)

    # the cost is that of the runs that simulated each result, cached or not
    total = setup.total
    body = "\n".join(lines) + "\n\n"
    record = (f"{RECORD} in {total.sweeps} sweeps of {total.points} points, the last of them on {total.simulated}, "
              f"with {total.cpu_s:.1f} s of ngspice CPU time in all. A later run that reproduces every table "
              f"leaves this report as it is.\n")
    return _written(path, body, record, RECORD)


def receiver_lines(setup, item):
    """The receiver section of a cell: C1 and C2 of each input pin, their move with the cell's own load, and
    the charge check."""
    header = setup.header
    femto = header.cap_unit_f / 1e-15
    lines = []
    for pin, found in item.receiver.items():
        load, (least, greatest) = receiver_loads(setup, item.max_capacitance)
        lines += [
            "", f"## {item.cell} pin {pin} as a receiver", "",
            f"{receiver.windows_text(header)}. The pin takes a straight ramp of each slew of the index with the "
            f"output {item.cell} {CELLS[item.cell].output} at {load * femto:.4g} fF, the load of its pin "
            f"capacitance. C1 and C2 are written as the pin's receiver_capacitance group.",
            "",
            "| Slew (ns) | C1 rise (fF) | C2 rise (fF) | C1 fall (fF) | C2 fall (fF) |",
            "| --- | --- | --- | --- | --- |",
        ]
        for up, down in zip(found["rise"], found["fall"]):
            lines.append(f"| {up.slew * header.time_unit_s / 1e-9:.4g} | {up.c1 * femto:.4g} | {up.c2 * femto:.4g} | "
                         f"{down.c1 * femto:.4g} | {down.c2 * femto:.4g} |")
        checks = item.charge_checks.get(pin, {})
        lines += ["", "At the slew of the pin capacitance the charges of the two windows plus those before, after "
                  "and past the ramp differ from the charge over the full swing by "
                  + " and ".join(f"{checks[edge]:+.3f}% {edge}" for edge in receiver.EDGES if edge in checks)
                  + f". The build stops past {CHARGE_CHECK_PCT:g}%."]
        by_load = item.receiver_loads.get(pin)
        if by_load:
            lines += ["", f"With the output at {least * femto:.4g} fF and at max_capacitance "
                      f"({greatest * femto:.4g} fF) instead, the figures move as follows, the larger move of the "
                      f"two loads against the written figure over the slew index.", "",
                      "| Figure | largest move | at slew (ns) | load |", "| --- | --- | --- | --- |"]
            for edge in receiver.EDGES:
                for figure in ("c1", "c2"):
                    moves = []
                    for other in (least, greatest):
                        for base, moved in zip(found[edge], by_load[other][edge]):
                            value = getattr(base, figure)
                            moves.append(((getattr(moved, figure) - value) / value * 100, base.slew, other))
                    move, slew, other = max(moves, key=lambda entry: abs(entry[0]))
                    lines.append(f"| {figure.upper()} {edge} | {move:+.2f}% | {slew * header.time_unit_s / 1e-9:.4g} | "
                                 f"{other * femto:.4g} fF |")
    return lines


def _written(path, body, record, marker):
    """Writes body and record, unless the file differs from them only in its record."""
    path = Path(path)
    try:
        if path.read_text().partition(marker)[0] == body:
            return False
    except (OSError, UnicodeDecodeError):
        pass
    return files.write_if_changed(path, body + record)


WIRE_RECORD = "The limits were simulated"


def write_wire(path, wires, limits, generator, commit, total):
    """The per-unit values with the kit line of each, and the length limits of every driver."""
    lines = [
        "# Wires and length limits",
        "",
        f"Written by `{generator}` from the sources of {commit}.",
        "",
        "A wire is a uniform line on one layer at the layer's minimum width. Its resistance per micron is RPERSQ "
        "over the width and its capacitance per micron is CPERSQDIST times the width plus twice EDGECAPACITANCE, "
        "each read from the technology LEF of the corner's RC corner at the line given.",
        "",
        *wire_report_lines(wires),
        "",
        f"Study lengths run from {LENGTH_MIN_UM:g} um to {LENGTH_MAX_UM:g} um. A driver's limit on a layer is the "
        "shorter of two lengths, each of which keeps a margin of the accuracy bound "
        f"({BOUND_PCT:g}%) to the end of the tables, so that a prediction that misses by less than the bound still "
        "looks up its next table inside it. Up to the first length, the line and the receiver's written pin "
        f"capacitance stay within the driver's written max_capacitance over {MARGIN:g}. Up to the second, the "
        f"far-end transition stays within default_max_transition over {MARGIN:g}, taken as the worse of both edges "
        "and both terminations with the input at the last slew of the driver's index. Where the far end is too "
        "slow at the first length, the second is found by "
        f"{LIMIT_BISECTIONS} bisections on a logarithmic scale between {LENGTH_MIN_UM:g} um and the first length, "
        f"with every length floored to {LENGTH_STEP_UM:g} um. The last length inside is kept, and the first length "
        "found outside is given under 'Just past'. The gap between the two is the resolution of that limit. "
        "'Set by' names the limit that binds (load, slew, or the 4 mm length), and the far-end transition at the "
        f"limit is given against default_max_transition over {MARGIN:g}.",
        "",
        *limit_table(limits),
        "",
    ]
    body = "\n".join(lines) + "\n"
    record = (f"{WIRE_RECORD} in {total.sweeps} sweeps, the last of them on {total.simulated}, with "
              f"{total.cpu_s:.1f} s of ngspice CPU time in all.\n")
    return _written(path, body, record, WIRE_RECORD)


STAGES_RECORD = "The stages were simulated"


def _pct(value, reference):
    return f"{(value / reference - 1) * 100:+.2f}" if reference else "n/a"


def _by_bench(results, benches):
    """Each bench that has results, with them, in the order of benches."""
    for key, bench in benches.items():
        rows = [result for result in results if (result.stage.twin, result.stage.corner) == key]
        if rows:
            yield key, bench, rows


def write_stages(path, results, benches, generator, commit, total, elmore):
    """Every direct run of a set, both terminations, and the receiver's difference against the capacitor."""
    worst_check = max(max(run.check_moves_pct.values()) for result in results for run in result.runs.values())
    sections = sorted({run.sections for result in results for run in result.runs.values()})
    lines = [
        "# Direct runs of the development set",
        "",
        f"Written by `{generator}` from the sources of {commit}.",
        "",
        "Each stage is a driver's arc on a uniform line of N identical pi sections, R/N with C/(2N) at each end, "
        "ended either by the A pin of inv_2 of the same twin or by a capacitor equal to that pin's written "
        "capacitance. The receiver's output Y carries the load at which that capacitance was measured. The input "
        "is a straight ramp by the header's slew thresholds and derate. Delays run from the input threshold of the "
        "input to the output threshold at the driving point (cell delay) and at the far end. Transitions are "
        "the times between the header's slew thresholds divided by the derate. All figures are in ps. A run whose "
        "far-end transition passes the header's default_max_transition stops the command before any report is "
        "written, so none of these does.",
        "",
        f"N starts at 8 and doubles until cell delay, far-end delay and far-end transition each move by less "
        f"than {SETTLED_PCT:g}%, for at most 9 doublings. The settled N of this set ranges over "
        f"{', '.join(map(str, sections))}. Every run was also simulated at twice its settled N, and the worst move "
        f"of any of the four figures there is {worst_check:.3f}%.",
        "",
    ]

    # elmore
    lines += [
        "The far-end delay minus the cell delay is compared with the Elmore delay R (C/2 + CL) of the line and the "
        "receiver's pin capacitance on every capacitor-ended run whose driver transition is at least "
        f"{elmore['span']:g} times RC, where the ramp at the driving point is slow against the line. "
        + (f"{elmore['count']} runs qualify, and their ratios run from {elmore['low']:.3f} to {elmore['high']:.3f}."
           if elmore["count"] else "No run of the set qualifies."),
        "",
    ]

    # receiver against capacitor
    lines += ["## The receiver against its capacitance", "",
              "Each figure of the receiver-ended run against the capacitor-ended one, the most negative and the most "
              "positive difference over the stages of each driver, layer and corner.", "",
              "| Twin | Corner | Cell | Layer | Stages | Cell delay (%) | Driver transition (%) | Far-end delay (%) | "
              "Far-end transition (%) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    groups = {}
    for result in results:
        stage = result.stage
        groups.setdefault((stage.twin, stage.corner, stage.cell, stage.layer), []).append(result)
    names = FIGURES
    for key, group in groups.items():
        spans = []
        for name in names:
            moves = [(result.runs["receiver"].figures[name] / result.runs["capacitor"].figures[name] - 1) * 100
                     for result in group if result.runs["capacitor"].figures[name]]
            spans.append(f"{min(moves):+.2f} to {max(moves):+.2f}" if moves else "n/a")
        lines.append(f"| {' | '.join(key)} | {len(group)} | {' | '.join(spans)} |")
    lines.append("")

    # every run
    for (twin, corner), bench, rows in _by_bench(results, benches):
        femto = bench.header.cap_unit_f / 1e-15
        lines += [f"## {twin} at {corner}", "",
                  f"The receiver's pin capacitance is {bench.receiver_capacitance * femto:.4g} fF and its output load "
                  f"{bench.receiver_load * femto:.4g} fF. Each figure is given as receiver / capacitor, with the "
                  "receiver's difference in percent.", "",
                  "| Cell | Arc | Edge | Side | Layer | Length (um) | Slew (ps) | N | Cell delay | Driver transition | "
                  "Far-end delay | Far-end transition |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for result in rows:
            stage = result.stage
            receiver, capacitor = (result.runs[name] for name in TERMINATIONS)
            unit = bench.header.time_unit_s / 1e-12
            cells = []
            for name in names:
                value, reference = receiver.figures[name] * unit, capacitor.figures[name] * unit
                cells.append(f"{value:.1f} / {reference:.1f} ({_pct(value, reference)})")
            side = " ".join(f"{pin}={level}" for pin, level in stage.side) or "none"
            lines.append(f"| {stage.cell} | {stage.related}-{stage.pin} | {stage.edge} | {side} | {stage.layer} | "
                         f"{stage.length_um:g} | {stage.slew * unit:.4g} | {receiver.sections} / {capacitor.sections} | "
                         + " | ".join(cells) + " |")
        lines.append("")

    body = "\n".join(lines) + "\n"
    record = (f"{STAGES_RECORD} in {total.sweeps} sweeps, the last of them on {total.simulated}, with "
              f"{total.cpu_s:.1f} s of ngspice CPU time in all.\n")
    return _written(path, body, record, STAGES_RECORD)


# reduced loads

LOAD_RECORD = "The loads were simulated"
LENGTH_BANDS_UM = (20, 100, 300, 1000, 2000, 4000)


@dataclass
class LoadRow:
    """A stage of a set on its pi, its chosen load and the load each compared rule gives it, with the
    capacitor-ended line they stand for."""

    stage: object
    identity: str
    order: int
    pi: object
    load: object
    line: object = None
    pi_figures: dict = None
    figures: dict = None
    orders: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    by_order: dict = field(default_factory=dict)

    def shares(self, order, time_unit_s):
        """Delay and transition on the load of an order, as shares of the bound against the full line."""
        return _shares(self, self.by_order[order], time_unit_s)


@dataclass(frozen=True)
class Comparison:
    """The rules' scores on the development stages with the dip stages, the adopted rule, the one the scores
    pick, the map, the dip stages' rows and the rules that fall at each."""

    scores: list
    adopted: str
    picked: str | None
    grid: list
    dips: list
    falls: list


def _shares(row, figures, time_unit_s):
    return {name: share(figures[figure], row.line.figures[figure], time_unit_s) for name, figure in LOAD_FIGURES.items()}


def pi_ranges(committed, benches):
    """For each driver, layer and corner, the longest stage of either set below the first that takes an order
    above 1, from the committed orders."""
    groups = {}
    for _, identity, item in committed.stages:
        groups.setdefault((item.twin, item.corner, item.cell, item.layer), []).append((item, committed.orders[identity]))
    limits = {limit.key(): limit for limit in committed.limits}
    ranges = []
    for key, entries in groups.items():
        entries.sort(key=lambda entry: (entry[0].length_um, entry[0].edge, entry[0].slew))
        first = next((entry for entry in entries if entry[1] > 1), None)
        below = [entry for entry in entries if first is None or entry[0].length_um < first[0].length_um]
        ranges.append({"key": key, "limit_um": limits[key].length_um, "stages": len(entries),
                       "higher": sum(1 for entry in entries if entry[1] > 1),
                       "pi_up_to_um": below[-1][0].length_um if below else None, "first": first})
    return ranges


def _elements(load):
    return ", ".join(f"{name} {value:.4g}" if name.startswith("C") else f"{name} {value * 1e3:.4g}"
                     for name, value in load.elements())


SOURCE_NAMES = {
    "fitted": "the ramp fitted on the lumped total",
    "intrinsic": "a ramp of the table's transition at its smallest load",
    "step": "a step",
}

LINEAR_DRIVER = (
    "The linear driver is Rd, the table's slope of transition against load at the stage's slew and total "
    "capacitance times the derate over ln((1 - first) / (1 - last)) of the slew thresholds, behind a source. The "
    "fitted ramp is the one whose transition behind Rd on the lumped total capacitance is the table's there, the "
    "intrinsic ramp is a straight ramp whose own transition is the table's at the stage's slew and the smallest "
    "load of the index, and the step has no duration. The converged ladder doubles its sections from "
    f"{LADDER_SECTIONS} until the linear driver's figures move by less than {LADDER_SHARE:g} of the bound, and "
    "the finer one is taken.")

MAP_BANDS_UM = (20, 500, 1000, 1500, 2000, 2500, 3000, 3500, 4000)


def rule_sentence(rule):
    """What a rule asks of an order, in one sentence."""
    sources = " and ".join(SOURCE_NAMES[source] for source in rule.sources)
    if rule.against == "ladder":
        return (f"The order is the lowest at which the driving-point delay and transition of the linear driver "
                f"on the load come within {rule.limit:g} of the bound ({BOUND_PCT:g}% or {BOUND_PS:g} ps, "
                f"whichever is larger) of the same driver's on the converged ladder, with {sources} as the "
                f"source{' each' if len(rule.sources) > 1 else ''}.")
    return (f"The order is the lowest at which the next order moves the driving-point delay and transition of "
            f"the linear driver by less than {rule.limit:g}%, with {sources} as the source.")


def _rule_cells(rule):
    sources = " and ".join(SOURCE_NAMES[source] for source in rule.sources)
    against = "the converged ladder" if rule.against == "ladder" else "the next order"
    limit = f"{rule.limit:g} of the bound" if rule.against == "ladder" else f"a move of {rule.limit:g}%"
    return f"{sources} | {against} | {limit}"


def _orders(counts):
    return ", ".join(f"{order}: {count}" for order, count in sorted(counts.items()))


def _worst_cell(found):
    value, identity, order = found
    return f"{value:.3f} ({identity}, order {order})"


def comparison_lines(comparison, rows, unit):
    """The rules compared on the development stages and at the dips, the map, and the dip stages."""
    names = [item.rule for item in comparison.scores]

    def scored(name, group):
        return score(name, [(row.identity, row.orders[name],
                             row.shares(row.orders[name], unit[(row.stage.twin, row.stage.corner)])) for row in group])

    lines = [
        "",
        "## The order rules compared",
        "",
        "Every rule judges the linear driver alone and never simulates the transistor driver. Each was run on "
        f"the {len(rows)} development stages, the drawn ones and those at every limit, and on the "
        f"{len(comparison.dips)} dip stages, placed wherever a rule's order falls on the map below as the length "
        "grows. The transistor-level driver was then simulated on each rule's load of every stage, and a share is "
        f"its error against the full line as a share of the bound ({BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever "
        "is larger). A rule is fit for adoption when no stage of either kind is outside the bound, and the fit "
        "rule with the lowest sum of orders is picked.",
        "",
        "| Rule | Source | Each order held against | Limit |",
        "| --- | --- | --- | --- |",
    ]
    lines += [f"| {item.rule} | {_rule_cells(RULES[item.rule])} |" for item in comparison.scores]
    lines += [
        "",
        "| Rule | Stages | Orders | Sum of orders | Worst delay share | Worst transition share | Outside the bound | "
        "Falls on the map |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name in names:
        falls = sum(1 for there in comparison.falls if name in there)
        for label, group in (("development", rows), ("dip", comparison.dips)):
            if not group:
                lines.append(f"| {name} | {label}: 0 | | | | | | {falls} |")
                continue
            found = scored(name, group)
            lines.append(f"| {name} | {label}: {found.count} | {_orders(found.orders)} | {found.total} | "
                         f"{_worst_cell(found.worst['load_delay'])} | {_worst_cell(found.worst['load_slew'])} | "
                         f"{found.outside} | {falls} |")
    picked = "no rule" if comparison.picked is None else f"the rule {comparison.picked}"
    lines += ["", f"The scores over both kinds of stage pick {picked}, and the adopted rule is {comparison.adopted}."]

    # every stage a rule leaves outside
    lines += ["", "Each stage that a rule leaves outside the bound, with its order and its delay / transition shares:",
              "", "| Rule | Stage | Order | Delay share | Transition share |", "| --- | --- | --- | --- | --- |"]
    missed = 0
    for name in names:
        for row in rows + comparison.dips:
            order = row.orders[name]
            shares = row.shares(order, unit[(row.stage.twin, row.stage.corner)])
            if max(shares.values()) > 1:
                missed += 1
                lines.append(f"| {name} | {row.identity} | {order} | {shares['load_delay']:.3f} | "
                             f"{shares['load_slew']:.3f} |")
    if not missed:
        lines.append("| none | | | | |")

    # the map
    bands = list(zip(MAP_BANDS_UM, MAP_BANDS_UM[1:]))
    lines += [
        "",
        "## The map of orders",
        "",
        "Each rule's order on a grid of lengths and slews, from the linear driver alone. The lengths run "
        f"geometrically from {LENGTH_MIN_UM:g} um to {MAP_KNEE_UM:g} um in {MAP_KNEE_POINTS} steps, then every "
        f"{MAP_STEP_UM:g} um to the limit, which is the last. The {MAP_SLEWS} slews lie at the middles of equal "
        "log strata of the driver's index. A cell gives the orders found in its band of length over every slew, "
        f"rule by rule in the order {' / '.join(names)}, and a v marks a band where that rule's order falls as "
        "the length grows. A dash marks a band past the limit.",
        "",
        "| Twin | Corner | Cell | Layer | Edge | " + " | ".join(f"{low:g} to {high:g} um" for low, high in bands) + " |",
        "| --- | --- | --- | --- | --- | " + " | ".join("---" for _ in bands) + " |",
    ]
    groups = {}
    for row in comparison.grid:
        groups.setdefault((*row.key, row.edge), []).append(row)
    for key, group in groups.items():
        cells = []
        for low, high in bands:
            found = []
            for name in names:
                orders, fell = set(), False
                for row in group:
                    falls = set(row.falls(name))
                    for index, length in enumerate(row.lengths):
                        if low <= length < high or (high == MAP_BANDS_UM[-1] and length == high):
                            orders.add(row.orders[name][index])
                            fell = fell or index in falls
                if not orders:
                    break
                span = f"{min(orders)}" if len(orders) == 1 else f"{min(orders)}-{max(orders)}"
                found.append(span + ("v" if fell else ""))
            cells.append(" / ".join(found) if found else "-")
        lines.append(f"| {' | '.join(key)} | " + " | ".join(cells) + " |")

    # the dip stages
    lines += [
        "",
        "## The dip stages",
        "",
        "Each stage where a rule's order falls on the map, at the length where it has fallen, with the rules that "
        "fall there, and each rule's order and its delay / transition shares there.",
        "",
        "| Twin | Corner | Cell | Layer | Edge | Slew (ps) | Length (um) | Falls in | " + " | ".join(names) + " |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | " + " | ".join("---" for _ in names) + " |",
    ]
    for row, there in zip(comparison.dips, comparison.falls, strict=True):
        item = row.stage
        ps = unit[(item.twin, item.corner)] / 1e-12
        cells = []
        for name in names:
            shares = row.shares(row.orders[name], unit[(item.twin, item.corner)])
            cells.append(f"{row.orders[name]}: {shares['load_delay']:.3f} / {shares['load_slew']:.3f}")
        lines.append(f"| {item.twin} | {item.corner} | {item.cell} | {item.layer} | {item.edge} | "
                     f"{item.slew * ps:.4g} | {item.length_um:g} | {', '.join(there)} | " + " | ".join(cells) + " |")
    return lines


def write_load(path, rows, benches, ranges, generator, commit, total, comparison=None):
    """The pi and the chosen load of every stage of a set against the capacitor-ended line, with the order rules
    compared when given."""
    unit = {key: bench.header.time_unit_s for key, bench in benches.items()}
    lines = [
        "# Moment-matched loads of the development set",
        "",
        f"Written by `{generator}` from the sources of {commit}.",
        "",
        "Each stage's line, ended by the receiver's written pin capacitance, is reduced to an RC ladder C1, R1, C2, "
        "... C(q+1) seen from the driver, which matches the first 2q+1 moments of the driving-point admittance. "
        "The moments come in closed form from the line's ABCD matrix, and the ladder is the Cauer realisation at "
        "infinity of the [q/q] Pade approximant of Y(s)/s, computed in exact rational arithmetic. Order 1 is the pi. "
        f"{rule_sentence(RULES[ADOPTED])} {LINEAR_DRIVER} Above order {MAX_ORDER} the rule stops with an error. The "
        "orders were chosen when the sets were drawn and are read from the study file. A line with no resistance "
        f"would take the lumped total capacitance, and {sum(row.load.lumped for row in rows)} of these {len(rows)} "
        "stages did.",
        "",
        "Each stage was then simulated in ngspice with the transistor-level driver on its pi, on its chosen load "
        "and on the full line ended by a capacitor of the same value (the capacitor-ended run of the stage "
        "report). An error is the load's cell delay or driver transition against the full line's, given in "
        f"percent and as a share of the bound ({BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger). The same "
        "comparison on the held-out set, at its committed orders, is sign-off's load_delay and load_slew rows.",
        "",
        "| Twin | Corner | Cell | Stages | Orders | Worst delay share | Worst transition share | "
        "Worst pi delay share | Worst pi transition share |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    groups = {}
    for row in rows:
        groups.setdefault((row.stage.twin, row.stage.corner, row.stage.cell), []).append(row)
    for key, group in groups.items():
        time_unit = unit[key[:2]]
        counts = {}
        for row in group:
            counts[row.order] = counts.get(row.order, 0) + 1
        chosen = [_shares(row, row.figures, time_unit) for row in group]
        alone = [_shares(row, row.pi_figures, time_unit) for row in group]
        worst = [max(item[name] for item in items) for items in (chosen, alone) for name in LOAD_FIGURES]
        orders = ", ".join(f"{order}: {count}" for order, count in sorted(counts.items()))
        lines.append(f"| {' | '.join(key)} | {len(group)} | {orders} | " + " | ".join(f"{value:.3f}" for value in worst)
                     + " |")

    if comparison is not None:
        lines += comparison_lines(comparison, rows, unit)

    # where the pi alone is chosen
    lines += [
        "",
        "## Where the pi alone is chosen",
        "",
        "From the committed orders of both sets, the longest stage below the first one of a higher order, for "
        "each driver, layer and corner. This is a finding of the rule, not a limit. Every length up to the "
        "driver's limit is studied and gated at its own order.",
        "",
        "| Twin | Corner | Cell | Layer | Limit (um) | Stages | Above order 1 | Pi alone up to (um) | "
        "First of a higher order |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for item in ranges:
        first = item["first"]
        up_to = "none" if item["pi_up_to_um"] is None else f"{item['pi_up_to_um']:g}"
        where = "none" if first is None else (f"{first[0].length_um:g} um, {first[0].edge}, "
                                              f"{first[0].slew * 1e3:.4g} ps, order {first[1]}")
        lines.append(f"| {' | '.join(item['key'])} | {item['limit_um']:g} | {item['stages']} | {item['higher']} | "
                     f"{up_to} | {where} |")

    # the pi against length
    bands = list(zip(LENGTH_BANDS_UM, LENGTH_BANDS_UM[1:]))
    lines += [
        "",
        "## The pi alone against length",
        "",
        "The largest pi error of the development set in each band of length, over both edges and the three "
        "corners, given as delay / transition in percent against the full line. A dash marks a band with no stage.",
        "",
        "| Twin | Cell | Layer | " + " | ".join(f"{low:g} to {high:g} um" for low, high in bands) + " |",
        "| --- | --- | --- | " + " | ".join("---" for _ in bands) + " |",
    ]
    by_layer = {}
    for row in rows:
        by_layer.setdefault((row.stage.twin, row.stage.cell, row.stage.layer), []).append(row)
    for key, group in sorted(by_layer.items()):
        cells = []
        for low, high in bands:
            inside = [row for row in group if low <= row.stage.length_um < high or
                      (high == LENGTH_BANDS_UM[-1] and row.stage.length_um == high)]
            if not inside:
                cells.append("-")
                continue
            errors = []
            for name, figure in LOAD_FIGURES.items():
                moves = [(row.pi_figures[figure] / row.line.figures[figure] - 1) * 100 for row in inside]
                errors.append(max(moves, key=abs))
            cells.append(f"{errors[0]:+.2f} / {errors[1]:+.2f}")
        lines.append(f"| {' | '.join(key)} | " + " | ".join(cells) + " |")

    # every stage, those at their limit marked
    limit_of = {item["key"]: item["limit_um"] for item in ranges}
    for twin, corner in benches:
        found = [row for row in rows if (row.stage.twin, row.stage.corner) == (twin, corner)]
        if not found:
            continue
        ps = benches[(twin, corner)].header.time_unit_s / 1e-12
        lines += ["", f"## {twin} at {corner}", "",
                  "Elements are in fF and ohm from the driver. Delay and transition are given as full line / "
                  "chosen load in ps, then the chosen load's and the pi's errors in percent. A stage at its "
                  "driver's length limit is marked.", "",
                  "| Cell | Arc | Edge | Side | Layer | Length (um) | Slew (ps) | N | Order | Elements | Cell delay | "
                  "Driver transition | Load error (%) | Pi error (%) |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for row in found:
            item = row.stage
            side = " ".join(f"{pin}={level}" for pin, level in item.side) or "none"
            key = (item.twin, item.corner, item.cell, item.layer)
            at_limit = " (limit)" if item.length_um == limit_of.get(key) else ""
            figures = [f"{row.line.figures[figure] * ps:.2f} / {row.figures[figure] * ps:.2f}"
                       for figure in LOAD_FIGURES.values()]
            errors = [" / ".join(_pct(found_figures[figure], row.line.figures[figure])
                                 for figure in LOAD_FIGURES.values()) for found_figures in (row.figures, row.pi_figures)]
            lines.append(f"| {item.cell} | {item.related}-{item.pin} | {item.edge} | {side} | {item.layer} | "
                         f"{item.length_um:g}{at_limit} | {item.slew * ps:.4g} | {row.line.sections} | {row.order} | "
                         f"{_elements(row.load)} | {' | '.join(figures)} | {errors[0]} | {errors[1]} |")
    lines.append("")

    body = "\n".join(lines) + "\n"
    record = (f"{LOAD_RECORD} in {total.sweeps} sweeps, the last of them on {total.simulated}, with "
              f"{total.cpu_s:.1f} s of ngspice CPU time in all. The full lines are those of the stage report.\n")
    return _written(path, body, record, LOAD_RECORD)


def plot_load(path, rows, benches):
    """The pi's delay and transition errors against length, a panel for each driver and layer."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cells = sorted({row.stage.cell for row in rows})
    layers = sorted({row.stage.layer for row in rows})
    figure, axes = pyplot.subplots(len(cells), len(layers), figsize=(5 * len(layers), 3.6 * len(cells)),
                                   squeeze=False, sharex=True)
    for (i, cell), (j, layer) in ((pair_cell, pair_layer) for pair_cell in enumerate(cells)
                                  for pair_layer in enumerate(layers)):
        axis = axes[i][j]
        for name, figure_name, marker in (("delay", "cell_delay", "o"), ("transition", "driver_transition", "x")):
            for twin in sorted({row.stage.twin for row in rows}):
                found = sorted((row for row in rows if (row.stage.cell, row.stage.layer, row.stage.twin) ==
                                (cell, layer, twin)), key=lambda row: row.stage.length_um)
                if not found:
                    continue
                axis.scatter([row.stage.length_um for row in found],
                             [(row.pi_figures[figure_name] / row.line.figures[figure_name] - 1) * 100 for row in found],
                             marker=marker, s=14, label=f"{twin} {name}")
        axis.axhline(BOUND_PCT, color="grey", linewidth=0.8)
        axis.axhline(-BOUND_PCT, color="grey", linewidth=0.8)
        axis.set_xscale("log")
        axis.set_title(f"{cell} on {layer}")
        axis.set_xlabel("length (um)")
        axis.set_ylabel("pi error against the full line (%)")
        axis.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


# the two-piece receiver

RECEIVER_RECORD = "The stages were simulated"
ENDINGS = ("capacitor", TWO_PIECE)
ENDING_NAMES = {"capacitor": "capacitor", TWO_PIECE: "two-piece receiver"}
FIGURE_NAMES = {"cell_delay": "cell delay", "driver_transition": "driver transition", "far_delay": "far-end delay",
                "far_transition": "far-end transition"}


def receiver_errors(result, time_unit_s):
    """Percent and share of the bound of the capacitor's and the two-piece's figures against the receiver's."""
    reference = result.runs["receiver"].figures
    errors = {}
    for ending in ENDINGS:
        figures = result.runs[ending].figures
        errors[ending] = {name: ((figures[name] / reference[name] - 1) * 100,
                                 share(figures[name], reference[name], time_unit_s)) for name in FIGURES}
    return errors


def receiver_summary(results, benches):
    """For each ending, the figures outside the bound, the figures judged and the worst share with its stage and
    figure."""
    summary = {ending: {"outside": 0, "count": 0, "worst": None} for ending in ENDINGS}
    by_figure = {(ending, name): 0 for ending in ENDINGS for name in FIGURES}
    for result in results:
        time_unit = benches[(result.stage.twin, result.stage.corner)].header.time_unit_s
        for ending, errors in receiver_errors(result, time_unit).items():
            entry = summary[ending]
            for name, (_, found) in errors.items():
                entry["count"] += 1
                if found > 1:
                    entry["outside"] += 1
                    by_figure[(ending, name)] += 1
                if entry["worst"] is None or found > entry["worst"][0]:
                    entry["worst"] = (found, result, name)
    return summary, by_figure


def _thresholds(header):
    rise, fall = header.input_rise * 100, header.input_fall * 100
    if rise == fall:
        return f"{rise:g}% of vdd"
    return f"{rise:g}% of vdd rising and {fall:g}% falling"


SET_NAMES = {"dev": "development", "held_out": "held-out"}


# a study outside the project, on the 152 stage edges of at most 300 um it took
OUTSIDE_STUDY = {
    "whole_ramp": "4 figures outside the bound, at 1.06 to 1.10 of it (inv_2 at ss on met4, slow falling inputs)",
    "settled": "49 figures outside the bound",
}


def receiver_variant_lines(others, benches):
    """The two-piece receiver with windows that the libraries do not carry, against the real receiver."""
    lines = ["Two other pairs of windows were run on the same stages, each with its own curves measured in the same "
             "transients and looked up the same way. A study outside the project gave the figures in the last "
             "column. They are why the libraries carry the windows above.", "",
             "| Windows | Figures outside the bound | Worst share | Stage | Figure | Study outside the project |",
             "| --- | --- | --- | --- | --- | --- |"]
    for variant, results in others.items():
        entry = receiver_summary(results, benches)[0][TWO_PIECE]
        worst, result, name = entry["worst"]
        lines.append(f"| {receiver.VARIANTS[variant]} | {entry['outside']} of {entry['count']} | {worst:.3f} | "
                     f"{result.stage.name} | {FIGURE_NAMES[name]} | {OUTSIDE_STUDY[variant]} |")
    return lines


def write_receiver(path, results, benches, set_name, longest_um, generator, commit, total, measurement=()):
    """The stages of a set up to a length on the real receiver, its pin capacitance and the two-piece receiver.

    measurement holds markdown lines on the receiver's own curves, which go between the design and the study.
    """
    thresholds = sorted({_thresholds(bench.header) for bench in benches.values()})
    lines = [
        f"# The two-piece receiver on the short {SET_NAMES[set_name]} stages",
        "",
        f"Written by `{generator}` from the sources of {commit}.",
        "",
        "Liberty's receiver model gives an input pin two capacitances for each edge of its input, C1 while the "
        "input moves from its start to the delay threshold and C2 after it, each a curve over the input "
        "transition. The receiver of every stage is pin A of inv_2 of the same twin, and its input edge is the "
        "edge of the driver's output. In ngspice the two-piece receiver is C1 from the far end to ground and "
        "C2 - C1 from the far end to a hold node. A behavioural source holds that node at min(v(far), vth) for a "
        "rising far end and at max(v(far), vth) for a falling one, where vth is the library's input threshold of "
        f"that edge ({' or '.join(thresholds)}). Below the threshold the hold node follows the far end, so "
        "C2 - C1 carries no current, and past it the node stands still and the far end sees C2. A capacitor valued "
        "by an expression of its own voltage would hang ngspice at the simulator's tolerances and is not used. "
        "One deck runs both edges of a stage, so both capacitors and the source that selects min or max are altered "
        "before each edge's transient. The decks of the other two endings are those of the stage report.",
        "",
        f"C1 and C2 are looked up at the far-end transition. The first lookup takes the far-end transition of the "
        f"capacitor-ended run and each later one that of the two-piece run before it, until a run's far-end "
        f"transition lies within {LOOKUP_PCT:g}% of the transition its values were looked up at, for at most "
        f"{LOOKUP_ROUNDS} rounds. The last lookup is the one given. The ladder's section count follows the doubling "
        f"and settling rule of the stage report.",
        "",
        f"Every stage of the {SET_NAMES[set_name]} set of at most {longest_um:g} um is run with three endings: "
        "the real receiver (inv_2 with its output loaded by the capacitance at which its pin capacitance is "
        "measured), a capacitor equal to that pin capacitance, and the two-piece receiver. The errors of the "
        "capacitor and of the two-piece receiver are taken against the real receiver, in percent and as a share of "
        f"the bound ({BOUND_PCT:g}% of the real receiver's figure or {BOUND_PS:g} ps, whichever is larger). A share "
        "above 1 lies outside the bound.",
        "",
    ]
    lines += list(measurement)
    if measurement and lines[-1] != "":
        lines.append("")

    # summary
    summary, by_figure = receiver_summary(results, benches)
    rounds = {}
    for result in results:
        rounds[result.rounds] = rounds.get(result.rounds, 0) + 1
    lines += ["## Summary", "",
              f"The study holds {len(results)} stage edges. The lookup settled "
              + ", ".join(f"in {number} round{'s' if number > 1 else ''} for {count}"
                          for number, count in sorted(rounds.items())) + ".",
              "",
              "| Ending | Figures outside the bound | Worst share of the bound | Stage | Figure |",
              "| --- | --- | --- | --- | --- |"]
    for ending in ENDINGS:
        entry = summary[ending]
        worst, result, name = entry["worst"]
        lines.append(f"| {ENDING_NAMES[ending]} | {entry['outside']} of {entry['count']} | {worst:.3f} | "
                     f"{result.stage.name} | {FIGURE_NAMES[name]} |")
    lines += ["", "| Figure | " + " | ".join(f"Outside, {ENDING_NAMES[ending]}" for ending in ENDINGS) + " |",
              "| --- | " + " | ".join("---" for _ in ENDINGS) + " |"]
    for name in FIGURES:
        lines.append(f"| {FIGURE_NAMES[name]} | "
                     + " | ".join(str(by_figure[(ending, name)]) for ending in ENDINGS) + " |")
    lines.append("")

    # every stage edge
    for (twin, corner), bench, rows in _by_bench(results, benches):
        ps = bench.header.time_unit_s / 1e-12
        femto = bench.header.cap_unit_f / 1e-15
        lines += [f"## {twin} at {corner}", "",
                  f"The receiver's pin capacitance is {bench.receiver_capacitance * femto:.4g} fF. The lookup "
                  "transition is in ps and C1 and C2 in fF. Each figure is given as the real receiver's value in ps, "
                  "then the capacitor's and the two-piece receiver's errors, each in percent with its share of the "
                  "bound in parentheses.", "",
                  "| Cell | Arc | Edge | Layer | Length (um) | Slew (ps) | Lookup (ps) | C1 | C2 | Rounds | "
                  "Cell delay | Driver transition | Far-end delay | Far-end transition |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for result in rows:
            item = result.stage
            errors = receiver_errors(result, bench.header.time_unit_s)
            cells = []
            for name in FIGURES:
                parts = [f"{result.runs['receiver'].figures[name] * ps:.1f}"]
                parts += [f"{errors[ending][name][0]:+.2f} ({errors[ending][name][1]:.3f})" for ending in ENDINGS]
                cells.append(" / ".join(parts))
            values = result.two_piece
            lines.append(f"| {item.cell} | {item.related}-{item.pin} | {item.edge} | {item.layer} | "
                         f"{item.length_um:g} | {item.slew * ps:.4g} | {values.transition * ps:.4g} | "
                         f"{values.c1 * femto:.4g} | {values.c2 * femto:.4g} | {result.rounds} | "
                         + " | ".join(cells) + " |")
        lines.append("")

    body = "\n".join(lines) + "\n"
    record = (f"{RECEIVER_RECORD} in {total.sweeps} sweeps, the last of them on {total.simulated}, with "
              f"{total.cpu_s:.1f} s of ngspice CPU time in all.\n")
    return _written(path, body, record, RECEIVER_RECORD)
