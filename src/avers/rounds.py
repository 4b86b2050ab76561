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


class Placement:
    """One cell's rounds: each fit's disagreement in, the next round's points out."""

    def __init__(self, cell: str, training, pool, box, limit: int):
        self.cell = cell
        self.pool = np.asarray(pool, dtype=float)
        self.box = box
        self.limit = check_limit(limit)
        self.taken = np.asarray(training, dtype=float).reshape(-1, 2)
        self.current = None
        self.record = {"first": None, "rounds": [], "stopped": None}

    @property
    def number(self) -> int:
        return len(self.record["rounds"])

    def fitted(self, disagreements: dict[str, np.ndarray]) -> np.ndarray | None:
        """Takes the disagreements of the cell's latest fits; returns the next round's points, or None when done."""
        found = largest(disagreements, self.pool)
        if self.current is None:
            self.record["first"] = found
        else:
            self.record["rounds"][-1]["after"] = found
        self.current = disagreements
        if found["disagreement"] <= THRESHOLD:
            self.record["stopped"] = "within half of the bound"
            return None
        if self.number == self.limit:
            self.record["stopped"] = (f"the limit of {self.limit} rounds, still at {found['disagreement']:.3g} "
                                      "times the bound")
            return None
        scores = np.max(np.array(list(disagreements.values())), axis=0)
        indices = pick(self.pool, scores, self.taken, self.box)
        if not indices:
            self.record["stopped"] = "no candidate point lies far enough from the training points"
            return None
        points = self.pool[indices]
        self.record["rounds"].append({
            "round": self.number + 1,
            "points": [{"vdd": float(vdd), "temp": float(temp), "disagreement": float(scores[index])}
                       for index, (vdd, temp) in zip(indices, points)],
            "before": found, "after": None})
        self.taken = np.vstack([self.taken, points])
        return points


def run(disagreements: dict[str, dict[str, np.ndarray]], training: dict[str, np.ndarray], pool, box, limit: int,
        add: Callable[[dict[str, np.ndarray], int], dict[str, dict[str, np.ndarray]]]) -> dict[str, dict]:
    """Rounds of added points for every cell in step, each round's points simulated and fitted by add.

    disagreements maps cell -> target -> disagreement at each pool point, from the first fits. training maps
    cell -> the (V, T) points already simulated for it. add(points by cell, round number) simulates the points,
    refits those cells and returns their new disagreements.
    """
    placements = {cell: Placement(cell, training[cell], pool, box, limit) for cell in disagreements}
    wanted = {cell: placements[cell].fitted(found) for cell, found in disagreements.items()}
    number = 1
    while wanted := {cell: points for cell, points in wanted.items() if points is not None}:
        after = add(wanted, number)
        wanted = {cell: placements[cell].fitted(after[cell]) for cell in wanted}
        number += 1
    return {cell: placement.record for cell, placement in placements.items()}
