import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.stats import qmc

from .kit import ABSOLUTE_ZERO, TEMPERATURE_RANGE

SUPPLY_BOX = (1.4, 1.95)               # V, --vdd default
TEMPERATURE_BOX = (-40.0, 125.0)       # C, --temp default
SAMPLES = 40                           # training points, --samples default
SEED = 7
MIN_SAMPLES = 16
MAX_SAMPLES = 400
HELD_OUT_LEAST = 20                    # points
HELD_OUT_SHARE = 0.5                   # of the training points
HELD_OUT_ON_EACH_EDGE = 2
HELD_OUT_SEED_OFFSET = 1000
POOL_SIZE = 1000                       # candidates for added points
POOL_SEED_OFFSET = 2000
SUPPLY_DECIMALS = 3                    # 1 mV
TEMPERATURE_DECIMALS = 1               # 0.1 C
NAME_DIGITS = 3                        # enough for MAX_SAMPLES

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SampleError(Exception):
    """A sweep box, sample count or seed that cannot give a design."""


# BOX

def parse_range(text: str, what: str) -> tuple[float, float]:
    """Read 'LO:HI' (as in -40:125) for the quantity named by what (supply, temperature)."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*:\s*({NUMBER})\s*", text)
    if not match:
        raise SampleError(f"{what} range '{text}' is not of the form LO:HI, two numbers and one colon")
    low, high = float(match.group(1)), float(match.group(2))
    if not (math.isfinite(low) and math.isfinite(high)):
        raise SampleError(f"{what} range '{text}' holds a number too large to use")
    if not low < high:
        raise SampleError(f"{what} range '{text}': LO {match.group(1)} must be below HI {match.group(2)}")
    return low, high


def _pair(values, what: str, unit: str) -> tuple[float, float]:
    try:
        low, high = (float(value) for value in values)
    except (TypeError, ValueError):
        raise SampleError(f"{what} range {values!r} is not two numbers, LO and HI in {unit}") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise SampleError(f"{what} range {low:.10g} to {high:.10g} {unit} must be finite")
    if not low < high:
        raise SampleError(f"{what} range {low:.10g} to {high:.10g} {unit}: LO must be below HI")
    return low, high


@dataclass(frozen=True)
class Box:
    vdd: tuple[float, float]          # V
    temp: tuple[float, float]         # C

    def __post_init__(self):
        vdd = _pair(self.vdd, "supply", "V")
        temp = _pair(self.temp, "temperature", "C")
        if vdd[0] <= 0:
            raise SampleError(f"supply range {vdd[0]:.10g} to {vdd[1]:.10g} V must lie above 0 V")
        if temp[0] <= ABSOLUTE_ZERO:
            raise SampleError(f"temperature range {temp[0]:.10g} to {temp[1]:.10g} C must lie above "
                              f"absolute zero, {ABSOLUTE_ZERO:g} C")
        object.__setattr__(self, "vdd", vdd)
        object.__setattr__(self, "temp", temp)


def default_box() -> Box:
    return Box(SUPPLY_BOX, TEMPERATURE_BOX)


def extrapolation(box: Box, supply_range: tuple[float, float],
                  temperature_range: tuple[float, float] = TEMPERATURE_RANGE) -> str:
    """Why a box is extrapolated from the kit, or an empty string. supply_range is kit.supply_range()."""
    reasons = []
    low, high = supply_range
    if round(box.vdd[0], 6) < round(low, 6) or round(box.vdd[1], 6) > round(high, 6):
        reasons.append(f"supply {box.vdd[0]:.10g} to {box.vdd[1]:.10g} V reaches outside the kit's corners, "
                       f"{low:g} to {high:g} V")
    low, high = temperature_range
    if round(box.temp[0], 6) < low or round(box.temp[1], 6) > high:
        reasons.append(f"temperature {box.temp[0]:.10g} to {box.temp[1]:.10g} C reaches outside "
                       f"{low:g} to {high:g} C")
    return " and ".join(reasons)


def inside(box: Box, vdd: float, temp: float) -> bool:
    """Whether a point lies in the box, edges included."""
    return box.vdd[0] <= vdd <= box.vdd[1] and box.temp[0] <= temp <= box.temp[1]


# COUNTS AND SEEDS

def _whole(value) -> bool:
    return isinstance(value, (int, np.integer)) and not isinstance(value, bool)


def check_samples(samples) -> int:
    if not _whole(samples):
        raise SampleError(f"--samples {samples!r} is not a whole number")
    if not MIN_SAMPLES <= samples <= MAX_SAMPLES:
        raise SampleError(f"--samples {samples} is outside {MIN_SAMPLES} to {MAX_SAMPLES}")
    return int(samples)


def check_seed(seed) -> int:
    if not _whole(seed) or seed < 0:
        raise SampleError(f"--seed {seed!r} must be a whole number of 0 or more")
    return int(seed)


def held_out_count(samples: int) -> int:
    return max(HELD_OUT_LEAST, math.ceil(samples * HELD_OUT_SHARE))


# DESIGN

def point_name(kind: str, index: int) -> str:
    """Stable name of a point for result files, as train-007 or held-003."""
    if kind not in ("train", "held"):
        raise SampleError(f"point kind '{kind}' is neither train nor held")
    return f"{kind}-{index:0{NAME_DIGITS}d}"


@dataclass(frozen=True, eq=False)
class Design:
    box: Box
    samples: int
    seed: int
    training: np.ndarray              # (samples, 2), V and C
    held_out: np.ndarray              # (held_out_count(samples), 2), V and C
    pool: np.ndarray                  # (POOL_SIZE, 2), V and C, candidates for added points

    def points(self) -> list[tuple[str, float, float]]:
        """Every point as (name, V, C), training first."""
        named = []
        for kind, points in (("train", self.training), ("held", self.held_out)):
            named += [(point_name(kind, index), float(v), float(t)) for index, (v, t) in enumerate(points)]
        return named


def _edges(low: float, high: float, decimals: int, what: str, unit: str) -> tuple[float, float]:
    """The box's edges on the rounding grid, checked to leave a step between them."""
    low, high = round(low, decimals), round(high, decimals)
    step = 10.0 ** -decimals
    if round((high - low) / step) < 2:
        raise SampleError(f"{what} range {low:g} to {high:g} {unit} is too narrow to hold a point "
                          f"between its edges at {step:g} {unit}")
    return low, high


def _corners_and_midpoints(vdd: tuple[float, float], temp: tuple[float, float]) -> np.ndarray:
    (v_low, v_high), (t_low, t_high) = vdd, temp
    v_mid, t_mid = (v_low + v_high) / 2, (t_low + t_high) / 2
    return np.array([(v_low, t_low), (v_high, t_low), (v_low, t_high), (v_high, t_high),
                     (v_mid, t_low), (v_mid, t_high), (v_low, t_mid), (v_high, t_mid)])


def _rounded(points: np.ndarray) -> np.ndarray:
    return np.column_stack([np.round(points[:, 0], SUPPLY_DECIMALS), np.round(points[:, 1], TEMPERATURE_DECIMALS)])


def _hypercube(vdd: tuple[float, float], temp: tuple[float, float], count: int, seed: int) -> np.ndarray:
    points = qmc.scale(qmc.LatinHypercube(d=2, rng=seed).random(count), [vdd[0], temp[0]], [vdd[1], temp[1]])

    # Keep hypercube points a step off the edges, so the only points on an edge are those put there
    points[:, 0] = np.clip(points[:, 0], vdd[0] + 10.0 ** -SUPPLY_DECIMALS, vdd[1] - 10.0 ** -SUPPLY_DECIMALS)
    points[:, 1] = np.clip(points[:, 1], temp[0] + 10.0 ** -TEMPERATURE_DECIMALS,
                           temp[1] - 10.0 ** -TEMPERATURE_DECIMALS)
    return _rounded(points)


def _check_distinct(training: np.ndarray):
    seen = {}
    for index, (v, t) in enumerate(training):
        name = point_name("train", index)
        key = (float(v), float(t))
        if key in seen:
            raise SampleError(f"points {seen[key]} and {name} are both at {v:.3f} V, {t:.1f} C; "
                              f"choose another seed")
        seen[key] = name


def _moved(point: np.ndarray, taken: set, vdd: tuple[float, float], temp: tuple[float, float]) -> np.ndarray:
    """point, or the nearest free point one rounding step away; a point on a supply edge moves in temperature."""
    v, t = float(point[0]), float(point[1])
    if (v, t) not in taken:
        return point
    on_supply_edge = v in vdd
    axis, step, (low, high) = ((1, 10.0 ** -TEMPERATURE_DECIMALS, temp) if on_supply_edge
                               else (0, 10.0 ** -SUPPLY_DECIMALS, vdd))
    for sign in (1, -1):
        moved = point.copy()
        moved[axis] = round(moved[axis] + sign * step, TEMPERATURE_DECIMALS if axis else SUPPLY_DECIMALS)
        if low <= moved[axis] <= high and (float(moved[0]), float(moved[1])) not in taken:
            return moved
    raise SampleError(f"the box {vdd[0]:g} to {vdd[1]:g} V, {temp[0]:g} to {temp[1]:g} C is too small to hold "
                      f"this many distinct points at 1 mV and 0.1 C; widen it or give fewer --samples")


def _apart(points: np.ndarray, taken: set, vdd, temp, keep_taking: bool) -> np.ndarray:
    """Points moved off every taken point; with keep_taking, each placed point is taken for those after it."""
    taken = set(taken)
    placed = []
    for point in points:
        point = _moved(point, taken, vdd, temp)
        placed.append(point)
        if keep_taking:
            taken.add((float(point[0]), float(point[1])))
    return np.array(placed).reshape(-1, 2)


def design(box: Box, samples: int = SAMPLES, seed: int = SEED) -> Design:
    """Training, held-out and candidate points of a sweep, rounded to 1 mV and 0.1 C."""
    samples, seed = check_samples(samples), check_seed(seed)
    vdd = _edges(*box.vdd, SUPPLY_DECIMALS, "supply", "V")
    temp = _edges(*box.temp, TEMPERATURE_DECIMALS, "temperature", "C")
    if vdd[0] <= 0:
        raise SampleError(f"supply range {box.vdd[0]:.10g} to {box.vdd[1]:.10g} V has its LO at 0 V "
                          f"once rounded to 1 mV")

    # Training
    fixed = _rounded(_corners_and_midpoints(vdd, temp))
    training = np.vstack([fixed, _hypercube(vdd, temp, samples - len(fixed), seed)])
    _check_distinct(training)
    taken = {(float(v), float(t)) for v, t in training}

    # Held-out, two points moved onto each edge
    held_out = _hypercube(vdd, temp, held_out_count(samples), seed + HELD_OUT_SEED_OFFSET)
    each = HELD_OUT_ON_EACH_EDGE
    for number, (axis, value) in enumerate(((0, vdd[0]), (0, vdd[1]), (1, temp[0]), (1, temp[1]))):
        held_out[number * each:(number + 1) * each, axis] = value
    held_out = _apart(held_out, taken, vdd, temp, keep_taking=True)

    # Candidates for added points, kept off the training and held-out points
    pool = _hypercube(vdd, temp, POOL_SIZE, seed + POOL_SEED_OFFSET)
    pool = _apart(pool, taken | {(float(v), float(t)) for v, t in held_out}, vdd, temp, keep_taking=False)

    for array in (training, held_out, pool):
        array.setflags(write=False)
    return Design(box, samples, seed, training, held_out, pool)


def point_extrapolation(box: Box, vdd: float, temp: float, supply_range: tuple[float, float],
                        temperature_range: tuple[float, float] = TEMPERATURE_RANGE) -> str:
    """Why a prediction at (vdd, temp) is extrapolated, or an empty string. supply_range is kit.supply_range()."""
    reasons = []
    vdd, temp = round(vdd, 6), round(temp, 6)
    if not round(box.vdd[0], 6) <= vdd <= round(box.vdd[1], 6):
        reasons.append(f"supply {vdd:.10g} V is outside the sweep's box, {box.vdd[0]:g} to {box.vdd[1]:g} V")
    if not round(box.temp[0], 6) <= temp <= round(box.temp[1], 6):
        reasons.append(f"temperature {temp:.10g} C is outside the sweep's box, {box.temp[0]:g} to {box.temp[1]:g} C")
    low, high = supply_range
    if not round(low, 6) <= vdd <= round(high, 6):
        reasons.append(f"supply {vdd:.10g} V is outside the kit's corners, {low:g} to {high:g} V")
    low, high = temperature_range
    if not low <= temp <= high:
        reasons.append(f"temperature {temp:.10g} C is outside {low:g} to {high:g} C")
    return "; ".join(reasons)
