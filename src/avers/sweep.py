import functools
import json
import math
import os
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import joblib
import numpy as np
import threadpoolctl

from . import characterise, header, jobs, kit, measure, regress, report, rounds, sample, spice
from .discover import Cell

SUBGRID = (1, 4, 7)              # kit index positions swept on each axis, counted from 1
CENTRE = (4, 4)                  # kit index position of the inversion and cross-check point
ARC_STEPS_PER_JOB = 960          # transients of one job; a pin of 51 points and two edges is one job
LEAKAGE_STEPS_PER_JOB = 400      # operating points of one job
REFERENCE = "reference"          # name of the point at the reference corner
CROSS_CHECK_TOLERANCE = 1e-3     # of the value, for both cross-checks by second simulation
EDGE_POINTS = 30                 # largest time step of a measured run, as a fraction of its output edge
EDGE_SAMPLES = 25                # time points a run needs on its output edge, as it steps at 1/30 of a prediction


class SweepError(Exception):
    """A sweep that cannot be run, measured or fitted."""


@dataclass(frozen=True)
class Point:
    name: str
    role: str                    # train, held or reference
    vdd: float                   # V
    temp: float                  # C

    def corner(self, process: str) -> kit.Corner:
        return kit.Corner(process, self.vdd, self.temp)


@dataclass(frozen=True)
class ArcEdge:
    arc: object
    side: dict
    input_edge: str
    output_edge: str

    @property
    def label(self) -> str:
        return f"{self.arc.related_pin}-{self.arc.output}/{self.output_edge}"


@dataclass
class Timing:
    cell: str
    edge: ArcEdge
    quantity: str                # delay or slew
    position: tuple[int, int]    # kit index_1 and index_2 positions, counted from 1
    values: dict[str, float] = field(default_factory=dict)   # point name -> s

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.edge.label}/{self.quantity}_{self.position[0]}_{self.position[1]}"


@dataclass
class Leakage:
    cell: str
    state: str                   # the state's when
    rails: dict[str, dict[str, float]] = field(default_factory=dict)  # rail -> point name -> A drawn

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.state}/leakage"


# POINTS

def points(design, reference: str) -> list[Point]:
    """Training and held-out points by name, then the reference corner, inside the box or not."""
    found = [Point(name, name.split("-")[0], vdd, temp) for name, vdd, temp in design.points()]
    corner = kit.parse_corner_name(reference)
    found.append(Point(REFERENCE, REFERENCE, corner.vdd, float(corner.temp)))
    return found


def added_points(points: np.ndarray, number: int) -> list[Point]:
    """A round's added training points, named by round, as added-1-03."""
    return [Point(f"added-{number}-{index:02d}", "added", float(vdd), float(temp))
            for index, (vdd, temp) in enumerate(points)]


# PLAN

def arc_edges(cell: Cell) -> list[ArcEdge]:
    """Every (arc, side state, input edge) with the output edge it makes; an arc may make each output edge once."""
    found = []
    for arc in cell.arcs:
        for side in arc.side_states:
            for input_edge in characterise.input_edges(arc.timing_type):
                output_edge = characterise.output_edge_of(cell, arc, side, input_edge)
                found.append(ArcEdge(arc, side, input_edge, output_edge))
    labels = [edge.label for edge in found]
    if len(set(labels)) != len(labels):
        twice = sorted({label for label in labels if labels.count(label) > 1})
        raise SweepError(f"{cell.name}: {', '.join(twice)} is made from more than one side state, "
                         "which a sweep target cannot tell apart")
    return found


def subgrid(index: np.ndarray, name: str, cell: str) -> list[float]:
    if len(index) < max(SUBGRID):
        raise SweepError(f"{cell}: the kit's {name} has {len(index)} points, fewer than the {max(SUBGRID)} "
                         "that the swept positions need")
    return [float(index[position - 1]) for position in SUBGRID]


def blocks(points: list[Point], per_point: int, limit: int) -> list[list[Point]]:
    """Points split into runs of nearly equal length, each of at most limit steps where one point allows."""
    count = max(1, math.ceil(len(points) * per_point / limit))
    size = math.ceil(len(points) / count)
    return [points[start:start + size] for start in range(0, len(points), size)]


def plan(cell: Cell, netlist_path: Path, sweep_points: list[Point], process: str, reference: str,
         root: Path, prefix: str = "", one_job: bool = False) -> list[characterise.Job]:
    """Leakage jobs and one job for each input pin and block of points; each loads the models once.

    With one_job, the leakage and every pin's arcs go in a single job, as for a round's few added points,
    where a job's model load would otherwise outweigh its transients.
    """
    hdr = header.read(reference)
    shipped = header.cell(reference, cell.name)
    deck_corner = kit.parse_corner_name(reference)
    edges = arc_edges(cell)
    parts = []

    # Steps are numbered within their job, and with one_job every part goes on from the last
    def first() -> int:
        return sum(len(steps) for _, steps in parts) if one_job else 0

    # Leakage
    for block, block_points in enumerate(blocks(sweep_points, len(cell.states), LEAKAGE_STEPS_PER_JOB)):
        steps, start = [], first()
        for point in block_points:
            for step in characterise.leakage_steps(cell, point.corner(process), hdr, start + len(steps)):
                step.keys["point"] = point
                steps.append(step)
        parts.append((f"leakage-{block:02d}", steps))

    # Arcs, by input pin
    for pin in dict.fromkeys(edge.arc.related_pin for edge in edges):
        pin_edges = [edge for edge in edges if edge.arc.related_pin == pin]
        per_point = len(pin_edges) * len(SUBGRID) ** 2
        for block, block_points in enumerate(blocks(sweep_points, per_point, ARC_STEPS_PER_JOB)):
            steps, start = [], first()
            for point in block_points:
                for edge in pin_edges:
                    steps += edge_steps(cell, point, process, hdr, shipped, edge, start + len(steps))
            parts.append((f"{pin}-{block:02d}", steps))

    if one_job:
        parts = [("all-00", [step for _, steps in parts for step in steps])]
    return [_job(cell, f"{prefix}{suffix}", deck_corner, netlist_path, root, steps, reference)
            for suffix, steps in parts]


def edge_steps(cell: Cell, point: Point, process: str, hdr, shipped, edge: ArcEdge, first: int,
               positions=None) -> list[characterise.Step]:
    """The sub-grid of one arc-edge at one point, each window predicted from the points before it."""
    arc = edge.arc
    index_1, index_2 = header.grid(shipped, arc.output, arc.related_pin)
    slews, loads = subgrid(index_1, "index_1", cell.name), subgrid(index_2, "index_2", cell.name)
    corner = point.corner(process)
    steps, numbers = [], {}
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            position = (SUBGRID[row], SUBGRID[column])
            if positions is not None and position not in positions:
                continue
            neighbours = characterise.neighbours(row, column, slews, loads) if positions is None else None
            if neighbours is not None:
                neighbours = [(numbers[place], weight) for place, weight in neighbours]
            number = first + len(steps)
            numbers[(row, column)] = number
            step = characterise.arc_step(cell, corner, hdr, arc, edge.side, edge.input_edge, slew, load, number,
                                         neighbours, power=False, edge_points=EDGE_POINTS,
                                         edge_samples=EDGE_SAMPLES)
            step.keys.update(point=point, edge=edge, position=position)
            steps.append(step)
    return steps


def _job(cell: Cell, suffix: str, deck_corner: kit.Corner, netlist_path: Path, root: Path, steps, reference: str,
         purpose: str = "sweep") -> characterise.Job:
    name = f"{cell.name}-sweep-{suffix}"
    deck = characterise.bench(cell, deck_corner, netlist_path, Path(root) / "runs" / name, purpose, steps, reference)
    return characterise.Job(name, cell.name, deck, steps, reference)


# MEASUREMENT

def measure_job(job: characterise.Job, cell: Cell, process: str, result: spice.Result) -> dict:
    """Each step's figure: (delay, transition) in s for an arc, the current drawn from each live rail (A)."""
    hdr = header.read(job.reference)
    by_step = characterise.lines_by_step(job.name, result)
    figures = {}
    for step in job.steps:
        point = step.keys["point"]
        corner = point.corner(process)
        rails = characterise.rail_voltages(cell, corner)
        where = f"{job.name} step {step.number} ({characterise.describe(step)}, {point.name} at " \
                f"{point.vdd:g} V, {point.temp:g} C)"
        line = by_step.get(step.number)
        try:
            if line is None or line.get("kind") != step.kind:
                raise measure.MeasureError("no result line")
            measure.check_echo(line, corner.temp, rails)
            if step.kind == "arc":
                data = result.waveforms.get(step.waveform)
                if data is None:
                    raise measure.MeasureError(f"no waveform {step.waveform}")
                if data.ndim != 2 or data.shape[1] != 4:
                    raise measure.MeasureError(f"the waveform has {data.shape[-1]} columns, not 4")
                keys = step.keys
                figures[step.number] = measure.timing(data[:, 0], data[:, 1], data[:, 2], keys["input_edge"],
                                                      keys["output_edge"], corner.vdd, hdr, start=keys["start"],
                                                      edge_samples=keys["edge_samples"])
            else:
                live = [rail for rail, voltage in rails.items() if voltage != 0]
                figures[step.number] = measure.source_currents(line, live)
                if cell.latch:
                    characterise.check_latch_line(line, step, cell, corner)
        except (measure.MeasureError, KeyError, IndexError) as error:
            raise SweepError(f"{where}: {error}") from None
    return figures


def run_job(job: characterise.Job, cell: Cell, process: str, root: Path, use_cache: bool):
    check = functools.partial(measure_job, job, cell, process)
    result, figures = spice.run(job.deck, job.name, job.waveforms, check, root=root, use_cache=use_cache)
    light = result.light()
    return figures, light, characterise.window_counts(job, result)


# TARGETS

def collect(cell: Cell, jobs: list[characterise.Job], figures: dict[str, dict]) -> tuple[list[Timing], list[Leakage]]:
    """Figures of the cell's jobs gathered by target, each value keyed by point name."""
    timings, leakages = {}, {}
    for job in jobs:
        for step in job.steps:
            point = step.keys["point"]
            value = figures[job.name][step.number]
            if step.kind == "arc":
                edge, position = step.keys["edge"], step.keys["position"]
                for quantity, number in zip(("delay", "slew"), value):
                    target = timings.setdefault((edge.label, quantity, position),
                                                Timing(cell.name, edge, quantity, position))
                    _put(target.values, point.name, number, target.key)
            else:
                state = cell.when(step.keys["state"])
                target = leakages.setdefault(state, Leakage(cell.name, state))
                for rail, current in value.items():
                    _put(target.rails.setdefault(rail, {}), point.name, current, target.key)
    return list(timings.values()), list(leakages.values())


def _put(values: dict, name: str, value: float, key: str):
    if name in values:
        raise SweepError(f"{key} is measured twice at point {name}")
    values[name] = float(value)


# OPTION TEMP AGAINST .TEMP


def temperature_jobs(cell: Cell, netlist_path: Path, sweep_points: list[Point], process: str, reference: str,
                     root: Path) -> tuple[characterise.Job, characterise.Job]:
    """One transient run twice: after a step at another temperature in one loop, and alone in a deck whose .temp is its own.

    The point is the training point farthest in temperature from the deck's own, and the step before it
    runs at the training point farthest from that one, so option temp must move the temperature both ways.
    """
    hdr = header.read(reference)
    shipped = header.cell(reference, cell.name)
    deck_corner = kit.parse_corner_name(reference)
    training = [point for point in sweep_points if point.role == "train"]
    if not training:
        raise SweepError("no training point to run the temperature cross-check at")
    point = max(training, key=lambda candidate: abs(candidate.temp - deck_corner.temp))
    other = max(training, key=lambda candidate: abs(candidate.temp - point.temp))
    edge = arc_edges(cell)[0]
    before = edge_steps(cell, other, process, hdr, shipped, edge, 0, positions={CENTRE})
    looped = edge_steps(cell, point, process, hdr, shipped, edge, len(before), positions={CENTRE})
    loop_job = _job(cell, "temp-loop", deck_corner, netlist_path, root, before + looped, reference,
                    "option temp cross-check")

    alone = edge_steps(cell, point, process, hdr, shipped, edge, 0, positions={CENTRE})
    line = f"option temp={spice.number(point.temp)}\n"
    for step in alone:
        if step.text.count(line) != 1:
            raise SweepError(f"{cell.name}: the cross-check step does not set its temperature by one '{line.strip()}'")
        step.text = step.text.replace(line, "")
    deck_job = _job(cell, "temp-deck", point.corner(process), netlist_path, root, alone, reference,
                    ".temp cross-check")
    return loop_job, deck_job


def temperature_check(loop_job: characterise.Job, deck_job: characterise.Job, loop_figures: dict,
                      deck_figures: dict) -> dict:
    """The looped step's delay and transition against the lone deck's, each within CROSS_CHECK_TOLERANCE."""
    looped, alone = loop_job.steps[-1], deck_job.steps[-1]
    point = looped.keys["point"]
    check = {"cell": loop_job.cell, "arc_edge": looped.keys["edge"].label, "position": list(looped.keys["position"]),
             "point": point.name, "vdd": point.vdd, "temp": point.temp,
             "previous_temp": loop_job.steps[0].keys["point"].temp, "tolerance": CROSS_CHECK_TOLERANCE}
    passed = True
    for quantity, loop_value, deck_value in zip(("delay", "slew"), loop_figures[looped.number],
                                                deck_figures[alone.number]):
        difference = abs(loop_value - deck_value) / abs(deck_value) if deck_value else math.inf
        check[quantity] = {"option_temp_s": loop_value, "dot_temp_s": deck_value, "difference": difference}
        passed = passed and difference <= CROSS_CHECK_TOLERANCE
    check["passed"] = passed
    return check


# FITS AND GATE

def _fit(kind: str, points: np.ndarray, values, seed: int, pool: np.ndarray):
    """The fitted target without its fold models, its fold disagreement over the pool (None for a miss), and the
    seconds the fit took."""
    started = time.monotonic()

    # One BLAS thread a worker, because the pool already fills the cores
    with threadpoolctl.threadpool_limits(1):
        if kind == "leakage":
            fitted = regress.fit_leakage(points, values, seed)
        else:
            fitted = regress.fit_timing(points, values, seed)
        spread = None if fitted.miss else regress.disagreement(fitted, pool)
    return fitted.without_folds(), spread, time.monotonic() - started


def _arrays(target, names: list[str]):
    if isinstance(target, Timing):
        return np.array([target.values[name] for name in names])
    return {rail: np.array([values[name] for name in names]) for rail, values in target.rails.items()}


def _model_names(fitted) -> dict[str, str | None]:
    return {name: choice.chosen for name, choice in fitted.choices.items()}


def judge(target, fitted, held: list[Point]) -> dict:
    """The target's record: chosen models, scores, held-out worst and median, and whether it is written."""
    choices = fitted.choices
    record = {"key": target.key, "cell": target.cell,
              "models": _model_names(fitted),
              "cv_scores": {name: choice.scores for name, choice in choices.items()},
              "failures": {name: choice.failures for name, choice in choices.items() if choice.failures},
              "warnings": sorted({text for choice in choices.values() for text in choice.warnings})}
    if isinstance(target, Timing):
        record.update(kind=target.quantity, arc_edge=target.edge.label, position=list(target.position),
                      values=target.values)
    else:
        record.update(kind="leakage", state=target.state, rails=target.rails,
                      spaces={name: [choice.space, choice.sign] for name, choice in choices.items()})
    if fitted.miss:
        failed = {name: choice.failures for name, choice in choices.items() if choice.chosen is None}
        record.update(written=False, held_out=None, miss=f"no model could be fitted: {failed}")
        return record
    gate = regress.held_out(fitted, np.array([[point.vdd, point.temp] for point in held]),
                            _arrays(target, [point.name for point in held]))
    worst = held[int(np.argmax(gate.ratios))]
    record["held_out"] = {"worst": gate.worst, "median": gate.median, "worst_point": worst.name,
                          "worst_vdd": worst.vdd, "worst_temp": worst.temp,
                          "predicted": gate.predicted, "direct": gate.direct,
                          "ratios": [float(ratio) for ratio in gate.ratios]}
    record["written"] = gate.passed
    record["miss"] = None if gate.passed else (f"held-out error {gate.worst:.3g} times the bound at {worst.name} "
                                               f"({worst.vdd:g} V, {worst.temp:g} C)")
    return record


# RUN

@dataclass
class Summary:
    folder: Path
    targets: int = 0
    written: int = 0
    misses: list[tuple[str, str]] = field(default_factory=list)
    added_points: int = 0
    simulated_jobs: int = 0
    cached_jobs: int = 0
    steps: int = 0
    wall_seconds: float = 0.0
    analysis_seconds: float = 0.0
    fit_seconds: float = 0.0
    warnings: list[str] = field(default_factory=list)
    inversion_problems: list[str] = field(default_factory=list)

    def line(self) -> str:
        text = (f"simulated {self.simulated_jobs} ngspice jobs, took {self.cached_jobs} from the cache "
                f"({self.steps} steps); {self.added_points} points added; {self.written} of {self.targets} targets "
                f"written; fits {self.fit_seconds:.1f} s summed over targets; "
                f"{self.wall_seconds:.1f} s in all")
        if self.simulated_jobs:
            text += f", ngspice analysis {self.analysis_seconds:.1f} s summed over jobs"
        return text


class Flow:
    """The sweep's ngspice jobs and fits in one pool: a cell's fits follow its own jobs, and its next round its fits."""

    def __init__(self, loaded: dict, paths: dict, plans: dict, sweep_points: list[Point], design, process: str,
                 reference: str, out: Path, use_cache: bool, limit: int, summary: Summary, records: list):
        self.loaded, self.paths, self.design = loaded, paths, design
        self.process, self.reference, self.out, self.use_cache = process, reference, out, use_cache
        self.summary, self.records = summary, records
        self.training = {name: [point for point in sweep_points if point.role == "train"] for name in loaded}
        self.placements = {name: rounds.Placement(name, [[point.vdd, point.temp] for point in self.training[name]],
                                                  design.pool, design.box, limit) for name in loaded}
        self.phase = dict(plans)                    # cell -> jobs of its running phase
        self.new = {}                               # cell -> points of its running round
        self.waiting = {name: set() for name in loaded}
        self.jobs, self.figures, self.targets, self.fitted = {}, {}, {}, {}
        self.failed = []

    def _job_task(self, job: characterise.Job, cell: str | None):
        name = f"job {job.name}"
        self.jobs[name] = job
        if cell is not None:
            self.waiting[cell].add(name)
        return name, run_job, (job, self.loaded[job.cell], self.process, self.out, self.use_cache)

    def first_tasks(self, checks) -> list:
        # Longest jobs first, so that no core is left with a long job at the end
        def cost(job):
            return sum(1.0 if step.kind == "arc" else 0.1 for step in job.steps) * len(self.loaded[job.cell].devices)
        every = [(job, None) for job in checks] + [(job, name) for name, cell_jobs in self.phase.items()
                                                   for job in cell_jobs]
        return [self._job_task(job, cell) for job, cell in sorted(every, key=lambda item: cost(item[0]), reverse=True)]

    def more(self, name: str, value) -> list:
        """Tasks that the end of one task lets start; none once anything has failed."""
        if isinstance(value, Exception):
            self.failed.append(f"{name.split(' ')[-1]}: {value}")
            return []
        if name.startswith("job "):
            job = self.jobs[name]
            figures, result, windows = value
            self.records.append(result.record(job.name, windows))
            self.summary.warnings += result.set_aside
            self.summary.steps += len(job.steps)
            if result.cached:
                self.summary.cached_jobs += 1
            else:
                self.summary.simulated_jobs += 1
                self.summary.analysis_seconds += result.analysis_seconds or 0.0
            self.figures[job.name] = figures
            cell = job.cell if name in self.waiting.get(job.cell, ()) else None
        else:
            key = name.split(" ", 2)[2]
            fitted, spread, seconds = value
            self.fitted[key] = (fitted, spread)
            self.summary.fit_seconds += seconds
            cell = self.targets[key].cell
        if cell is None or self.failed:
            return []
        self.waiting[cell].discard(name)
        if self.waiting[cell]:
            return []
        return self._fits(cell) if name.startswith("job ") else self._round(cell)

    def _fits(self, cell: str) -> list:
        cell_jobs = self.phase[cell]
        timings, leakages = collect(self.loaded[cell], cell_jobs, {job.name: self.figures[job.name] for job in cell_jobs})
        if cell in self.new:
            merge(self.targets, timings, leakages)
            added = self.new.pop(cell)
            self.training[cell] += added
            self.summary.added_points += len(added)
        else:
            for target in timings + leakages:
                self.targets[target.key] = target
        tasks = fit_tasks(self.targets, cell, self.training[cell], self.design, self.placements[cell].number)
        self.waiting[cell].update(name for name, _, _ in tasks)
        return tasks

    def _round(self, cell: str) -> list:
        found = {key: spread for key, (_, spread) in self.fitted.items()
                 if self.targets[key].cell == cell and spread is not None}
        placement = self.placements[cell]
        points = placement.fitted(found)
        if points is None:
            return []
        self.new[cell] = added_points(points, placement.number)
        before = placement.record["rounds"][-1]["before"]["disagreement"]
        print(f"avers sweep: {cell} round {placement.number}: {len(points)} points, largest disagreement "
              f"{before:.3g} times the bound", flush=True)
        self.phase[cell] = plan(self.loaded[cell], self.paths[cell], self.new[cell], self.process, self.reference,
                                self.out, f"round{placement.number}-", one_job=True)
        return [self._job_task(job, cell) for job in self.phase[cell]]

    def finish(self):
        """Fails the sweep on a failed job or fit, or on a cell whose rounds never ended."""
        if self.failed:
            raise SweepError(f"{len(self.failed)} jobs or fits failed, and nothing was written; first: "
                             f"{sorted(self.failed)[0]}")
        open_cells = [name for name, placement in self.placements.items() if placement.record["stopped"] is None]
        if open_cells:
            raise SweepError(f"the rounds of {', '.join(open_cells)} never ended")


def folder_name(design, process: str, limit: int = rounds.LIMIT) -> str:
    (v_low, v_high), (t_low, t_high) = design.box.vdd, design.box.temp
    name = f"{process}_{v_low:g}-{v_high:g}V_{t_low:g}-{t_high:g}C_{design.samples}s_seed{design.seed}"
    return name if limit == rounds.LIMIT else f"{name}_{limit}rounds"


def run(cells: list[str], design, process: str, source: str, out: Path, workers: int, use_cache: bool = True,
        plain: bool = False, command: str = "avers sweep", reference: str | None = None,
        limit: int = rounds.LIMIT) -> Summary:
    started = time.monotonic()
    out = Path(out)
    limit = rounds.check_limit(limit)
    reference = reference or centre_reference(design, process)
    spice.ngspice_version()
    sweep_points = points(design, reference)
    summary = Summary(out / "sweep" / folder_name(design, process, limit))
    records = []

    # First design, first fits and rounds, each cell going on as soon as its own work ends
    loaded, plans, paths = {}, {}, {}
    for name in cells:
        cell, path = characterise.load_cell(name, source, out)
        loaded[name], paths[name] = cell, path
        plans[name] = plan(cell, path, sweep_points, process, reference, out)
        if len(plans) == 1:
            checks = temperature_jobs(cell, path, sweep_points, process, reference, out)
    flow = Flow(loaded, paths, plans, sweep_points, design, process, reference, out, use_cache, limit, summary,
                records)
    jobs.run_all(flow.first_tasks(checks), workers, "ngspice sweep and fits", plain=plain,
                 cached=lambda value: getattr(value[1], "cached", False),
                 lines=lambda name: name.startswith("job "), more=flow.more)
    flow.finish()
    temperature = temperature_check(checks[0], checks[1], flow.figures[checks[0].name], flow.figures[checks[1].name])
    targets, fitted, held = flow.targets, flow.fitted, [point for point in sweep_points if point.role == "held"]
    placement = {name: flow.placements[name].record for name in cells}

    # Held-out gate of the last fits
    target_records, models = [], {}
    for key, target in targets.items():
        record = judge(target, fitted[key][0], held)
        target_records.append(record)
        if record["written"]:
            models[key] = fitted[key][0]
        else:
            summary.misses.append((key, record["miss"]))
    summary.targets, summary.written = len(targets), len(models)

    # Imported here, because it takes this module's own parts
    from . import inversion
    windows = {key: value for key, (value, _) in fitted.items() if not value.miss}
    crossovers = inversion.run(loaded, paths, models, target_records, design.box, held, process, reference, out,
                               workers, use_cache, plain, summary, records, windows)
    summary.inversion_problems = inversion.problems(crossovers)

    document = {
        "command": command, "commit": commit(), "process": process,
        "box": {"vdd": list(design.box.vdd), "temp": list(design.box.temp)},
        "samples": design.samples, "seed": design.seed, "reference_corner": reference,
        "extrapolation": box_extrapolation(design.box) or None,
        "points": [{"name": point.name, "role": point.role, "vdd": point.vdd, "temp": point.temp}
                   for point in sweep_points],
        "rounds": {"limit": limit, "threshold": rounds.THRESHOLD, "points_per_round": rounds.POINTS,
                   "spacing": rounds.SPACING, "pool": {"size": len(design.pool),
                                                       "seed": design.seed + sample.POOL_SEED_OFFSET},
                   "cells": placement},
        "cross_checks": {"temperature": temperature},
        "targets": target_records,
        "inversion": crossovers,
    }
    write(summary.folder, document, models, records, design.box)
    summary.wall_seconds = time.monotonic() - started
    return summary


def fit_tasks(targets: dict, cell: str, training: list[Point], design, number: int) -> list:
    """One fit task for each of the cell's targets, on its training points alone."""
    names = [point.name for point in training]
    array = np.array([[point.vdd, point.temp] for point in training])
    tasks = []
    for key, target in targets.items():
        if target.cell != cell:
            continue
        kind = "timing" if isinstance(target, Timing) else "leakage"
        tasks.append((f"fit {number} {key}", _fit, (kind, array, _arrays(target, names), design.seed, design.pool)))
    return tasks


def merge(targets: dict, timings: list[Timing], leakages: list[Leakage]):
    """Values at added points put into the targets of the first design."""
    for new in timings + leakages:
        old = targets.get(new.key)
        if old is None:
            raise SweepError(f"{new.key} is measured at added points, but not at the first design")
        if isinstance(new, Timing):
            for name, value in new.values.items():
                _put(old.values, name, value, old.key)
            continue
        if set(new.rails) != set(old.rails):
            raise SweepError(f"{new.key} has rails {sorted(new.rails)} at added points and {sorted(old.rails)} before")
        for rail, values in new.rails.items():
            for name, value in values.items():
                _put(old.rails[rail], name, value, old.key)


def centre_reference(design, process: str) -> str:
    """The reference corner of avers lib's rule, taken at the box's centre."""
    (v_low, v_high), (t_low, t_high) = design.box.vdd, design.box.temp
    return characterise.reference_corner(kit.Corner(process, (v_low + v_high) / 2, (t_low + t_high) / 2))


def box_extrapolation(box) -> str:
    return sample.extrapolation(box, kit.supply_range())


def commit() -> str:
    """The checked-out commit of the working folder, marked when files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


# OUTPUT

def write(folder: Path, document: dict, models: dict, records: list[dict], box: sample.Box):
    """sweep.json, the models, report.md, the histograms, the slope plots and the job times, written in a side
    folder that then takes folder's place."""
    from . import inversion
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    side = folder.with_name(f".{folder.name}.{os.getpid()}.tmp")
    shutil.rmtree(side, ignore_errors=True)
    try:
        side.mkdir()
        (side / "sweep.json").write_text(json.dumps(document, indent=1) + "\n")
        (side / "jobs.json").write_text(json.dumps(records, indent=1) + "\n")
        joblib.dump(models, side / "models.joblib")
        (side / "report.md").write_text(report.sweep_markdown(document))
        report.histogram_png(report.sweep_ratios(document), side / "histograms.png")
        inversion.plot(side / "inversion", document["inversion"], models, box)
        if folder.exists():
            shutil.rmtree(folder)
        side.rename(folder)
    except BaseException:
        shutil.rmtree(side, ignore_errors=True)
        raise
