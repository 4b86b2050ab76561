import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import joblib
import numpy as np
from liberty.parser import parse_liberty

from . import header, inversion, regress, sample, sweep
from .sweep import CENTRE, CROSS_CHECK_TOLERANCE as TOLERANCE

ROW = "brief:sweep"              # locked row of the pending list, narrowed to one row a left-out target
TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}


class GateError(Exception):
    """A sweep folder, pending list or library that the gate cannot read."""


@dataclass
class Outcome:
    lines: list[str] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)


# INPUTS

def load(folder: Path) -> tuple[dict, dict]:
    folder = Path(folder)
    document_path, models_path = folder / "sweep.json", folder / "models.joblib"
    for path in (document_path, models_path):
        if not path.is_file():
            raise GateError(f"{path} does not exist; run avers sweep first")
    try:
        document = json.loads(document_path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GateError(f"{document_path} is not JSON: {error}") from None
    try:
        models = joblib.load(models_path)
    except Exception as error:
        raise GateError(f"{models_path} cannot be read: {error}") from None
    for key in ("points", "targets", "cross_checks", "reference_corner"):
        if key not in document:
            raise GateError(f"{document_path} has no '{key}'")
    if not isinstance(models, dict):
        raise GateError(f"{models_path} does not hold the models by target")
    return document, models


def read_pending(path: Path) -> dict[str, str]:
    """Rows of the pending list: key, then its reason after white space."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"pending list {path} does not exist")
    rows = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        key, _, reason = text.strip().partition(" ")
        if not reason.strip():
            raise GateError(f"{path} line {number}: row '{key}' gives no reason")
        rows[key] = reason.strip()
    return rows


# HELD-OUT GATE

def direct_values(record: dict, names: list[str]):
    """A target record's direct values at the named points: an array in s, or rail currents in A by rail."""
    if record["kind"] == "leakage":
        return {rail: np.array([values[name] for name in names]) for rail, values in record["rails"].items()}
    return np.array([record["values"][name] for name in names])


def held_out(document: dict, models: dict) -> Outcome:
    """Every written model gated again at the held-out points; a written target that misses is a problem."""
    outcome = Outcome()
    held = [point for point in document["points"] if point["role"] == "held"]
    if not held:
        raise GateError("the sweep holds no held-out point")
    array = np.array([[point["vdd"], point["temp"]] for point in held])
    names = [point["name"] for point in held]
    written = {record["key"]: record for record in document["targets"] if record["written"]}
    for key in sorted(set(models) - set(written)):
        outcome.problems.append(f"{key}: a model is written for a target that the sweep left out")
    for key, record in written.items():
        if key not in models:
            outcome.problems.append(f"{key}: written in sweep.json, but no model is stored")
            continue
        try:
            gate = regress.held_out(models[key], array, direct_values(record, names))
        except (KeyError, regress.RegressError) as error:
            outcome.problems.append(f"{key}: cannot be gated: {error}")
            continue
        if not gate.passed:
            where = held[int(np.argmax(gate.ratios))]
            outcome.problems.append(f"{key}: written, but its held-out error is {gate.worst:.3g} times the bound "
                                    f"at {where['name']} ({where['vdd']:g} V, {where['temp']:g} C)")
    outcome.lines.append(f"held-out gate: {len(written)} written targets gated again at {len(held)} points, "
                         f"{len(outcome.problems)} problems")
    return outcome


def pending_rows(document: dict, rows: dict[str, str]) -> Outcome:
    """Each left-out target needs its own narrowed row, and each narrowed row a left-out target."""
    outcome = Outcome()
    records = {record["key"]: record for record in document["targets"]}
    left_out = {key for key, record in records.items() if not record["written"]}
    if ROW in rows:
        outcome.problems.append(f"the pending list still holds '{ROW}'; narrow it to one row a left-out target")
    for key in sorted(left_out):
        if f"{ROW}:{key}" not in rows:
            outcome.problems.append(f"{key} is left out ({records[key]['miss']}), and the pending list has no "
                                    f"row '{ROW}:{key}'")
    for row in sorted(rows):
        if not row.startswith(f"{ROW}:"):
            continue
        key = row[len(ROW) + 1:]
        if key not in records:
            outcome.problems.append(f"pending row '{row}' names no target of this sweep")
        elif key not in left_out:
            outcome.problems.append(f"pending row '{row}' stands for a target that passes; drop it")
    outcome.lines.append(f"pending list: {len(left_out)} left-out targets, {len(outcome.problems)} problems")
    return outcome


# CROSSOVERS

HAND_ROW = "finer-sweep"         # item of the inversion row that stands for the finer direct sweep


def crossovers(document: dict, models: dict, rows: dict[str, str]) -> Outcome:
    """Crossovers scanned again and direct checks played again; each failing check needs its own narrowed row."""
    outcome = Outcome()
    part = document.get("inversion")
    if part is None:
        raise GateError("sweep.json holds no crossover record")
    if part.get("skipped"):
        outcome.problems.append(f"no crossover is reported: {part['skipped']}")
        return outcome
    try:
        held = [sweep.Point(point["name"], point["role"], point["vdd"], point["temp"]) for point in document["points"]
                if point["role"] == "held"]
        box = sample.Box(document["box"]["vdd"], document["box"]["temp"])
        outcome.problems += inversion.replay(part, models, document["targets"], held, box)
        entries = {entry["key"]: entry for entry in part["arc_edges"]}
        hand = part["hand_check"]
        failing = {key for key, entry in entries.items() if not entry["passed"]}
        if not hand["passed"]:
            failing.add(HAND_ROW)
    except (KeyError, TypeError, ValueError, inversion.InversionError, regress.RegressError,
            sample.SampleError) as error:
        raise GateError(f"the crossover record cannot be read: {type(error).__name__} {error}") from None

    row = inversion.ROW
    if row in rows:
        outcome.problems.append(f"the pending list still holds '{row}'; narrow it to one row a failing check")
    for key in sorted(failing):
        if f"{row}:{key}" not in rows:
            outcome.problems.append(f"the crossover check of {key} fails, and the pending list has no row '{row}:{key}'")
    for name in sorted(rows):
        if not name.startswith(f"{row}:"):
            continue
        key = name[len(row) + 1:]
        if key not in entries and key != HAND_ROW:
            outcome.problems.append(f"pending row '{name}' names no arc-edge of this sweep")
        elif key not in failing:
            outcome.problems.append(f"pending row '{name}' stands for a check that passes; drop it")

    roots = sum(check["kind"] == "root" for entry in entries.values() for check in entry["checks"])
    passed = sum(entry["passed"] for entry in entries.values())
    outcome.lines.append(f"crossovers: {len(entries)} arc-edges scanned again, {roots} crossovers at the sub-grid "
                         f"centre, {passed} of {len(entries)} direct checks pass")
    if "key" in hand:
        found = f"{hand['direct_vdd']:.4f} V" if hand["direct_vdd"] is not None else "no single crossing"
        outcome.lines.append(f"finer direct sweep at {hand['key']}: {found} against the fit's "
                             f"{hand['fitted_vdd']:.4f} V, tolerance {hand['tolerance'] * 1e3:.1f} mV, "
                             f"{'pass' if hand['passed'] else 'fail'}")
    else:
        outcome.lines.append(f"finer direct sweep not run: {'; '.join(hand['problems'])}")
    return outcome


# CROSS-CHECKS

def _difference(value: float, reference: float) -> float:
    return abs(value - reference) / abs(reference) if reference else math.inf


def temperature(document: dict) -> Outcome:
    outcome = Outcome()
    check = document["cross_checks"].get("temperature")
    if not check:
        raise GateError("sweep.json holds no option temp cross-check")
    for quantity in ("delay", "slew"):
        figure = check[quantity]
        difference = _difference(figure["option_temp_s"], figure["dot_temp_s"])
        line = (f"option temp against .temp, {check['cell']} {check['arc_edge']} {quantity} at {check['vdd']:g} V, "
                f"{check['temp']:g} C: {figure['option_temp_s'] * 1e12:.4f} ps against "
                f"{figure['dot_temp_s'] * 1e12:.4f} ps, {difference:.3%}")
        outcome.lines.append(line)
        if not difference <= TOLERANCE:
            outcome.problems.append(line + f", more than {TOLERANCE:.1%}")
    return outcome


def library(document: dict, path: Path) -> Outcome:
    """The sweep's run at the reference corner against avers lib's table entry at the sub-grid centre."""
    outcome = Outcome()
    path = Path(path)
    if not path.is_file():
        raise GateError(f"library {path} does not exist; build it with avers lib at {document['reference_corner']}")
    if not any(point["role"] == "reference" for point in document["points"]):
        raise GateError("the sweep holds no run at its reference corner, so it cannot be held to avers lib")
    text = path.read_text()
    parsed = parse_liberty(text)
    time_unit = header.unit_scale(str(parsed.get("time_unit")).strip('"'), "s")
    reference = document["reference_corner"]
    compared = 0
    for record in document["targets"]:
        if record["kind"] == "leakage" or tuple(record["position"]) != CENTRE:
            continue
        arc, output_edge = record["arc_edge"].split("/")
        related_pin, output = arc.split("-")
        table_name = TABLES[(record["kind"], output_edge)]
        kit_cell = header.cell(reference, record["cell"])
        index_1, index_2 = header.grid(kit_cell, output, related_pin)
        at = (float(index_1[CENTRE[0] - 1]), float(index_2[CENTRE[1] - 1]))
        value = table_value(parsed, record["cell"], output, related_pin, table_name, at) * time_unit
        swept = record["values"]["reference"]
        difference = _difference(swept, value)
        line = (f"{record['key']}: sweep {swept * 1e12:.4f} ps, avers lib {table_name} {value * 1e12:.4f} ps, "
                f"{difference:.3%}")
        outcome.lines.append(line)
        compared += 1
        if not difference <= TOLERANCE:
            outcome.problems.append(line + f", more than {TOLERANCE:.1%}")
    if not compared:
        raise GateError("the sweep holds no timing target at the sub-grid centre to hold to avers lib")
    return outcome


def table_value(library_group, cell: str, output: str, related_pin: str, table_name: str, at: tuple[float, float]) -> float:
    """A table's entry at (index_1, index_2) values that the table holds exactly."""
    try:
        cell_group = library_group.get_group("cell", cell)
        pin = cell_group.get_group("pin", output)
    except Exception:
        raise GateError(f"the library has no pin {output} of {cell}") from None
    for timing in pin.get_groups("timing"):
        if str(timing.get("related_pin")).strip('"') != related_pin:
            continue
        tables = timing.get_groups(table_name)
        if not tables:
            continue
        table = tables[0]
        index_1 = np.asarray(table.get_array("index_1")).ravel()
        index_2 = np.asarray(table.get_array("index_2")).ravel()
        values = np.asarray(table.get_array("values"))
        rows = np.flatnonzero(np.isclose(index_1, at[0], rtol=1e-6, atol=0))
        columns = np.flatnonzero(np.isclose(index_2, at[1], rtol=1e-6, atol=0))
        if len(rows) != 1 or len(columns) != 1:
            raise GateError(f"{cell} {related_pin} -> {output} {table_name} has no entry at index_1 {at[0]:g}, "
                            f"index_2 {at[1]:g}")
        return float(values[rows[0], columns[0]])
    raise GateError(f"the library has no {table_name} table of {cell} {related_pin} -> {output}")


def run(folder: Path, pending: Path, library_path: Path) -> Outcome:
    document, models = load(folder)
    outcome = Outcome()
    rows = read_pending(pending)
    parts = [held_out(document, models), pending_rows(document, rows), crossovers(document, models, rows),
             temperature(document), library(document, library_path)]
    for part in parts:
        outcome.lines += part.lines
        outcome.problems += part.problems
    return outcome
