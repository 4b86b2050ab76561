import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import characterise, header, jobs, kit, report, sample, sweep
from .discover import Cell

SCAN_TEMP = 25.0              # C, where d(delay)/dT is taken
HALF_STEP = 1.0               # C, half the central difference
SCAN_STEP = 0.005             # V, between the scanned supplies
ROOT_TOLERANCE = 1e-6         # V, of brentq
CHECK_TEMPS = (0.0, 50.0)     # C, of the direct runs
CHECK_OFFSET = 0.05           # V, from a crossover to its two sign checks
BISECTIONS = 4                # rounds of bisection on V after the two sign checks
SPREAD_FACTOR = 3.0           # a direct difference is decided past this many times its spread
STEP_DIVIDERS = {"third": 3, "half": 2, "whole": 1}   # time steps of a direct run, as fractions of the largest
SUPPLY_DECIMALS = 4           # 0.1 mV, of every supply a direct run is made at
EDGE_POINTS = 60              # largest time step of the direct runs, as a fraction of the predicted output edge
WINDOW_EDGES = 8              # predicted output edges that a direct run lasts past its predicted delay
HAND_STEP = 0.01              # V, between the supplies of the finer direct sweep
HAND_REACH = 0.1              # V, of the finer direct sweep either side of the fitted crossover
ROW = "brief:inversion"       # locked row of the pending list, narrowed to one row a failing arc-edge


class InversionError(Exception):
    """A crossover that cannot be scanned or checked."""


def _sign(value: float) -> str:
    return "+" if value > 0 else "-"


def _supply(value: float) -> float:
    return round(float(value), SUPPLY_DECIMALS)


# SCAN

@dataclass(frozen=True)
class Root:
    vdd: float                # V
    below: str                # sign of d(delay)/dT just below, "+" where the arc is slower hot
    above: str                # and just above


@dataclass(frozen=True)
class Crossover:
    roots: tuple[Root, ...]
    sign: str | None          # of d(delay)/dT over the whole range, where it has no root

    def to_json(self) -> dict:
        return {"roots": [{"vdd": root.vdd, "below": root.below, "above": root.above} for root in self.roots],
                "sign": self.sign}


def slope(model, supplies, temp: float = SCAN_TEMP) -> np.ndarray:
    """d(delay)/dT in s/C at each supply, by central difference of the fitted model."""
    supplies = np.atleast_1d(np.asarray(supplies, dtype=float))
    hot = model.predict(np.column_stack((supplies, np.full(len(supplies), temp + HALF_STEP))))
    cold = model.predict(np.column_stack((supplies, np.full(len(supplies), temp - HALF_STEP))))
    return (hot - cold) / (2 * HALF_STEP)


def scan_supplies(low: float, high: float) -> np.ndarray:
    """Supplies SCAN_STEP apart from low, with high always the last."""
    if not low < high:
        raise InversionError(f"supply range {low:g} to {high:g} V is empty")
    count = math.floor((high - low) / SCAN_STEP + 1e-9)
    supplies = np.round(low + SCAN_STEP * np.arange(count + 1), 9)
    if high - supplies[-1] > 1e-9:
        supplies = np.append(supplies, high)
    supplies[-1] = high
    return supplies


def scan(model, low: float, high: float, temp: float = SCAN_TEMP) -> Crossover:
    """Every supply in low to high where d(delay)/dT changes sign, each refined by brentq.

    A zero on the scanned supplies is a root where the signs on its two sides differ, or where it lies
    at an end of the range.
    """
    supplies = scan_supplies(low, high)
    values = slope(model, supplies, temp)
    if not np.isfinite(values).all():
        raise InversionError("the model's d(delay)/dT is not finite in the range")
    signs = np.sign(values)
    if not signs.any():
        raise InversionError(f"the model's d(delay)/dT is zero from {low:g} to {high:g} V, so it has no sign")

    def function(vdd):
        return float(slope(model, [vdd], temp)[0])

    roots = []
    index = 0
    while index < len(supplies):
        if signs[index] == 0:
            end = index
            while end + 1 < len(supplies) and signs[end + 1] == 0:
                end += 1
            left = signs[index - 1] if index > 0 else 0
            right = signs[end + 1] if end + 1 < len(supplies) else 0
            if left != right:
                below = _sign(left) if left else ("-" if right > 0 else "+")
                above = _sign(right) if right else ("-" if left > 0 else "+")
                roots.append(Root(float((supplies[index] + supplies[end]) / 2), below, above))
            index = end + 1
            continue
        if index + 1 < len(supplies) and signs[index + 1] != 0 and signs[index + 1] != signs[index]:
            vdd = brentq(function, supplies[index], supplies[index + 1], xtol=ROOT_TOLERANCE)
            roots.append(Root(float(vdd), _sign(signs[index]), _sign(signs[index + 1])))
        index += 1
    sign = None if roots else _sign(signs[signs != 0][0])
    return Crossover(tuple(roots), sign)


def model_difference(model, vdd: float) -> float:
    """The model's delay at the hot check temperature less that at the cold one (s)."""
    cold, hot = CHECK_TEMPS
    return float(model.predict(np.array([[vdd, hot]]))[0] - model.predict(np.array([[vdd, cold]]))[0])


# DIRECT CHECKS

@dataclass(frozen=True)
class Difference:
    """Direct delay at the hot check temperature less that at the cold one, at three time steps.

    The figure is taken at the finest step. Steps of a half and a whole share grid points that a third
    does not, so a grid that happens to suit one crossing cannot hide the spread from both comparisons.
    """
    vdd: float                # V
    third: float              # s, at a third of the largest step
    half: float               # s, at half of it
    whole: float              # s, at the largest step

    @property
    def value(self) -> float:
        return self.third

    @property
    def spread(self) -> float:
        return max(abs(self.third - self.half), abs(self.third - self.whole))

    @property
    def decided(self) -> bool:
        return self.value != 0 and abs(self.value) > SPREAD_FACTOR * self.spread

    @property
    def sign(self) -> str:
        return _sign(self.value)

    def to_json(self) -> dict:
        return {"vdd": self.vdd, "third_s": self.third, "half_s": self.half, "whole_s": self.whole}

    def describe(self) -> str:
        return f"{self.value * 1e12:+.4f} ps at {self.vdd:g} V (spread {self.spread * 1e12:.4f} ps)"


def _judge_side(difference: Difference, expected: str) -> str | None:
    if not difference.decided:
        return (f"undecided: {difference.describe()}, not more than {SPREAD_FACTOR:g} times its spread")
    if difference.sign != expected:
        return f"direct sign {difference.sign} ({difference.describe()}) where the fit has {expected}"
    return None


def check_span(roots: list[float], index: int, low: float, high: float, reach: float) -> tuple[float, float]:
    """Supplies at most reach either side of a root, inside low to high and short of halfway to its neighbours."""
    vdd = roots[index]
    below = (vdd + roots[index - 1]) / 2 if index > 0 else low
    above = (vdd + roots[index + 1]) / 2 if index + 1 < len(roots) else high
    return _supply(max(vdd - reach, below, low)), _supply(min(vdd + reach, above, high))


def root_check(root: Root, model, error: float, span: tuple[float, float]):
    """Direct runs either side of a fitted crossover, then bisection of the direct crossover between them.

    A generator: it yields the supplies it needs and takes {vdd: Difference} back, and returns its record.
    span holds the two supplies of the sign checks (check_span). The direct runs give the 0 to 50 C
    difference, so the direct crossover is held to the fit's own crossover of that difference, which
    lies near the d(delay)/dT root but not on it. error is the fit's held-out error on the difference
    of two delays (s), and the fit is accepted within that error over the direct slope of the difference.
    """
    low, high = span
    record = {"kind": "root", "fitted_vdd": root.vdd, "span": [low, high], "bisection": [], "fitted_secant_vdd": None,
              "direct_vdd": None, "tolerance": None, "passed": False}
    if not low < root.vdd < high:
        record["problems"] = [f"the crossover at {root.vdd:.4f} V has no room for a sign check on both sides "
                              f"inside {low:g} to {high:g} V"]
        return record
    measured = yield [low, high]
    below, above = measured[low], measured[high]
    expected = [_sign(model_difference(model, low)), _sign(model_difference(model, high))]
    record["expected"] = expected
    problems = [problem for problem in (_judge_side(below, expected[0]), _judge_side(above, expected[1])) if problem]
    if not problems and below.sign == above.sign:
        problems.append(f"the direct difference has sign {below.sign} on both sides of {root.vdd:.4f} V")
    if problems:
        record["problems"] = problems
        return record
    secant = brentq(lambda vdd: model_difference(model, vdd), low, high, xtol=ROOT_TOLERANCE)
    record["fitted_secant_vdd"] = secant

    # Bisection, ended early by a middle whose sign is undecided
    first, last = below, above
    for _ in range(BISECTIONS):
        middle = _supply((first.vdd + last.vdd) / 2)
        point = (yield [middle])[middle]
        record["bisection"].append(middle)
        if not point.decided:
            break
        if point.sign == first.sign:
            first = point
        else:
            last = point
    direct = first.vdd + first.value * (last.vdd - first.vdd) / (first.value - last.value)
    gradient = (above.value - below.value) / (above.vdd - below.vdd)
    tolerance = error / abs(gradient)
    record.update(bracket=[first.vdd, last.vdd], direct_vdd=direct, gradient_s_per_v=gradient,
                  error_s=error, tolerance=tolerance)
    if abs(secant - direct) > tolerance:
        problems.append(f"the fit's difference crosses zero at {secant:.4f} V, {abs(secant - direct) * 1e3:.1f} mV "
                        f"from the direct crossover, {direct:.4f} V, more than its tolerance of "
                        f"{tolerance * 1e3:.1f} mV")
    record.update(problems=problems, passed=not problems)
    return record


def none_check(sign: str, low: float, high: float):
    """Direct runs at both ends and the middle of the supply range, which must all show the reported sign.

    A generator, as root_check.
    """
    supplies = [_supply(low), _supply((low + high) / 2), _supply(high)]
    measured = yield supplies
    problems = [problem for problem in (_judge_side(measured[vdd], sign) for vdd in supplies) if problem]
    return {"kind": "none", "sign": sign, "supplies": supplies, "problems": problems, "passed": not problems}


def hand_check(fitted_vdd: float, tolerance: float, span: tuple[float, float]):
    """A finer direct sweep of supply around the fit's crossover of the difference, whose one sign change must
    lie within tolerance of it. span bounds the supplies, as check_span gives them.

    A generator, as root_check.
    """
    steps = round(HAND_REACH / HAND_STEP)
    supplies = [_supply(fitted_vdd + HAND_STEP * offset) for offset in range(-steps, steps + 1)]
    supplies = [vdd for vdd in supplies if span[0] <= vdd <= span[1]]
    measured = yield supplies
    values = [measured[vdd].value for vdd in supplies]
    changes = [index for index in range(len(values) - 1) if (values[index] > 0) != (values[index + 1] > 0)]
    record = {"fitted_vdd": fitted_vdd, "tolerance": tolerance, "supplies": supplies, "direct_vdd": None}
    if len(changes) != 1:
        record.update(problems=[f"the direct difference changes sign {len(changes)} times from {supplies[0]:g} to "
                                f"{supplies[-1]:g} V, not once"], passed=False)
        return record
    index = changes[0]
    low, high = supplies[index], supplies[index + 1]
    direct = low + values[index] * (high - low) / (values[index] - values[index + 1])
    record["direct_vdd"] = direct
    problems = []
    if abs(direct - fitted_vdd) > tolerance:
        problems.append(f"the finer sweep puts the crossover at {direct:.4f} V, {abs(direct - fitted_vdd) * 1e3:.1f} mV "
                        f"from the fit's, {fitted_vdd:.4f} V, more than the tolerance of {tolerance * 1e3:.1f} mV")
    record.update(problems=problems, passed=not problems)
    return record


def drive(check, direct) -> dict:
    """Run a check generator to its end, answering each request by direct(supplies) -> {vdd: Difference}."""
    try:
        request = next(check)
        while True:
            request = check.send(direct(request))
    except StopIteration as stop:
        return stop.value


def recorded(differences: list[dict]):
    """Answers from a check's recorded differences, for a check played again without simulation."""
    table = {}
    for item in differences:
        try:
            table[_supply(item["vdd"])] = Difference(float(item["vdd"]), float(item["third_s"]), float(item["half_s"]),
                                                     float(item["whole_s"]))
        except (KeyError, TypeError, ValueError):
            raise InversionError(f"a recorded direct difference is garbled: {item!r}") from None

    def answer(supplies):
        missing = [vdd for vdd in supplies if _supply(vdd) not in table]
        if missing:
            raise InversionError(f"no recorded direct run at {', '.join(f'{vdd:g} V' for vdd in missing)}")
        return {vdd: table[_supply(vdd)] for vdd in supplies}
    return answer


def held_error(model, values: dict[str, float], held: list) -> float:
    """The fit's held-out error on the difference of two delays: twice its worst error at the held-out points (s)."""
    if not held:
        raise InversionError("no held-out point to take the fit's error from")
    points = np.array([[point.vdd, point.temp] for point in held])
    direct = np.array([values[point.name] for point in held])
    return 2 * float(np.max(np.abs(model.predict(points) - direct)))


def checks_apply(box: sample.Box) -> str:
    """Why the crossover cannot be reported for a box, or an empty string."""
    low, high = box.temp
    needed = sorted({SCAN_TEMP - HALF_STEP, SCAN_TEMP + HALF_STEP, *CHECK_TEMPS})
    if needed[0] < low or needed[-1] > high:
        return (f"the box's temperatures, {low:g} to {high:g} C, do not hold {needed[0]:g} to {needed[-1]:g} C, "
                "where the crossover is taken and checked")
    return ""


# DIRECT RUNS

@dataclass
class Request:
    cell: str
    edge: sweep.ArcEdge
    vdd: float


def _centre_key(cell: str, edge: sweep.ArcEdge, quantity: str) -> str:
    return f"{cell}/{edge.label}/{quantity}_{sweep.CENTRE[0]}_{sweep.CENTRE[1]}"


def direct_steps(cell: Cell, edge: sweep.ArcEdge, vdd: float, models: dict, process: str, hdr, shipped,
                 first: int) -> list[characterise.Step]:
    """Six transients at one supply: each check temperature at three time steps, in one window.

    The window and step come from the fitted delay and slew at both temperatures, so the two temperatures
    share them. models may hold fits that the held-out gate left out, because they only place the window,
    and a window that leaves too few points on the edge fails the measurement.
    """
    arc = edge.arc
    index_1, index_2 = header.grid(shipped, arc.output, arc.related_pin)
    slew = float(index_1[sweep.CENTRE[0] - 1])
    load = float(index_2[sweep.CENTRE[1] - 1])
    points = np.array([[vdd, temp] for temp in CHECK_TEMPS])
    try:
        delays = models[_centre_key(cell.name, edge, "delay")].model.predict(points)
        widths = models[_centre_key(cell.name, edge, "slew")].model.predict(points) * hdr.slew_derate
    except KeyError as missing:
        raise InversionError(f"no fitted model {missing} to set the direct runs' window") from None
    if not (np.isfinite(delays).all() and np.isfinite(widths).all() and (widths > 0).all()):
        raise InversionError(f"{cell.name} {edge.label}: the fitted delay and slew at {vdd:g} V give no window")
    crossing = characterise.input_crossing(cell, kit.Corner(process, vdd, CHECK_TEMPS[0]), hdr, arc, edge.side,
                                           edge.input_edge, slew)
    stop = crossing + max(float(delays.max()), 0.0) + WINDOW_EDGES * float(widths.max()) + characterise.SETTLE
    largest = float(widths.min()) / EDGE_POINTS
    steps = []
    for tag, divider in STEP_DIVIDERS.items():
        step_size = largest / divider
        for temp in CHECK_TEMPS:
            point = sweep.Point(f"inversion-{vdd:.4f}V-{temp:g}C-{tag}", "inversion", vdd, temp)
            step = characterise.arc_step(cell, point.corner(process), hdr, arc, edge.side, edge.input_edge, slew,
                                         load, first + len(steps), None, power=False, fixed=(stop, step_size),
                                         edge_samples=sweep.EDGE_SAMPLES)
            step.keys.update(point=point, edge=edge, position=sweep.CENTRE, tag=tag)
            steps.append(step)
    return steps


def differences(steps: list[characterise.Step], figures: dict) -> Difference:
    """The differences of one supply's six transients, one for each time step."""
    delay = {(step.keys["tag"], step.keys["point"].temp): figures[step.number][0] for step in steps}
    cold, hot = CHECK_TEMPS
    return Difference(steps[0].keys["point"].vdd, *(delay[(tag, hot)] - delay[(tag, cold)] for tag in STEP_DIVIDERS))


def simulate(requests: list[Request], loaded: dict, paths: dict, models: dict, process: str, reference: str,
             root: Path, label: str, workers: int, use_cache: bool, plain: bool,
             summary: sweep.Summary, records: list) -> dict[tuple, Difference]:
    """One ngspice job a cell for a round of requests; returns (cell, arc-edge, vdd) -> Difference.

    models are those that place the direct runs' windows.
    """
    hdr = header.read(reference)
    deck_corner = kit.parse_corner_name(reference)
    by_cell = {}
    for request in requests:
        by_cell.setdefault(request.cell, {})[(request.edge.label, request.vdd)] = request
    planned, tasks = {}, []
    for name, wanted in by_cell.items():
        cell = loaded[name]
        shipped = header.cell(reference, name)
        steps, groups = [], {}
        for (edge_label, vdd), request in sorted(wanted.items()):
            group = direct_steps(cell, request.edge, vdd, models, process, hdr, shipped, len(steps))
            groups[(name, edge_label, vdd)] = group
            steps += group
        job = sweep._job(cell, label, deck_corner, paths[name], root, steps, reference, "inversion check")
        planned[job.name] = groups
        tasks.append((job.name, sweep.run_job, (job, cell, process, root, use_cache)))
    results = jobs.run_all(tasks, workers, f"ngspice {label}", plain=plain, cached=lambda value: value[1].cached)
    failed = sorted(f"{name}: {value}" for name, value in results.items() if isinstance(value, Exception))
    if failed:
        raise sweep.SweepError(f"{len(failed)} of {len(tasks)} inversion jobs failed, and nothing was written; "
                               f"first: {failed[0]}")
    found = {}
    for name, (figures, result, windows) in results.items():
        records.append(result.record(name, windows))
        summary.steps += sum(len(group) for group in planned[name].values())
        if result.cached:
            summary.cached_jobs += 1
        else:
            summary.simulated_jobs += 1
            summary.analysis_seconds += result.analysis_seconds or 0.0
        for key, group in planned[name].items():
            found[key] = differences(group, figures)
    return found


# RUN

def plan_scans(loaded: dict, models: dict, box: sample.Box) -> list[dict]:
    """The crossover of every arc-edge at each sub-grid point that has a written delay model."""
    found = []
    for name, cell in loaded.items():
        for edge in sweep.arc_edges(cell):
            subgrid = []
            for row in sweep.SUBGRID:
                for column in sweep.SUBGRID:
                    key = f"{name}/{edge.label}/delay_{row}_{column}"
                    entry = {"position": [row, column], "key": key}
                    if key in models:
                        entry.update(scan(models[key].model, *box.vdd).to_json())
                    else:
                        entry.update(roots=None, sign=None, missing="no written delay model")
                    subgrid.append(entry)
            found.append({"cell": name, "arc_edge": edge.label, "key": f"{name}/{edge.label}", "edge": edge,
                          "subgrid": subgrid})
    return found


def centre(entry: dict) -> dict:
    return next(item for item in entry["subgrid"] if tuple(item["position"]) == sweep.CENTRE)


def make_checks(entry: dict, models: dict, values_of: dict, held: list, box: sample.Box) -> list:
    """The direct-run checks of an arc-edge's centre crossover, as (description, generator) pairs."""
    middle = centre(entry)
    if middle["roots"] is None:
        return []
    if not middle["roots"]:
        return [("none", none_check(middle["sign"], *box.vdd))]
    model = models[middle["key"]].model
    error = held_error(model, values_of[middle["key"]], held)
    supplies = [root["vdd"] for root in middle["roots"]]
    return [(f"root {index}", root_check(Root(root["vdd"], root["below"], root["above"]), model, error,
                                         check_span(supplies, index, *box.vdd, CHECK_OFFSET)))
            for index, root in enumerate(middle["roots"])]


def hand_span(entry: dict, check: dict, box: sample.Box) -> tuple[float, float]:
    """The finer sweep's bounds around the fit's crossing of the difference, for a check named by make_checks."""
    supplies = [root["vdd"] for root in centre(entry)["roots"] or []]
    index = int(check["name"].removeprefix("root "))
    if not 0 <= index < len(supplies):
        raise InversionError(f"{entry['key']} has no root {index} at the sub-grid centre")
    supplies[index] = check["fitted_secant_vdd"]
    return check_span(supplies, index, *box.vdd, HAND_REACH)


def run(loaded: dict, paths: dict, models: dict, target_records: list[dict], box: sample.Box, held: list,
        process: str, reference: str, root: Path, workers: int, use_cache: bool, plain: bool,
        summary: sweep.Summary, records: list, windows: dict | None = None) -> dict:
    """Crossovers of every arc-edge from the written models, and the direct checks of each centre crossover.

    windows holds every fitted model, written or left out, to place the direct runs' windows.
    """
    windows = models if windows is None else windows
    document = {"scan_temp": SCAN_TEMP, "half_step": HALF_STEP, "scan_step": SCAN_STEP,
                "check_temps": list(CHECK_TEMPS), "check_offset": CHECK_OFFSET, "bisections": BISECTIONS,
                "spread_factor": SPREAD_FACTOR, "position": list(sweep.CENTRE)}
    skipped = checks_apply(box)
    if skipped:
        document.update(skipped=skipped, arc_edges=[], hand_check=None)
        return document
    values_of = {record["key"]: record["values"] for record in target_records if record["kind"] == "delay"}
    entries = plan_scans(loaded, models, box)

    # Checks go in rounds, one ngspice job a cell a round, each check asking for the supplies it needs next
    active = []
    for entry in entries:
        entry["checks"] = []
        entry["measured"] = {}
        if centre(entry)["roots"] is None:
            entry["problems"] = ["no written delay model at the sub-grid centre, so no crossover to check"]
            continue
        checks = make_checks(entry, models, values_of, held, box)
        entry["order"] = [description for description, _ in checks]
        for description, check in checks:
            try:
                active.append((entry, description, check, next(check)))
            except StopIteration as stop:
                entry["checks"].append(dict(stop.value, name=description))
    number = 0
    while active:
        requests = {(entry["cell"], entry["arc_edge"], vdd): Request(entry["cell"], entry["edge"], vdd)
                    for entry, _, _, wanted in active for vdd in wanted}
        found = simulate(list(requests.values()), loaded, paths, windows, process, reference, root,
                         f"inversion-{number:02d}", workers, use_cache, plain, summary, records)
        number += 1
        still = []
        for entry, description, check, wanted in active:
            answers = {vdd: found[(entry["cell"], entry["arc_edge"], vdd)] for vdd in wanted}
            entry["measured"].update({vdd: answer for vdd, answer in answers.items()})
            try:
                still.append((entry, description, check, check.send(answers)))
            except StopIteration as stop:
                entry["checks"].append(dict(stop.value, name=description))
        active = still

    # Checks end in different rounds, so they are put back in the order of their roots
    for entry in entries:
        order = entry.pop("order", [])
        entry["checks"].sort(key=lambda check: order.index(check["name"]))

    hand = None
    first = next(((entry, check) for entry in entries for check in entry["checks"]
                  if check["kind"] == "root" and check["passed"]), None)
    if first is not None:
        entry, check = first
        generator = hand_check(check["fitted_secant_vdd"], check["tolerance"], hand_span(entry, check, box))
        wanted = next(generator)
        found = simulate([Request(entry["cell"], entry["edge"], vdd) for vdd in wanted], loaded, paths, windows,
                         process, reference, root, "inversion-hand", workers, use_cache, plain, summary, records)
        answers = {vdd: found[(entry["cell"], entry["arc_edge"], vdd)] for vdd in wanted}
        try:
            generator.send(answers)
            raise InversionError("the hand check asked for a second round")
        except StopIteration as stop:
            hand = dict(stop.value, key=entry["key"], measured=[answer.to_json() for answer in answers.values()])
    else:
        hand = {"passed": False, "problems": ["no crossover at a sub-grid centre passed its direct check, so the "
                                              "finer direct sweep has none to run at"]}

    for entry in entries:
        entry.pop("edge")
        entry["measured"] = [answer.to_json() for _, answer in sorted(entry["measured"].items())]
        entry.setdefault("problems", [])
        entry["problems"] += [f"{check['name']}: {problem}" for check in entry["checks"] for problem in check["problems"]]
        entry["passed"] = not entry["problems"]
    document.update(arc_edges=entries, hand_check=hand)
    return document


def problems(document: dict) -> list[str]:
    """One line for each failing check, the finer sweep's included."""
    if document.get("skipped"):
        return [f"no crossover is reported: {document['skipped']}"]
    lines = [f"{entry['key']}: {problem}" for entry in document["arc_edges"] for problem in entry["problems"]]
    hand = document["hand_check"]
    if not hand["passed"]:
        lines += [f"finer direct sweep: {problem}" for problem in hand["problems"]]
    return lines


def plot(folder: Path, document: dict, models: dict, box: sample.Box):
    """One PNG an arc-edge of d(delay)/dT against supply at every sub-grid point with a written model."""
    if document.get("skipped"):
        return
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    supplies = scan_supplies(*box.vdd)
    for entry in document["arc_edges"]:
        curves = {tuple(item["position"]): (supplies, slope(models[item["key"]].model, supplies))
                  for item in entry["subgrid"] if item["key"] in models}
        if not curves:
            continue
        roots = [root["vdd"] for root in centre(entry)["roots"] or []]
        short = entry["key"].removeprefix("sky130_fd_sc_hd__")
        report.slope_png(curves, sweep.CENTRE, roots, f"{short}: d(delay)/dT at {SCAN_TEMP:g} C",
                         folder / (short.replace("/", "_") + ".png"))


# READ AGAIN

def _close(first, second, tolerance: float) -> bool:
    if first is None or second is None:
        return first is second
    return abs(float(first) - float(second)) <= tolerance


def _same_check(replayed: dict, stored: dict) -> bool:
    return (replayed["passed"] == stored.get("passed") and replayed["problems"] == stored.get("problems")
            and _close(replayed.get("direct_vdd"), stored.get("direct_vdd"), 1e-9)
            and _close(replayed.get("tolerance"), stored.get("tolerance"), 1e-9))


def replay(document: dict, models: dict, target_records: list[dict], held: list, box: sample.Box) -> list[str]:
    """Crossovers scanned again from the stored models, and every direct check played again on its recorded runs.

    Returns one line for each figure that differs from the record, or that cannot be read.
    """
    if document.get("skipped"):
        return []
    values_of = {record["key"]: record["values"] for record in target_records if record["kind"] == "delay"}
    found = []
    for entry in document["arc_edges"]:
        key = entry["key"]
        for item in entry["subgrid"]:
            written = item["key"] in models
            if written != (item["roots"] is not None):
                found.append(f"{item['key']}: the record and the stored models disagree on whether it has a model")
                continue
            if not written:
                continue
            try:
                again = scan(models[item["key"]].model, *box.vdd).to_json()
            except InversionError as error:
                found.append(f"{item['key']}: the stored model cannot be scanned again: {error}")
                continue
            if again["sign"] != item["sign"] or len(again["roots"]) != len(item["roots"]) or any(
                    not _close(new["vdd"], old["vdd"], 10 * ROOT_TOLERANCE) or new["below"] != old["below"]
                    or new["above"] != old["above"] for new, old in zip(again["roots"], item["roots"])):
                found.append(f"{item['key']}: the stored model gives crossover {_text(again)}, and the record "
                             f"{_text(item)}")
        try:
            checks = make_checks(entry, models, values_of, held, box)
        except InversionError as error:
            found.append(f"{key}: its direct checks cannot be played again: {error}")
            continue
        if len(checks) != len(entry["checks"]):
            found.append(f"{key}: the record holds {len(entry['checks'])} direct checks, and its crossover needs "
                         f"{len(checks)}")
            continue
        answer = recorded(entry["measured"])
        for (name, check), stored in zip(checks, entry["checks"]):
            try:
                replayed = drive(check, answer)
            except InversionError as error:
                found.append(f"{key} {name}: cannot be played again: {error}")
                continue
            if not _same_check(replayed, stored):
                found.append(f"{key} {name}: played again it {'passes' if replayed['passed'] else 'fails'} "
                             f"({'; '.join(replayed['problems']) or 'no problem'}), and the record says otherwise")
        problems_now = [f"{check['name']}: {problem}" for check in entry["checks"] for problem in check["problems"]]
        if entry["passed"] != (not entry["problems"]) or not set(problems_now) <= set(entry["problems"]):
            found.append(f"{key}: its result does not follow from its checks")

    hand = document["hand_check"]
    first = next(((entry, check) for entry in document["arc_edges"] for check in entry["checks"]
                  if check["kind"] == "root" and check["passed"]), None)
    if first is None:
        if hand.get("passed") or "key" in hand:
            found.append("the finer direct sweep is recorded, but no crossover passed its direct check")
    elif hand.get("key") != first[0]["key"]:
        found.append(f"the finer direct sweep ran at {hand.get('key')}, and the first crossover to pass its check "
                     f"is {first[0]['key']}")
    else:
        try:
            replayed = drive(hand_check(first[1]["fitted_secant_vdd"], first[1]["tolerance"],
                                        hand_span(first[0], first[1], box)), recorded(hand["measured"]))
        except (InversionError, KeyError) as error:
            found.append(f"the finer direct sweep cannot be played again: {error}")
        else:
            if not _same_check(replayed, hand):
                found.append("the finer direct sweep, played again, does not give its recorded result")
    return found


def _text(item: dict) -> str:
    if not item["roots"]:
        return f"none ({item['sign']})"
    return ", ".join(f"{root['vdd']:.6f} V" for root in item["roots"])
