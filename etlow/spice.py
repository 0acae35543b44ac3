"""Deck rendering, ngspice runs, the result cache and measurement parsing."""

import hashlib
import math
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path
from string import Template

from joblib import Memory, Parallel, delayed

from . import kit

DECKS = Path(__file__).parent / "decks"

SPICEINIT = "\n".join([
    "set num_threads=1",
    "set ng_nomodcheck",
    "set ngbehavior=hsa",
    "set numdgt=10",
    "",
])

# Gear, KLU and reltol=1e-3 as in the sign-off tool's decks, so that both integrate alike
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
FINE_OPTIONS = "noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"

STOP_GROWTH = 4
STOP_TRIES = 3
CONVERGENCE_PCT = 0.5
CONVERGENCE_S = 0.2e-12

MEASURE_LINE = re.compile(r"^(m\d+_\w+)\s*=\s*(\S+)(.*)$")
MEASURE_TAIL = re.compile(r"^(\s+\w+=\s*\S+)*\s*$")
MEASURE_FAILED = re.compile(r"^\s*meas\s+\w+\s+(m\d+_\w+)\s.*failed!?\s*$", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^Error: measure\s+(m\d+_\w+)\s", re.IGNORECASE)
FATAL = re.compile(r"error|fatal|abort|singular|timestep too small|no such|unknown|can't|cannot", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    includes: tuple = ()
    measures: tuple = ()


@dataclass
class Result:
    deck: Deck
    values: dict = field(default_factory=dict)
    failed: set = field(default_factory=set)


# DECKS

def template(name: str) -> str:
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template {name} is missing")
    return path.read_text()


def render(text: str, values: dict, name: str) -> str:
    try:
        rendered = Template(text).substitute(values)
    except KeyError as missing:
        raise SpiceError(f"deck {name}: placeholder ${missing.args[0]} is not filled") from None
    except ValueError as error:
        raise SpiceError(f"deck {name}: malformed placeholder ({error})") from None
    if not rendered.lstrip().startswith("*"):
        raise SpiceError(f"deck {name}: the first line must be a title comment")
    return rendered


def spice_number(value: float) -> str:
    return f"{value:.7g}"


def corner_values(condition, subjects) -> dict:
    """The placeholders of a deck's corner: models, temperature, options, cell netlists and supply."""
    return {
        "corner": condition.name,
        "models": kit.model_block(condition.process),
        "temp": spice_number(condition.temp),
        "options": OPTIONS,
        "netlists": "\n".join(subject.netlist.strip() for subject in subjects),
        "vdd": spice_number(condition.vdd),
    }


# CACHE KEY

def ngspice_executable() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    return exe


def ngspice_version() -> str:
    """The version, asked once for each executable and kept beside the cache, so a warm run starts no process."""
    exe = Path(ngspice_executable()).resolve()
    stat = exe.stat()
    stamp = f"{exe} {stat.st_size} {stat.st_mtime_ns}"
    store = build_dir() / "cache" / "ngspice-version"
    if store.is_file():
        lines = store.read_text().splitlines()
        if len(lines) == 2 and lines[0] == stamp:
            return lines[1]
    out = subprocess.run([str(exe), "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-(\S+)", out.stdout + out.stderr)
    if not match:
        raise SpiceError(f"cannot read the ngspice version from: {out.stdout.strip()!r}")
    store.parent.mkdir(parents=True, exist_ok=True)
    store.write_text(f"{stamp}\n{match.group(1)}\n")
    return match.group(1)


def cache_key(deck: Deck) -> str:
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    digest.update(SPICEINIT.encode())
    for path, file_hash in kit.include_digests(deck.includes):
        digest.update(f"{path} {file_hash}\n".encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def jobs() -> int:
    return int(os.environ.get("ETLOW_JOBS", len(os.sched_getaffinity(0))))


_slots = {}


def _slot() -> threading.BoundedSemaphore:
    """One ngspice process a core, however many threads ask for runs at once."""
    count = jobs()
    if count not in _slots:
        _slots[count] = threading.BoundedSemaphore(count)
    return _slots[count]


def build_dir() -> Path:
    return Path(os.environ.get("ETLOW_BUILD", "build")).resolve()


# RUNS

def _run_ngspice(key: str, text: str, name: str, run_root: str, exe: str) -> str:
    folder = Path(run_root) / key[:24]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    with _slot():
        proc = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    output = proc.stdout + proc.stderr
    (folder / "deck.log").write_text(output)
    if proc.returncode != 0:
        raise SpiceError(f"deck {name}: ngspice exited with {proc.returncode} (log in {folder})")
    fatal = [line for line in output.splitlines() if FATAL.search(line) and not _measure_failure(line)]
    if fatal:
        raise SpiceError(f"deck {name}: ngspice reported '{fatal[0].strip()}' (log in {folder})")
    return output


def _measure_failure(line: str) -> bool:
    return bool(MEASURE_FAILED.match(line) or MEASURE_ERROR.match(line))


@lru_cache(maxsize=None)
def _memory(location: str) -> Memory:
    return Memory(location, verbose=0)


def _cached_run(key: str, text: str, name: str, build: str, exe: str) -> str:
    runner = _memory(str(Path(build) / "cache")).cache(_run_ngspice, ignore=["text", "name", "run_root", "exe"])
    return runner(key, text, name, str(Path(build) / "runs"), exe)


def parse(deck: Deck, output: str) -> Result:
    """Every expected measure once, as a number or as a failed measure; anything else is an error."""
    result = Result(deck)
    for line in output.splitlines():
        failed = MEASURE_FAILED.match(line) or MEASURE_ERROR.match(line)
        if failed:
            result.failed.add(failed.group(1))
            continue
        if not line.startswith("m") or not re.match(r"^m\d+_", line):
            continue
        match = MEASURE_LINE.match(line)
        if not match or not MEASURE_TAIL.match(match.group(3)):
            raise SpiceError(f"deck {deck.name}: unparsed line '{line.strip()}'")
        name, text = match.group(1), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"deck {deck.name}: unparsed value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SpiceError(f"deck {deck.name}: measure {name} is not finite")
        if name in result.values:
            raise SpiceError(f"deck {deck.name}: measure {name} printed twice")
        result.values[name] = value
    for name in deck.measures:
        if name not in result.values and name not in result.failed:
            raise SpiceError(f"deck {deck.name}: measure {name} is missing from the output")
    unexpected = set(result.values) - set(deck.measures)
    if unexpected:
        raise SpiceError(f"deck {deck.name}: unexpected measures {sorted(unexpected)}")
    result.failed -= set(result.values)
    return result


def simulate(decks: list[Deck]) -> list[Result]:
    """Runs every deck once (or reads it from the cache), one ngspice process a deck.

    Threads wait on the ngspice processes, and a semaphore holds them to one a core, so callers
    in several threads share the cores.
    """
    if not decks:
        return []
    build = str(build_dir())
    exe = ngspice_executable()
    keys = [cache_key(deck) for deck in decks]
    # a deck that comes twice runs once, because both runs would share one run folder
    unique = {key: deck for key, deck in zip(keys, decks)}
    outputs = Parallel(n_jobs=min(len(unique), 4 * jobs()), backend="threading")(
        delayed(_cached_run)(key, deck.text, deck.name, build, exe) for key, deck in unique.items())
    found = dict(zip(unique, outputs))
    return [parse(deck, found[key]) for key, deck in zip(keys, decks)]


def measure(decks: list[Deck]) -> list[dict]:
    """Like simulate, but a failed measure is an error."""
    results = simulate(decks)
    for result in results:
        if result.failed:
            raise SpiceError(f"deck {result.deck.name}: measure {sorted(result.failed)[0]} failed")
    return [result.values for result in results]


# POINTS WITH A GROWING STOP TIME

def _chunks(todo: list[int], points: list, per_deck: int, group) -> list[list[int]]:
    """Points of one group share decks, up to per_deck each, whatever order they come in."""
    buckets: dict = {}
    for index in todo:
        buckets.setdefault(group(points[index]), []).append(index)
    return [members[i:i + per_deck] for members in buckets.values() for i in range(0, len(members), per_deck)]


def measure_points(points: list, make_deck, per_deck: int = 24, group=lambda point: None,
                   keep_failures: bool = False, final: list | None = None) -> list[dict]:
    """Measures every point; a point whose output has not crossed is rerun with four times the stop time.

    make_deck(points, tag) returns a Deck whose measures are named m{j}_{what} for the j-th point.
    Each point is a dataclass with a field 'stop'. After STOP_TRIES growths a point fails, which raises
    an error, or with keep_failures leaves None in its place for the caller to list.
    A deck holds points of one group only. A list given as final receives every point as it was last run,
    with its grown stop time.
    """
    points = list(points)
    results: list = [None] * len(points)
    todo = list(range(len(points)))
    for attempt in range(STOP_TRIES + 1):
        chunks = _chunks(todo, points, per_deck, group)
        decks = [make_deck([points[i] for i in chunk], f"g{attempt}") for chunk in chunks]
        failed = []
        for chunk, result in zip(chunks, simulate(decks)):
            for j, index in enumerate(chunk):
                prefix = f"m{j}_"
                names = [name for name in result.deck.measures if name.startswith(prefix)]
                if any(name in result.failed for name in names):
                    failed.append((index, result.deck.name))
                else:
                    results[index] = {name[len(prefix):]: result.values[name] for name in names}
        if not failed or (attempt == STOP_TRIES and keep_failures):
            if final is not None:
                final[:] = points
            return results
        if attempt == STOP_TRIES:
            index, name = failed[0]
            raise SpiceError(f"deck {name}: point {points[index]} did not cross after "
                             f"{STOP_TRIES} growths of the stop time")
        for index, _ in failed:
            points[index] = replace(points[index], stop=points[index].stop * STOP_GROWTH)
        todo = [index for index, _ in failed]


# CONVERGENCE

def convergence_misses(coarse: list[dict], fine: list[dict], what: str = "") -> list[str]:
    """Points whose figures move by more than 0.5 % and 0.2 ps at half the step and reltol=1e-4."""
    if len(coarse) != len(fine):
        raise SpiceError(f"{what}: {len(coarse)} coarse against {len(fine)} fine points")
    misses = []
    for index, (first, second) in enumerate(zip(coarse, fine)):
        if set(first) != set(second):
            raise SpiceError(f"{what}: point {index} has figures {sorted(first)} and {sorted(second)}")
        for name in first:
            change = abs(second[name] - first[name])
            bound = max(CONVERGENCE_PCT / 100 * abs(second[name]), CONVERGENCE_S)
            if not math.isfinite(change) or change > bound:
                misses.append(f"{what} point {index} {name}: {first[name]:.6g} against {second[name]:.6g}")
    return misses
