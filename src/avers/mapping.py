import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import LibertyParserError, parse_liberty

from . import logic

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "synth" / "map.ys"
CASES = ROOT / "tests" / "cases"
OUT = Path("build") / "map"
TIMEOUT = 300            # s, for one Yosys run

# ABC's scorr, in the script Yosys hands to ABC, prints this for every network without flip-flops.
# It is let through by its exact text and every other ABC warning fails.
ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'
LATCH_INFERRED = re.compile(r"Latch inferred for signal `\\?([^`']+?)\.\\?([^`'.]+)'")
SECTION = re.compile(r"^\d+(?:\.\d+)*\. \S")
STAT_SECTION = re.compile(r"^\d+\. Printing statistics\.$")
MODULE = re.compile(r"^=== (.+) ===$")
STAT_ROW = re.compile(r"^\s+(\d+)\s+(?:(?:-|\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)\s+)?(\S+)$")     # count, area, type


class MappingError(Exception):
    """A design that Yosys does not map cleanly onto a Liberty, or a Liberty it cannot map onto."""


@dataclass(frozen=True)
class Design:
    top: str
    source: Path
    latch: str | None = None     # signal the RTL leaves as a latch


DESIGNS = (
    Design("adder_mux", CASES / "adder_mux.v"),
    Design("hold_latch", CASES / "hold_latch.v", latch="q"),
)


# LIBERTY CELLS

@dataclass(frozen=True)
class Gate:
    cell: str
    output: str
    function: str                # as written in the Liberty
    inputs: tuple[str, ...]      # sorted
    table: tuple[int, ...]       # over the inputs, first most significant

    @property
    def width(self) -> int:
        return len(self.inputs)

    def describe(self) -> str:
        return f"{self.cell} ({self.output} = {_bare(self.function)})"


@dataclass(frozen=True)
class Library:
    path: Path
    corner: str
    cells: frozenset[str]
    gates: tuple[Gate, ...]
    latches: frozenset[str]      # cells holding a latch group

    def label(self) -> str:
        return f"{shown(self.path)} ({self.corner})"


def shown(path: Path) -> str:
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def _name(value) -> str:
    return str(value).strip('"')


def _bare(function: str) -> str:
    text = function.strip()
    while text.startswith("(") and text.endswith(")"):
        depth = 0
        for position, character in enumerate(text):
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth == 0 and position < len(text) - 1:
                return text
        text = text[1:-1].strip()
    return text


def gate_of(function: str, cell: str = "cell", output: str = "Y") -> Gate:
    expression = parse_boolean_function(function)
    names = sorted(symbol.name for symbol in expression.free_symbols)
    return Gate(cell, output, function, tuple(names), logic.truth_table(expression, names))


def _group_name(group, path: Path) -> str:
    if not group.args:
        raise MappingError(f"{shown(path)} has a {group.group_name} group without a name")
    return _name(group.args[0])


def read_library(path: Path) -> Library:
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"Liberty {shown(path)} does not exist")
    try:
        group = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise MappingError(f"{shown(path)} cannot be read as Liberty: {first}") from None
    if group.group_name != "library":
        raise MappingError(f"{shown(path)} holds a {group.group_name} group, not a library")
    corner = _name(group.get("default_operating_conditions") or _group_name(group, path))

    cells, gates, latches = set(), [], set()
    for cell in group.get_groups("cell"):
        name = _group_name(cell, path)
        cells.add(name)
        if cell.get_groups("latch"):
            latches.add(name)
        # ABC leaves out storage and dont_use cells, so their outputs are no gates
        if any(cell.get_groups(kind) for kind in ("ff", "latch", "statetable")) or cell.get("dont_use") is not None:
            continue
        pins = cell.get_groups("pin")
        inputs = {_group_name(pin, path) for pin in pins if _name(pin.get("direction")) == "input"}
        for pin in pins:
            function = pin.get("function")
            if _name(pin.get("direction")) != "output" or function is None or pin.get("three_state") is not None:
                continue
            try:
                gate = gate_of(_name(function), name, _group_name(pin, path))
            except LarkError:
                raise MappingError(f"{shown(path)}: {name} pin {_group_name(pin, path)} has function "
                                   f"'{_name(function)}', which cannot be parsed") from None
            strangers = sorted(set(gate.inputs) - inputs)
            if strangers:
                raise MappingError(f"{shown(path)}: {name} pin {gate.output} has function '{gate.function}', "
                                   f"which names {', '.join(strangers)}, not an input pin of the cell")
            gates.append(gate)
    return Library(path, corner, frozenset(cells), tuple(gates), frozenset(latches))


# POST'S CLASSES

def _preserves_zero(gate: Gate) -> bool:
    return gate.table[0] == 0


def _preserves_one(gate: Gate) -> bool:
    return gate.table[-1] == 1


def _self_dual(gate: Gate) -> bool:
    size = len(gate.table)
    return all(gate.table[index] != gate.table[size - 1 - index] for index in range(size))


def _monotone(gate: Gate) -> bool:
    return all(gate.table[index] <= gate.table[index | 1 << bit]
               for index in range(len(gate.table)) for bit in range(gate.width))


def _affine(gate: Gate) -> bool:
    constant = gate.table[0]
    weights = [gate.table[1 << bit] ^ constant for bit in range(gate.width)]
    return all(gate.table[index] == constant ^ (sum(weights[bit] for bit in range(gate.width) if index >> bit & 1) % 2)
               for index in range(len(gate.table)))


# class name, its test, and the gate that no function of the class can make
CLASSES = (
    ("preserves 0", _preserves_zero, "an inverter"),
    ("preserves 1", _preserves_one, "an inverter"),
    ("monotone", _monotone, "an inverter"),
    ("self-dual", _self_dual, "an AND"),
    ("affine", _affine, "an AND"),
)


def closed_classes(gates: list[Gate]) -> list[str]:
    """Post's classes that hold every gate; the gates form a complete set where none does."""
    return [name for name, test, _ in CLASSES if all(test(gate) for gate in gates)]


def _join(words: list[str], last: str = "and") -> str:
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} {last} {words[-1]}"


def _why(classes: list[str], plural: bool) -> str:
    adjectives = [name for name in classes if not name.startswith("preserves")]
    kept = [name.split()[1] for name in classes if name.startswith("preserves")]
    parts = []
    if adjectives:
        parts.append(("are " if plural else "is ") + _join(adjectives))
    if kept:
        parts.append(("preserve " if plural else "preserves ") + _join(kept))
    return " and ".join(parts)


def check_library(library: Library, design: Design):
    if not library.gates:
        raise MappingError(f"{library.label()} holds no cell with a combinational function, "
                           "so Yosys cannot map onto it")
    classes = closed_classes(list(library.gates))
    if classes:
        missing = _join(list(dict.fromkeys(gate for name, _, gate in CLASSES if name in classes)), "or")
        plural = len(library.gates) > 1
        listed = _join([gate.describe() for gate in library.gates])
        raise MappingError(f"{library.label()} holds only {listed}, which {_why(classes, plural)}, "
                           f"so {'they' if plural else 'it'} cannot make {missing}; Yosys cannot map onto it")
    if design.latch is not None and not library.latches:
        raise MappingError(f"{library.label()} holds no cell with a latch group, "
                           f"so Yosys cannot map the latch of {design.top} onto it")


# LOG

def read_stat(log: str) -> dict[str, int]:
    """Cell counts of the last top-level stat section, in the order Yosys lists them."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if STAT_SECTION.match(line)]
    if not starts:
        raise MappingError("the Yosys log has no stat section")
    section = []
    for line in lines[starts[-1] + 1:]:
        if SECTION.match(line):
            break
        section.append(line)
    modules = [line for line in section if MODULE.match(line)]
    if len(modules) != 1:
        raise MappingError(f"the Yosys stat section lists {len(modules)} modules, not one")

    counts, total = {}, None
    for line in section:
        if total is None:
            match = STAT_ROW.match(line)
            if match and match.group(2) == "cells":
                total = int(match.group(1))
            continue
        if not line.strip():
            break
        match = STAT_ROW.match(line)
        if not match:
            raise MappingError(f"the Yosys stat section has a cell line that cannot be read: '{line.strip()}'")
        counts[match.group(2)] = counts.get(match.group(2), 0) + int(match.group(1))
    if total is None:
        raise MappingError("the Yosys stat section has no cell count")
    if sum(counts.values()) != total:
        raise MappingError(f"the Yosys stat section lists {sum(counts.values())} cells by type but {total} in all")
    return counts


def judge(log: str, design: Design, library: Library) -> dict[str, int]:
    lines = log.splitlines()
    errors = [line.strip() for line in lines if re.search("error:", line, re.IGNORECASE)]
    if errors:
        raise MappingError(f"Yosys reports {errors[0]}")

    for line in lines:
        if not re.search("warning:", line, re.IGNORECASE) or line.strip() == ABC_COMBINATIONAL:
            continue
        latch = LATCH_INFERRED.search(line)
        if latch and design.latch is not None and latch.groups() == (design.top, design.latch):
            continue
        raise MappingError(f"Yosys warns: {line.strip()}")

    counts = read_stat(log)
    if not counts:
        raise MappingError(f"stat lists no cell, so {design.top} was mapped onto nothing")
    internal = [name for name in counts if name.startswith("$")]
    if internal:
        raise MappingError(f"stat lists unmapped internal cells: {', '.join(internal)}")
    foreign = [name for name in counts if name not in library.cells]
    if foreign:
        raise MappingError(f"stat lists cells that {shown(library.path)} does not hold: {', '.join(foreign)}")
    if design.latch is not None and not set(counts) & library.latches:
        raise MappingError(f"the latch on {design.latch} is not mapped onto a latch cell of {shown(library.path)} "
                           f"({', '.join(sorted(library.latches))}); stat lists {', '.join(counts)}")
    return counts


# RUN

@dataclass
class Result:
    design: Design
    library: Path
    corner: str | None = None
    command: list[str] = field(default_factory=list)
    folder: Path | None = None
    cells: dict[str, int] = field(default_factory=dict)
    failure: str | None = None

    @property
    def passed(self) -> bool:
        return self.failure is None


def script(design: Design, library: Path, netlist: Path) -> str:
    values = {"design": design.source.resolve(), "liberty": Path(library).resolve(), "top": design.top,
              "netlist": netlist.resolve()}
    for name, value in values.items():
        if re.search(r'["\s]', str(value)):
            raise MappingError(f"{name} '{value}' holds a quote or a space, which a Yosys script cannot take")
    return Template(SCRIPT.read_text()).substitute({name: str(value) for name, value in values.items()})


def run_folder(library: Path, design: Design, out: Path) -> Path:
    return Path(out) / "-".join(Path(library).resolve().parts[-3:-1]) / design.top


def map_design(design: Design, library_path: Path, out: Path = OUT) -> Result:
    """Map one design onto one Liberty with Yosys, and judge what Yosys printed."""
    result = Result(design, Path(library_path))
    try:
        library = read_library(library_path)
        result.corner = library.corner
        check_library(library, design)
        result.cells = _run(design, library, out, result)
    except MappingError as error:
        result.failure = str(error)
    return result


def _run(design: Design, library: Library, out: Path, result: Result) -> dict[str, int]:
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")
    for path in (SCRIPT, design.source):
        if not path.is_file():
            raise MappingError(f"{shown(path)} does not exist")
    folder = run_folder(library.path, design, out)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / f"{design.top}.mapped.v"
    (folder / "map.ys").write_text(script(design, library.path, netlist))
    result.folder = folder
    result.command = [yosys, "-s", "map.ys"]
    log = folder / "yosys.log"
    try:
        with log.open("w") as stream:
            completed = subprocess.run(result.command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                       timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys did not finish in {TIMEOUT} s") from None
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if re.search("error:", line, re.IGNORECASE)]
        said = f": {errors[0]}" if errors else ""
        raise MappingError(f"yosys exited with status {completed.returncode}{said}")
    counts = judge(text, design, library)
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist {shown(netlist)}")
    return counts


# REPORT

def report(result: Result) -> list[str]:
    where = shown(result.library) + (f" ({result.corner})" if result.corner else "")
    if not result.passed:
        log = f" (log {shown(result.folder / 'yosys.log')})" if result.folder else ""
        reason = result.failure.removeprefix(f"{where} ")
        return [f"FAIL {result.design.top} onto {where}: {reason}{log}"]
    total = sum(result.cells.values())
    lines = [f"PASS {result.design.top} onto {where}: {total} cell{'' if total == 1 else 's'}, "
             f"ran yosys -s map.ys in {shown(result.folder)}"]
    width = max(len(str(count)) for count in result.cells.values())
    lines += [f"    {count:>{width}}  {name}" for name, count in result.cells.items()]
    return lines


def main(arguments=None) -> int:
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments:
        print("usage: python -m avers.mapping LIB [LIB...]", file=sys.stderr)
        return 2
    results = []
    for library in arguments:
        for design in DESIGNS:
            result = map_design(design, Path(library))
            results.append(result)
            print("\n".join(report(result)), flush=True)
    failed = sum(not result.passed for result in results)
    print(f"mapping: {len(results) - failed} of {len(results)} runs pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
