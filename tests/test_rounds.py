import math
from pathlib import Path

import numpy as np
import pytest

from avers import characterise, gate, regress, rounds, sample, sweep
from avers.rounds import RoundsError

BOX = sample.default_box()
BUMP = (1.85, 90.0)                      # V, C
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
REFERENCE = "tt_025C_1v80"


@pytest.fixture(scope="module")
def design():
    return sample.design(BOX, 40, 7)


def delay(points, height=0.0):
    """A smooth delay in s, with a bump of height s at BUMP about 0.09 of the box wide on each axis."""
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    supply, temperature = points[:, 0], points[:, 1]
    smooth = 100e-12 * (1 - 0.6 * (supply - 1.675)) * (1 + 0.002 * (temperature - 25))
    return smooth + height * np.exp(-((supply - BUMP[0]) / 0.05) ** 2 - ((temperature - BUMP[1]) / 15) ** 2)


def spread(points, design, height):
    fitted = regress.fit_timing(points, delay(points, height), design.seed)
    return regress.disagreement(fitted, design.pool)


# FOLD DISAGREEMENT

class Fixed:
    def __init__(self, values):
        self.values = np.asarray(values, dtype=float)

    def predict(self, points):
        return self.values


@pytest.mark.parametrize("kind, values, folds, expected", [
    # 5% of 100 ps is 5 ps, and 5% of 10 ps falls below the 2 ps floor
    ("timing", [100e-12, 10e-12], [[99e-12, 10e-12], [101e-12, 11e-12], [100e-12, 10.5e-12]], [0.4, 0.5]),
    # 5% of 100 pA is 5 pA, and 5% of 1 pA falls below the 0.5 pA floor
    ("leakage", [100e-12, 1e-12], [[96e-12, 1e-12], [100e-12, 1.2e-12], [98e-12, 1.1e-12]], [0.8, 0.4]),
])
def test_disagreement_is_the_fold_range_over_the_bound(kind, values, folds, expected):
    fitted = regress.Fitted(kind, Fixed(values), {}, [Fixed(fold) for fold in folds])
    assert regress.disagreement(fitted, [[1.8, 25.0], [1.6, 0.0]]) == pytest.approx(expected, rel=1e-9)


def test_disagreement_of_a_miss_fails():
    with pytest.raises(regress.RegressError, match="no fold models"):
        regress.disagreement(regress.Fitted("timing", None, {}), [[1.8, 25.0]])


def test_fits_keep_one_model_a_fold(design):
    fitted = regress.fit_timing(design.training, delay(design.training), design.seed)
    assert len(fitted.folds) == regress.FOLDS and fitted.without_folds().folds is None
    currents = {"VPWR": 1e-12 * np.exp(design.training[:, 0]), "VGND": -2e-13 * np.ones(len(design.training))}
    state = regress.fit_leakage(design.training, currents, design.seed)
    assert len(state.folds) == regress.FOLDS
    assert all(set(fold.rails) == {"VPWR", "VGND"} for fold in state.folds)


# PICKS

@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_disagreement_is_picked_first(order):
    pool = np.array([[1.5, 0.0], [1.8, 100.0]])[::order]
    scores = np.array([0.6, 0.9])[::order]
    picked = rounds.pick(pool, scores, np.empty((0, 2)), BOX, count=1)
    assert pool[picked].tolist() == [[1.8, 100.0]]


@pytest.mark.parametrize("offset, free", [(1.0001, True), (0.9999, False)])
def test_spacing_just_either_side_of_the_rule(offset, free):
    least = rounds.least_distance()
    taken = np.array([[1.6, 20.0]])
    step = least * offset * (BOX.vdd[1] - BOX.vdd[0])
    pool = np.array([[1.6 + step, 20.0], [1.5, 100.0]])
    picked = rounds.pick(pool, np.array([2.0, 1.0]), taken, BOX, count=2)
    assert (0 in picked) is free and 1 in picked


def test_two_picks_of_a_round_keep_the_spacing():
    pool = np.array([[1.6, 20.0], [1.601, 20.0], [1.9, 100.0]])
    assert rounds.pick(pool, np.array([3.0, 2.0, 1.0]), np.empty((0, 2)), BOX) == [0, 2]


def test_garbled_disagreements_fail():
    pool = np.array([[1.6, 20.0], [1.9, 100.0]])
    with pytest.raises(RoundsError, match="1 disagreements for 2 candidate points"):
        rounds.pick(pool, np.array([1.0]), np.empty((0, 2)), BOX)
    with pytest.raises(RoundsError, match="not a number"):
        rounds.pick(pool, np.array([1.0, np.nan]), np.empty((0, 2)), BOX)


@pytest.mark.parametrize("limit, passes", [(-1, False), (0, True), (10, True), (11, False), ("4", False),
                                           (True, False)])
def test_round_limit(limit, passes):
    if passes:
        assert rounds.check_limit(limit) == limit
    else:
        with pytest.raises(RoundsError, match="--rounds"):
            rounds.check_limit(limit)


# ROUNDS

def test_a_planted_bump_gets_points_near_it_and_a_smooth_cell_none(design):
    training = {"bump": design.training.copy(), "smooth": design.training.copy()}
    first = {"bump": {"bump/delay": spread(design.training, design, 30e-12)},
             "smooth": {"smooth/delay": spread(design.training, design, 0.0)}}
    assert first["smooth"]["smooth/delay"].max() < rounds.THRESHOLD < first["bump"]["bump/delay"].max()

    def add(picked, number):
        found = {}
        for cell, points in picked.items():
            training[cell] = np.vstack([training[cell], points])
            found[cell] = {f"{cell}/delay": spread(training[cell], design, 30e-12)}
        return found

    records = rounds.run(first, {cell: points.copy() for cell, points in training.items()}, design.pool, BOX, 4, add)
    assert records["smooth"]["rounds"] == [] and records["smooth"]["stopped"] == "within half of the bound"
    placed = np.array([[point["vdd"], point["temp"]] for point in records["bump"]["rounds"][0]["points"]])
    assert len(placed) == rounds.POINTS
    assert (rounds.nearest(placed, np.array([BUMP]), BOX) < 0.15).sum() >= 2


def _same_every_time(design, scores):
    def add(picked, number):
        return {cell: {f"{cell}/delay": scores} for cell in picked}
    return add


def test_a_later_round_keeps_away_from_every_earlier_point(design):
    # The disagreement never changes, so without the rule the second round would pick the first round's points
    scores = np.linspace(3.0, 1.0, len(design.pool))
    records = rounds.run({"cell": {"cell/delay": scores}}, {"cell": design.training}, design.pool, BOX, 2,
                         _same_every_time(design, scores))
    first, second = ([[point["vdd"], point["temp"]] for point in found["points"]]
                     for found in records["cell"]["rounds"])
    assert not {tuple(point) for point in first} & {tuple(point) for point in second}
    assert rounds.nearest(second, np.vstack([design.training, first]), BOX).min() >= rounds.least_distance()
    every = np.vstack([first, second])
    for index, point in enumerate(every):
        others = np.delete(every, index, axis=0)
        assert rounds.nearest(point, others, BOX)[0] >= rounds.least_distance()
    assert rounds.nearest(first, design.training, BOX).min() >= rounds.least_distance()


def test_the_round_limit_stops_a_cell_still_flagged(design):
    scores = np.full(len(design.pool), 2.0)
    calls = []

    def add(picked, number):
        calls.append(number)
        return {cell: {f"{cell}/delay": scores} for cell in picked}

    records = rounds.run({"cell": {"cell/delay": scores}}, {"cell": design.training}, design.pool, BOX, 4, add)
    assert calls == [1, 2, 3, 4] and len(records["cell"]["rounds"]) == 4
    assert records["cell"]["stopped"] == "the limit of 4 rounds, still at 2 times the bound"


def test_a_cell_that_falls_within_half_the_bound_gets_no_second_round(design):
    high, low = np.full(len(design.pool), 0.8), np.full(len(design.pool), 0.4)
    calls = []

    def add(picked, number):
        calls.append(number)
        return {cell: {f"{cell}/delay": low} for cell in picked}

    records = rounds.run({"cell": {"cell/delay": high}}, {"cell": design.training}, design.pool, BOX, 4, add)
    assert calls == [1] and records["cell"]["stopped"] == "within half of the bound"
    assert records["cell"]["rounds"][0]["before"]["disagreement"] == 0.8
    assert records["cell"]["rounds"][0]["after"]["disagreement"] == 0.4


def test_no_round_at_a_limit_of_zero(design):
    scores = np.full(len(design.pool), 2.0)
    records = rounds.run({"cell": {"cell/delay": scores}}, {"cell": design.training}, design.pool, BOX, 0,
                         lambda picked, number: pytest.fail("no round may run"))
    assert records["cell"]["rounds"] == [] and records["cell"]["stopped"].startswith("the limit of 0 rounds")


# ADDED POINTS IN THE SWEEP

@pytest.fixture(scope="module")
def cell():
    return characterise.load_cell(CELL, "kit")


def _figures(jobs, offset=0.0):
    """Made-up figures for every step: a delay and slew for an arc, a current on every live rail."""
    found = {}
    for job in jobs:
        found[job.name] = {}
        for step in job.steps:
            point = step.keys["point"]
            if step.kind == "arc":
                found[job.name][step.number] = (1e-10 * point.vdd + offset, 5e-11)
            else:
                found[job.name][step.number] = {"VPWR": 1e-12 * point.vdd + offset, "VGND": -1e-12}
    return found


def test_a_round_placed_by_leakage_gives_leakage_at_its_points(cell):
    loaded, path = cell
    first = sweep.plan(loaded, path, [sweep.Point("train-000", "train", 1.4, -40.0)], "tt", REFERENCE, Path("build"))
    added = sweep.added_points(np.array([[1.5, 10.0], [1.9, 110.0]]), 1)
    later = sweep.plan(loaded, path, added, "tt", REFERENCE, Path("build"), "round1-", one_job=True)
    assert [job.name.removeprefix(f"{CELL}-sweep-") for job in later] == ["round1-all-00"]

    targets = {}
    for target in sum(sweep.collect(loaded, first, _figures(first)), []):
        targets[target.key] = target
    sweep.merge(targets, *sweep.collect(loaded, later, _figures(later)))
    leakages = [target for target in targets.values() if isinstance(target, sweep.Leakage)]
    assert len(leakages) == len(loaded.states)
    for target in leakages:
        assert set(target.rails["VPWR"]) == {"train-000", "added-1-00", "added-1-01"}
    timings = [target for target in targets.values() if isinstance(target, sweep.Timing)]
    assert all(set(target.values) == {"train-000", "added-1-00", "added-1-01"} for target in timings)


def test_merging_a_point_twice_or_a_new_target_fails(cell):
    loaded, path = cell
    first = sweep.plan(loaded, path, [sweep.Point("train-000", "train", 1.4, -40.0)], "tt", REFERENCE, Path("build"))
    targets = {target.key: target for target in sum(sweep.collect(loaded, first, _figures(first)), [])}
    with pytest.raises(sweep.SweepError, match="measured twice at point train-000"):
        sweep.merge(targets, *sweep.collect(loaded, first, _figures(first)))
    with pytest.raises(sweep.SweepError, match="at added points, but not at the first design"):
        sweep.merge({}, *sweep.collect(loaded, first, _figures(first)))


def test_held_out_values_never_change_the_disagreement(design):
    training = [sweep.Point(f"train-{index:03d}", "train", float(v), float(t))
                for index, (v, t) in enumerate(design.training)]
    held = [sweep.Point(f"held-{index:03d}", "held", float(v), float(t)) for index, (v, t) in enumerate(design.held_out)]
    targets = {}
    for name, factor in (("one", 1.0), ("other", 3.0)):
        target = sweep.Timing(name, None, "delay", (4, 4))
        target.values = {point.name: float(delay([[point.vdd, point.temp]])[0]) for point in training}
        target.values.update({point.name: factor * float(delay([[point.vdd, point.temp]])[0]) for point in held})
        targets[name] = target
    found = {}
    for name in targets:
        (task, function, arguments), = sweep.fit_tasks(targets, name, training, design, 0)
        assert task == f"fit 0 {name}"
        found[name] = function(*arguments)
    assert np.array_equal(found["one"][1], found["other"][1])
    assert found["one"][0].folds is None and found["one"][2] > 0


# REFERENCE POINT OUTSIDE THE BOX

def test_a_box_without_the_reference_corner_runs_its_library_cross_check(tmp_path):
    from avers import header
    from test_sweep import _library
    outside = sample.design(sample.Box((1.4, 1.75), (-40.0, 125.0)), 16, 7)
    points = sweep.points(outside, REFERENCE)
    assert not sample.inside(outside.box, points[-1].vdd, points[-1].temp)
    index_1, index_2 = header.grid(header.cell(REFERENCE, CELL), "Y", "A")
    _library(tmp_path / "avers.lib", 0.1231, index_1, index_2)
    record = {"key": f"{CELL}/A-Y/fall/delay_4_4", "cell": CELL, "kind": "delay", "arc_edge": "A-Y/fall",
              "position": [4, 4], "values": {"reference": 0.1231e-9}}
    document = {"reference_corner": REFERENCE, "targets": [record],
                "points": [{"name": point.name, "role": point.role, "vdd": point.vdd, "temp": point.temp}
                           for point in points]}
    outcome = gate.library(document, tmp_path / "avers.lib")
    assert outcome.problems == [] and len(outcome.lines) == 1
    assert math.isclose(points[-1].vdd, 1.8) and points[-1].temp == 25.0


# ONE POOL FOR JOBS, FITS AND ROUNDS

class FakeResult:
    cached, analysis_seconds, set_aside = False, 1.0, []

    def record(self, name, windows):
        return {"job": name}


def fake_run_job(job, cell, process, root, use_cache):
    """Figures that follow the point smoothly, with a bump in every timing target near (1.85 V, 90 C)."""
    if "fail" in job.name:
        raise sweep.SweepError(f"{job.name}: planted failure")
    figures = {}
    for step in job.steps:
        point = step.keys["point"]
        if step.kind == "arc":
            figures[step.number] = (float(delay([[point.vdd, point.temp]], 30e-12)[0]), 5e-11)
        else:
            figures[step.number] = {"VPWR": 1e-12 * point.vdd, "VGND": -1e-13}
    return figures, FakeResult(), {}


def _flow(cell, design, limit, monkeypatch, plant_failure=False):
    loaded, path = cell
    monkeypatch.setattr(sweep, "run_job", fake_run_job)
    points = [point for point in sweep.points(design, REFERENCE) if point.role == "train"]
    plans = {CELL: sweep.plan(loaded, path, points, "tt", REFERENCE, Path("build"))}
    if plant_failure:
        plans[CELL][0].name += "-fail"
    summary = sweep.Summary(Path("unused"))
    flow = sweep.Flow({CELL: loaded}, {CELL: path}, plans, points, design, "tt", REFERENCE, Path("build"), False,
                      limit, summary, [])
    from avers import jobs
    jobs.run_all(flow.first_tasks([]), 4, "test", plain=True, lines=False, more=flow.more)
    return flow, summary


@pytest.fixture(scope="module")
def small():
    return sample.design(BOX, 16, 7)


def test_the_pool_runs_rounds_until_the_limit_and_every_target_gets_every_point(cell, design, monkeypatch):
    flow, summary = _flow(cell, design, 1, monkeypatch)
    flow.finish()
    record = flow.placements[CELL].record
    assert len(record["rounds"]) == 1 and record["rounds"][0]["after"] is not None
    assert summary.added_points == rounds.POINTS and len(flow.training[CELL]) == 40 + rounds.POINTS
    names = {point.name for point in flow.training[CELL]}
    for target in flow.targets.values():
        found = set(target.values) if isinstance(target, sweep.Timing) else set(target.rails["VPWR"])
        assert found == names
    assert set(flow.fitted) == set(flow.targets) and summary.fit_seconds > 0


def test_a_failed_job_stops_the_pool_and_fails_the_sweep(cell, small, monkeypatch):
    flow, _ = _flow(cell, small, 1, monkeypatch, plant_failure=True)
    assert flow.fitted == {}
    with pytest.raises(sweep.SweepError, match="1 jobs or fits failed, and nothing was written; first: .*planted failure"):
        flow.finish()


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__lpflow_isobufsrc_4", "sky130_fd_sc_hd__lpflow_inputisolatch_1"])
def test_a_round_is_one_job_numbered_through(name):
    loaded, path = characterise.load_cell(name, "kit")
    added = sweep.added_points(np.array([[1.5, 10.0], [1.9, 110.0]]), 2)
    separate = sweep.plan(loaded, path, added, "tt", REFERENCE, Path("build"), "round2-")
    (job,) = sweep.plan(loaded, path, added, "tt", REFERENCE, Path("build"), "round2-", one_job=True)
    assert job.name == f"{name}-sweep-round2-all-00"
    assert [step.number for step in job.steps] == list(range(len(job.steps)))
    assert len(job.steps) == sum(len(other.steps) for other in separate)
    kinds = {step.kind for step in job.steps}
    assert kinds == {"arc", "leakage"}
    for step in job.steps:
        assert f"step={step.number} " in step.text or f"step {step.number}" in step.text
