"""Batch ngspice: run folders, decks at a corner, and figure parsing."""

import math
import os
import re
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+.\d]\S*|nan\S*|inf\S*)(.*)$", re.I)
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                    r"^Too (few|many) parameters for subcircuit|could not find a valid modelname|is not available")
_KIT_LINE = re.compile(r"^\s*\.(lib|include|inc)\b.*(libs\.tech|corner\w+\.lib)", re.I)


class SpiceError(Exception):
    pass


@dataclass
class Result:
    figures: dict
    log: str
    folder: Path
    errors: list = field(default_factory=list)


def figures(text):
    """{name: value} of the 'name = number' lines a run printed. A failed measure, NaN or inf is an error."""
    found, failed = {}, []
    for line in text.splitlines():
        failure = _FAILED.match(line)
        if failure:
            failed.append((failure[1] or failure[2]).lower())
            continue
        match = _VALUE.match(line)
        if not match or match[3].strip().startswith("bytes"):
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SpiceError(f"{match[1]} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{match[1]} is {match[2]}")
        found[match[1].lower()] = value
    if failed:
        raise SpiceError(f"measure(s) failed: {', '.join(sorted(set(failed)))}")
    return found


def errors(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line) and not _FAILED.match(line)]


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit.osdi_files()]
    lines += [f"setcs sourcepath = ( $sourcepath '{kit.ROOT}' )"]
    return "\n".join(lines) + "\n"


def deck_body(path):
    """A bench deck less its title, its .end and any line loading the kit's models."""
    text = Path(path).read_text().replace("$ROOT", str(kit.ROOT))
    lines = text.splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")
    kept = []
    for line in lines[1:]:
        if _KIT_LINE.match(line) or line.strip().lower() == ".end":
            continue
        kept.append(line)
    return "\n".join(kept)


def deck(corner, body, cells, seed=None, params=None):
    lines = [f"* fatcasc run at {corner.name}"]
    lines += corner.model_lines(seed is not None)
    lines += [f".option seed={1 if seed is None else seed}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines += [body]
    lines += [f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [".end", ""]
    return "\n".join(lines)


def run(corner, body, cells, folder=None, seed=None, params=None, limit=600):
    """Run one deck at a corner in a folder of its own. limit is ngspice's time-out in seconds."""
    folder = Path(folder or tempfile.mkdtemp(prefix="fatcasc-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck(corner, body, cells, seed, params))
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        # A garbled deck can make ngspice echo bytes that are not UTF-8, so they are replaced rather than
        # let the decoding fail before the error lines are read.
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                              encoding="utf-8", errors="replace", timeout=limit)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out after {limit} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = errors(log)
    if done.returncode != 0 and not found:
        found = [f"ngspice exit code {done.returncode}"]
    if found:
        raise SpiceError(f"ngspice failed at {corner.name}: {found[0]} (see {folder}/run.log)")
    return Result(figures(log), log, folder)


def need(figures, names, where):
    """figures, which must hold every one of names. where names the run in the message."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"{where} printed no {', '.join(missing)}")
    return figures


def run_printing(corner, body, cells, names, folder=None, params=None):
    """The figures of one run, which must print every one of names."""
    return need(run(corner, body, cells, folder, params=params).figures, names, corner.name)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def _job(arguments):
    corner, body, cells, folder, seed, params = arguments
    try:
        return run(corner, body, cells, folder, seed, params)
    except SpiceError as error:
        return error


class Pool:
    """The one process pool of a command: as many workers as its CPU affinity set, or jobs if fewer.

    Commands run side by side share the cores through disjoint CPU sets (taskset) or jobs, because a pool
    lives in one process and caps nothing outside it.
    """

    def __init__(self, jobs=None):
        if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
            raise SpiceError(f"jobs must be at least 1, not {jobs}")
        self.size = min(workers(), jobs or workers())
        self._executor = None

    def __enter__(self):
        self._executor = ProcessPoolExecutor(max_workers=self.size)
        return self

    def __exit__(self, *failure):
        self._executor.shutdown(cancel_futures=True)
        self._executor = None

    def run(self, runs, top):
        """Run (corner, body, cells, seed, params) runs, each in top/jobN. Returns Results or SpiceErrors."""
        if self._executor is None:
            raise SpiceError("the pool is not open")
        top = Path(top)
        work = [(corner, body, cells, top / f"job{index}", seed, params)
                for index, (corner, body, cells, seed, params) in enumerate(runs)]
        return list(self._executor.map(_job, work))


def run_many(runs, top, jobs=None):
    """run_many of a pool of its own, for commands with a single batch of runs."""
    with Pool(jobs) as pool:
        return pool.run(runs, top)


def run_all(runs, top, labels, jobs=None):
    """{label: Result} of run_many, where the first failed run raises with its label."""
    labels = list(labels)
    if len(labels) != len(runs) or len(set(labels)) != len(labels):
        raise SpiceError(f"{len(runs)} runs need as many different labels, not {labels}")
    found = {}
    for label, result in zip(labels, run_many(runs, top, jobs)):
        if isinstance(result, Exception):
            raise SpiceError(f"{label}: {result}")
        found[label] = result
    return found
