import functools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, header, kit, measure, spice
from .characterise import CharacteriseError, ConstraintTable, Step
from .discover import Cell, Constraint
from .logic import Storage
from .measure import MeasureError

DEGRADE = 0.10              # delay push-out that fails a trial, the kit's violation_delay_degrade_pct
BAND = measure.RAIL_FRACTION  # of the supply around a rail that counts as being at that rail
# A model load costs as much as about 85 trials. On this latch's thresholds 2 to 7 trials a round
# came within 10% of each other in total time, and 1 took 40% longer.
TRIALS_PER_ROUND = 3        # interior trials of an open bracket in each round
ROUND_LIMIT = 10
STOP_FRACTION = 0.05        # of the written value
STOP_FLOOR = 2e-12          # s
SPACING = 0.5e-9            # s, between ramps that must not act on each other
RELAXED_GAP = 1e-9          # s, from D's ramp to the closing ramp in the relaxed trial
# At tt_025C_1v80 Q settled at most 0.48 ns after the last input ramp in 760 trials of this cell
TAIL = 1e-9                 # s, run on after the last input ramp ends
MIN_ROWS = 10               # waveform rows below which a trial cannot be judged
GRID = 1e-15                # s, least step between PWL points

# Trials step at most 5 ps. Against 0.5 ps, every reference and direct-check trial of the latch at
# tt_025C_1v80 kept its outcome, with delays within 0.1% and Q excursions within 0.2% of the supply.
# A 20 ps step moved a passing delay near the limit by 4%.
MAX_STEP = 5e-12            # s

KINDS = {"setup": "setup", "hold": "hold", "min_pulse_width": "pulse"}
EDGES = {"rising": "rise", "falling": "fall"}


# TRIAL OUTCOMES

@dataclass(frozen=True)
class Outcome:
    passed: bool
    time: float                   # s, setup, hold or pulse width between the 50% points
    delay: float | None = None    # s, D or enable to Q, where Q reached its new value
    excursion: float | None = None  # largest move of Q from its stored rail after the closing edge, of the supply
    final: float = 0.0            # V, Q at the end of the run


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def _rail(bit: int, vdd: float) -> float:
    return vdd * bit


def _at(level: float, bit: int, vdd: float) -> bool:
    return bool(abs(level - _rail(bit, vdd)) <= BAND * vdd)


def _arrays(time, *columns) -> tuple[np.ndarray, ...]:
    arrays = [np.asarray(time, dtype=float)] + [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise MeasureError("the waveform's columns are not of one length")
    if len(arrays[0]) < MIN_ROWS:
        raise MeasureError(f"the waveform has {len(arrays[0])} points, fewer than {MIN_ROWS}")
    if not all(np.all(np.isfinite(array)) for array in arrays) or np.any(np.diff(arrays[0]) <= 0):
        raise MeasureError("the waveform's times are not increasing or its values are not finite")
    return tuple(arrays)


def _starts_at(output: np.ndarray, bit: int, vdd: float):
    if not _at(output[0], bit, vdd):
        raise MeasureError(f"Q starts at {output[0]:.4g} V, not at its starting value {bit}")


def _input_time(time, values, edge: str, vdd: float, hdr) -> float:
    return measure.crossing(time, values, hdr.threshold(f"input_threshold_pct_{edge}") * vdd, edge)


def _output_time(time, values, edge: str, vdd: float, hdr) -> float:
    return measure.crossing(time, values, hdr.threshold(f"output_threshold_pct_{edge}") * vdd, edge)


def _ends_at_a_rail(output: np.ndarray, vdd: float):
    if not (_at(output[-1], 0, vdd) or _at(output[-1], 1, vdd)):
        raise MeasureError(f"Q ends at {output[-1]:.4g} V, at neither rail, so the run is too short to judge")


def _settled_before(time, output, bit: int, vdd: float, moment: float) -> bool:
    """Whether Q sits at the rail from some point before `moment` to the end."""
    away = np.flatnonzero(np.abs(output - _rail(bit, vdd)) > BAND * vdd)
    return len(away) == 0 or time[away[-1]] < moment


def _pushed_out(time, output, target: int, edge: str, start: float, t_close: float, vdd: float, hdr,
                reference: float | None, trial: str, value: str, arc: str) -> tuple[bool, float | None]:
    """Whether Q reached its target no later than DEGRADE past the reference delay, and its delay from start.

    With reference None the trial is the reference itself, which must reach the target before the close.
    """
    reached = _at(output[-1], target, vdd)
    delay = _output_time(time, output, edge, vdd, hdr) - start if reached else None
    if reference is not None:
        return bool(reached and delay <= (1 + DEGRADE) * reference), delay
    if not reached or not _settled_before(time, output, target, vdd, t_close):
        raise MeasureError(f"in {trial} Q is not at {value} before the closing edge")
    if delay <= 0:
        raise MeasureError(f"the {arc} delay of {trial} is {delay:.4g} s")
    return True, delay


def judge_setup(time, data, enable, output, vdd: float, hdr, data_edge: str, closing_edge: str,
                relaxed: float | None) -> Outcome:
    """D moves to a new value before the closing edge; with relaxed None this is the relaxed trial itself."""
    time, data, enable, output = _arrays(time, data, enable, output)
    new = 1 if data_edge == "rise" else 0
    _starts_at(output, 1 - new, vdd)
    _ends_at_a_rail(output, vdd)
    t_data = _input_time(time, data, data_edge, vdd, hdr)
    t_close = _input_time(time, enable, closing_edge, vdd, hdr)
    passed, delay = _pushed_out(time, output, new, data_edge, t_data, t_close, vdd, hdr, relaxed,
                                "the relaxed trial", "D's new value", "D to Q")
    return Outcome(passed, t_close - t_data, delay=delay, final=float(output[-1]))


def judge_hold(time, data, enable, output, vdd: float, hdr, data_edge: str, closing_edge: str) -> Outcome:
    """D moves away from the stored value after the closing edge."""
    time, data, enable, output = _arrays(time, data, enable, output)
    stored = 0 if data_edge == "rise" else 1
    _starts_at(output, stored, vdd)
    _ends_at_a_rail(output, vdd)
    t_data = _input_time(time, data, data_edge, vdd, hdr)
    t_close = _input_time(time, enable, closing_edge, vdd, hdr)

    # The kit's 10% degrade applies to a delay, and a hold trial has no delay to push out, so a move of
    # Q by 10% of the supply from its stored rail stands in for it.
    after = time >= t_close
    if np.count_nonzero(after) < 2:
        raise MeasureError("the waveform has fewer than 2 points after the closing edge")
    excursion = float(np.max(np.abs(output[after] - _rail(stored, vdd)))) / vdd
    passed = bool(excursion <= BAND and _at(output[-1], stored, vdd))
    return Outcome(passed, t_data - t_close, excursion=excursion, final=float(output[-1]))


def judge_pulse(time, enable, output, vdd: float, hdr, opening_edge: str, output_edge: str,
                wide: float | None) -> Outcome:
    """A pulse that opens the latch while D differs from the stored bit; with wide None this is the wide pulse."""
    time, enable, output = _arrays(time, enable, output)
    target = 1 if output_edge == "rise" else 0
    _starts_at(output, 1 - target, vdd)
    _ends_at_a_rail(output, vdd)
    t_open = _input_time(time, enable, opening_edge, vdd, hdr)
    t_close = _input_time(time, enable, _other(opening_edge), vdd, hdr)
    if t_close <= t_open:
        raise MeasureError("the enable does not close after the pulse opens it")
    passed, delay = _pushed_out(time, output, target, output_edge, t_open, t_close, vdd, hdr, wide,
                                "the wide pulse", "D", "enable to Q")
    return Outcome(passed, t_close - t_open, delay=delay, final=float(output[-1]))


# STIMULUS

def edge_points(edge: str, middle: float, slew: float, vdd: float, hdr) -> list[tuple[float, float]]:
    """The driver's edge for a slew (library unit), placed so that it crosses the input threshold at `middle` (s)."""
    points = characterise._ramp(edge, slew, vdd, hdr)[1:]
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    order = np.argsort(levels)
    crossing = np.interp(hdr.threshold(f"input_threshold_pct_{edge}") * vdd, levels[order], times[order])
    return [(float(time - crossing + middle), float(level)) for time, level in zip(times, levels)]


def _span(edge: str, slew: float, vdd: float, hdr) -> tuple[float, float]:
    """Ramp time before and after the threshold crossing."""
    points = edge_points(edge, 0.0, slew, vdd, hdr)
    return -points[0][0], points[-1][0]


def pwl(start: float, edges: list[list[tuple[float, float]]], stop: float) -> list[tuple[float, float]]:
    """PWL points of a pin that starts at `start` and takes the edges in turn.

    Edges alternate in direction. Where two overlap the later one cuts the earlier short, so a pulse
    narrower than its ramps becomes a clipped triangle.
    """
    functions = []
    for points in edges:
        times = np.array([time for time, _ in points])
        levels = np.array([level for _, level in points])
        functions.append((times, levels, levels[-1] > levels[0]))

    candidates = np.unique([0.0, stop] + [time for times, _, _ in functions for time in times])
    crossings = []
    for (times_a, levels_a, _), (times_b, levels_b, _) in zip(functions, functions[1:]):
        gap = np.interp(candidates, times_a, levels_a) - np.interp(candidates, times_b, levels_b)
        for index in np.flatnonzero(gap[:-1] * gap[1:] < 0):
            t0, t1 = candidates[index], candidates[index + 1]
            crossings.append(t0 + gap[index] * (t1 - t0) / (gap[index] - gap[index + 1]))
    times = np.unique(np.concatenate([candidates, crossings]))
    times = times[(times >= 0) & (times <= stop)]

    # Points closer than GRID are merged, so that the printed times still increase
    kept = [times[0]]
    for time in times[1:]:
        if time - kept[-1] >= GRID:
            kept.append(time)
    times = np.array(kept)

    levels = np.full(len(times), float(start))
    for edge_times, edge_levels, rising in functions:
        value = np.interp(times, edge_times, edge_levels)
        levels = np.maximum(levels, value) if rising else np.minimum(levels, value)
    if times[0] != 0.0 or np.any(np.diff(times) <= 0):
        raise CharacteriseError("PWL times do not start at 0 and increase")
    return [(float(time), float(level)) for time, level in zip(times, levels)]


@dataclass(frozen=True)
class Point:
    """One figure to find: a table entry, and for a pulse width the direction Q moves."""
    table: str                  # rise_constraint or fall_constraint
    row: int
    column: int | None          # None for a pulse width
    enable_slew: float          # library unit
    data_slew: float            # library unit
    edge: str                   # D's edge for setup and hold; Q's edge for a pulse width


def enable_edges(latch: Storage) -> tuple[str, str]:
    """Opening and closing edge of the enable."""
    opening = "rise" if latch.enable_level else "fall"
    return opening, _other(opening)


def reference_time(kind: str, latch: Storage, point: Point, vdd: float, hdr) -> float | None:
    """Setup of the relaxed trial, or width of the wide pulse; a hold trial has no reference."""
    opening, closing = enable_edges(latch)
    close_lead = _span(closing, point.enable_slew, vdd, hdr)[0]
    if kind == "setup":
        return _span(point.edge, point.data_slew, vdd, hdr)[1] + RELAXED_GAP + close_lead
    if kind == "pulse":
        return _span(opening, point.enable_slew, vdd, hdr)[1] + RELAXED_GAP + close_lead
    return None


def starting_bracket(kind: str, latch: Storage, point: Point, vdd: float, hdr) -> tuple[float, float]:
    """Failing and passing end: the ramps of D and the enable apart by SPACING on either side."""
    opening, closing = enable_edges(latch)
    data_lead, data_trail = _span(point.edge, point.data_slew, vdd, hdr)
    close_lead, close_trail = _span(closing, point.enable_slew, vdd, hdr)
    if kind == "pulse":
        # A pulse of zero width only touches the threshold, so it has no width to measure
        return STOP_FLOOR, _span(opening, point.enable_slew, vdd, hdr)[1] + SPACING + close_lead
    if kind == "setup":
        return -(close_trail + SPACING + data_lead), data_trail + SPACING + close_lead
    return -(data_trail + SPACING + close_lead), close_trail + SPACING + data_lead


@dataclass(frozen=True)
class Stimulus:
    data: list[tuple[float, float]]
    enable: list[tuple[float, float]]
    stop: float


def stimulus(kind: str, latch: Storage, point: Point, asked: float | None, vdd: float, hdr) -> Stimulus:
    """PWL of D and the enable for one trial; asked None gives the reference trial."""
    if asked is None:
        asked = reference_time(kind, latch, point, vdd, hdr)
    opening, closing = enable_edges(latch)
    open_level = _rail(latch.enable_level, vdd)

    # Threshold times with the closing edge at 0, shifted below
    data_start = _rail(0 if point.edge == "rise" else 1, vdd)
    if kind in ("setup", "hold"):
        data_ramps = [edge_points(point.edge, -asked if kind == "setup" else asked, point.data_slew, vdd, hdr)]
        enable_at = [(closing, 0.0)]
    else:
        # Stored bit set opposite to D: the enable closes on the old value, then D moves to its new one
        close_trail = _span(closing, point.enable_slew, vdd, hdr)[1]
        data_lead, data_trail = _span(point.edge, point.data_slew, vdd, hdr)
        data_at = close_trail + SPACING + data_lead
        open_at = data_at + data_trail + SPACING + _span(opening, point.enable_slew, vdd, hdr)[0]
        data_ramps = [edge_points(point.edge, data_at, point.data_slew, vdd, hdr)]
        enable_at = [(closing, 0.0), (opening, open_at), (closing, open_at + asked)]
    enable_ramps = [edge_points(edge, at, point.enable_slew, vdd, hdr) for edge, at in enable_at]

    times = [time for ramp in data_ramps + enable_ramps for time, _ in ramp]
    shift = characterise.INPUT_START - min(times)
    stop = max(times) + shift + TAIL

    def moved(ramps):
        return [[(time + shift, level) for time, level in ramp] for ramp in ramps]

    return Stimulus(pwl(data_start, moved(data_ramps), stop), pwl(open_level, moved(enable_ramps), stop), stop)


# BISECTION

@dataclass
class Bracket:
    lower: float                # s, a time that fails
    upper: float                # s, a time that passes
    checked: bool = False       # both ends confirmed by a trial

    def stop_width(self) -> float:
        # Half the direct check's margin, so that both of its trials fall outside the bracket
        return 0.5 * max(STOP_FRACTION * abs(self.upper), STOP_FLOOR)

    @property
    def done(self) -> bool:
        return self.checked and self.upper - self.lower <= self.stop_width()

    def probes(self, count: int = TRIALS_PER_ROUND) -> list[float]:
        inner = [self.lower + (self.upper - self.lower) * step / (count + 1) for step in range(1, count + 1)]
        return inner if self.checked else [self.lower] + inner + [self.upper]

    def narrow(self, times: list[float], passed: list[bool], name: str):
        outcomes = dict(zip(times, passed))
        if not self.checked:
            if outcomes[self.lower]:
                raise CharacteriseError(f"{name}: the starting bracket's failing end {self.lower:.6g} s passes")
            if not outcomes[self.upper]:
                raise CharacteriseError(f"{name}: the starting bracket's passing end {self.upper:.6g} s fails")
            self.checked = True
        fails = [self.lower] + [time for time, ok in outcomes.items() if not ok]
        passes = [self.upper] + [time for time, ok in outcomes.items() if ok]
        if max(fails) >= min(passes):
            raise CharacteriseError(f"{name}: not monotone, {max(fails):.6g} s fails and {min(passes):.6g} s passes")
        self.lower, self.upper = max(fails), min(passes)


def search(brackets: dict, run_round, describe=str, limit: int = ROUND_LIMIT) -> int:
    """Narrow every bracket until it stops, one call of run_round a round; returns the rounds run.

    run_round(number, {key: [times]}) returns {key: [passed]} in the same order.
    """
    rounds = 0
    while True:
        waiting = {key: bracket for key, bracket in brackets.items() if not bracket.done}
        if not waiting:
            return rounds
        if rounds >= limit:
            names = "; ".join(f"{describe(key)} between {bracket.lower:.6g} and {bracket.upper:.6g} s"
                              for key, bracket in waiting.items())
            raise CharacteriseError(f"still open after {limit} rounds: {names}")
        rounds += 1
        asked = {key: bracket.probes() for key, bracket in waiting.items()}
        answers = run_round(rounds, asked)
        for key, times in asked.items():
            waiting[key].narrow(times, answers[key], describe(key))


# NGSPICE JOBS

@dataclass
class Plan:
    cell: Cell
    corner: kit.Corner
    constraint: Constraint
    kind: str                   # setup, hold or pulse
    netlist: Path
    root: Path
    reference: str              # shipped corner of the header and grid
    use_cache: bool
    hdr: header.Header
    index_1: np.ndarray         # enable transition, library unit
    index_2: np.ndarray | None  # D transition, library unit
    loads: dict[str, float]     # output -> F
    points: list[Point]

    @property
    def name(self) -> str:
        return job_name(self.cell, self.corner, self.constraint)

    def describe(self, point: Point) -> str:
        enable = f"{self.cell.latch.enable} slew {point.enable_slew:g}"
        if point.column is None:
            return f"{self.name} {point.table}[{point.row}] ({enable}, Q {point.edge})"
        data = f"{self.cell.latch.data_in} {point.edge} slew {point.data_slew:g}"
        return f"{self.name} {point.table}[{point.row}, {point.column}] ({enable}, {data})"


def job_name(cell: Cell, corner: kit.Corner, constraint: Constraint) -> str:
    return f"{cell.name}-{corner.name}-{constraint.timing_type}"


def plan(cell: Cell, corner: kit.Corner, constraint: Constraint, netlist_path: Path, root: Path,
         reference: str, use_cache: bool = True) -> Plan:
    latch = cell.latch
    if latch is None:
        raise CharacteriseError(f"{cell.name}: {constraint.timing_type} needs a latch, and the cell has none")
    extra = [pin for pin in cell.inputs if pin not in (latch.data_in, latch.enable)]
    if extra:
        raise CharacteriseError(f"{cell.name}: inputs {', '.join(extra)} besides the latch's data and enable "
                                "have no level for the constraint runs")
    kind = next((value for prefix, value in KINDS.items() if constraint.timing_type.startswith(prefix)), None)
    if kind is None:
        raise CharacteriseError(f"{cell.name}: no constraint runs for timing type {constraint.timing_type}")
    opening, closing = enable_edges(latch)
    if kind == "pulse":
        if constraint.pin != latch.enable:
            raise CharacteriseError(f"{cell.name}: min_pulse_width on {constraint.pin}, not the enable {latch.enable}")
    else:
        edge = EDGES.get(constraint.timing_type.split("_", 1)[1])
        if (constraint.pin, constraint.related_pin, edge) != (latch.data_in, latch.enable, closing):
            raise CharacteriseError(f"{cell.name}: {constraint.timing_type} of {constraint.pin} on "
                                    f"{constraint.related_pin} does not match the latch's closing edge")

    hdr = header.read(reference)
    shipped = header.cell(reference, cell.name)
    index_1, index_2 = header.constraint_grid(shipped, constraint.pin, constraint.related_pin, constraint.timing_type)
    if (kind == "pulse") != (index_2 is None):
        raise CharacteriseError(f"{cell.name}: the kit's {constraint.timing_type} grid has "
                                f"{'two indices' if index_2 is not None else 'one index'}")

    # A constraint table has no load axis, so every output carries the first load of its own delay table
    loads = {output: float(header.grid(shipped, output, latch.data_in)[1][0]) * header.capacitance_scale(hdr)
             for output in cell.outputs}

    points = []
    if kind == "pulse":
        table = "rise_constraint" if latch.enable_level else "fall_constraint"
        for row, slew in enumerate(index_1):
            points += [Point(table, row, None, float(slew), float(slew), edge) for edge in ("rise", "fall")]
    else:
        for table, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            for row, enable_slew in enumerate(index_1):
                points += [Point(table, row, column, float(enable_slew), float(data_slew), edge)
                           for column, data_slew in enumerate(index_2)]
    return Plan(cell, corner, constraint, kind, Path(netlist_path), Path(root), reference, use_cache, hdr,
                index_1, index_2, loads, points)


def _step(plan: Plan, number: int, point: Point, asked: float | None) -> Step:
    latch = plan.cell.latch
    vdd = plan.corner.vdd
    wave = stimulus(plan.kind, latch, point, asked, vdd, plan.hdr)
    rails = characterise.rail_voltages(plan.cell, plan.corner)
    alters = characterise._alters(plan.cell, plan.corner, {}, plan.hdr,
                                  waveforms={latch.data_in: wave.data, latch.enable: wave.enable})
    alters += [f"alter CLOAD_{output} = {spice.number(load)}" for output, load in plan.loads.items()]
    rail_lets, rail_echo = characterise._probes({rail: f"mean(v({rail}))" for rail in rails}, "v")
    what = "reference" if asked is None else f"{plan.kind} {spice.number(asked)} s"
    waveform = f"step{number}.dat"
    text = spice.render(
        "constraint.sp", step=number, title=f"{plan.describe(point)}, {what}", alters="\n".join(alters),
        temp=spice.number(plan.corner.temp), max_step=spice.number(MAX_STEP), stop=spice.number(wave.stop),
        waveform=waveform, data=latch.data_in, enable=latch.enable, output=latch.state,
        rail_probes=rail_lets, rail_echo=rail_echo)
    return Step("constraint", number, {"point": point, "asked": asked}, text, waveform)


def judge(plan: Plan, point: Point, data: np.ndarray, reference: float | None) -> Outcome:
    """One trial's outcome from its waveform columns: time, D, enable, Q."""
    if data.ndim != 2 or data.shape[1] != 4:
        raise MeasureError(f"the waveform has {data.shape[-1]} columns, not time, D, enable and Q")
    time, data_in, enable, output = data.T
    opening, closing = enable_edges(plan.cell.latch)
    vdd = plan.corner.vdd
    if plan.kind == "setup":
        return judge_setup(time, data_in, enable, output, vdd, plan.hdr, point.edge, closing, reference)
    if plan.kind == "hold":
        return judge_hold(time, data_in, enable, output, vdd, plan.hdr, point.edge, closing)
    return judge_pulse(time, enable, output, vdd, plan.hdr, opening, point.edge, reference)


def _measure(plan: Plan, name: str, steps: list[Step], known: dict, result: spice.Result):
    """Every trial's outcome and the reference delays found in this run; a trial that cannot be judged raises."""
    rails = characterise.rail_voltages(plan.cell, plan.corner)
    by_step = characterise.lines_by_step(name, result)
    references = dict(known)
    found, outcomes = {}, []
    for step in steps:
        point, asked = step.keys["point"], step.keys["asked"]
        what = "reference" if asked is None else f"{plan.kind} {asked:.6g} s"
        where = f"{name} step {step.number} ({plan.describe(point)}, {what})"
        line = by_step.get(step.number)
        if line is None or line.get("kind") != "constraint":
            raise CharacteriseError(f"{where}: no result line")
        try:
            measure.check_echo(line, plan.corner.temp, rails)
            if asked is None:
                outcome = judge(plan, point, result.waveforms[step.waveform], None)
                references[point] = found[point] = outcome.delay
            else:
                if plan.kind != "hold" and point not in references:
                    raise MeasureError("no reference delay for this point")
                outcome = judge(plan, point, result.waveforms[step.waveform], references.get(point))
        except (MeasureError, KeyError) as error:
            raise CharacteriseError(f"{where}: {error}") from None
        outcomes.append(outcome)
    return outcomes, found


def _run(plan: Plan, name: str, trials: list[tuple[Point, float | None]], known: dict, records: list[dict]):
    steps = [_step(plan, number, point, asked) for number, (point, asked) in enumerate(trials)]
    deck = characterise.bench(plan.cell, plan.corner, plan.netlist, plan.root / "runs" / name,
                              f"{plan.constraint.timing_type} trials", steps, plan.reference)
    check = functools.partial(_measure, plan, name, steps, known)
    result, (outcomes, found) = spice.run(deck, name, [step.waveform for step in steps], check,
                                          root=plan.root, use_cache=plan.use_cache)
    records.append(dict(result.record(name, {}), trials=len(steps), set_aside=list(result.set_aside)))
    return outcomes, found


# DIRECT CHECK

def direct_check(plan: Plan, table: ConstraintTable, records: list[dict]) -> list[dict]:
    """At the middle of every table, the written value plus the margin must pass and minus it must fail.

    The trials run in a deck of their own, with their own reference trials. A pulse width passes only
    where Q rising and Q falling both pass, and fails where either fails.
    """
    time_unit = header.time_scale(plan.hdr)
    row = len(plan.index_1) // 2
    column = None if plan.index_2 is None else len(plan.index_2) // 2
    chosen = []
    for name, values in table.tables.items():
        value = float(values[row] if column is None else values[row, column])
        margin = max(STOP_FRACTION * abs(value), STOP_FLOOR / time_unit)
        points = [point for point in plan.points if point.table == name and point.row == row and point.column == column]
        chosen.append((name, value, margin, points))

    trials, sides = [], []
    if plan.kind != "hold":
        trials += [(point, None) for _, _, _, points in chosen for point in points]
        sides += [None] * len(trials)
    for name, value, margin, points in chosen:
        for side, sign in (("above", 1), ("below", -1)):
            trials += [(point, (value + sign * margin) * time_unit) for point in points]
            sides += [(name, side)] * len(points)
    outcomes, references = _run(plan, f"{plan.name}-check", trials, {}, records)

    checks = []
    for name, value, margin, points in chosen:
        found = {"above": [], "below": []}
        entries = []
        for (point, _), where, outcome in zip(trials, sides, outcomes):
            if where is None or where[0] != name:
                continue
            found[where[1]].append(outcome)
            entries.append({
                "side": where[1], "edge": point.edge, "passed": outcome.passed, "time": outcome.time / time_unit,
                "delay": None if outcome.delay is None else outcome.delay / time_unit,
                "reference_delay": references[point] / time_unit if point in references else None,
                "excursion": outcome.excursion, "final_v": outcome.final})
        above, below = found["above"], found["below"]
        checks.append({
            "timing_type": plan.constraint.timing_type, "table": name,
            "index_1": float(plan.index_1[row]), "index_2": None if column is None else float(plan.index_2[column]),
            "value": value, "margin": margin, "trials": entries, "passed": verdict(above, below)})
    return checks


def verdict(above: list[Outcome], below: list[Outcome]) -> bool:
    """Every trial above the value passes, and at least one below it fails."""
    if not above or not below:
        raise CharacteriseError("a direct check needs trials above and below its value")
    return all(item.passed for item in above) and not all(item.passed for item in below)


# JOBS FOR THE BUILD

@dataclass
class Result:
    table: ConstraintTable
    checks: list[dict]              # direct checks, for avers.json
    rounds: int
    trials: int                     # bisection trials, reference trials included
    jobs: list[dict] = field(default_factory=list)   # one record a ngspice job, the check's last

    @property
    def cached(self) -> bool:
        return all(job["cached"] for job in self.jobs)


def run(cell: Cell, corner: kit.Corner, constraint: Constraint, netlist_path: Path, root: Path,
        reference: str, use_cache: bool = True) -> Result:
    """Every table of one constraint by rounds of bisection in one worker, then its direct check."""
    work = plan(cell, corner, constraint, netlist_path, root, reference, use_cache)
    vdd = corner.vdd
    brackets = {}
    for point in work.points:
        lower, upper = starting_bracket(work.kind, cell.latch, point, vdd, work.hdr)
        brackets[point] = Bracket(lower, upper)
    references, records = {}, []
    count = 0

    def run_round(number, asked):
        nonlocal count
        trials = [(point, None) for point in asked if work.kind != "hold" and point not in references]
        trials += [(point, time) for point, times in asked.items() for time in times]
        outcomes, found = _run(work, f"{work.name}-round{number}", trials, references, records)
        references.update(found)
        count += len(trials)
        answers = {point: [] for point in asked}
        for (point, time), outcome in zip(trials, outcomes):
            if time is not None:
                answers[point].append(outcome.passed)
        return answers

    try:
        rounds = search(brackets, run_round, work.describe)
    except CharacteriseError as error:
        raise CharacteriseError(f"{work.name}: {error}") from None

    tables = written(brackets, work.index_1, work.index_2, header.time_scale(work.hdr))
    table = ConstraintTable(constraint.pin, constraint.related_pin, constraint.timing_type,
                            constraint.related_output_pin, work.index_1, work.index_2, tables)
    checks = direct_check(work, table, records)
    raise_failed(work.name, checks)
    return Result(table, checks, rounds, count, records)


def written(brackets: dict, index_1: np.ndarray, index_2: np.ndarray | None, time_unit: float) -> dict[str, np.ndarray]:
    """The passing end of every bracket, in the library unit; a pulse width takes the wider of Q rising and falling."""
    tables = {}
    for point, bracket in brackets.items():
        if point.column is None:
            values = tables.setdefault(point.table, np.full(len(index_1), -np.inf))
            values[point.row] = max(values[point.row], bracket.upper / time_unit)
        else:
            values = tables.setdefault(point.table, np.full((len(index_1), len(index_2)), np.nan))
            values[point.row, point.column] = bracket.upper / time_unit
    for name, values in tables.items():
        if not np.all(np.isfinite(values)):
            raise CharacteriseError(f"{name} has entries that no bracket gave")
    return tables


def raise_failed(name: str, checks: list[dict]):
    failed = [check for check in checks if not check["passed"]]
    if not failed:
        return
    texts = []
    for check in failed:
        sides = ", ".join(f"{item['side']} ({item['edge']}) {'passes' if item['passed'] else 'fails'}"
                          for item in check["trials"])
        where = f"{check['index_1']:g}" + ("" if check["index_2"] is None else f", {check['index_2']:g}")
        texts.append(f"{check['table']} at {where}: value {check['value']:.6g}, margin {check['margin']:.6g}, {sides}")
    raise CharacteriseError(f"{name}: direct check failed: " + "; ".join(texts))


def tasks(cell: Cell, corner: kit.Corner, netlist_path: Path, root: Path, reference: str,
          use_cache: bool = True) -> list[tuple[str, object, tuple]]:
    """One (name, function, args) a constraint of the cell, for jobs.run_all beside the arc jobs."""
    return [(job_name(cell, corner, item), run, (cell, corner, item, netlist_path, root, reference, use_cache))
            for item in cell.constraints]


def collect(cell: Cell, corner: kit.Corner, results: dict) -> list[Result]:
    """The cell's constraint results from run_all's answers, in the order of cell.constraints."""
    found = []
    for item in cell.constraints:
        value = results[job_name(cell, corner, item)]
        if isinstance(value, Exception):
            raise CharacteriseError(str(value))
        found.append(value)
    return found
