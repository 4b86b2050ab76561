import json
import shlex
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, constraint, header, jobs, kit, leakage, liberty, spice


class BuildError(Exception):
    """A library that could not be built."""


@dataclass
class Summary:
    path: Path
    written: list[str]
    failed: dict[str, str]
    simulated_jobs: int = 0
    simulated_steps: int = 0
    cached_jobs: int = 0
    cached_steps: int = 0
    wall_seconds: float = 0.0
    analysis_seconds: float = 0.0
    simulated_wall_seconds: float = 0.0
    worst_between: dict = field(default_factory=dict)
    jobs: list[dict] = field(default_factory=list)
    warnings: list[str] = field(default_factory=list)

    def line(self) -> str:
        text = (f"simulated {_count(self.simulated_jobs, 'ngspice job')} ({self.simulated_steps} arc steps), "
                f"took {_count(self.cached_jobs, 'job')} ({self.cached_steps} arc steps) from the cache; "
                f"{self.wall_seconds:.1f} s in all")
        if self.simulated_jobs:
            text += f", ngspice analysis {self.analysis_seconds:.1f} s"
        return text


def _count(number: int, noun: str) -> str:
    return f"{number} {noun}{'' if number == 1 else 's'}"


def library(cells: list[str], corner: kit.Corner, source: str, out: Path, workers: int,
            use_cache: bool = True, plain: bool = False, command: str | None = None,
            reference: str | None = None, probabilities: dict[str, float] | None = None) -> Summary:
    started = time.monotonic()
    out = Path(out)
    command = command or "avers " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    reference = reference or characterise.reference_corner(corner)
    shipped = header.read(reference)
    spice.ngspice_version()

    loaded, plans, paths, failed = {}, {}, {}, {}
    for name in cells:
        try:
            cell, path = characterise.load_cell(name, source, out)
        except Exception as error:
            # A long list needs the cell named, and a netlist message names only its file and line
            if not str(error).startswith(name):
                error.args = (f"{name}: {error}",) + error.args[1:]
            raise
        loaded[name], paths[name] = cell, path
        plans[name] = characterise.plan(cell, corner, path, out, reference)
    weighting = leakage.cell_probabilities({name: cell.inputs for name, cell in loaded.items()}, probabilities)

    # Constraint jobs run their bisection rounds one after another, so they are queued first
    tasks = []
    for name, cell in loaded.items():
        tasks += constraint.tasks(cell, corner, paths[name], out, reference, use_cache)
    for name, (cell_jobs, _) in plans.items():
        for job in cell_jobs:
            tasks.append((job.name, characterise.run_job, (job, loaded[name], corner, out, use_cache)))
    results = jobs.run_all(tasks, workers, f"ngspice at {corner.name}", plain=plain, cached=_cached)

    summary = Summary(out / "lib" / corner.name / "avers.lib", [], failed)
    models, checks = [], {}
    for name, (cell_jobs, grids) in plans.items():
        figures = {}
        for job in cell_jobs:
            value = results[job.name]
            if isinstance(value, Exception):
                failed[name] = f"{job.name}: {value}"
                summary.warnings += getattr(value, "__notes__", [])
                break
            job_figures, result, windows = value
            figures.update(job_figures)
            summary.jobs.append(result.record(job.name, windows))
            summary.warnings += result.set_aside
            if result.cached:
                summary.cached_jobs += 1
                summary.cached_steps += sum(windows.values())
            else:
                summary.simulated_jobs += 1
                summary.simulated_steps += sum(windows.values())
                summary.analysis_seconds += result.analysis_seconds or 0.0
                summary.simulated_wall_seconds += result.wall_seconds
        if name in failed:
            continue
        try:
            model = characterise.assemble(loaded[name], corner, cell_jobs, figures, grids)
            model.probabilities = weighting[name]
            found = constraint.collect(loaded[name], corner, results)
        except characterise.CharacteriseError as error:
            failed[name] = str(error)
            continue
        for item in found:
            model.constraints.append(item.table)
            checks[name] = checks.get(name, []) + item.checks
            for record in item.jobs:
                summary.jobs.append(record)
                summary.warnings += record["set_aside"]
                if record["cached"]:
                    summary.cached_jobs += 1
                else:
                    summary.simulated_jobs += 1
                    summary.analysis_seconds += record["analysis_s"] or 0.0
                    summary.simulated_wall_seconds += record["wall_s"]
        models.append(model)
        summary.written.append(name)
        summary.worst_between[name] = [(timing.related_pin, timing.output, timing.worst_between)
                                       for timing in model.timings]

    if models:
        liberty.write(summary.path, liberty.text(corner, shipped, models, command, failed))
        liberty.write(summary.path.with_suffix(".json"),
                      json.dumps(report(corner, models, failed, reference, checks), indent=1) + "\n")
    if summary.jobs:
        liberty.write(summary.path.parent / "jobs.json", json.dumps(summary.jobs, indent=1) + "\n")
    summary.wall_seconds = time.monotonic() - started
    return summary


def _cached(value) -> bool:
    if isinstance(value, constraint.Result):
        return value.cached
    return value[1].cached


def report(corner: kit.Corner, models, failed: dict, reference: str, checks: dict | None = None) -> dict:
    cells = {}
    for model in models:
        cell = model.cell
        cells[model.name] = {
            "leakage_nW": [{"when": cell.when(state), "total": total, "sources": sources}
                           for state, total, sources in model.leakage],
            "cell_leakage_power_nW": model.cell_leakage_power,
            "probabilities": model.probabilities,
            "capacitance_pF": model.capacitance,
            "between_points": [
                {"related_pin": timing.related_pin, "output": timing.output,
                 "index_1": list(map(float, timing.index_1)), "index_2": list(map(float, timing.index_2)),
                 "worst_miss": None if timing.worst_between is None else {
                     "ratio_to_tolerance": timing.worst_between[0], "table": timing.worst_between[1],
                     "index_1": timing.worst_between[2], "index_2": timing.worst_between[3],
                     "table_value": timing.worst_between[4], "simulated": timing.worst_between[5]}}
                for timing in model.timings],
        }
        if model.constraints:
            cells[model.name]["constraints"] = [
                {"pin": table.pin, "related_pin": table.related_pin, "timing_type": table.timing_type,
                 "index_1": list(map(float, table.index_1)),
                 "index_2": None if table.index_2 is None else list(map(float, table.index_2)),
                 "tables": {name: np.asarray(values).tolist() for name, values in table.tables.items()}}
                for table in model.constraints]
            cells[model.name]["direct_checks"] = (checks or {}).get(model.name, [])
    extrapolation = kit.extrapolation(corner)
    return {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "process": corner.process,
            "reference_corner": reference, "extrapolated": bool(extrapolation),
            "extrapolation": extrapolation or None, "cells": cells, "left_out": failed}
