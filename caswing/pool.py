from __future__ import annotations

import hashlib
import os
import re
import shutil
import signal
import subprocess
import threading
import zipfile
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from caswing import files
from caswing.console import Progress
from caswing.kit import Kit, read_bytes

PARSER_VERSION = "2"

_counts = {"runs": 0, "hits": 0, "failed": 0, "discarded": 0}
_counts_lock = threading.Lock()
_version_lines: dict[str, str] = {}


# When gmin and source stepping both fail, ngspice falls back on a transient operating point and
# carries on; the point it then gives is not a converged one, so the run counts as failed.
NONCONVERGENCE = ("source stepping failed", "transient op started", "timestep too small")

# ngspice and the OSDI models word their errors in several ways. A refused instance parameter, for one,
# reads "Parameter W is out of bounds!" and names no error.
ERROR_LINE = re.compile("|".join([r"^\s*error\b", r"error:", r"\bfatal\b", r"out of bounds", r"\berrors? occurred",
                                  r"simulation\(s\) aborted", r"no such file", *map(re.escape, NONCONVERGENCE)]),
                        re.IGNORECASE)


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    vectors: tuple[str, ...]
    points: int
    extra_files: tuple[Path, ...] = ()
    labels: dict[str, float | str] = field(default_factory=dict, compare=False)


def run_counts() -> dict:
    with _counts_lock:
        return dict(_counts)


def _count(what: str) -> None:
    with _counts_lock:
        _counts[what] += 1


def parse_wrdata(path: Path, vectors, points) -> dict[str, np.ndarray]:
    path = Path(path)
    vectors = list(vectors)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise RunError(f"{path}: empty")
    header = lines[0][1]
    if header[1:] != vectors:
        raise RunError(f"{path}: header names {' '.join(header[1:])}, expected {' '.join(vectors)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise RunError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RunError(f"{path}: line {number} is not numeric") from None
    if len(rows) != points:
        raise RunError(f"{path}: {len(rows)} rows, expected {points}")

    table = np.array(rows, dtype=float).reshape(points, len(header))
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise RunError(f"{path}: line {lines[row + 1][0]} holds {table[row, column]} in {header[column]}")

    result = {"scale": table[:, 0].copy()}
    for column, name in enumerate(vectors, 1):
        result[name] = table[:, column].copy()
    return result


def _ngspice() -> str:
    program = shutil.which("ngspice")
    if program is None:
        raise RunError("ngspice: not found on PATH")
    return program


def _version_line(program: str, env: dict[str, str]) -> str:
    if program not in _version_lines:
        output = subprocess.run([program, "-v"], env=env, capture_output=True, text=True).stdout
        match = re.search(r"^.*ngspice-\S+.*$", output, re.MULTILINE)
        if match is None:
            raise RunError(f"{program}: no version line in the output of `ngspice -v`")
        _version_lines[program] = match.group(0).strip()
    return _version_lines[program]


def version_line(kit: Kit) -> str:
    """The ngspice version line that goes into every cache key, for the stage keys."""
    return _version_line(_ngspice(), kit.env())


def _check_deck(job: Job) -> None:
    control = re.search(r"^\s*\.control\b(.*?)^\s*\.endc\b", job.deck, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    settings = re.findall(r"^\s*set\s+num_threads\s*=\s*(\S+)\s*$", control.group(1) if control else "",
                          re.IGNORECASE | re.MULTILINE)
    if not settings or any(value != "1" for value in settings):
        raise RunError(f"{job.name}: deck refused, its .control block must set num_threads=1 and no other thread count")
    if "scale" in job.vectors or len(set(job.vectors)) != len(job.vectors):
        raise RunError(f"{job.name}: vector names must be unique and not 'scale'")
    if not re.fullmatch(r"[\w.+-]+", job.name):
        raise RunError(f"{job.name!r}: job name is not file-name safe")


def _cache_key(job: Job, kit: Kit, build: Path, version: str) -> str:
    digest = hashlib.sha256()

    def add(data: bytes) -> None:
        digest.update(len(data).to_bytes(8, "little"))
        digest.update(data)

    add(PARSER_VERSION.encode())
    add(version.encode())
    add(job.deck.encode())

    # Every run folder sits at the same depth, so a relative include resolves the same from any of them.
    files = kit.read_files(job.deck, build / "runs" / "deck")
    for path in [*files, *job.extra_files]:
        try:
            # The kit's files are read once a run. The extra files are read each time, since a stage may write them.
            data = read_bytes(path) if path in files else Path(path).read_bytes()
        except OSError as error:
            raise RunError(f"{path}: cannot read for job {job.name} ({error.strerror})") from None
        add(str(path).encode())
        add(data)
    return digest.hexdigest()


def _load_entry(entry: Path, job: Job) -> dict[str, np.ndarray] | None:
    if not entry.exists():
        return None
    try:
        with np.load(entry, allow_pickle=False) as stored:
            names = [str(name) for name in stored["names"]]
            columns = stored["columns"]
        vectors = dict(zip(names, columns))
        if (columns.ndim == 2 and len(names) == columns.shape[0]
                and all(name in vectors for name in ("scale", *job.vectors))
                and columns.shape[1] == job.points and np.isfinite(columns).all()):
            return {name: np.array(vectors[name], dtype=float) for name in ("scale", *job.vectors)}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        pass

    # A half-written or stale entry is deleted and the deck run again.
    entry.unlink(missing_ok=True)
    _count("discarded")
    return None


def _store_entry(entry: Path, result: dict[str, np.ndarray]) -> None:
    names = np.array(list(result))
    columns = np.vstack(list(result.values()))
    with files.replacing(entry, "wb") as stream:
        np.savez(stream, names=names, columns=columns)


class _Children:
    """The ngspice processes of one call of run_jobs, so that an interrupt can end them."""

    def __init__(self):
        self._lock = threading.Lock()
        self._running: set[subprocess.Popen] = set()
        self._stopped = False

    def run(self, arguments: list[str], **options) -> int:
        # Each run gets a process group of its own, so that a Ctrl-C at the terminal reaches caswing alone and
        # caswing ends the runs.
        with self._lock:
            if self._stopped:
                raise RunError("not started, the pool is stopping")
            process = subprocess.Popen(arguments, process_group=0, **options)
            self._running.add(process)
        try:
            return process.wait()
        finally:
            with self._lock:
                self._running.discard(process)

    def stop(self) -> None:
        with self._lock:
            self._stopped = True
            for process in self._running:
                if process.returncode is None:
                    try:
                        os.killpg(process.pid, signal.SIGTERM)
                    except ProcessLookupError:
                        pass


def error_lines(folder: Path) -> list[str]:
    """The error lines of a run, each named by its file, in the order that ngspice wrote them."""
    # ngspice writes to its console until it opens the log that -o names, and then sends both stdout and
    # stderr to the log, line by line. So the console's lines come before the log's.
    reports = []
    for output in (folder / "ngspice.out", folder / "ngspice.log"):
        text = output.read_text(errors="replace") if output.exists() else ""
        reports += [f"{output.name} reports {line.strip()!r}" for line in text.splitlines() if ERROR_LINE.search(line)]
    return reports


def _run_one(program: str, job: Job, kit: Kit, env: dict[str, str], folder: Path,
             children: _Children) -> dict[str, np.ndarray]:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    log = folder / "ngspice.log"
    deck.write_text(job.deck)
    kit.prepare_run_folder(folder)

    with open(folder / "ngspice.out", "wb") as console:
        status = children.run([program, "-b", "deck.sp", "-o", "ngspice.log"], cwd=folder, env=env,
                              stdin=subprocess.DEVNULL, stdout=console, stderr=subprocess.STDOUT)

    def failed(reason: str) -> RunError:
        return RunError(f"{deck}: {reason} (log {log})")

    reports = error_lines(folder)
    if status != 0:
        raise failed(", ".join([f"ngspice exit status {status}", *reports[:1]]))
    if reports:
        raise failed(reports[0])
    try:
        return parse_wrdata(folder / "out.txt", job.vectors, job.points)
    except RunError as error:
        raise failed(str(error)) from None


def run_jobs(jobs, *, kit: Kit, build: Path, stage: str, planned: int, workers: int | None = None,
             progress: bool = True, cache: Path | None = None) -> dict[str, dict[str, np.ndarray]]:
    """Run every job once, or take its vectors from the cache (by default the build folder's).

    "done" counts decks finished without failure, cached ones included. The stage names in planned the most
    ngspice runs it may make, and a call with more decks to run is refused before any of them starts.
    """
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise RunError(f"job names repeat: {sorted({name for name in names if names.count(name) > 1})}")
    for job in jobs:
        _check_deck(job)
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    if workers < 1:
        raise ValueError(f"workers must be at least 1, got {workers}")

    build = Path(build)
    cache = build / "cache" if cache is None else Path(cache)
    runs = build / "runs"
    cache.mkdir(parents=True, exist_ok=True)
    runs.mkdir(parents=True, exist_ok=True)
    program = _ngspice()
    env = kit.env()
    version = _version_line(program, env)

    # Cache look-up
    bar = Progress(build, stage, len(jobs), progress)
    results: dict[str, dict[str, np.ndarray]] = {}
    waiting: dict[str, list[Job]] = {}
    for job in jobs:
        key = _cache_key(job, kit, build, version)
        stored = _load_entry(cache / f"{key}.npz", job)
        if stored is None:
            waiting.setdefault(key, []).append(job)
        else:
            results[job.name] = stored
            _count("hits")
            bar.done += 1
            bar.cached += 1
    bar.update()

    # Run budget
    if len(waiting) > planned:
        bar.close()
        raise RunError(f"{stage}: {len(waiting)} decks to run, above the {planned} that the stage plans")

    # Runs, every one to its end. Failures are listed in the order of the jobs, so that the message does not
    # depend on which run finished first.
    failures: dict[str, str] = {}
    queue = iter(waiting.items())
    started = 0
    children = _Children()
    try:
        with ThreadPoolExecutor(max_workers=workers) as executor:
            try:
                running = {}
                while True:
                    while len(running) < workers:
                        item = next(queue, None)
                        if item is None:
                            break
                        if started == planned:
                            raise RunError(f"{stage}: run {started + 1} would pass the {planned} that the stage plans")
                        key, group = item
                        started += 1
                        _count("runs")
                        running[executor.submit(_run_one, program, group[0], kit, env, runs / key, children)] = item
                    if not running:
                        break

                    finished, _ = wait(running, return_when=FIRST_COMPLETED)
                    for future in finished:
                        key, group = running.pop(future)
                        try:
                            result = future.result()
                            for job in group[1:]:
                                results[job.name] = parse_wrdata(runs / key / "out.txt", job.vectors, job.points)
                        except RunError as error:
                            _count("failed")
                            failures[key] = str(error)
                            bar.failed += len(group)
                        else:
                            _store_entry(cache / f"{key}.npz", result)
                            results[group[0].name] = result
                            bar.done += len(group)
                        bar.update()

            # An interrupt ends the running decks here, before the executor waits for its threads.
            except BaseException:
                children.stop()
                raise
    finally:
        bar.close()

    if failures:
        listed = [failures[key] for key in waiting if key in failures]
        raise RunError(f"{len(listed)} deck(s) failed, stage stopped:\n" + "\n".join(listed))
    return {job.name: results[job.name] for job in jobs}
