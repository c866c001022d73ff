import datetime
import functools
import hashlib
import json
import math
import os
import posixpath
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CACHE_DIR = Path("build") / "cache"
RUN_ROOT = Path("build") / "run"

DECK_NAME = "deck.sp"
STDOUT_NAME = "ngspice.out"
STDERR_NAME = "ngspice.err"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
RESERVED = {DECK_NAME, ".spiceinit", STDOUT_NAME, STDERR_NAME}

PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
MEAS_NAME = re.compile(r"[a-z_][a-z0-9_]*")
INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+("[^"]*"|'[^']*'|\S+)(.*)$""", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(?:^|\s)[;$]")
DATE = re.compile(r"\d{4}-\d{2}-\d{2}")
RESULT = re.compile(r"^(\S+?)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
MEAS_FAILED = re.compile(r"^\s*meas\s+\S+\s+(\S+)\s.*\bfailed!?\s*$", re.IGNORECASE)
MEAS_ERROR = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE)
FATAL = re.compile(r"^\s*(?:error\b|doanalyses:)|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SimError(Exception):
    pass


@dataclass
class Sweep:
    label: str
    deck: str
    files: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)


@dataclass
class Result:
    values: dict
    points: int
    cpu_s: float
    cached: bool
    simulated: str


@dataclass
class Phase:
    sweeps: int = 0
    points: int = 0
    cached: int = 0
    cpu_s: float = 0.0
    spent_s: float = 0.0
    simulated: str = ""

    def add(self, result):
        self.sweeps += 1
        self.points += result.points
        self.cached += result.cached
        self.cpu_s += result.cpu_s
        self.spent_s += 0.0 if result.cached else result.cpu_s
        self.simulated = max(self.simulated, result.simulated)


def render(template, values):
    if isinstance(template, Path) or "\n" not in template:
        source = f"template {template}"
        try:
            text = Path(template).read_text()
        except OSError as error:
            raise SimError(f"{source}: cannot be read: {error.strerror}") from None
    else:
        text = template
        source = f"template '{text.splitlines()[0].strip()}'"

    used = set()

    def substitute(match):
        name = match.group(1)
        if name not in values:
            raise SimError(f"{source}: no value for placeholder {{{{{name}}}}}")
        used.add(name)
        return str(values[name])

    rendered = PLACEHOLDER.sub(substitute, text)
    stray = PLACEHOLDER.sub("", text)
    if "{{" in stray or "}}" in stray:
        line = next(line for line in stray.splitlines() if "{{" in line or "}}" in line)
        raise SimError(f"{source}: malformed placeholder in line '{line.strip()}'")
    unused = sorted(set(values) - used)
    if unused:
        raise SimError(f"{source}: value {unused[0]} is not used by any placeholder")
    return rendered


@functools.cache
def ngspice_version():
    executable = _executable()
    try:
        finished = subprocess.run([executable, "-v"], stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise SimError(f"ngspice -v: cannot start {executable}: {error.strerror}") from None
    if finished.returncode != 0:
        raise SimError(f"ngspice -v: exit status {finished.returncode}")
    match = re.search(r"\bngspice-[\w.+-]+", finished.stdout)
    if match is None:
        raise SimError("ngspice -v: no version line in its output")
    return match.group(0)


def _executable():
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimError("ngspice: not found on PATH")
    return executable


# include hashing

_parsed = {}
_parsed_lock = threading.Lock()


def _split(text):
    kept = []
    includes = []
    for number, line in enumerate(text.splitlines(), 1):
        match = INCLUDE.match(line)
        if match:
            keyword, target, rest = match.groups()
            rest = INLINE_COMMENT.split(rest, 1)[0].strip()
            keyword = keyword.lower()
            # a one-word .lib opens a section inside a library file
            if keyword != "lib" or rest:
                target = target.strip("\"'")
                includes.append((number, "lib" if keyword == "lib" else "include", target, rest))
                kept.append("\0")
                continue
        kept.append(line)
    digest = hashlib.sha256("\n".join(kept).encode("utf-8", "surrogateescape")).hexdigest()
    return digest, includes


def _parse_disk(path):
    try:
        status = os.stat(path)
        memo_key = (path, status.st_size, status.st_mtime_ns)
        with _parsed_lock:
            if memo_key in _parsed:
                return _parsed[memo_key]
        with open(path, encoding="utf-8", errors="surrogateescape") as handle:
            parsed = _split(handle.read())
    except OSError as error:
        raise SimError(f"{path}: cannot be read: {error.strerror}") from None
    with _parsed_lock:
        _parsed[memo_key] = parsed
    return parsed


def _expand(target, where):
    # ngspice expands a leading ~ or $NAME up to the first slash, and nothing else
    if target == "~" or target.startswith("~/"):
        return os.path.expanduser(target)
    if target.startswith("$"):
        name, slash, tail = target[1:].partition("/")
        if name not in os.environ:
            raise SimError(f"{where}: environment variable {name} is not set")
        return os.environ[name] + slash + tail
    return target


def _resolve(target, node, sweep, where):
    target = _expand(target, where)
    kind, name = node
    if os.path.isabs(target):
        return ("disk", target)
    if kind == "disk":
        return ("disk", os.path.join(os.path.dirname(name), target))
    relative = posixpath.normpath(posixpath.join(posixpath.dirname(name), target))
    if relative in sweep.files:
        return ("sweep", relative)
    raise SimError(f"{where}: {target} is neither among the sweep's files nor an absolute path")


def _digest(node, sweep, stack, done):
    kind, name = node
    identity = ("disk", os.path.realpath(name)) if kind == "disk" else node
    if identity in stack:
        return f"cycle {len(stack) - stack.index(identity)}", True
    if identity in done:
        return done[identity], False

    if kind == "disk":
        content, includes = _parse_disk(identity[1])
    else:
        content, includes = _split(sweep.deck if name == DECK_NAME else sweep.files[name])

    combined = hashlib.sha256(content.encode())
    cyclic = False
    for number, keyword, target, rest in includes:
        where = f"{name} line {number}"
        child = _resolve(target, node, sweep, where)
        if child[0] == "disk" and not os.path.isfile(child[1]):
            raise SimError(f"{where}: included file {target} not found")
        child_digest, child_cyclic = _digest(child, sweep, stack + (identity,), done)
        combined.update(f"\n{number} {keyword} {child_digest} {rest}".encode())
        cyclic = cyclic or child_cyclic

    digest = combined.hexdigest()
    if not cyclic:
        done[identity] = digest
    return digest, cyclic


def cache_key(sweep):
    _check(sweep)
    try:
        deck_digest, _ = _digest(("sweep", DECK_NAME), sweep, (), {})
    except SimError as error:
        raise SimError(f"{sweep.label}: {error}") from None
    combined = hashlib.sha256()
    for part in (ngspice_version(), SPICEINIT, deck_digest):
        combined.update(part.encode())
        combined.update(b"\0")
    return combined.hexdigest()


# sweep checks

def _check(sweep):
    if not isinstance(sweep.label, str) or not sweep.label.strip() or "\n" in sweep.label:
        raise SimError(f"sweep label {sweep.label!r}: must be one non-empty line")
    if not isinstance(sweep.deck, str) or not sweep.deck.strip():
        raise SimError(f"{sweep.label}: deck is empty")
    for name in sweep.files:
        normal = posixpath.normpath(name)
        if normal != name or name.startswith(("/", "../")) or name in RESERVED:
            raise SimError(f"{sweep.label}: file name {name!r} is not allowed in the run folder")
    if not sweep.points:
        raise SimError(f"{sweep.label}: no points")
    seen = {}
    for point, names in sweep.points.items():
        if not names:
            raise SimError(f"{sweep.label}: point {point}: no meas names")
        for name in names:
            # ngspice prints meas names in lower case
            if not MEAS_NAME.fullmatch(name):
                raise SimError(f"{sweep.label}: point {point}: meas name {name!r} is not a lower-case identifier")
            if name in seen:
                raise SimError(f"{sweep.label}: point {point}: meas name {name} is also expected by point {seen[name]}")
            seen[name] = point


def _owners(sweep):
    return {name: point for point, names in sweep.points.items() for name in names}


# output parsing

def _context(lines, index):
    line = lines[index].strip()
    if line.endswith(":"):
        for following in lines[index + 1:]:
            if following.strip():
                return f"{line} {following.strip()}"
    return line


def _parse(sweep, deck, returncode, stdout, stderr):
    owners = _owners(sweep)

    def point_of(name):
        return f"point {owners[name]}: " if name in owners else ""

    for line in stdout.splitlines():
        match = MEAS_FAILED.match(line)
        if match:
            name = match.group(1).lower()
            raise SimError(f"{sweep.label}: {point_of(name)}meas {name} failed ({deck})")
    error_lines = stderr.splitlines()
    for line in error_lines:
        match = MEAS_ERROR.match(line)
        if match:
            name = match.group(1).lower()
            raise SimError(f"{sweep.label}: {point_of(name)}meas {name}: {line.strip()} ({deck})")
    # an analysis refused inside .control leaves the previous plot current, and the
    # meas after it prints a stale value: fail on the message whatever the exit status
    for lines in (error_lines, stdout.splitlines()):
        for index, line in enumerate(lines):
            if FATAL.search(line):
                raise SimError(f"{sweep.label}: ngspice: {_context(lines, index)} ({deck})")
    if returncode < 0:
        raise SimError(f"{sweep.label}: ngspice killed by signal {-returncode} ({deck})")
    if returncode != 0:
        raise SimError(f"{sweep.label}: ngspice exit status {returncode} ({deck})")

    values = {}
    for line in stdout.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2)
        if name not in owners:
            raise SimError(f"{sweep.label}: unexpected result line '{line.strip()}' ({deck})")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimError(f"{sweep.label}: {point_of(name)}meas {name} value '{text}' is not a finite number ({deck})")
        if name in values and values[name] != value:
            raise SimError(f"{sweep.label}: {point_of(name)}meas {name} printed twice, "
                           f"{values[name]!r} and {value!r} ({deck})")
        values[name] = value

    _require(sweep, values, deck)
    return values


def _require(sweep, values, where):
    for point, names in sweep.points.items():
        for name in names:
            if name not in values:
                raise SimError(f"{sweep.label}: point {point}: meas {name} not printed ({where})")


# cache entries

class _Unusable(Exception):
    pass


def _entry_path(cache_dir, key):
    return Path(cache_dir) / key[:2] / f"{key}.json"


def _load_entry(sweep, path, key):
    try:
        entry = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise _Unusable(f"cannot be read: {error}") from None
    if not isinstance(entry, dict) or entry.get("key") != key:
        raise _Unusable(f"does not hold key {key}")
    values = entry.get("values")
    if not isinstance(values, dict) or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            for value in values.values()):
        raise _Unusable("has no valid values")
    cpu_s, simulated = entry.get("cpu_s"), entry.get("simulated")
    if not isinstance(cpu_s, (int, float)) or isinstance(cpu_s, bool) or not math.isfinite(cpu_s) or cpu_s < 0:
        raise _Unusable("has no valid cpu_s")
    if not isinstance(simulated, str) or not DATE.fullmatch(simulated):
        raise _Unusable("has no valid simulated date")
    expected = set(_owners(sweep))
    extra = sorted(set(values) - expected)
    if extra:
        raise _Unusable(f"holds unexpected meas {extra[0]}")
    lacking = [name for name in _owners(sweep) if name not in values]
    if lacking:
        raise _Unusable(f"lacks meas {lacking[0]} of point {_owners(sweep)[lacking[0]]}")
    values = {name: float(value) for name, value in values.items()}
    return Result(values, len(sweep.points), float(cpu_s), True, simulated)


def lookup(sweep, cache_dir):
    """The cached result of a sweep, or None when it must be simulated.

    An entry that cannot be used is named in one line, renamed to KEY.json.unusable so that it is
    never read again, and the sweep is simulated afresh.
    """
    key = cache_key(sweep)
    path = _entry_path(cache_dir, key)
    if not path.exists():
        return None
    try:
        return _load_entry(sweep, path, key)
    except _Unusable as problem:
        aside = path.with_name(path.name + ".unusable")
        try:
            os.replace(path, aside)
        except FileNotFoundError:
            pass
        except OSError as error:
            raise SimError(f"{sweep.label}: cache entry {path} {problem} and cannot be set aside: {error.strerror}") from None
        print(f"brwire: {sweep.label}: cache entry {path} {problem}; set aside as {aside.name} and simulated again",
              file=sys.stderr, flush=True)
        return None


def _store_entry(sweep, cache_dir, result):
    key = cache_key(sweep)
    path = _entry_path(cache_dir, key)
    entry = {"key": key, "ngspice": ngspice_version(), "label": sweep.label, "points": sweep.points,
             "values": result.values, "cpu_s": result.cpu_s, "simulated": result.simulated}
    temporary = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f"{key}.", suffix=".tmp", dir=path.parent)
        with os.fdopen(handle, "w") as stream:
            json.dump(entry, stream, indent=1, sort_keys=True)
        os.replace(temporary, path)
    except OSError as error:
        if temporary is not None and os.path.exists(temporary):
            os.unlink(temporary)
        raise SimError(f"{sweep.label}: cache entry {path} cannot be written: {error.strerror}") from None


# running

class Children:
    """The ngspice processes of one batch, so that an interrupt can take them all down."""

    def __init__(self):
        self._lock = threading.Lock()
        self._running = set()
        self._stopped = False

    def start(self, sweep, argv, **options):
        with self._lock:
            if self._stopped:
                raise SimError(f"{sweep.label}: not started, the batch is stopping")
            process = subprocess.Popen(argv, **options)
            self._running.add(process)
            return process

    def done(self, process):
        with self._lock:
            self._running.discard(process)

    def stop(self):
        with self._lock:
            self._stopped = True
            for process in self._running:
                try:
                    os.kill(process.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass


def run_sweep(sweep, folder, cache_dir=None, children=None):
    _check(sweep)
    folder = Path(folder)
    if cache_dir is not None:
        cached = lookup(sweep, cache_dir)
        if cached is not None:
            return cached
    result = _simulate(sweep, folder, children)
    if cache_dir is not None:
        _store_entry(sweep, cache_dir, result)
    return result


def _simulate(sweep, folder, children):
    deck = folder / DECK_NAME
    try:
        folder.mkdir(parents=True, exist_ok=True)
        if any(folder.iterdir()):
            raise SimError(f"{sweep.label}: run folder {folder} is not empty")
        deck.write_text(sweep.deck)
        (folder / ".spiceinit").write_text(SPICEINIT)
        for name, text in sweep.files.items():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            (folder / name).write_text(text)
    except OSError as error:
        raise SimError(f"{sweep.label}: run folder {folder} cannot be written: {error.strerror}") from None

    returncode, cpu_s = _spawn(sweep, folder, deck, children)
    stdout = (folder / STDOUT_NAME).read_text(errors="replace")
    stderr = (folder / STDERR_NAME).read_text(errors="replace")
    values = _parse(sweep, deck, returncode, stdout, stderr)
    return Result(values, len(sweep.points), cpu_s, False, _today())


def _today():
    return datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def _spawn(sweep, folder, deck, children):
    executable = _executable()
    argv = [executable, "-b", DECK_NAME]
    with open(folder / STDOUT_NAME, "wb") as stdout, open(folder / STDERR_NAME, "wb") as stderr:
        options = dict(cwd=folder, stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)
        try:
            process = children.start(sweep, argv, **options) if children else subprocess.Popen(argv, **options)
        except OSError as error:
            raise SimError(f"{sweep.label}: cannot start {executable}: {error.strerror} ({deck})") from None
        try:
            # reap the child here rather than through Popen so its own rusage is kept
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        finally:
            if children:
                children.done(process)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _empty(sweep, folder):
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
    except OSError as error:
        raise SimError(f"{sweep.label}: run folder {folder} cannot be emptied: {error.strerror}") from None


class Progress:
    """One count of sweeps done out of planned for each stage, which may span several batches."""

    def __init__(self, stream=None):
        self.stream = stream
        self.stage = None
        self.done = 0
        self.planned = 0

    def _print(self, text):
        print(f"brwire: {self.stage}: {text}", file=self.stream or sys.stderr, flush=True)

    def begin(self, stage, planned, cached):
        if stage != self.stage:
            self.stage, self.done, self.planned = stage, 0, 0
        self.planned += planned
        self.done += cached
        if cached:
            self._print(f"{self.done}/{self.planned} sweeps, {cached} of this batch from the cache")

    def step(self, sweep, result):
        self.done += 1
        self._print(f"{self.done}/{self.planned} sweeps, {sweep.label} {result.cpu_s:.1f} s cpu")


def run_sweeps(sweeps, jobs=None, cache_dir=CACHE_DIR, run_root=RUN_ROOT, progress=None, stage="sweeps"):
    sweeps = list(sweeps)
    if jobs is None:
        jobs = len(os.sched_getaffinity(0))
    if jobs < 1:
        raise SimError(f"run_sweeps: jobs must be at least 1, got {jobs}")
    if not sweeps:
        return []

    # cache
    results = [None] * len(sweeps)
    queue = []
    for index, sweep in enumerate(sweeps):
        _check(sweep)
        cached = lookup(sweep, cache_dir) if cache_dir is not None else None
        if cached is None:
            queue.append(index)
        else:
            results[index] = cached
    if progress is not None:
        progress.begin(stage, len(sweeps), len(sweeps) - len(queue))
    if not queue:
        return results

    # a run folder of this call's own, so that runs sharing a clone never meet
    run_root = Path(RUN_ROOT if run_root is None else run_root)
    try:
        run_root.mkdir(parents=True, exist_ok=True)
        batch = Path(tempfile.mkdtemp(prefix=f"{os.getpid()}.", dir=run_root))
    except OSError as error:
        raise SimError(f"run folder under {run_root} cannot be made: {error.strerror}") from None

    lock = threading.Lock()
    children = Children()
    state = {"next": 0, "failure": None}

    def work(worker):
        folder = batch / f"w{worker}"
        while True:
            with lock:
                if state["failure"] is not None or state["next"] == len(queue):
                    return
                index = queue[state["next"]]
                state["next"] += 1
            sweep = sweeps[index]
            try:
                _empty(sweep, folder)
                result = _simulate(sweep, folder, children)
                if cache_dir is not None:
                    _store_entry(sweep, cache_dir, result)
            except BaseException as error:
                with lock:
                    if state["failure"] is None:
                        state["failure"] = error
                return
            with lock:
                results[index] = result
                if progress is not None:
                    progress.step(sweep, result)

    pool = ThreadPoolExecutor(max_workers=min(jobs, len(queue)))
    try:
        futures = [pool.submit(work, worker) for worker in range(min(jobs, len(queue)))]
        for future in futures:
            future.result()
    except BaseException:
        # only an interrupt gets here, and no error names the decks of the killed runs, so their folder goes
        with lock:
            state["next"] = len(queue)
        children.stop()
        pool.shutdown(wait=True)
        shutil.rmtree(batch, ignore_errors=True)
        raise
    pool.shutdown(wait=True)

    if state["failure"] is not None:
        raise state["failure"]
    shutil.rmtree(batch, ignore_errors=True)
    return results
