"""Short committed reports of a run."""

import datetime
import os
import subprocess
from pathlib import Path

from .characterize import BOUND_PCT, BOUND_PS, REFINE_MARGIN, REFINE_ROUNDS


def provenance():
    """Commit and date of the run, as written at the top of a report."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
        commit = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit (run outside a checkout)"
    return commit, datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def _values(values, digits=4):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def write_characterisation(path, setup, done, generator):
    commit, date = provenance()
    header = setup.header
    lines = [
        f"# Characterisation of {header.library}",
        "",
        f"Written by `{generator}` at {commit} on {date}.",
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
    lines += ["", f"The run took {setup.sweeps} sweeps of {setup.points} points ({setup.cached} sweeps from the cache) "
                  f"and {setup.cpu_s:.1f} s of ngspice CPU time.", ""]
    temporary = Path(str(path) + ".tmp")
    temporary.write_text("\n".join(lines))
    os.replace(temporary, path)
