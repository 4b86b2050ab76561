import dataclasses
import functools
import hashlib
import io
import itertools
import os
import re
import secrets
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import jobs

DECKS = Path(__file__).parent / "decks"
RESULT = re.compile(r"^AVERS\s+(.*)$")
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
LOAD_TIME = re.compile(r"^(?:Netlist loading|Subckt and Param expansion|Netlist parsing) time\s*=\s*([0-9.eE+-]+)")
TRAN_TIME = re.compile(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)")
# A .lib with one word opens a section, so only .lib FILE SECTION reaches a file
INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib(?=[ \t]+\S+[ \t]+\S))[ \t]+(\"[^\"]+\"|'[^']+'|\S+)",
                     re.IGNORECASE | re.MULTILINE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
TIMING_MARK = "avers-timing"      # echoed after a run that measures nothing, with the run's use


class SpiceError(Exception):
    """An ngspice run that failed, or whose output cannot be used."""


@dataclass
class Result:
    lines: list[dict]                       # one dict per AVERS line, in order
    waveforms: dict[str, np.ndarray] = field(default_factory=dict)
    cached: bool = False
    analysis_seconds: float | None = None   # ngspice's own analysis time, model load excluded
    wall_seconds: float = 0.0
    load_seconds: float | None = None       # netlist and model load
    measured_seconds: float = 0.0           # analysis time of the measured transients only
    coarse_seconds: float = 0.0             # analysis time of the coarse runs that find a window
    thrown_seconds: float = 0.0             # analysis time of measured runs given up and run again
    set_aside: list[str] = field(default_factory=list)  # one warning line per damaged cache entry

    def light(self) -> "Result":
        """The same run's timing and cache facts, without its lines and waveforms."""
        return dataclasses.replace(self, lines=[], waveforms={})

    def record(self, name: str, windows: dict) -> dict:
        """One job's timing, as make bench reads it."""
        return {"job": name, "cached": self.cached, "wall_s": self.wall_seconds, "load_s": self.load_seconds,
                "measured_s": self.measured_seconds, "coarse_s": self.coarse_seconds,
                "thrown_s": self.thrown_seconds, "analysis_s": self.analysis_seconds, "windows": windows}


# DECKS

def template(name: str) -> Template:
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template {path} does not exist")
    return Template(path.read_text())


def render(name: str, **fields) -> str:
    try:
        return template(name).substitute(**fields)
    except KeyError as missing:
        raise SpiceError(f"deck template {name} needs the field {missing}") from None


def number(value: float) -> str:
    return f"{value:.9g}"


# CACHE KEY

@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    for line in output.splitlines():
        if "ngspice" in line.lower():
            return line.strip(" *")
    raise SpiceError("ngspice -v printed no version line")


def _reached_files(text: str, base: Path, seen: set[Path]):
    for match in INCLUDE.finditer(text):
        name = match.group(2).strip("\"'")
        path = Path(name) if Path(name).is_absolute() else base / name
        path = path.resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise SpiceError(f"deck reaches {path} through .{match.group(1)}, and it does not exist")
        seen.add(path)
        yield path
        yield from _reached_files(path.read_text(errors="replace"), path.parent, seen)


def cache_key(deck: str, base: Path) -> str:
    """SHA-256 of the deck, every file it reaches through .lib and .include, the ngspice version and the
    .spiceinit that every run reads."""
    digest = hashlib.sha256()
    digest.update(deck.encode())
    # Contents only, so the same deck in a copied project keeps its key
    for path in _reached_files(deck, Path(base), set()):
        digest.update(path.read_bytes())
    digest.update(ngspice_version().encode())
    digest.update(SPICEINIT.encode())
    return digest.hexdigest()


# RESULT LINES

def parse_line(text: str) -> dict:
    fields = {}
    for word in text.split():
        if "=" not in word:
            raise SpiceError(f"result line '{text}' has '{word}' where key=value was expected")
        key, value = word.split("=", 1)
        fields[key] = value
    return fields


def _read_waveform(path: Path) -> np.ndarray:
    text = path.read_bytes().decode(errors="replace")
    header, newline, body = text.partition("\n")
    columns = len(header.split())
    if not newline or columns == 0:
        raise SpiceError(f"waveform {path} has no line of column names")

    # wrdata ends every row with a newline, so anything after the last one is a row cut short
    rows = body.split("\n")
    if rows.pop():
        raise SpiceError(f"waveform {path} is cut in row {len(rows) + 1}")
    fields = [row.split() for row in rows]
    counts = np.fromiter(map(len, fields), dtype=int, count=len(fields))
    short = np.flatnonzero(counts != columns)
    if short.size:
        row = short[0] + 1
        raise SpiceError(f"waveform {path} row {row} has {counts[row - 1]} fields under {columns} column names")

    try:
        data = np.array(fields, dtype=float).reshape(-1, columns)
    except ValueError:
        row, word = next((row, word) for row, words in enumerate(fields, 1) for word in words if not _is_number(word))
        raise SpiceError(f"waveform {path} row {row} holds '{word}', which is not a number") from None
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SpiceError(f"waveform {path} holds {data.shape[0]} rows or values that are not finite")
    return data


def _is_number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


# RUN

def run(deck: str, job: str, waveforms: list[str], check, root: Path = Path("build"),
        use_cache: bool = True) -> tuple[Result, object]:
    """Run one deck in build/runs/<job>/, or serve it from build/cache/.

    check(result) measures the raw result and raises on anything it cannot use, and its value is
    returned. A result is stored only after check has passed, and check runs again on every read.
    The waveform files of a stored run are removed from its run folder; a run that fails keeps them.
    An entry that cannot be read or fails check is moved to build/cache/damaged/ and the deck is run
    again. use_cache=False skips the read but still stores the fresh result.
    """
    root = Path(root)
    run_dir = root / "runs" / job
    key = cache_key(deck, run_dir)
    entry = root / "cache" / f"{key}.npz"

    set_aside = []
    if use_cache and entry.is_file():
        try:
            result = _load(entry, waveforms)
        except Exception as error:
            set_aside = _set_aside(entry, f"cannot be read ({_reason(error)})")
        else:
            try:
                return result, check(result)
            except Exception as error:
                set_aside = _set_aside(entry, f"failed its check ({_reason(error)})")

    try:
        result = _simulate(deck, run_dir, waveforms)
        value = check(result)
    except Exception as error:
        # Raised as it stands, and the set-aside entry rides along as a note for the caller
        for message in set_aside:
            error.add_note(message)
        raise
    result.set_aside = set_aside
    _store(entry, result)

    # The stored entry holds the waveforms, so the run folder keeps only its deck and log
    for name in waveforms:
        (run_dir / name).unlink(missing_ok=True)
    return result, value


def _simulate(deck: str, run_dir: Path, waveforms: list[str]) -> Result:
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(deck)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True,
                               text=True, env=environment, preexec_fn=jobs.child_of_this_process())
    wall = time.monotonic() - started
    (run_dir / "ngspice.out").write_text(completed.stdout + completed.stderr)
    errors = [line.strip() for line in (completed.stdout + completed.stderr).splitlines()
              if line.lstrip().lower().startswith("error")]
    if completed.returncode != 0:
        detail = f": {errors[0]}" if errors else ""
        raise SpiceError(f"ngspice exited with {completed.returncode} in {run_dir}{detail}")

    lines = [parse_line(match.group(1)) for match in map(RESULT.match, completed.stdout.splitlines()) if match]
    data = {}
    for name in waveforms:
        path = run_dir / name
        if not path.is_file():
            detail = f" ({errors[0]})" if errors else ""
            raise SpiceError(f"{run_dir}: step output {name} was not written{detail}")
        data[name] = _read_waveform(path)
    times = ANALYSIS_TIME.findall(completed.stdout)
    result = Result(lines, data, analysis_seconds=float(times[-1]) if times else None, wall_seconds=wall)
    spent = timings(completed.stdout)
    result.load_seconds, result.measured_seconds = spent.load, spent.measured
    result.coarse_seconds, result.thrown_seconds = spent.coarse, spent.thrown
    return result


@dataclass(frozen=True)
class Timings:
    load: float | None
    measured: float
    coarse: float = 0.0
    thrown: float = 0.0


def timings(stdout: str) -> Timings:
    """Model load, and the summed analysis time of measured, coarse and thrown-away transients.

    ngspice's transient time only accumulates, so each run is bracketed by two readings. The last two
    readings before a result line bracket that step's measured run, and the last two before a timing
    mark bracket a run that the mark names.
    """
    load = [float(match.group(1)) for match in map(LOAD_TIME.match, stdout.splitlines()) if match]
    spent = {"measured": 0.0, "coarse": 0.0, "thrown-away": 0.0}
    readings = []
    for text in stdout.splitlines():
        match = TRAN_TIME.match(text)
        if match:
            readings.append(float(match.group(1)))
            continue
        words = text.split()
        if words and words[0] == TIMING_MARK:
            if len(words) != 2 or words[1] not in spent or words[1] == "measured":
                raise SpiceError(f"ngspice printed a timing mark that cannot be read: {text.strip()}")
            if len(readings) < 2:
                raise SpiceError(f"ngspice printed '{text.strip()}' without two transient time readings before it")
            spent[words[1]] += readings[-1] - readings[-2]
            readings = readings[-1:]
        elif RESULT.match(text):
            if len(readings) >= 2:
                spent["measured"] += readings[-1] - readings[-2]
            readings = []
    return Timings(sum(load) if load else None, spent["measured"], spent["coarse"], spent["thrown-away"])


# CACHE ENTRIES

def _store(entry: Path, result: Result):
    buffer = io.BytesIO()
    arrays = {f"wave:{name}": array for name, array in result.waveforms.items()}
    arrays["lines"] = np.array([" ".join(f"{key}={value}" for key, value in line.items()) for line in result.lines])
    np.savez_compressed(buffer, **arrays)

    # Every write has its own temporary name, because workers can store the same key at once
    entry.parent.mkdir(parents=True, exist_ok=True)
    temporary = entry.with_name(f"{entry.stem}.{os.getpid()}.{secrets.token_hex(8)}.tmp")
    try:
        with open(temporary, "xb") as file:
            file.write(buffer.getvalue())
        os.replace(temporary, entry)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise SpiceError(f"cache entry {entry} cannot be stored: {error}") from None


def _load(entry: Path, waveforms: list[str]) -> Result:
    with np.load(entry) as stored:
        lines = [parse_line(str(text)) for text in stored["lines"]]
        stored_waveforms = {name[5:]: stored[name] for name in stored.files if name.startswith("wave:")}
    missing = [name for name in waveforms if name not in stored_waveforms]
    if missing:
        raise SpiceError(f"no waveform {missing[0]} is stored")
    return Result(lines, stored_waveforms, cached=True)


def _set_aside(entry: Path, why: str) -> list[str]:
    """Move a damaged entry to cache/damaged/ under a number of its own, and say so in one line."""
    damaged = entry.parent / "damaged"
    try:
        damaged.mkdir(exist_ok=True)
        target = _claim(damaged, entry.stem)
    except OSError as error:
        raise SpiceError(f"damaged cache entry {entry} cannot be set aside: {error}") from None
    try:
        os.replace(entry, target)
    except OSError as error:
        target.unlink(missing_ok=True)
        if isinstance(error, FileNotFoundError) and not entry.exists():
            # Another worker has already set it aside
            return []
        raise SpiceError(f"damaged cache entry {entry} cannot be set aside: {error}") from None
    return [f"cache entry {entry} {why}, so it was moved to {target} and the deck was run again"]


def _claim(folder: Path, stem: str) -> Path:
    for count in itertools.count(1):
        target = folder / f"{stem}.{count}.npz"
        try:
            target.open("xb").close()
            return target
        except FileExistsError:
            continue


def _reason(error: Exception) -> str:
    text = str(error).strip().splitlines()
    return f"{type(error).__name__}: {text[0]}" if text else type(error).__name__
