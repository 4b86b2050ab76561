import math
import warnings
from dataclasses import dataclass, field
from typing import Callable

import numpy as np
from scipy.optimize import minimize
from sklearn.compose import TransformedTargetRegressor
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, Product, Sum, WhiteKernel
from sklearn.linear_model import RidgeCV
from sklearn.model_selection import KFold
from sklearn.pipeline import Pipeline
from sklearn.preprocessing import PolynomialFeatures, StandardScaler

RELATIVE_LIMIT = 0.05                # of the direct value
TIMING_FLOOR = 2e-12                 # s, least error a timing point is allowed
LEAKAGE_FLOOR = 0.5e-12              # A, least error a state total is allowed
CURRENT_FLOOR = 1e-15                # A, smallest |I| taken into log space
KELVIN = 273.15                      # K at 0 C
FOLDS = 5                            # cross-validation folds of the model choice
TIE = 1e-9                           # ratio, scores closer than this are equal
ALPHAS = tuple(10.0 ** np.arange(-8, 3))   # ridge penalties tried by RidgeCV, 1e-8 to 1e2
TIMING_DEGREES = (2, 3, 4)
LEAKAGE_DEGREES = (1, 2)
RESTARTS = 0                         # GP optimizer runs from random hyperparameters, after the first
NOISE_FLOOR = 1e-10                  # lower bound of the GP white-noise level (of normalised values)
JITTER = 1e-6                        # added to the GP kernel diagonal (of normalised values)
LBFGS_FTOL = 2.220446049250313e-09   # L-BFGS-B relative reduction of the objective that ends a run (its default)
STALL_STEP = 1e-3                    # step along a log hyperparameter that probes a line-search stall
LENGTH_BOUNDS = (1e-2, 1e3)          # GP length scales, in standardised inputs
SCALE_BOUNDS = (1e-3, 1e3)           # GP signal variance, of normalised values
NOISE_BOUNDS = (NOISE_FLOOR, 1e-1)
TIMING = "timing"                    # key of a timing target's one choice


class RegressError(Exception):
    """Points, values or rails that cannot be fitted or gated."""


# INPUTS

def _columns(points: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Supply in V and temperature in C of each point."""
    return points[:, 0], points[:, 1]


def _points(points, least: int = 1) -> np.ndarray:
    array = np.asarray(points, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2:
        raise RegressError(f"points have shape {array.shape}, not (n, 2) with columns supply and temperature")
    if len(array) < least:
        raise RegressError(f"{len(array)} points given, and at least {least} are needed")
    if not np.isfinite(array).all():
        raise RegressError("points hold a value that is not a finite number")
    return array


def _values(values, count: int, name: str) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.shape != (count,):
        raise RegressError(f"{name} has shape {array.shape}, and there are {count} points")
    if not np.isfinite(array).all():
        raise RegressError(f"{name} holds a value that is not a finite number")
    return array


def _rails(rails, count: int) -> dict[str, np.ndarray]:
    if not isinstance(rails, dict) or not rails:
        raise RegressError("no rail currents given")
    return {name: _values(values, count, f"rail {name}") for name, values in rails.items()}


def timing_features(points: np.ndarray) -> np.ndarray:
    supply, temperature = _columns(points)
    return np.column_stack((supply, temperature))


def leakage_features(points: np.ndarray) -> np.ndarray:
    """Subthreshold terms (V, 1/T, V/T, log T) with T in kelvin."""
    supply, temperature = _columns(points)
    kelvin = temperature + KELVIN
    if (kelvin <= 0).any():
        raise RegressError(f"a temperature of {temperature.min()} C is at or below absolute zero")
    return np.column_stack((supply, 1.0 / kelvin, supply / kelvin, np.log(kelvin)))


# GATE RATIOS

def ratio_timing(predicted, direct) -> np.ndarray:
    direct = np.asarray(direct, dtype=float)
    return np.abs(np.asarray(predicted) - direct) / np.maximum(RELATIVE_LIMIT * np.abs(direct), TIMING_FLOOR)


def ratio_leakage(predicted_total, direct_total) -> np.ndarray:
    direct_total = np.asarray(direct_total, dtype=float)
    return (np.abs(np.asarray(predicted_total) - direct_total)
            / np.maximum(RELATIVE_LIMIT * np.abs(direct_total), LEAKAGE_FLOOR))


# OPTIMIZER

class StallWarning(UserWarning):
    """A line-search stall of L-BFGS-B taken as converged."""


def stall_lowered(objective, theta, value: float, bounds) -> str | None:
    """The first step of STALL_STEP from theta that lowers the objective by more than LBFGS_FTOL, or None.

    Each hyperparameter is stepped either way on its own, and a step that leaves its bounds is not taken.
    The test is L-BFGS-B's own relative reduction, max(|f|, |f'|, 1) as its scale.
    """
    theta = np.asarray(theta, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if not np.isfinite(value):
        return f"the objective at the stall is {value}"

    for index in range(len(theta)):
        for sign in (1.0, -1.0):
            probe = theta.copy()
            probe[index] += sign * STALL_STEP
            if not bounds[index, 0] <= probe[index] <= bounds[index, 1]:
                continue
            probed = objective(probe)[0]
            if not np.isfinite(probed):
                return f"the objective is {probed} at hyperparameter {index} {sign * STALL_STEP:+g}"
            if value - probed > LBFGS_FTOL * max(abs(value), abs(probed), 1.0):
                return f"hyperparameter {index} {sign * STALL_STEP:+g} lowers the objective by {value - probed:.3g}"
    return None


class Lbfgs:
    """L-BFGS-B as scikit-learn runs it for a GP, keeping the outcome of every run."""

    def __init__(self):
        self.runs: list[tuple[float, bool, str]] = []

    def __call__(self, objective, theta, bounds):
        result = minimize(objective, theta, method="L-BFGS-B", jac=True, bounds=bounds,
                          options={"ftol": LBFGS_FTOL})
        success, message, value = bool(result.success), str(result.message), float(result.fun)

        # The line search can stall on roundoff at the minimum, and whether it does depends on the host's BLAS
        # kernels (Haswell and Sandybridge kernels ended one fit differently at the same theta). A stall is
        # probed with the objective alone and kept only where no step along a hyperparameter lowers it.
        # After a stall scipy returns the last accepted theta with the value of the search's last trial, so
        # the value is taken again at that theta.
        if not success and message.startswith("ABNORMAL"):
            value = float(objective(result.x)[0])
            lowered = stall_lowered(objective, result.x, value, bounds)
            if lowered is None:
                success = True
                warnings.warn(f"L-BFGS-B stopped in its line search where no step of {STALL_STEP:g} along a "
                              f"hyperparameter lowers the objective, and the run is taken as converged",
                              StallWarning)
            else:
                message = f"{message} ({lowered})"

        self.runs.append((value, success, message))
        return result.x, value

    def failure(self) -> str | None:
        # The fit fails when the run whose theta the GP kept (least objective, the first of equals as its argmin
        # takes it) reported success=False. A failed restart whose theta was dropped does not count.
        if not self.runs:
            return None
        kept = min(range(len(self.runs)), key=lambda index: self.runs[index][0])
        _, success, message = self.runs[kept]
        if success:
            return None
        return f"L-BFGS-B run {kept + 1} of {len(self.runs)}, whose theta was kept, reported failure: {message}"


# CANDIDATES

@dataclass(frozen=True)
class Candidate:
    name: str
    build: Callable[[int], object]              # seed -> unfitted estimator
    parameters: Callable[[int], int]            # training points -> parameter count, for ties
    check: Callable[[object], str | None] = lambda estimator: None   # fitted estimator -> failure text


def ridge(degree: int, width: int) -> Candidate:
    """RidgeCV on a polynomial of standardised inputs, with standardised values."""
    def build(seed: int):
        steps = Pipeline([("scale", StandardScaler()),
                          ("terms", PolynomialFeatures(degree, include_bias=False)),
                          ("ridge", RidgeCV(alphas=ALPHAS))])
        return TransformedTargetRegressor(regressor=steps, transformer=StandardScaler())
    terms = math.comb(width + degree, degree)
    return Candidate(f"ridge{degree}", build, lambda count: terms)


class ScaledRbfPlusNoise(Sum):
    """ConstantKernel * RBF + WhiteKernel, whose theta is read and set without scikit-learn's parameter search.

    The optimizer sets theta at every step, and scikit-learn finds each nested kernel's parameters by
    inspecting its signature. Setting them directly made a sweep's fits about a fifth faster. The values set
    and the kernel's arithmetic are those of the composed kernels, so a fit gives the same numbers.
    """

    @property
    def theta(self):
        return np.log(np.hstack([self.k1.k1.constant_value, self.k1.k2.length_scale, self.k2.noise_level]))

    @theta.setter
    def theta(self, theta):
        width = np.size(self.k1.k2.length_scale)
        self.k1.k1.constant_value = np.exp(theta[0])
        self.k1.k2.length_scale = np.exp(theta[1:1 + width]) if width > 1 else np.exp(theta[1])
        self.k2.noise_level = np.exp(theta[1 + width])


def _kernel(width: int):
    return ScaledRbfPlusNoise(Product(ConstantKernel(1.0, SCALE_BOUNDS), RBF(np.ones(width), LENGTH_BOUNDS)),
                              WhiteKernel(1e-5, NOISE_BOUNDS))


def _gp_failure(estimator) -> str | None:
    process = estimator[-1]
    failure = process.optimizer.failure()
    if failure:
        return failure
    likelihood = process.log_marginal_likelihood_value_
    if not np.isfinite(likelihood):
        return f"log-marginal-likelihood is {likelihood}"
    return None


def gaussian_process(width: int, optimizer: Callable[[], object] | None = None) -> Candidate:
    """GP with one length scale an input, on standardised inputs.

    optimizer makes a fresh callable for each fit. It must have failure(), as Lbfgs has.
    """
    def build(seed: int):
        # The diagonal gets JITTER and not scikit-learn's 1e-10. With 1e-10 and noise-free values the
        # log-marginal-likelihood carries enough roundoff that L-BFGS-B stalls in its line search and reports
        # failure on most fits, which would put the GP out of nearly every choice.
        process = GaussianProcessRegressor(_kernel(width), alpha=JITTER, optimizer=(optimizer or Lbfgs)(),
                                           n_restarts_optimizer=RESTARTS, normalize_y=True, random_state=seed)
        return Pipeline([("scale", StandardScaler()), ("gp", process)])
    hyperparameters = len(_kernel(width).theta)
    return Candidate("gp", build, lambda count: count + hyperparameters, _gp_failure)


def timing_candidates() -> list[Candidate]:
    return [ridge(degree, 2) for degree in TIMING_DEGREES] + [gaussian_process(2)]


def leakage_candidates() -> list[Candidate]:
    return [ridge(degree, 4) for degree in LEAKAGE_DEGREES] + [gaussian_process(4)]


# MODELS

def _back(fitted: np.ndarray, space: str, sign: float) -> np.ndarray:
    if space == "log":
        return sign * np.exp(fitted)
    return fitted


@dataclass
class TimingModel:
    estimator: object
    name: str

    def predict(self, points) -> np.ndarray:
        """Delay or slew in s at each (V, T) point."""
        return self.estimator.predict(timing_features(_points(points)))


@dataclass
class RailModel:
    estimator: object
    name: str
    space: str                # "log" or "linear"
    sign: float               # of the current, in log space

    def predict(self, points) -> np.ndarray:
        """Current in A drawn from the rail at each (V, T) point."""
        return _back(self.estimator.predict(leakage_features(_points(points))), self.space, self.sign)


@dataclass
class StateModel:
    rails: dict[str, RailModel]

    def predict_rails(self, points) -> dict[str, np.ndarray]:
        return {name: rail.predict(points) for name, rail in self.rails.items()}

    def predict(self, points) -> np.ndarray:
        """State total in A, the sum of its rails, at each (V, T) point."""
        return sum(self.predict_rails(points).values())


@dataclass
class Choice:
    chosen: str | None                      # None for a miss
    scores: dict[str, float]                # largest out-of-fold ratio, inf for a failed fit
    parameters: dict[str, int]
    failures: dict[str, str] = field(default_factory=dict)
    warnings: list[str] = field(default_factory=list)
    space: str = "linear"
    sign: float = 1.0


@dataclass
class Fitted:
    kind: str                                           # "timing" or "leakage"
    model: TimingModel | StateModel | None              # None for a miss
    choices: dict[str, Choice]                          # TIMING for a timing target, else one a rail
    folds: list | None = None                           # the chosen candidate fitted on each fold's training part

    @property
    def miss(self) -> bool:
        return self.model is None

    def without_folds(self) -> "Fitted":
        return Fitted(self.kind, self.model, self.choices)


# MODEL CHOICE

def choose(scores: dict[str, float], parameters: dict[str, int]) -> str | None:
    """Candidate of least score, the one of fewest parameters among those within TIE of it."""
    finite = {name: score for name, score in scores.items() if math.isfinite(score)}
    if not finite:
        return None
    best = min(finite.values())
    tied = [name for name, score in finite.items() if score <= best + TIE]
    return min(tied, key=lambda name: parameters[name])


def _fit_one(candidate: Candidate, features, targets, seed: int, notes: list[str]):
    estimator = candidate.build(seed)
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        try:
            estimator.fit(features, targets)
        except np.linalg.LinAlgError as error:
            return None, f"fit raised {error}"
    for warning in caught:
        text = f"{candidate.name}: {warning.message}"
        if text not in notes:
            notes.append(text)
    failure = candidate.check(estimator)
    return (None, failure) if failure else (estimator, None)


def _select(candidates: list[Candidate], features, targets, seed: int,
            back: Callable, ratios: Callable) -> tuple[object, Choice, list]:
    """Score each candidate out of fold, then fit the chosen one on every training point.

    Also returns the chosen candidate's fold estimators, which the placement of added points compares.
    """
    if len({candidate.name for candidate in candidates}) != len(candidates):
        raise RegressError("two candidates share a name")
    folds = list(KFold(FOLDS, shuffle=True, random_state=seed).split(features))
    count = len(targets)
    choice = Choice(None, {}, {candidate.name: candidate.parameters(count) for candidate in candidates})
    by_fold = {}

    for candidate in candidates:
        predicted = np.empty(count)
        by_fold[candidate.name] = []
        for number, (train, test) in enumerate(folds, 1):
            estimator, failure = _fit_one(candidate, features[train], targets[train], seed, choice.warnings)
            if failure:
                choice.failures[candidate.name] = f"fold {number}: {failure}"
                break
            by_fold[candidate.name].append(estimator)
            predicted[test] = estimator.predict(features[test])
        if candidate.name in choice.failures:
            choice.scores[candidate.name] = math.inf
            continue
        with np.errstate(over="ignore", invalid="ignore"):
            worst = float(np.max(ratios(back(predicted))))
        choice.scores[candidate.name] = worst if math.isfinite(worst) else math.inf

    # A candidate that then fails on the whole set is out of the choice, as one that failed a fold
    scores = dict(choice.scores)
    while (name := choose(scores, choice.parameters)) is not None:
        candidate = next(candidate for candidate in candidates if candidate.name == name)
        estimator, failure = _fit_one(candidate, features, targets, seed, choice.warnings)
        if not failure:
            choice.chosen = name
            return estimator, choice, by_fold[name]
        choice.failures[name] = f"whole set: {failure}"
        scores[name] = math.inf
    return None, choice, []


# FITS

def fit_timing(points, values, seed: int, candidates: list[Candidate] | None = None) -> Fitted:
    """Fit one delay or slew (s) over (V, T), choosing its model by cross-validation."""
    points = _points(points, FOLDS)
    values = _values(values, len(points), "values")
    estimator, choice, folds = _select(candidates or timing_candidates(), timing_features(points), values, seed,
                                       lambda predicted: predicted, lambda predicted: ratio_timing(predicted, values))
    if estimator is None:
        return Fitted("timing", None, {TIMING: choice})
    return Fitted("timing", TimingModel(estimator, choice.chosen), {TIMING: choice},
                  [TimingModel(fold, choice.chosen) for fold in folds])


def rail_space(values: np.ndarray) -> tuple[str, float]:
    """Log space with the common sign of the values above CURRENT_FLOOR, or linear when that sign changes."""
    above = values[np.abs(values) > CURRENT_FLOOR]
    if (above > 0).any() and (above < 0).any():
        return "linear", 1.0
    return "log", -1.0 if (above < 0).any() else 1.0


def fit_leakage(points, rails: dict, seed: int, candidates: list[Candidate] | None = None) -> Fitted:
    """Fit each rail current (A) of one state over (V, T), each rail choosing its own model.

    The state is a miss when any of its rails is.
    """
    points = _points(points, FOLDS)
    rails = _rails(rails, len(points))
    total = sum(rails.values())
    features = leakage_features(points)
    allowed = np.maximum(RELATIVE_LIMIT * np.abs(total), LEAKAGE_FLOOR)

    choices, models, by_fold = {}, {}, {}
    for name, values in rails.items():
        space, sign = rail_space(values)
        targets = np.log(np.maximum(np.abs(values), CURRENT_FLOOR)) if space == "log" else values

        def back(fitted):
            return _back(fitted, space, sign)

        def ratios(predicted):
            return np.abs(predicted - values) / allowed

        estimator, choice, folds = _select(candidates or leakage_candidates(), features, targets, seed, back, ratios)
        choice.space, choice.sign = space, sign
        choices[name] = choice
        if estimator is not None:
            models[name] = RailModel(estimator, choice.chosen, space, sign)
            by_fold[name] = [RailModel(fold, choice.chosen, space, sign) for fold in folds]

    if len(models) != len(rails):
        return Fitted("leakage", None, choices)

    # Every rail is split by the same seeded folds, so fold k of the state is fold k of each rail
    folds = [StateModel({name: by_fold[name][number] for name in rails}) for number in range(FOLDS)]
    return Fitted("leakage", StateModel(models), choices, folds)


# FOLD DISAGREEMENT

def disagreement(fitted: Fitted, points) -> np.ndarray:
    """Range of the fold models' predictions at each (V, T) point over the gate's bound there.

    The bound takes the whole-set model's prediction as its value, because no direct value exists at a
    candidate point.
    """
    if fitted.model is None or not fitted.folds:
        raise RegressError(f"the {fitted.kind} target has no fold models to compare")
    points = _points(points)
    predicted = np.array([fold.predict(points) for fold in fitted.folds])
    spread = predicted.max(axis=0) - predicted.min(axis=0)
    value = np.abs(fitted.model.predict(points))
    floor = TIMING_FLOOR if fitted.kind == "timing" else LEAKAGE_FLOOR
    with np.errstate(over="ignore", invalid="ignore"):
        ratios = spread / np.maximum(RELATIVE_LIMIT * value, floor)
    return np.where(np.isfinite(ratios), ratios, np.inf)


# HELD-OUT GATE

@dataclass
class Gate:
    ratios: np.ndarray
    worst: float
    median: float
    worst_point: np.ndarray      # (V, T)
    predicted: float             # at the worst point, s or A (state total)
    direct: float
    passed: bool


def held_out(fitted: Fitted, points, direct) -> Gate:
    """Gate a fitted target on points it was not trained on.

    direct holds the values in s for timing, or a dict of rail currents in A for leakage.
    """
    if fitted.model is None:
        raise RegressError(f"the {fitted.kind} target is a miss and has no model to gate")
    points = _points(points)
    if fitted.kind == "timing":
        direct = _values(direct, len(points), "direct values")
        predicted = fitted.model.predict(points)
        ratios = ratio_timing(predicted, direct)
    else:
        rails = _rails(direct, len(points))
        if set(rails) != set(fitted.model.rails):
            raise RegressError(f"direct rails {sorted(rails)} are not the fitted rails {sorted(fitted.model.rails)}")
        direct = sum(rails.values())
        predicted = fitted.model.predict(points)
        ratios = ratio_leakage(predicted, direct)

    worst = int(np.argmax(ratios))
    return Gate(ratios, float(ratios[worst]), float(np.median(ratios)), points[worst].copy(),
                float(predicted[worst]), float(direct[worst]), bool(ratios[worst] <= 1.0))
