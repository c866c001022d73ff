import re
from dataclasses import dataclass
from pathlib import Path

CONFIGURATIONS = ("brwire_hd", "brwire_hdll")
# a pi row judges the pi alone, whose misses belong to its form and may stand here; the load rows judge the
# written load and never may
ACCURACY_SPEC = re.compile(r"^(ceff_\w*|load_\w*|paths\w*)$")
ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str

    @property
    def parts(self):
        return self.key.split(":")


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"pending list {path} can't be read: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match or not 1 <= len(match["key"].split(":")) <= 3 or not all(match["key"].split(":")):
            raise PendingError(f"{path} line {number}: a row is KEY then its reason: {line.strip()!r}")
        rows.append(Row(number, match["key"], match["reason"]))
    return rows


def _names(pattern):
    regex = re.compile("^" + re.escape(pattern).replace(r"\*", ".*") + "$")
    return [name for name in CONFIGURATIONS if regex.match(name)]


def covers_accuracy(key):
    """Whether a pending key would cover an accuracy gate of a sign-off configuration."""
    parts = key.split(":")
    names = _names(parts[0])
    if not names:
        return False
    if len(parts) == 1:
        return True
    check = parts[1]
    item = parts[2] if len(parts) > 2 else "*"
    if "*" in check or check == "reference":
        return True
    if check == "goals":
        return "*" in item or "median" in item
    if check == "arcs":
        return "*" in item or "/delay/" in f"/{item}/" or "/slew/" in f"/{item}/"
    if check == "spec":
        row = item.split("/")[0]
        return "*" in row or bool(ACCURACY_SPEC.match(row))
    return False


def accuracy_rows(rows):
    return [row for row in rows if covers_accuracy(row.key)]
