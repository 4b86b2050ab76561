import math
from typing import Callable

import numpy as np

THRESHOLD = 0.5                  # of the gate's bound, largest fold disagreement a cell may keep
POINTS = 8                       # added training points a round
LIMIT = 4                        # rounds, --rounds default
MOST = 10                        # rounds that --rounds may ask for
SPACING = 1 / 20                 # of the box's diagonal, in box-scaled units


class RoundsError(Exception):
    """A disagreement, pool or round count that cannot place points."""


def check_limit(rounds) -> int:
    if not isinstance(rounds, (int, np.integer)) or isinstance(rounds, bool):
        raise RoundsError(f"--rounds {rounds!r} is not a whole number")
    if not 0 <= rounds <= MOST:
        raise RoundsError(f"--rounds {rounds} is outside 0 to {MOST}")
    return int(rounds)


# DISTANCES

def scaled(points, box) -> np.ndarray:
    """(V, T) points with each axis of the box taken as 0 to 1."""
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    low = np.array([box.vdd[0], box.temp[0]])
    width = np.array([box.vdd[1] - box.vdd[0], box.temp[1] - box.temp[0]])
    return (points - low) / width


def least_distance() -> float:
    """Spacing of added points in box-scaled units, where the diagonal is the square root of 2."""
    return SPACING * math.sqrt(2.0)


def nearest(points, others, box) -> np.ndarray:
    """Distance from each point to the nearest of others, in box-scaled units; inf when others is empty."""
    points, others = scaled(points, box), scaled(others, box)
    if not len(others):
        return np.full(len(points), np.inf)
    return np.sqrt(((points[:, None, :] - others[None, :, :]) ** 2).sum(axis=2)).min(axis=1)


# PICKS

def pick(pool, scores, taken, box, count: int = POINTS) -> list[int]:
    """Pool indices by falling score, each at least the spacing from every taken point and from the others picked.

    Equal scores go in pool order, so the pick repeats exactly.
    """
    pool = np.asarray(pool, dtype=float).reshape(-1, 2)
    scores = np.asarray(scores, dtype=float)
    if scores.shape != (len(pool),):
        raise RoundsError(f"{scores.shape[0] if scores.ndim else 0} disagreements for {len(pool)} candidate points")
    if np.isnan(scores).any():
        raise RoundsError("a disagreement is not a number")
    least = least_distance()
    free = nearest(pool, taken, box) >= least
    picked = []
    for index in np.argsort(-scores, kind="stable"):
        if len(picked) == count:
            break
        if not free[index]:
            continue
        if picked and nearest(pool[index], pool[picked], box)[0] < least:
            continue
        picked.append(int(index))
    return picked


# ROUNDS

def largest(by_target: dict[str, np.ndarray], pool) -> dict:
    """The cell's largest disagreement over the pool, where it is and which target has it."""
    if not by_target:
        return {"disagreement": 0.0, "target": None, "vdd": None, "temp": None, "flagged_targets": 0}
    key = max(by_target, key=lambda name: (float(np.max(by_target[name])), name))
    index = int(np.argmax(by_target[key]))
    return {"disagreement": float(by_target[key][index]), "target": key,
            "vdd": float(pool[index][0]), "temp": float(pool[index][1]),
            "flagged_targets": sum(float(np.max(values)) > THRESHOLD for values in by_target.values())}


def run(disagreements: dict[str, dict[str, np.ndarray]], training: dict[str, np.ndarray], pool, box, limit: int,
        add: Callable[[dict[str, np.ndarray], int], dict[str, dict[str, np.ndarray]]],
        say: Callable[[str], None] = lambda text: None) -> dict[str, dict]:
    """Rounds of added points for each cell whose fold models disagree by more than THRESHOLD of the bound.

    disagreements maps cell -> target -> disagreement at each pool point, from the first fits. training maps
    cell -> the (V, T) points already simulated for it. add(points by cell, round number) simulates the points,
    refits those cells and returns their new disagreements.
    """
    limit = check_limit(limit)
    pool = np.asarray(pool, dtype=float)
    current = dict(disagreements)
    taken = {cell: np.asarray(points, dtype=float).reshape(-1, 2) for cell, points in training.items()}
    records = {cell: {"first": largest(current[cell], pool), "rounds": [], "stopped": None} for cell in current}

    for number in range(1, limit + 1):
        wanted = {}
        for cell in current:
            if records[cell]["stopped"]:
                continue
            if largest(current[cell], pool)["disagreement"] <= THRESHOLD:
                records[cell]["stopped"] = "within half of the bound"
                continue
            scores = np.max(np.array(list(current[cell].values())), axis=0)
            indices = pick(pool, scores, taken[cell], box)
            if not indices:
                records[cell]["stopped"] = "no candidate point lies far enough from the training points"
                continue
            wanted[cell] = (indices, scores)
        if not wanted:
            break
        say(f"round {number}: {POINTS} points for {len(wanted)} cells ({', '.join(wanted)})")
        after = add({cell: pool[indices] for cell, (indices, _) in wanted.items()}, number)
        for cell, (indices, scores) in wanted.items():
            records[cell]["rounds"].append({
                "round": number,
                "points": [{"vdd": float(pool[index][0]), "temp": float(pool[index][1]),
                            "disagreement": float(scores[index])} for index in indices],
                "before": largest(current[cell], pool),
                "after": largest(after[cell], pool)})
            taken[cell] = np.vstack([taken[cell], pool[indices]])
            current[cell] = after[cell]

    for cell, record in records.items():
        if record["stopped"] is None:
            left = largest(current[cell], pool)["disagreement"]
            record["stopped"] = ("within half of the bound" if left <= THRESHOLD
                                 else f"the limit of {limit} rounds, still at {left:.3g} times the bound")
    return records
