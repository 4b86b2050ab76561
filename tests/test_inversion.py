import math

import numpy as np
import pytest

from avers import characterise, gate, inversion, kit, regress, sample, spice, sweep
from avers.inversion import Difference, InversionError, Root

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
BOX = sample.Box((1.4, 1.95), (-40.0, 125.0))


class Planted:
    """A delay whose d(delay)/dT is exactly slope(V), so the central difference holds it without error."""

    def __init__(self, slope, base=100e-12):
        self.slope = slope
        self.base = base

    def predict(self, features):
        supply, temperature = features[:, 0], features[:, 1]
        return self.base + self.slope(supply) * temperature


def model(slope, base=100e-12):
    return regress.TimingModel(Planted(slope, base), "planted")


def fitted(slope, base=100e-12):
    choice = regress.Choice("planted", {"planted": 0.0}, {"planted": 1})
    return regress.Fitted("timing", model(slope, base), {regress.TIMING: choice})


def same(vdd, value):
    return Difference(vdd, value, value, value)


def linear_direct(root_vdd, gradient=20e-12, spread=0.0):
    """Direct answers whose difference is gradient * (V - root_vdd) in s, with the half step off by spread."""
    def answer(supplies):
        return {vdd: Difference(vdd, gradient * (vdd - root_vdd), gradient * (vdd - root_vdd) + spread,
                                gradient * (vdd - root_vdd)) for vdd in supplies}
    return answer


def perfect_direct(fit):
    """Direct answers equal to the fit's own 0 to 50 C difference, with no spread."""
    def answer(supplies):
        return {vdd: same(vdd, inversion.model_difference(fit, vdd)) for vdd in supplies}
    return answer


def span(vdd, reach=inversion.CHECK_OFFSET):
    return inversion.check_span([vdd], 0, *BOX.vdd, reach)


# SCAN

def test_one_root_with_its_signs():
    found = inversion.scan(model(lambda v: 1e-15 * (v - 1.6123)), *BOX.vdd)
    assert found.sign is None and len(found.roots) == 1
    root = found.roots[0]
    assert root.vdd == pytest.approx(1.6123, abs=2e-6) and (root.below, root.above) == ("-", "+")


def test_falling_root_has_the_other_signs():
    root = inversion.scan(model(lambda v: -1e-15 * (v - 1.7)), *BOX.vdd).roots[0]
    assert (root.below, root.above) == ("+", "-")


def test_two_roots():
    found = inversion.scan(model(lambda v: 1e-14 * (v - 1.5013) * (v - 1.8021)), *BOX.vdd)
    assert [round(root.vdd, 4) for root in found.roots] == [1.5013, 1.8021]
    assert [(root.below, root.above) for root in found.roots] == [("+", "-"), ("-", "+")]


def test_two_roots_inside_one_scan_step_are_missed_and_read_as_none():
    # Both roots lie between two scanned supplies 5 mV apart, where the sign is the same at both
    found = inversion.scan(model(lambda v: (v - 1.6011) * (v - 1.6031) * 1e-12), *BOX.vdd)
    assert found.roots == () and found.sign == "+"


@pytest.mark.parametrize("scale, sign", [(1.0, "+"), (-1.0, "-")])
def test_none_in_range_with_its_sign(scale, sign):
    found = inversion.scan(model(lambda v: scale * 1e-15 * (v + 1.0)), *BOX.vdd)
    assert found.roots == () and found.sign == sign


@pytest.mark.parametrize("at, expected", [(1.4, ("-", "+")), (1.95, ("-", "+"))])
def test_root_exactly_at_an_end_of_the_range(at, expected):
    found = inversion.scan(model(lambda v: 1e-15 * (v - at)), *BOX.vdd)
    assert [root.vdd for root in found.roots] == [at]
    assert (found.roots[0].below, found.roots[0].above) == expected


@pytest.mark.parametrize("at, roots", [(1.4001, 1), (1.3999, 0), (1.9499, 1), (1.9501, 0)])
def test_root_just_inside_and_just_past_each_end(at, roots):
    found = inversion.scan(model(lambda v: 1e-15 * (v - at)), *BOX.vdd)
    assert len(found.roots) == roots
    if roots:
        assert found.roots[0].vdd == pytest.approx(at, abs=2e-6)
    else:
        assert found.sign == ("+" if at < 1.4 else "-")


def test_root_on_a_scanned_supply_is_reported_once():
    found = inversion.scan(model(lambda v: np.where(np.isclose(v, 1.6), 0.0, 1e-15 * (v - 1.6))), *BOX.vdd)
    assert len(found.roots) == 1 and found.roots[0].vdd == pytest.approx(1.6)


def test_slope_that_only_touches_zero_has_no_root():
    found = inversion.scan(model(lambda v: np.where(np.isclose(v, 1.6), 0.0, 1e-15 * (v - 1.6) ** 2)), *BOX.vdd)
    assert found.roots == () and found.sign == "+"


def test_scan_supplies_end_at_the_box():
    supplies = inversion.scan_supplies(1.4, 1.951)
    assert supplies[0] == 1.4 and supplies[-1] == 1.951 and supplies[-2] == pytest.approx(1.95)
    assert np.diff(supplies).max() <= inversion.SCAN_STEP + 1e-12
    with pytest.raises(InversionError, match="empty"):
        inversion.scan_supplies(1.5, 1.5)


@pytest.mark.parametrize("slope, message", [
    (lambda v: 0.0 * v, "zero from 1.4 to 1.95 V"),
    (lambda v: np.where(v > 1.7, np.nan, 1.0), "not finite"),
])
def test_flat_or_garbled_slope_fails(slope, message):
    with pytest.raises(InversionError, match=message):
        inversion.scan(model(slope), *BOX.vdd)


def test_central_difference_reads_supply_then_temperature():
    # d(delay)/dT of delay = V * T is V, whichever temperature it is taken at
    assert inversion.slope(model(lambda v: v), [1.5], 25.0)[0] == pytest.approx(1.5)
    assert inversion.model_difference(model(lambda v: v), 1.5) == pytest.approx(1.5 * 50)


# DIRECT CHECKS

UNIT = 2.0 ** -40                          # s, about 0.9 ps, so that three spreads are exact


@pytest.mark.parametrize("third, half, whole, decided", [
    (3 * UNIT, 4 * UNIT, 3 * UNIT, False),         # exactly three times the spread, from the half step
    (3 * UNIT, 3 * UNIT, 4 * UNIT, False),         # the same from the whole step
    (3 * UNIT, 3.999 * UNIT, 3 * UNIT, True),      # just past it
    (3 * UNIT, 3 * UNIT, 3.999 * UNIT, True),
    (-3 * UNIT, -3.999 * UNIT, -2.001 * UNIT, True),
    (0.0, 0.0, 0.0, False),                        # no sign at all
    (1e-15, 1e-15, 1e-15, True),                   # no spread
])
def test_decided_only_past_three_times_the_spread(third, half, whole, decided):
    assert Difference(1.6, third, half, whole).decided is decided


@pytest.mark.parametrize("half, whole", [(1.2, 0.5), (0.5, 1.2)])
def test_spread_is_the_larger_change_in_either_order(half, whole):
    difference = Difference(1.6, 1.0, half, whole)
    assert difference.spread == pytest.approx(0.5) and difference.value == 1.0


def test_a_grid_that_suits_the_crossing_at_two_steps_cannot_hide_the_third():
    # The reviewer's case at 1.7722 V: the half and whole steps agree, the third has the other sign
    difference = Difference(1.7722, -0.00041e-12, 0.00372e-12, 0.00370e-12)
    assert not difference.decided


def test_root_inside_its_tolerance_passes_and_is_bisected():
    # Direct crossover at 1.700 V, slope 20 ps/V; held-out error 0.2 ps gives a tolerance of 10 mV
    asked = []

    def direct(supplies):
        asked.append(list(supplies))
        return linear_direct(1.700)(supplies)

    root = Root(1.705, "-", "+")
    record = inversion.drive(inversion.root_check(root, model(lambda v: 1e-15 * (v - 1.705)), 0.2e-12, span(1.705)),
                             direct)
    assert record["passed"], record["problems"]
    assert asked[0] == [1.655, 1.755] and len(asked) == 1 + inversion.BISECTIONS
    assert all(len(request) == 1 for request in asked[1:])
    assert record["direct_vdd"] == pytest.approx(1.700, abs=1e-9)
    assert record["fitted_secant_vdd"] == pytest.approx(1.705, abs=2e-6)
    assert record["tolerance"] == pytest.approx(0.010)
    assert record["bracket"][1] - record["bracket"][0] == pytest.approx(0.1 / 2 ** inversion.BISECTIONS, abs=2e-4)


def test_root_just_past_its_tolerance_fails():
    root = Root(1.7101, "-", "+")
    record = inversion.drive(inversion.root_check(root, model(lambda v: 1e-15 * (v - 1.7101)), 0.2e-12,
                                                  span(1.7101)), linear_direct(1.700))
    assert not record["passed"]
    assert "10.1 mV from the direct crossover" in record["problems"][0]
    assert "tolerance of 10.0 mV" in record["problems"][0]


def test_root_whose_direct_sign_differs_from_the_fit_fails_without_bisection():
    # The direct difference falls where the fit's rises
    root = Root(1.7, "-", "+")
    record = inversion.drive(inversion.root_check(root, model(lambda v: 1e-15 * (v - 1.7)), 1e-12, span(1.7)),
                             linear_direct(1.7, gradient=-20e-12))
    assert not record["passed"] and record["bisection"] == []
    assert len(record["problems"]) == 2 and all("where the fit has" in problem for problem in record["problems"])


def test_root_with_the_same_direct_sign_on_both_sides_fails():
    # The direct crossover lies 0.08 V away, so both sign checks fall on one side of it
    root = Root(1.62, "-", "+")
    record = inversion.drive(inversion.root_check(root, model(lambda v: 1e-15 * (v - 1.62)), 1e-12, span(1.62)),
                             linear_direct(1.70))
    assert not record["passed"]
    assert any("where the fit has" in problem for problem in record["problems"])


def test_root_check_with_differences_below_the_spread_is_undecided_and_fails():
    root = Root(1.7, "-", "+")
    record = inversion.drive(inversion.root_check(root, model(lambda v: 1e-15 * (v - 1.7)), 1e-12, span(1.7)),
                             linear_direct(1.7, spread=0.5e-12))
    assert not record["passed"] and record["bisection"] == []
    assert all(problem.startswith("undecided") for problem in record["problems"])


def test_undecided_middle_ends_the_bisection():
    def direct(supplies):
        answers = linear_direct(1.7)(supplies)
        return {vdd: Difference(vdd, answer.value, answer.value * 1.5, answer.value) if abs(vdd - 1.7) < 0.03
                else answer for vdd, answer in answers.items()}

    record = inversion.drive(inversion.root_check(Root(1.7, "-", "+"), model(lambda v: 1e-15 * (v - 1.7)), 1e-12,
                                                  span(1.7)), direct)
    assert record["bisection"] == [1.7] and record["bracket"] == [1.65, 1.75]
    assert record["passed"] and record["direct_vdd"] == pytest.approx(1.7)


@pytest.mark.parametrize("answers, passed, problem", [
    ([-3e-12, -2e-12, -1e-12], True, None),
    ([-3e-12, -2e-12, 1e-12], False, "direct sign + (+1.0000 ps at 1.95 V"),
    ([1e-12, -2e-12, -1e-12], False, "direct sign + (+1.0000 ps at 1.4 V"),
    ([-3e-12, 2e-12, -1e-12], False, "direct sign + (+2.0000 ps at 1.675 V"),
])
def test_none_in_range_needs_every_sign(answers, passed, problem):
    def direct(supplies):
        return {vdd: same(vdd, value) for vdd, value in zip(supplies, answers)}

    record = inversion.drive(inversion.none_check("-", *BOX.vdd), direct)
    assert record["supplies"] == [1.4, 1.675, 1.95]
    assert record["passed"] is passed
    if problem:
        assert len(record["problems"]) == 1 and problem in record["problems"][0]


def test_none_in_range_with_an_undecided_middle_fails():
    def direct(supplies):
        return {vdd: Difference(vdd, -1e-12, -1e-12 if vdd != 1.675 else -0.5e-12, -1e-12) for vdd in supplies}

    record = inversion.drive(inversion.none_check("-", *BOX.vdd), direct)
    assert not record["passed"] and record["problems"][0].startswith("undecided") and "1.675 V" in record["problems"][0]


@pytest.mark.parametrize("direct_root, passed", [(1.7039, True), (1.7061, False), (1.7999, False)])
def test_hand_check_finds_the_one_sign_change(direct_root, passed):
    # Fitted at 1.70 V with 5 mV of tolerance; 1.7999 V sits in the last interval of the finer sweep
    record = inversion.drive(inversion.hand_check(1.7, 0.005, span(1.7, inversion.HAND_REACH)),
                             linear_direct(direct_root))
    assert len(record["supplies"]) == 21 and record["supplies"][0] == 1.6 and record["supplies"][-1] == 1.8
    assert record["direct_vdd"] == pytest.approx(direct_root, abs=1e-9)
    assert record["passed"] is passed


@pytest.mark.parametrize("slope, changes", [(lambda v: 1.0, 0), (lambda v: (v - 1.65) * (v - 1.75), 2)])
def test_hand_check_without_exactly_one_change_fails(slope, changes):
    def direct(supplies):
        return {vdd: same(vdd, float(slope(vdd))) for vdd in supplies}

    record = inversion.drive(inversion.hand_check(1.7, 0.005, span(1.7, inversion.HAND_REACH)), direct)
    assert not record["passed"] and f"changes sign {changes} times" in record["problems"][0]


@pytest.mark.parametrize("order", [1, -1])
def test_held_error_is_twice_the_worst_in_either_order(order):
    held = [sweep.Point("held-000", "held", 1.5, 0.0), sweep.Point("held-001", "held", 1.6, 50.0)][::order]
    values = {"held-000": 100e-12 + 1e-12, "held-001": 100e-12 - 3e-12}
    assert inversion.held_error(model(lambda v: 0.0 * v), values, held) == pytest.approx(6e-12)
    with pytest.raises(InversionError, match="no held-out point"):
        inversion.held_error(model(lambda v: 0.0 * v), values, [])


def test_recorded_answers_refuse_missing_and_garbled_runs():
    answer = inversion.recorded([{"vdd": 1.6, "third_s": 1e-12, "half_s": 2e-12, "whole_s": 3e-12}])
    assert answer([1.6])[1.6] == Difference(1.6, 1e-12, 2e-12, 3e-12)
    with pytest.raises(InversionError, match="no recorded direct run at 1.7 V"):
        answer([1.7])
    with pytest.raises(InversionError, match="garbled"):
        inversion.recorded([{"vdd": 1.6, "third_s": "x", "half_s": 1e-12, "whole_s": 1e-12}])
    with pytest.raises(InversionError, match="garbled"):
        inversion.recorded([{"vdd": 1.6}])


@pytest.mark.parametrize("temps, skipped", [((-40, 125), False), ((0, 50), False), ((0.1, 50), True),
                                            ((0, 49.9), True)])
def test_box_must_hold_the_check_temperatures(temps, skipped):
    assert bool(inversion.checks_apply(sample.Box((1.4, 1.95), temps))) is skipped


# ROUNDS, WITH PLANTED DIRECT RUNS

@pytest.fixture(scope="module")
def cell():
    return characterise.load_cell(CELL, "kit")


def planted_models(cell, slopes):
    """A delay and a slew model at each sub-grid point of each arc-edge; slopes maps an arc-edge label to its slope."""
    models = {}
    for edge in sweep.arc_edges(cell):
        for row in sweep.SUBGRID:
            for column in sweep.SUBGRID:
                models[f"{CELL}/{edge.label}/delay_{row}_{column}"] = fitted(slopes[edge.label])
                models[f"{CELL}/{edge.label}/slew_{row}_{column}"] = fitted(lambda v: 0.0 * v, 50e-12)
    return models


def planted_records(models, held):
    """Held-out values off the planted delays by 0.1 ps at the first point, which the planted models hold at 0 C."""
    values = {point.name: 100e-12 + (0.1e-12 if index == 0 else 0.0) for index, point in enumerate(held)}
    return [{"key": key, "kind": "delay", "values": values} for key in models if "/delay_" in key]


def crossing_at(direct_roots):
    """Direct differences of 20 ps/V that cross zero at direct_roots[label], or -5 ps where that is None."""
    def value(label, vdd):
        crossing = direct_roots[label]
        return 20e-12 * (vdd - crossing) if crossing is not None else -5e-12
    return value


def run_planted(monkeypatch, cell, slopes, direct, held):
    """inversion.run with ngspice replaced by planted differences: direct maps each arc-edge label to the
    supply where its difference crosses zero, or is a function of (label, vdd) giving the difference."""
    models = planted_models(cell[0], slopes)
    value = direct if callable(direct) else crossing_at(direct)
    rounds = []

    def simulate(requests, *arguments):
        rounds.append(sorted((request.edge.label, request.vdd) for request in requests))
        return {(request.cell, request.edge.label, request.vdd): same(request.vdd, value(request.edge.label,
                                                                                           request.vdd))
                for request in requests}

    monkeypatch.setattr(inversion, "simulate", simulate)
    document = inversion.run({CELL: cell[0]}, {CELL: cell[1]}, models, planted_records(models, held), BOX, held,
                             "tt", "tt_025C_1v80", None, 1, True, True, sweep.Summary(None), [])
    return document, models, rounds


def held_points():
    return [sweep.Point("held-000", "held", 1.5, 0.0), sweep.Point("held-001", "held", 1.8, 0.0)]


def test_rounds_bisect_and_run_the_finer_sweep_once(monkeypatch, cell):
    slopes = {"A-Y/fall": lambda v: 1e-15 * (v - 1.7), "A-Y/rise": lambda v: -1e-15 * (v + 1.0)}
    held = held_points()
    document, models, rounds = run_planted(monkeypatch, cell, slopes, {"A-Y/fall": 1.703, "A-Y/rise": None}, held)
    assert rounds[0] == [("A-Y/fall", 1.65), ("A-Y/fall", 1.75), ("A-Y/rise", 1.4), ("A-Y/rise", 1.675),
                         ("A-Y/rise", 1.95)]
    assert [len(requests) for requests in rounds[1:-1]] == [1] * inversion.BISECTIONS and len(rounds[-1]) == 21
    assert inversion.problems(document) == []
    hand = document["hand_check"]
    assert hand["key"] == f"{CELL}/A-Y/fall" and hand["passed"] and hand["direct_vdd"] == pytest.approx(1.703)
    check = next(entry for entry in document["arc_edges"] if entry["arc_edge"] == "A-Y/fall")["checks"][0]
    assert check["tolerance"] == pytest.approx(0.010) and check["direct_vdd"] == pytest.approx(1.703)

    # Played again from its own record, it gives itself
    assert inversion.replay(document, models, planted_records(models, held), held, BOX) == []


def test_failing_check_needs_its_row(monkeypatch, cell):
    slopes = {"A-Y/fall": lambda v: 1e-15 * (v - 1.7), "A-Y/rise": lambda v: 1e-15 * (v + 1.0)}
    held = held_points()
    document, models, _ = run_planted(monkeypatch, cell, slopes, {"A-Y/fall": 1.7, "A-Y/rise": None}, held)
    lines = inversion.problems(document)
    assert len(lines) == 3 and all(line.startswith(f"{CELL}/A-Y/rise: none: direct sign -") for line in lines)

    sweep_document = {"inversion": document, "box": {"vdd": [1.4, 1.95], "temp": [-40, 125]},
                      "targets": planted_records(models, held),
                      "points": [{"name": point.name, "role": "held", "vdd": point.vdd, "temp": point.temp}
                                 for point in held]}
    row = f"brief:inversion:{CELL}/A-Y/rise"
    problems = gate.crossovers(sweep_document, models, {}).problems
    assert len(problems) == 1 and "has no row" in problems[0]
    assert gate.crossovers(sweep_document, models, {row: "direct sign - at 1.4 V"}).problems == []
    assert "narrow it" in gate.crossovers(sweep_document, models, {row: "x", "brief:inversion": "x"}).problems[0]
    stale = gate.crossovers(sweep_document, models, {row: "x", f"brief:inversion:{CELL}/A-Y/fall": "x"}).problems
    assert len(stale) == 1 and "passes; drop it" in stale[0]
    unknown = gate.crossovers(sweep_document, models, {row: "x", "brief:inversion:nocell/A-Y/fall": "x"}).problems
    assert len(unknown) == 1 and "names no arc-edge" in unknown[0]


def test_no_passing_crossover_leaves_the_finer_sweep_failed(monkeypatch, cell):
    slopes = {"A-Y/fall": lambda v: -1e-15 * (v + 1.0), "A-Y/rise": lambda v: -1e-15 * (v + 1.0)}
    document, _, rounds = run_planted(monkeypatch, cell, slopes, {"A-Y/fall": None, "A-Y/rise": None}, held_points())
    assert len(rounds) == 1 and not document["hand_check"]["passed"]
    assert inversion.problems(document) == ["finer direct sweep: no crossover at a sub-grid centre passed its direct "
                                            "check, so the finer direct sweep has none to run at"]


def test_replay_catches_a_changed_record(monkeypatch, cell):
    slopes = {"A-Y/fall": lambda v: 1e-15 * (v - 1.7), "A-Y/rise": lambda v: -1e-15 * (v + 1.0)}
    held = held_points()
    document, models, _ = run_planted(monkeypatch, cell, slopes, {"A-Y/fall": 1.7, "A-Y/rise": None}, held)
    records = planted_records(models, held)
    fall = next(entry for entry in document["arc_edges"] if entry["arc_edge"] == "A-Y/fall")

    # A direct run at 1.65 V read with the other sign
    measured = next(item for item in fall["measured"] if item["vdd"] == 1.65)
    measured["third_s"] = -measured["third_s"]
    found = inversion.replay(document, models, records, held, BOX)
    assert len(found) == 1 and "played again it fails" in found[0]
    measured["third_s"] = -measured["third_s"]

    # A crossover moved in the record, and a model swapped for one with another crossover
    centre = inversion.centre(fall)
    centre["roots"][0]["vdd"] += 0.001
    assert any("the stored model gives crossover" in line for line in inversion.replay(document, models, records, held, BOX))
    centre["roots"][0]["vdd"] -= 0.001
    models[centre["key"]] = fitted(lambda v: 1e-15 * (v - 1.8))
    assert any("the stored model gives crossover 1.800000 V" in line
               for line in inversion.replay(document, models, records, held, BOX))


def test_skipped_crossovers_fail_the_gate():
    document = {"inversion": {"skipped": "the box's temperatures do not hold 0 to 50 C"}}
    assert "no crossover is reported" in gate.crossovers(document, {}, {}).problems[0]
    with pytest.raises(gate.GateError, match="no crossover record"):
        gate.crossovers({}, {}, {})
    with pytest.raises(gate.GateError, match="cannot be read"):
        gate.crossovers({"inversion": {"arc_edges": [{"key": "x"}]}, "points": [], "box": {"vdd": [1.4, 1.95],
                                                                                           "temp": [-40, 125]},
                         "targets": []}, {}, {})


def test_model_difference_is_hot_less_cold():
    value = inversion.model_difference(model(lambda v: 2e-15 + 0.0 * v), 1.6)
    assert value == pytest.approx(2e-15 * 50) and math.copysign(1, value) == 1


# REVIEW CASES

class Cubic:
    """A delay with a (T - 25)^3 term, whose 0 to 50 C crossing lies away from its d(delay)/dT root at 25 C."""

    def predict(self, features):
        supply, temperature = features[:, 0], features[:, 1]
        return 100e-12 + 1e-15 * (supply - 1.7) * temperature + 8e-21 * (temperature - 25.0) ** 3


def test_perfect_direct_runs_pass_where_tangent_and_secant_roots_differ():
    fit = regress.TimingModel(Cubic(), "planted")
    root = inversion.scan(fit, *BOX.vdd).roots[0]
    record = inversion.drive(inversion.root_check(root, fit, 0.02e-12, span(root.vdd)), perfect_direct(fit))
    assert abs(record["fitted_secant_vdd"] - root.vdd) > 0.004
    assert record["passed"], record["problems"]
    assert record["direct_vdd"] == pytest.approx(record["fitted_secant_vdd"], abs=1e-4)


def test_close_roots_with_perfect_direct_runs_pass():
    fit = model(lambda v: 1e-13 * (v - 1.70) * (v - 1.73))
    middle = inversion.scan(fit, *BOX.vdd).to_json()
    assert [round(root["vdd"], 4) for root in middle["roots"]] == [1.7, 1.73]
    entry = {"key": "c/A-Y/fall", "subgrid": [dict(middle, position=list(sweep.CENTRE), key="c/A-Y/fall/delay_4_4")]}
    models = {"c/A-Y/fall/delay_4_4": regress.Fitted("timing", fit, {})}
    held = [sweep.Point("held-000", "held", 1.5, 0.0)]
    checks = inversion.make_checks(entry, models, {"c/A-Y/fall/delay_4_4": {"held-000": 100.1e-12}}, held, BOX)
    records = [inversion.drive(check, perfect_direct(fit)) for _, check in checks]
    assert [record["span"] for record in records] == [[1.65, 1.715], [1.715, 1.78]]
    assert all(record["passed"] for record in records), [record["problems"] for record in records]
    hand = inversion.drive(inversion.hand_check(records[0]["fitted_secant_vdd"], records[0]["tolerance"],
                                                inversion.hand_span(entry, dict(records[0], name="root 0"), BOX)),
                           perfect_direct(fit))
    assert max(hand["supplies"]) <= 1.715 and hand["passed"], hand["problems"]


@pytest.mark.parametrize("at", [1.94, 1.41])
def test_checks_near_an_end_stay_inside_the_box(at):
    fit = model(lambda v: 1e-15 * (v - at))
    asked = []

    def direct(supplies):
        asked.extend(supplies)
        return perfect_direct(fit)(supplies)

    record = inversion.drive(inversion.root_check(Root(at, "-", "+"), fit, 0.2e-12, span(at)), direct)
    assert record["passed"] and min(asked) >= 1.4 and max(asked) <= 1.95
    hand = inversion.drive(inversion.hand_check(at, 0.01, span(at, inversion.HAND_REACH)), direct)
    assert min(hand["supplies"]) >= 1.4 and max(hand["supplies"]) <= 1.95 and hand["passed"]


def test_crossover_at_the_edge_of_the_box_cannot_be_checked_and_fails():
    fit = model(lambda v: 1e-15 * (v - 1.95))
    record = inversion.drive(inversion.root_check(Root(1.95, "-", "+"), fit, 0.2e-12, span(1.95)),
                             perfect_direct(fit))
    assert not record["passed"] and "no room for a sign check on both sides" in record["problems"][0]


def test_direct_steps_share_one_window_at_both_temperatures(cell):
    from avers import header
    models = planted_models(cell[0], {"A-Y/fall": lambda v: 1e-15 * (v - 1.7), "A-Y/rise": lambda v: 0.0 * v})
    edge = next(edge for edge in sweep.arc_edges(cell[0]) if edge.label == "A-Y/fall")
    hdr = header.read("tt_025C_1v80")
    steps = inversion.direct_steps(cell[0], edge, 1.7, models, "tt", hdr, header.cell("tt_025C_1v80", CELL), 5)
    assert [step.number for step in steps] == list(range(5, 11))
    stops = {line for step in steps for line in step.text.splitlines() if line.startswith("let avers_stop = ")}
    assert len(stops) == 1
    largest = 50e-12 * hdr.slew_derate / inversion.EDGE_POINTS
    for step in steps:
        divider = inversion.STEP_DIVIDERS[step.keys["tag"]]
        assert f"let avers_max = {spice.number(largest / divider)}\n" in step.text
        assert f"option temp={spice.number(step.keys['point'].temp)}\n" in step.text
        assert "set avers_window = fixed" in step.text
    assert sorted((step.keys["tag"], step.keys["point"].temp) for step in steps) == sorted(
        (tag, temp) for tag in inversion.STEP_DIVIDERS for temp in inversion.CHECK_TEMPS)

    # The planted delay at 50 C is 100 ps + 50 * 1e-15 * 0 at 1.7 V; the window holds it and eight edges
    crossing = characterise.input_crossing(cell[0], kit.Corner("tt", 1.7, 0.0), hdr, edge.arc, edge.side,
                                           edge.input_edge, float(header.grid(header.cell("tt_025C_1v80", CELL),
                                                                              "Y", "A")[0][3]))
    stop = crossing + 100e-12 + 8 * 50e-12 * hdr.slew_derate + characterise.SETTLE
    assert stops == {f"let avers_stop = {spice.number(stop)}"}


def test_direct_steps_need_both_models(cell):
    from avers import header
    models = planted_models(cell[0], {"A-Y/fall": lambda v: 0.0 * v, "A-Y/rise": lambda v: 0.0 * v})
    edge = next(edge for edge in sweep.arc_edges(cell[0]) if edge.label == "A-Y/fall")
    del models[f"{CELL}/A-Y/fall/slew_4_4"]
    with pytest.raises(InversionError, match="no fitted model .*slew_4_4"):
        inversion.direct_steps(cell[0], edge, 1.7, models, "tt", header.read("tt_025C_1v80"),
                               header.cell("tt_025C_1v80", CELL), 0)


def test_crossover_on_the_box_edge_fails_in_a_run_without_asking_for_runs(monkeypatch, cell):
    slopes = {"A-Y/fall": lambda v: 1e-15 * (v - 1.95), "A-Y/rise": lambda v: -1e-15 * (v + 1.0)}
    document, _, rounds = run_planted(monkeypatch, cell, slopes, {"A-Y/fall": 1.95, "A-Y/rise": None}, held_points())
    assert rounds[0] == [("A-Y/rise", 1.4), ("A-Y/rise", 1.675), ("A-Y/rise", 1.95)]
    fall = next(entry for entry in document["arc_edges"] if entry["arc_edge"] == "A-Y/fall")
    assert not fall["passed"] and "no room for a sign check" in fall["problems"][0]


def test_checks_that_end_in_different_rounds_keep_the_order_of_their_roots(monkeypatch, cell):
    # The first root's sign checks fail at once, the second's are bisected, so the second ends later
    slopes = {"A-Y/fall": lambda v: 1e-13 * (v - 1.50) * (v - 1.80), "A-Y/rise": lambda v: -1e-15 * (v + 1.0)}
    held = held_points()
    document, models, _ = run_planted(monkeypatch, cell, slopes, {"A-Y/fall": 1.803, "A-Y/rise": None}, held)
    fall = next(entry for entry in document["arc_edges"] if entry["arc_edge"] == "A-Y/fall")
    assert [check["name"] for check in fall["checks"]] == ["root 0", "root 1"]
    assert [check["passed"] for check in fall["checks"]] == [False, True]
    assert inversion.replay(document, models, planted_records(models, held), held, BOX) == []


def test_finer_sweep_takes_the_first_passing_root_even_when_a_later_one_ends_first(monkeypatch, cell):
    # Both roots pass; the second ends at its first middle (exactly zero, so undecided), the first after four
    slopes = {"A-Y/fall": lambda v: 1e-13 * (v - 1.50) * (v - 1.80), "A-Y/rise": lambda v: -1e-15 * (v + 1.0)}
    held = held_points()

    def value(label, vdd):
        if label != "A-Y/fall":
            return -5e-12
        return -20e-12 * (vdd - 1.503) if vdd < 1.65 else 20e-12 * (vdd - 1.80)

    document, models, _ = run_planted(monkeypatch, cell, slopes, value, held)
    fall = next(entry for entry in document["arc_edges"] if entry["arc_edge"] == "A-Y/fall")
    assert [(check["name"], check["passed"]) for check in fall["checks"]] == [("root 0", True), ("root 1", True)]
    assert document["hand_check"]["fitted_vdd"] == pytest.approx(fall["checks"][0]["fitted_secant_vdd"])
    assert inversion.replay(document, models, planted_records(models, held), held, BOX) == []
