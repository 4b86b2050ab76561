import functools
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import blocking, characterise, header, jobs, kit, leakage, liberty, measure, spice
from .discover import Cell

PICO = 1e-12                   # A, unit of the currents in the report and JSON
CHANNEL_TYPES = ("primary_power", "backup_power", "primary_ground")
WELL_TYPES = ("nwell", "pwell")


class LeakError(Exception):
    """A leakage run whose result lines cannot be read."""


@dataclass
class StateLeak:
    state: dict[str, int]
    when: str
    currents: dict[str, float]            # A drawn from each rail, well and input source
    power: dict[str, float]               # library power unit, from each source
    groups: list[tuple[str, ...]]
    paths: list[blocking.PathFigure]
    probability: float = 0.0

    @property
    def total(self) -> float:
        return sum(self.power.values())


@dataclass
class CellLeak:
    model: characterise.CellModel
    states: list[StateLeak]

    @property
    def cell(self) -> Cell:
        return self.model.cell


@dataclass
class Summary:
    folder: Path
    written: list[str] = field(default_factory=list)
    failed: dict[str, str] = field(default_factory=dict)
    warnings: list[str] = field(default_factory=list)
    simulated: int = 0
    cached: int = 0
    seconds: float = 0.0

    def line(self) -> str:
        return (f"simulated {self.simulated} ngspice job{'' if self.simulated == 1 else 's'}, took {self.cached} "
                f"from the cache; {self.seconds:.1f} s in all")


# PLAN AND RUN

def plan(cell: Cell, corner: kit.Corner, netlist_path: Path, root: Path, reference: str) -> characterise.Job:
    """One job a cell, stepping every state's .op after one model load."""
    steps = characterise.leakage_steps(cell, corner, header.read(reference), 0)
    name = f"{cell.name}-{corner.name}-leakage"
    deck = characterise.bench(cell, corner, netlist_path, root / "runs" / name, "leakage", steps, reference)
    return characterise.Job(name, cell.name, deck, steps, reference)


def measure_job(job: characterise.Job, cell: Cell, corner: kit.Corner, result: spice.Result) -> dict:
    """Power, source currents and net voltages of every step.

    The power comes from the same measurement as the library's leakage, so the two cannot differ.
    """
    power = characterise.measure_job(job, cell, corner, result)
    by_step = characterise.lines_by_step(job.name, result)
    nets = characterise.probed_nets(cell)
    sources = list(characterise.rail_voltages(cell, corner)) + list(cell.inputs)
    figures = {}
    for step in job.steps:
        line = by_step[step.number]
        try:
            currents = measure.source_currents(line, sources)
            voltages = blocking.net_voltages(line, nets)
        except (measure.MeasureError, blocking.BlockingError) as error:
            raise LeakError(f"{job.name} step {step.number} (leakage, state {cell.when(step.keys['state'])}): "
                            f"{error}") from None
        figures[step.number] = (power[step.number], currents, voltages)
    return figures


def run_job(job: characterise.Job, cell: Cell, corner: kit.Corner, root: Path, use_cache: bool):
    check = functools.partial(measure_job, job, cell, corner)
    result, figures = spice.run(job.deck, job.name, [], check, root=root, use_cache=use_cache)
    return figures, spice.Result([], cached=result.cached, set_aside=result.set_aside)


# ASSEMBLY

def assemble(cell: Cell, job: characterise.Job, figures: dict, probabilities: dict[str, float], hdr) -> CellLeak:
    """Each state's leakage with its path check, weighted by the input probabilities."""
    power_unit = header.power_scale(hdr)
    transistors = {transistor.name: transistor for transistor in cell.transistors}
    discovered = {cell.when(item.state): item for item in cell.state_groups}
    states = []
    for step in job.steps:
        state = step.keys["state"]
        when = cell.when(state)
        power, currents, voltages = figures[step.number]
        if when not in discovered:
            raise blocking.BlockingError(f"{cell.name} state {when}: discovery gives no paths for this state")
        groups = discovered[when]
        paths = blocking.check_state(groups, transistors, voltages, f"{cell.name} state {when}")
        scaled = {name: value / power_unit for name, value in power.items()}
        states.append(StateLeak(state, when, currents, scaled, list(groups.groups), paths))

    weights = leakage.weights([item.state for item in states], probabilities, cell.latch)
    for item, weight in zip(states, weights):
        item.probability = weight
    rows = [(item.state, item.total, dict(item.power)) for item in states]
    model = characterise.CellModel(cell, kit.cell_area(cell.name), [], {}, rows, probabilities=dict(probabilities))
    return CellLeak(model, states)


# BUILD

def build(names: list[str], corner: kit.Corner, source: str, out: Path, workers: int, given: dict[str, float],
          use_cache: bool = True, plain: bool = False, command: str = "avers leak",
          reference: str | None = None) -> Summary:
    """Run and check every cell's leakage, and write the library, JSON and report only if all passed."""
    started = time.monotonic()
    out = Path(out)
    reference = reference or characterise.reference_corner(corner)
    hdr = header.read(reference)
    spice.ngspice_version()

    cells, paths = {}, {}
    for name in names:
        try:
            cells[name], paths[name] = characterise.load_cell(name, source, out)
        except Exception as error:
            if not str(error).startswith(name):
                error.args = (f"{name}: {error}",) + error.args[1:]
            raise
    probabilities = leakage.cell_probabilities({name: cell.inputs for name, cell in cells.items()}, given)

    planned = {name: plan(cell, corner, paths[name], out, reference) for name, cell in cells.items()}
    tasks = [(job.name, run_job, (job, cells[name], corner, out, use_cache)) for name, job in planned.items()]
    results = jobs.run_all(tasks, workers, f"ngspice leakage at {corner.name}", plain=plain,
                           cached=lambda value: value[1].cached)

    summary = Summary(out / "leak" / corner.name)
    found = []
    for name, job in planned.items():
        value = results[job.name]
        if isinstance(value, Exception):
            summary.failed[name] = str(value)
            summary.warnings += getattr(value, "__notes__", [])
            continue
        figures, result = value
        summary.warnings += result.set_aside
        if result.cached:
            summary.cached += 1
        else:
            summary.simulated += 1
        try:
            found.append(assemble(cells[name], job, figures, probabilities[name], hdr))
        except (blocking.BlockingError, leakage.LeakageError) as error:
            summary.failed[name] = str(error)

    if not summary.failed:
        context = {"corner": corner, "reference": reference, "hdr": hdr, "command": command, "source": source,
                   "given": given}
        files = {
            "avers_leak.lib": liberty.text(corner, hdr, [item.model for item in found], command),
            "avers_leak.json": json.dumps(report(found, **context), indent=1) + "\n",
            "report.md": markdown(found, **context),
        }
        for file_name, content in files.items():
            liberty.write(summary.folder / file_name, content)
        summary.written = [item.cell.name for item in found]
    summary.seconds = time.monotonic() - started
    return summary


# JSON

def _pico(currents: dict[str, float], names) -> dict[str, float]:
    return {name: currents[name] / PICO for name in names}


def source_kinds(cell: Cell) -> dict[str, list[str]]:
    """Sources by what their current is: channel (power and ground rails), junction (wells), gate (inputs)."""
    return {
        "channel": [rail for rail, kind in cell.pg_pins.items() if kind in CHANNEL_TYPES],
        "junction": [rail for rail, kind in cell.pg_pins.items() if kind in WELL_TYPES],
        "gate": list(cell.inputs),
    }


def _path_json(figure: blocking.PathFigure) -> dict:
    return {
        "path": figure.name, "rail_V": figure.rail_voltage, "held_off_V": figure.held_off,
        "held_followers_V": figure.held_followers, "held_share": figure.share,
        "devices": [{"name": device.name, "kind": device.kind, "called": "off" if device.off else "on",
                     "follower": device.follower, "gate_drive_V": device.gate_drive, "vds_V": device.vds}
                    for device in figure.devices],
    }


def report(found: list[CellLeak], corner: kit.Corner, reference: str, hdr, command: str, source: str,
           given: dict[str, float]) -> dict:
    cells = {}
    for item in found:
        kinds = source_kinds(item.cell)
        states = []
        for state in item.states:
            least = blocking.least_held(state.paths)
            states.append({
                "when": state.when, "state": dict(state.state), "probability": state.probability,
                "total_power": state.total, "power": dict(state.power),
                "channel_pA": _pico(state.currents, kinds["channel"]),
                "junction_pA": _pico(state.currents, kinds["junction"]),
                "gate_pA": _pico(state.currents, kinds["gate"]),
                "groups": [list(group) for group in state.groups],
                "least_held": {"path": least.name, "share": least.share},
                "paths": [_path_json(figure) for figure in state.paths],
            })
        cells[item.cell.name] = {"probabilities": dict(item.model.probabilities),
                                 "cell_leakage_power": item.model.cell_leakage_power, "states": states}
    extrapolation = kit.extrapolation(corner)
    return {"command": command, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "process": corner.process, "reference_corner": reference, "netlist": source,
            "extrapolated": bool(extrapolation), "extrapolation": extrapolation or None,
            "power_unit": hdr.units["leakage_power_unit"], "current_unit": "pA",
            "held_fraction": blocking.HELD_FRACTION, "follower_fraction": blocking.FOLLOWER_FRACTION,
            "gate_fraction": blocking.RAIL_FRACTION, "probabilities_given": dict(given), "cells": cells}


# MARKDOWN

def _number(value: float, digits: int = 4) -> str:
    return f"{value:.{digits}g}"


def _row(cells) -> str:
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def unit_name(text: str) -> str:
    """A Liberty unit as a column heading: '1nW' is nW."""
    text = str(text).strip('"').strip()
    return text[1:] if text.startswith("1") and not text[1:2].isdigit() and text[1:2] != "." else text


def _devices(cell: Cell, state: StateLeak, follower: bool) -> str:
    seen = {}
    for figure in state.paths:
        for device in figure.devices:
            if (device.follower if follower else device.off):
                seen[device.name] = device.vds
    order = [transistor.name for transistor in cell.transistors if transistor.name in seen]
    return " ".join(f"{name} {seen[name]:.3g}" for name in order) or "none"


def markdown(found: list[CellLeak], corner: kit.Corner, reference: str, hdr, command: str, source: str,
             given: dict[str, float]) -> str:
    unit = unit_name(hdr.units["leakage_power_unit"])
    netlist = "Magic extractions of the kit's layouts" if source == "extracted" else "the kit's SPICE netlists"
    lines = [
        f"# Leakage at {corner.name}",
        "",
        f"Written by `{command}` from ngspice operating points (gmin 1e-15) of {netlist}, with the header "
        f"of the kit's {reference}.",
        "",
        f"Power is in {unit}, the kit's leakage_power_unit. Currents are in pA, drawn from each source into the cell, "
        "so a ground rail's current is negative. Rails carry channel current, wells junction and GIDL current, "
        "and inputs gate current.",
        "",
        f"On every supply-to-ground path, each transistor that discovery calls OFF has a gate drive of at most "
        f"{blocking.RAIL_FRACTION:.0%} of the supply, and each one it calls ON has its gate within "
        f"{blocking.RAIL_FRACTION:.0%} of the supply of the rail that turns it on. The OFF transistors and the "
        f"followers (ON, with under {blocking.FOLLOWER_FRACTION:.0%} of the supply of gate drive) hold at least "
        f"{blocking.HELD_FRACTION:.0%} of the rail. Each state's least held path is given below, and every path "
        "is in avers_leak.json.",
    ]
    extrapolation = kit.extrapolation(corner)
    if extrapolation:
        lines += ["", f"The corner is extrapolated: {extrapolation}."]

    for item in found:
        cell = item.cell
        kinds = source_kinds(cell)
        sources = kinds["channel"] + kinds["junction"] + kinds["gate"]
        labels = [f"{name} rail" for name in kinds["channel"]] + [f"{name} well" for name in kinds["junction"]]
        labels += [f"{name} input" for name in kinds["gate"]]
        probabilities = ", ".join(f"P({pin}) = {_number(value)}" for pin, value in item.model.probabilities.items())
        lines += ["", f"## {cell.name}", "",
                  f"cell_leakage_power is {_number(item.model.cell_leakage_power)} {unit}, with {probabilities}.",
                  "",
                  _row(["when", "P_state"] + [f"{label} pA" for label in labels] + [f"total {unit}", "groups"]),
                  _row(["---"] * (len(sources) + 4))]
        for state in item.states:
            groups = ", ".join("{" + " ".join(group) + "}" for group in state.groups)
            lines.append(_row([f"`{state.when}`", _number(state.probability)]
                              + [_number(state.currents[name] / PICO) for name in sources]
                              + [_number(state.total), groups]))

        lines += ["", _row(["when", "OFF \\|Vds\\| V", "followers \\|Vds\\| V", "least held path", "share",
                            "by OFF V", "by followers V"]),
                  _row(["---"] * 7)]
        for state in item.states:
            least = blocking.least_held(state.paths)
            lines.append(_row([f"`{state.when}`", _devices(cell, state, False), _devices(cell, state, True), least.name,
                               f"{least.share:.1%}", f"{least.held_off:.3g}", f"{least.held_followers:.3g}"]))
    return "\n".join(lines) + "\n"
