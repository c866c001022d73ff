import os
import subprocess
from pathlib import Path

from .grid import BOUND_PCT, BOUND_PS, REFINE_MARGIN, REFINE_ROUNDS

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("brwire", "decks", "pyproject.toml")
RECORD = "The tables were simulated"


class ReportError(Exception):
    pass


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


def write_if_changed(path, text):
    """Writes text to path through a temporary file, unless path holds exactly that text."""
    path = Path(path)
    try:
        if path.read_text() == text:
            return False
    except (OSError, UnicodeDecodeError):
        pass
    temporary = path.with_name(f".{path.name}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise ReportError(f"{path} cannot be written: {error.strerror}") from None
    return True


def _values(values, digits=4):
    return ", ".join(f"{value:.{digits}g}" for value in values)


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
    path = Path(path)
    try:
        if path.read_text().partition(RECORD)[0] == body:
            return False
    except (OSError, UnicodeDecodeError):
        pass
    return write_if_changed(path, body + record)
