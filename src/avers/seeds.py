import sys
from pathlib import Path

import numpy as np

from . import gate, regress

QUANTITIES = ("delay", "slew", "leakage")


class SeedsError(Exception):
    """Sweeps that cannot be held against each other's held-out points."""


def _held(document: dict, where: str) -> tuple[np.ndarray, list[str]]:
    held = [point for point in document["points"] if point["role"] == "held"]
    if not held:
        raise SeedsError(f"{where} holds no held-out point")
    return np.array([[point["vdd"], point["temp"]] for point in held]), [point["name"] for point in held]


def _box(document: dict) -> tuple:
    return tuple(document["box"]["vdd"]), tuple(document["box"]["temp"]), document["process"]


def cross(models_of: dict, document_of: dict, direct_of: dict, where_of: str, where_at: str) -> dict[str, dict]:
    """The written models of one sweep at the held-out points of another, worst error / bound per quantity.

    A target written by the first sweep must have direct values at the second's held-out points.
    """
    points, names = _held(direct_of, where_at)
    values = {record["key"]: record for record in direct_of["targets"]}
    worst = {}
    for record in document_of["targets"]:
        if not record["written"]:
            continue
        key = record["key"]
        if key not in models_of:
            raise SeedsError(f"{where_of}: {key} is written, but no model is stored")
        if key not in values:
            raise SeedsError(f"{where_at} has no target {key}")
        try:
            judged = regress.held_out(models_of[key], points, gate.direct_values(values[key], names))
        except (KeyError, regress.RegressError) as error:
            raise SeedsError(f"{where_at}: {key} has no direct value to compare at a held-out point: {error}") from None
        index = int(np.argmax(judged.ratios))
        entry = worst.setdefault(record["kind"], {"worst": -1.0, "targets": 0, "misses": 0})
        entry["targets"] += 1
        entry["misses"] += int(not judged.passed)
        if judged.worst > entry["worst"]:
            entry.update(worst=judged.worst, key=key, point=names[index], vdd=float(points[index][0]),
                         temp=float(points[index][1]))
    return worst


def table(folders: list[Path]) -> list[str]:
    """One row for each ordered pair of sweeps and quantity."""
    if len(folders) < 2:
        raise SeedsError("give two or more sweep folders")
    loaded = {}
    for folder in folders:
        document, models = gate.load(folder)
        loaded[Path(folder)] = (document, models)
    boxes = {_box(document) for document, _ in loaded.values()}
    if len(boxes) != 1:
        raise SeedsError(f"the sweeps cover different boxes or processes: {sorted(boxes)}")
    lines = ["| models of seed | held-out points of seed | quantity | targets | misses | worst / bound | where |",
             "|---|---|---|---|---|---|---|"]
    for first, (document_of, models_of) in loaded.items():
        for second, (direct_of, _) in loaded.items():
            if first == second:
                continue
            worst = cross(models_of, document_of, direct_of, str(first), str(second))
            for quantity in QUANTITIES:
                if quantity not in worst:
                    continue
                entry = worst[quantity]
                lines.append(f"| {document_of['seed']} | {direct_of['seed']} | {quantity} | {entry['targets']} | "
                             f"{entry['misses']} | {entry['worst']:.3f} | {entry['key']} at {entry['vdd']:g} V, "
                             f"{entry['temp']:g} C |")
    return lines


def main(arguments: list[str]) -> int:
    try:
        print("\n".join(table([Path(argument) for argument in arguments])))
    except (SeedsError, gate.GateError) as error:
        print(f"avers.seeds: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
