import subprocess
from pathlib import Path

from . import files
from .corners import CORNERS
from .grid import BOUND_PCT, BOUND_PS, REFINE_MARGIN, REFINE_ROUNDS
from .stage import FIGURES, SETTLED_PCT, TERMINATIONS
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

    # the cost is that of the runs that simulated each result, cached or not
    total = setup.total
    body = "\n".join(lines) + "\n\n"
    record = (f"{RECORD} in {total.sweeps} sweeps of {total.points} points, the last of them on {total.simulated}, "
              f"with {total.cpu_s:.1f} s of ngspice CPU time in all. A later run that reproduces every table "
              f"leaves this report as it is.\n")
    return _written(path, body, record, RECORD)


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
    for twin, corner in benches:
        rows = [result for result in results if (result.stage.twin, result.stage.corner) == (twin, corner)]
        if not rows:
            continue
        bench = benches[(twin, corner)]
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
