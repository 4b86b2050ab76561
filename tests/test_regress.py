import math

import joblib
import numpy as np
import pytest

from avers import regress
from avers.regress import Candidate, Fitted, RegressError

PICO = 1e-12


def box(count, seed):
    """Points spread over the default sweep box, 1.4 to 1.95 V and -40 to 125 C."""
    rng = np.random.default_rng(seed)
    return np.column_stack((rng.uniform(1.4, 1.95, count), rng.uniform(-40.0, 125.0, count)))


def crossing_delay(points):
    """Smooth delay that falls from +289 ps at 1.40 V, -40 C to -62 ps at 1.95 V, -40 C."""
    def shape(supply, temperature):
        return (1 + 0.0015 * (temperature + 40)) / (supply - 0.75 + 0.0008 * (temperature + 40)) ** 1.4
    slow, fast = shape(1.40, -40.0), shape(1.95, -40.0)
    scale = (289 + 62) * PICO / (slow - fast)
    return scale * (shape(points[:, 0], points[:, 1]) - slow) + 289 * PICO


def subthreshold(points, hot, activation, dibl):
    """Current in A reaching hot at 1.95 V, 125 C, falling with 1/T (activation in K) and with the supply."""
    kelvin = points[:, 1] + regress.KELVIN
    return hot * np.exp(-activation * (1 / kelvin - 1 / (125 + regress.KELVIN)) + dibl * (points[:, 0] - 1.95))


def cold_rail(points):
    """152 pA hot, and below 1e-3 pA it reads exactly 0 or -3.5e-6 pA, as the U2 rail did."""
    current = subthreshold(points, 152 * PICO, 6700.0, 1.5)
    cold = np.flatnonzero(current < regress.CURRENT_FLOOR)
    current[cold] = np.where(np.arange(len(cold)) % 2, 0.0, -3.5e-6 * PICO)
    return current


def backup_rail(points):
    return subthreshold(points, 20 * PICO, 4000.0, 2.0)


class Fixed:
    """Model that gives preset predictions, for gate tests."""

    def __init__(self, predicted, rails=("VPWR",)):
        self.predicted = np.asarray(predicted, dtype=float)
        self.rails = dict.fromkeys(rails)

    def predict(self, points):
        return self.predicted


class Shifted:
    """Estimator that gives the crossing delay plus an offset, whatever it was fitted on."""

    def __init__(self, offset):
        self.offset = offset

    def fit(self, features, targets):
        return self

    def predict(self, features):
        return crossing_delay(features) + self.offset


def shifted(name, offset, parameters):
    return Candidate(name, lambda seed: Shifted(offset), lambda count: parameters)


class Stalled(regress.Lbfgs):
    """L-BFGS-B whose every run is recorded as failed."""

    def __call__(self, objective, theta, bounds):
        theta, value = super().__call__(objective, theta, bounds)
        self.runs[-1] = (self.runs[-1][0], False, "forced failure")
        return theta, value


class Unbounded(regress.Lbfgs):
    """L-BFGS-B that reports success and an infinite objective."""

    def __call__(self, objective, theta, bounds):
        theta, value = super().__call__(objective, theta, bounds)
        return theta, math.inf


# MODEL CHOICE

@pytest.mark.parametrize("scores, chosen", [({"ridge2": 0.4, "gp": 0.7}, "ridge2"),
                                            ({"ridge2": 0.7, "gp": 0.4}, "gp")])
def test_least_score_wins_in_both_orders(scores, chosen):
    assert regress.choose(scores, {"ridge2": 6, "gp": 44}) == chosen


@pytest.mark.parametrize("gap, chosen", [(0.5 * regress.TIE, "ridge2"), (regress.TIE, "ridge2"),
                                         (3 * regress.TIE, "gp")])
def test_tie_goes_to_fewer_parameters(gap, chosen):
    for scores in ({"gp": 0.3, "ridge2": 0.3 + gap}, {"ridge2": 0.3 + gap, "gp": 0.3}):
        assert regress.choose(scores, {"ridge2": 6, "gp": 44}) == chosen


def test_failed_candidates_leave_no_choice():
    assert regress.choose({"ridge2": math.inf, "gp": math.inf}, {"ridge2": 6, "gp": 44}) is None


@pytest.mark.parametrize("offsets, chosen", [((1 * PICO, 3 * PICO), "near"), ((3 * PICO, 1 * PICO), "far")])
def test_fit_timing_chooses_by_out_of_fold_score(offsets, chosen):
    points = box(20, 1)
    candidates = [shifted("near", offsets[0], 6), shifted("far", offsets[1], 15)]
    fitted = regress.fit_timing(points, crossing_delay(points), 0, candidates)
    choice = fitted.choices[regress.TIMING]
    assert choice.chosen == chosen
    assert fitted.model.name == chosen
    assert choice.scores[chosen] < choice.scores[({"near", "far"} - {chosen}).pop()]


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_fit_timing_tie_goes_to_fewer_parameters(order):
    points = box(20, 1)
    counts = {"small": 6, "large": 15}
    candidates = [shifted(name, 1 * PICO, counts[name]) for name in order]
    choice = regress.fit_timing(points, crossing_delay(points), 0, candidates).choices[regress.TIMING]
    assert choice.scores["small"] == choice.scores["large"]
    assert choice.chosen == "small"


def test_parameter_counts():
    assert [candidate.parameters(40) for candidate in regress.timing_candidates()] == [6, 10, 15, 44]
    assert [candidate.parameters(40) for candidate in regress.leakage_candidates()] == [5, 15, 46]


# FEATURES

def test_features_read_supply_then_temperature():
    points = np.array([[1.8, 25.0]])
    kelvin = 25.0 + regress.KELVIN
    assert regress.timing_features(points).tolist() == [[1.8, 25.0]]
    assert regress.leakage_features(points)[0] == pytest.approx([1.8, 1 / kelvin, 1.8 / kelvin, math.log(kelvin)])


# U1: TIMING THAT CROSSES ZERO

def test_u1_delay_crossing_zero_passes_the_gate():
    train, test = box(40, 11), box(30, 12)
    values = crossing_delay(train)
    assert values.min() < 0 < values.max()

    fitted = regress.fit_timing(train, values, 3)
    gate = regress.held_out(fitted, test, crossing_delay(test))
    assert fitted.model is not None
    assert gate.passed, f"worst {gate.worst:.3f} at {gate.worst_point}"


# U2 AND RAIL SPACE

def test_u2_rail_keeps_its_log_fit_with_a_positive_sign():
    train, test = box(40, 21), box(30, 22)
    rails = {"VPWR": cold_rail(train), "KAPWR": backup_rail(train)}
    assert (rails["VPWR"] == 0).any() and (rails["VPWR"] == -3.5e-6 * PICO).any()
    assert rails["VPWR"].max() > 50 * PICO

    fitted = regress.fit_leakage(train, rails, 5)
    choice = fitted.choices["VPWR"]
    assert (choice.space, choice.sign) == ("log", 1.0)

    gate = regress.held_out(fitted, test, {"VPWR": cold_rail(test), "KAPWR": backup_rail(test)})
    assert gate.passed, f"worst {gate.worst:.3f} at {gate.worst_point}"
    assert (fitted.model.predict(test) > 0).all()


@pytest.mark.parametrize("values, space, sign", [
    ([0.0, -3.5e-18, 2e-12, 150e-12], "log", 1.0),
    ([0.0, 3.5e-18, -2e-12, -150e-12], "log", -1.0),
    ([0.0, -1e-16, 1e-16, 0.0], "log", 1.0),
    ([-2e-15, 3e-12, 40e-12, 0.0], "linear", 1.0),
    ([2e-15, -3e-12, -40e-12, 0.0], "linear", 1.0),
])
def test_rail_space_follows_the_sign_above_the_floor(values, space, sign):
    assert regress.rail_space(np.array(values)) == (space, sign)


def test_rail_that_changes_sign_is_fitted_in_linear_space():
    train, test = box(40, 31), box(30, 32)

    def well(points):
        return subthreshold(points, 40 * PICO, 3000.0, 1.0) - 5 * PICO

    values = well(train)
    assert values.min() < -regress.CURRENT_FLOOR and values.max() > regress.CURRENT_FLOOR
    fitted = regress.fit_leakage(train, {"VNB": values}, 7)
    assert fitted.choices["VNB"].space == "linear"
    assert fitted.model.rails["VNB"].space == "linear"
    assert regress.held_out(fitted, test, {"VNB": well(test)}).passed


# U3: OPTIMIZER OUTCOMES

def test_u3_bound_warning_is_recorded_and_keeps_the_target():
    train = box(40, 41)
    fitted = regress.fit_timing(train, crossing_delay(train), 0, [regress.gaussian_process(2)])
    choice = fitted.choices[regress.TIMING]
    assert fitted.model is not None
    assert choice.chosen == "gp" and not choice.failures
    assert any("noise_level" in text and "lower bound" in text for text in choice.warnings)


def test_u3_forced_optimizer_failure_is_a_miss():
    train = box(40, 41)
    fitted = regress.fit_timing(train, crossing_delay(train), 0, [regress.gaussian_process(2, Stalled)])
    choice = fitted.choices[regress.TIMING]
    assert fitted.miss and choice.chosen is None
    assert choice.scores == {"gp": math.inf}
    assert "fold 1" in choice.failures["gp"] and "forced failure" in choice.failures["gp"]


def test_u3_infinite_likelihood_is_a_failure():
    train = box(40, 41)
    fitted = regress.fit_timing(train, crossing_delay(train), 0, [regress.gaussian_process(2, Unbounded)])
    assert fitted.miss
    assert "log-marginal-likelihood is -inf" in fitted.choices[regress.TIMING].failures["gp"]


def test_u3_failed_gp_leaves_the_ridge_to_be_chosen():
    train = box(40, 41)
    candidates = [regress.ridge(degree, 2) for degree in regress.TIMING_DEGREES]
    fitted = regress.fit_timing(train, crossing_delay(train), 0, candidates + [regress.gaussian_process(2, Stalled)])
    choice = fitted.choices[regress.TIMING]
    assert choice.chosen.startswith("ridge")
    assert choice.scores["gp"] == math.inf and "gp" in choice.failures


def test_u3_failed_rail_makes_its_state_a_miss():
    train = box(40, 21)
    candidates = [regress.gaussian_process(4, Stalled)]
    fitted = regress.fit_leakage(train, {"VPWR": cold_rail(train), "KAPWR": backup_rail(train)}, 0, candidates)
    assert fitted.miss
    assert set(fitted.choices) == {"VPWR", "KAPWR"}
    assert all(choice.chosen is None for choice in fitted.choices.values())


# LINE-SEARCH STALLS

def linear_along_first(slope):
    """Objective of 100 that falls by slope per unit of hyperparameter 0 and rises with hyperparameter 1."""
    def objective(theta):
        value = 100.0 - slope * theta[0] + theta[1] ** 2
        return value, np.array([-slope, 2 * theta[1]])
    return objective


def stall_report(monkeypatch, theta, message="ABNORMAL: ", above=0.0):
    """minimize stubbed to end at theta with message and a value above the objective's there by above."""
    from scipy.optimize import OptimizeResult

    def reported(objective, start, **options):
        point = np.array(theta, dtype=float)
        return OptimizeResult(x=point, fun=float(objective(point)[0]) + above, success=False, message=message)
    monkeypatch.setattr(regress, "minimize", reported)


WIDE = [(-5.0, 5.0), (-5.0, 5.0)]


@pytest.mark.parametrize("share, lowered", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_a_stall_step_just_either_side_of_the_tolerance(share, lowered, side):
    slope = side * share * regress.LBFGS_FTOL * 100.0 / regress.STALL_STEP
    found = regress.stall_lowered(linear_along_first(slope), [0.0, 0.0], 100.0, WIDE)
    if lowered:
        assert found.startswith(f"hyperparameter 0 {side * regress.STALL_STEP:+g} lowers the objective")
    else:
        assert found is None


def test_a_step_that_leaves_the_bounds_is_not_taken():
    steep = linear_along_first(-1.0)
    assert regress.stall_lowered(steep, [0.0, 0.0], 100.0, [(0.0, 5.0), (-5.0, 5.0)]) is None
    assert regress.stall_lowered(steep, [0.0, 0.0], 100.0, WIDE).startswith("hyperparameter 0 -0.001")


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_a_stall_with_an_objective_that_is_not_finite_stays_a_failure(bad):
    def objective(theta):
        return (bad if theta[0] > 0 else 100.0), np.zeros(2)
    assert regress.stall_lowered(objective, [0.0, 0.0], 100.0, WIDE) == f"the objective is {bad} at hyperparameter 0 +0.001"
    assert regress.stall_lowered(linear_along_first(0.0), [0.0, 0.0], bad, WIDE) == f"the objective at the stall is {bad}"


def test_a_stall_at_a_minimum_is_converged_and_warns(monkeypatch):
    stall_report(monkeypatch, [0.0, 0.0])
    optimizer = regress.Lbfgs()
    with pytest.warns(regress.StallWarning):
        optimizer(linear_along_first(0.0), np.array([1.0, 1.0]), WIDE)
    assert optimizer.failure() is None


def test_a_stall_is_probed_from_the_value_at_its_theta_and_not_the_reported_one(monkeypatch):
    stall_report(monkeypatch, [0.0, 0.0], above=1e-6)
    optimizer = regress.Lbfgs()
    with pytest.warns(regress.StallWarning):
        theta, value = optimizer(linear_along_first(0.0), np.array([1.0, 1.0]), WIDE)
    assert optimizer.failure() is None
    assert value == 100.0 and optimizer.runs == [(100.0, True, "ABNORMAL: ")]


def test_a_stall_off_the_minimum_stays_a_failure(monkeypatch):
    stall_report(monkeypatch, [0.0, 0.0])
    optimizer = regress.Lbfgs()
    optimizer(linear_along_first(1.0), np.array([1.0, 1.0]), WIDE)
    assert "ABNORMAL" in optimizer.failure() and "lowers the objective" in optimizer.failure()


def test_another_failure_is_not_probed(monkeypatch):
    stall_report(monkeypatch, [0.0, 0.0], "STOP: TOTAL NO. OF ITERATIONS REACHED LIMIT")
    optimizer = regress.Lbfgs()
    optimizer(linear_along_first(0.0), np.array([1.0, 1.0]), WIDE)
    assert optimizer.failure().endswith("reported failure: STOP: TOTAL NO. OF ITERATIONS REACHED LIMIT")


def test_a_gp_whose_converged_run_is_reported_as_a_stall_is_kept_with_a_warning(monkeypatch):
    from scipy.optimize import minimize

    def stalled(objective, start, **options):
        result = minimize(objective, start, **options)
        result.success, result.message = False, "ABNORMAL: "
        return result
    monkeypatch.setattr(regress, "minimize", stalled)
    train = box(40, 41)
    fitted = regress.fit_timing(train, crossing_delay(train), 0, [regress.gaussian_process(2)])
    choice = fitted.choices[regress.TIMING]
    assert fitted.model is not None and choice.chosen == "gp" and not choice.failures
    assert any("taken as converged" in text for text in choice.warnings)


def test_a_gp_stalled_at_its_starting_theta_is_a_miss(monkeypatch):
    from scipy.optimize import OptimizeResult

    def stalled(objective, start, **options):
        return OptimizeResult(x=start, fun=float(objective(start)[0]), success=False, message="ABNORMAL: ")
    monkeypatch.setattr(regress, "minimize", stalled)
    train = box(40, 41)
    fitted = regress.fit_timing(train, crossing_delay(train), 0, [regress.gaussian_process(2)])
    assert fitted.miss
    assert "lowers the objective" in fitted.choices[regress.TIMING].failures["gp"]


# GATE LIMITS

@pytest.mark.parametrize("direct, error, passes", [
    (100 * PICO, 4.99 * PICO, True),        # 5% relative
    (100 * PICO, 5.01 * PICO, False),
    (-100 * PICO, -4.99 * PICO, True),
    (-100 * PICO, -5.01 * PICO, False),
    (10 * PICO, 1.99 * PICO, True),         # 2 ps floor
    (10 * PICO, 2.01 * PICO, False),
    (0.0, -1.99 * PICO, True),
    (0.0, -2.01 * PICO, False),
])
def test_timing_ratio_each_side_of_its_limits(direct, error, passes):
    assert (regress.ratio_timing(direct + error, direct) <= 1) == passes


@pytest.mark.parametrize("direct, error, passes", [
    (100 * PICO, 4.99 * PICO, True),        # 5% relative
    (100 * PICO, 5.01 * PICO, False),
    (2 * PICO, 0.49 * PICO, True),          # 0.5 pA floor
    (2 * PICO, 0.51 * PICO, False),
    (0.0, 0.49 * PICO, True),
    (0.0, -0.51 * PICO, False),
])
def test_leakage_ratio_each_side_of_its_limits(direct, error, passes):
    assert (regress.ratio_leakage(direct + error, direct) <= 1) == passes


@pytest.mark.parametrize("kind, predicted, direct", [
    ("timing", 315 * PICO, 300 * PICO),
    ("timing", 2 * PICO, 0.0),
    ("leakage", 315 * PICO, 300 * PICO),
    ("leakage", -0.5 * PICO, 0.0),
])
def test_ratio_exactly_at_the_limit_passes(kind, predicted, direct):
    fitted = Fitted(kind, Fixed([predicted]), {})
    gate = regress.held_out(fitted, [[1.8, 25.0]], [direct] if kind == "timing" else {"VPWR": [direct]})
    assert gate.worst == 1.0
    assert gate.passed


def test_gate_just_past_the_limit_fails():
    gate = regress.held_out(Fitted("timing", Fixed([0.0, 2.01 * PICO]), {}), [[1.8, 25.0], [1.6, 0.0]],
                            [0.0, 0.0])
    assert not gate.passed
    assert gate.worst_point.tolist() == [1.6, 0.0]


# WORST AND MEDIAN

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_worst_point_does_not_depend_on_order(order):
    points = np.array([[1.4, -40.0], [1.8, 25.0], [1.95, 125.0]])
    direct = np.array([100.0, 200.0, 0.0]) * PICO
    predicted = np.array([101.0, 230.0, 1.0]) * PICO        # ratios 0.2, 3.0, 0.5
    gate = regress.held_out(Fitted("timing", Fixed(predicted[order]), {}), points[order], direct[order])
    assert gate.worst_point.tolist() == [1.8, 25.0]
    assert gate.worst == pytest.approx(3.0)
    assert gate.median == pytest.approx(0.5)
    assert (gate.predicted, gate.direct) == (230 * PICO, 200 * PICO)
    assert not gate.passed


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_leakage_worst_point_uses_the_state_total(order):
    points = np.array([[1.4, -40.0], [1.95, 125.0]])
    rails = {"VPWR": np.array([1.0, 300.0]) * PICO, "KAPWR": np.array([1.0, 100.0]) * PICO}
    predicted = np.array([2.2, 440.0]) * PICO                # ratios 0.4, 2.0
    gate = regress.held_out(Fitted("leakage", Fixed(predicted[order], rails), {}), points[order],
                            {name: values[order] for name, values in rails.items()})
    assert gate.worst_point.tolist() == [1.95, 125.0]
    assert gate.worst == pytest.approx(2.0)
    assert gate.direct == pytest.approx(400 * PICO)


# HELD-OUT VALUES NEVER REACH THE FIT

def test_changed_held_out_values_leave_the_models_unchanged():
    train, test = box(40, 51), box(20, 52)
    timing = regress.fit_timing(train, crossing_delay(train), 0)
    leakage = regress.fit_leakage(train, {"VPWR": cold_rail(train)}, 0, [regress.ridge(1, 4), regress.ridge(2, 4)])
    fingerprints = joblib.hash(timing), joblib.hash(leakage)
    before = timing.model.predict(test), leakage.model.predict(test)

    direct = crossing_delay(test)
    first = regress.held_out(timing, test, direct)
    leak_first = regress.held_out(leakage, test, {"VPWR": cold_rail(test)})
    direct[3] += 50 * PICO
    second = regress.held_out(timing, test, direct)
    leak_second = regress.held_out(leakage, test, {"VPWR": cold_rail(test) * 1.5})

    assert (joblib.hash(timing), joblib.hash(leakage)) == fingerprints
    assert np.array_equal(timing.model.predict(test), before[0])
    assert np.array_equal(leakage.model.predict(test), before[1])
    assert second.worst > first.worst and second.ratios[3] != first.ratios[3]
    assert leak_second.worst != leak_first.worst


def test_models_survive_joblib(tmp_path):
    train = box(40, 61)
    fitted = regress.fit_leakage(train, {"VPWR": cold_rail(train), "KAPWR": backup_rail(train)}, 0)
    joblib.dump(fitted, tmp_path / "state.joblib")
    loaded = joblib.load(tmp_path / "state.joblib")
    assert np.array_equal(loaded.model.predict(train), fitted.model.predict(train))


# GARBLED INPUTS

GOOD = box(10, 71)


@pytest.mark.parametrize("points, values, message", [
    (GOOD[:, :1], crossing_delay(GOOD), "shape"),
    (np.column_stack((GOOD, GOOD[:, 0])), crossing_delay(GOOD), "shape"),
    (GOOD[:, 0], crossing_delay(GOOD), "shape"),
    (GOOD, crossing_delay(GOOD)[:-1], "values has shape"),
    (GOOD, np.where(np.arange(10) == 4, np.nan, crossing_delay(GOOD)), "not a finite number"),
    (np.where(np.arange(20).reshape(10, 2) == 7, np.inf, GOOD), crossing_delay(GOOD), "not a finite number"),
    (GOOD[:4], crossing_delay(GOOD[:4]), "4 points given, and at least 5"),
])
def test_garbled_timing_input_fails(points, values, message):
    with pytest.raises(RegressError, match=message):
        regress.fit_timing(points, values, 0)


def test_garbled_leakage_input_fails():
    with pytest.raises(RegressError, match="no rail currents"):
        regress.fit_leakage(GOOD, {}, 0)
    with pytest.raises(RegressError, match="rail KAPWR has shape"):
        regress.fit_leakage(GOOD, {"VPWR": backup_rail(GOOD), "KAPWR": backup_rail(GOOD)[:9]}, 0)
    with pytest.raises(RegressError, match="rail VPWR holds a value"):
        regress.fit_leakage(GOOD, {"VPWR": np.full(10, np.nan)}, 0)
    with pytest.raises(RegressError, match="absolute zero"):
        regress.fit_leakage(np.column_stack((GOOD[:, 0], np.full(10, -300.0))), {"VPWR": backup_rail(GOOD)}, 0)


def test_garbled_gate_input_fails():
    fitted = regress.fit_leakage(GOOD, {"VPWR": backup_rail(GOOD)}, 0, [regress.ridge(1, 4)])
    with pytest.raises(RegressError, match="not the fitted rails"):
        regress.held_out(fitted, GOOD, {"KAPWR": backup_rail(GOOD)})
    with pytest.raises(RegressError, match="direct values has shape"):
        regress.held_out(Fitted("timing", Fixed([0.0]), {}), [[1.8, 25.0]], [0.0, 1.0])
    with pytest.raises(RegressError, match="0 points given"):
        regress.held_out(fitted, np.empty((0, 2)), {"VPWR": []})
    with pytest.raises(RegressError, match="miss"):
        regress.held_out(Fitted("timing", None, {}), GOOD, crossing_delay(GOOD))



class Recording:
    def __init__(self, inner):
        self.inner = inner

    def fit(self, features, targets):
        self.count = len(targets)
        self.inner.fit(features, targets)
        return self

    def predict(self, features):
        return self.inner.predict(features)


def test_u3_chosen_candidate_failing_on_the_whole_set_leaves_the_next():
    train = box(40, 41)
    ridge = regress.ridge(4, 2)
    flaky = regress.Candidate("flaky", lambda seed: Recording(ridge.build(seed)), lambda count: 1,
                              lambda estimator: "forced failure" if estimator.count == len(train) else None)
    fitted = regress.fit_timing(train, crossing_delay(train), 0, [flaky, ridge])
    choice = fitted.choices[regress.TIMING]
    assert choice.scores["flaky"] == choice.scores["ridge4"]
    assert choice.chosen == "ridge4" and not fitted.miss
    assert choice.failures == {"flaky": "whole set: forced failure"}


# GP KERNEL

def test_the_kernel_reads_and_sets_theta_as_the_composed_kernels_do():
    from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel
    for width in (2, 4):
        ours = regress._kernel(width)
        composed = (ConstantKernel(1.0, regress.SCALE_BOUNDS) * RBF(np.ones(width), regress.LENGTH_BOUNDS)
                    + WhiteKernel(1e-5, regress.NOISE_BOUNDS))
        theta = np.linspace(-1.3, 0.7, width + 2)
        ours.theta, composed.theta = theta, theta
        assert np.array_equal(ours.theta, composed.theta) and np.array_equal(ours.bounds, composed.bounds)
        points = np.random.default_rng(3).normal(size=(9, width))
        mine, theirs = ours(points, eval_gradient=True), composed(points, eval_gradient=True)
        assert np.array_equal(mine[0], theirs[0]) and np.array_equal(mine[1], theirs[1])


def test_a_gp_fit_with_the_kernel_matches_the_composed_kernels_exactly(monkeypatch):
    from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel
    rng = np.random.default_rng(5)
    points = np.column_stack([rng.uniform(1.4, 1.95, 30), rng.uniform(-40, 125, 30)])
    values = 1e-10 * (1 - 0.5 * (points[:, 0] - 1.6)) * (1 + 0.002 * points[:, 1]) + 1e-12 * np.sin(points[:, 1] / 20)
    ours = regress.fit_timing(points, values, 7, [regress.gaussian_process(2)])
    monkeypatch.setattr(regress, "_kernel", lambda width: (
        ConstantKernel(1.0, regress.SCALE_BOUNDS) * RBF(np.ones(width), regress.LENGTH_BOUNDS)
        + WhiteKernel(1e-5, regress.NOISE_BOUNDS)))
    theirs = regress.fit_timing(points, values, 7, [regress.gaussian_process(2)])
    assert ours.choices[regress.TIMING].scores == theirs.choices[regress.TIMING].scores
    assert np.array_equal(ours.model.predict(points), theirs.model.predict(points))
