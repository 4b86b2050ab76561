from pathlib import Path

import numpy as np

from . import gate, kit, sample
from .report import UNITS


class PredictError(Exception):
    """A sweep whose models cannot give a prediction."""


def predict(folder: Path, vdd: float, temp: float) -> dict:
    """Every written target of a sweep at one (V, T) point, with the reasons it is extrapolated, if any."""
    document, models = gate.load(folder)
    try:
        box = sample.Box(document["box"]["vdd"], document["box"]["temp"])
        targets = document["targets"]
    except (KeyError, TypeError) as error:
        raise PredictError(f"{Path(folder) / 'sweep.json'} holds no box or targets: {error}") from None
    reasons = sample.point_extrapolation(box, vdd, temp, kit.supply_range())
    point = np.array([[vdd, temp]])
    found, left_out = [], []
    for record in targets:
        key = record["key"]
        if not record["written"]:
            left_out.append(key)
            continue
        if key not in models:
            raise PredictError(f"{key} is written in sweep.json, but no model is stored")
        model = models[key].model
        item = {"key": key, "kind": record["kind"]}
        if record["kind"] == "leakage":
            rails = {rail: float(values[0]) for rail, values in model.predict_rails(point).items()}
            item.update(value=sum(rails.values()), unit="A", rails=rails)
        else:
            item.update(value=float(model.predict(point)[0]), unit="s")
        if not np.isfinite(item["value"]):
            raise PredictError(f"{key}: the model gives {item['value']} at {vdd:g} V, {temp:g} C")
        found.append(item)
    return {"folder": str(folder), "process": document.get("process"), "vdd": vdd, "temp": temp,
            "box": document["box"], "seed": document.get("seed"), "samples": document.get("samples"),
            "extrapolated": bool(reasons), "extrapolation": reasons or None, "targets": found,
            "left_out": left_out}


def text(prediction: dict) -> str:
    box = prediction["box"]
    lines = [f"{prediction['vdd']:g} V, {prediction['temp']:g} C at process {prediction['process']}, from the sweep "
             f"in {prediction['folder']} (box {box['vdd'][0]:g} to {box['vdd'][1]:g} V, {box['temp'][0]:g} to "
             f"{box['temp'][1]:g} C, {prediction['samples']} samples, seed {prediction['seed']})"]
    width = max([len(item["key"]) for item in prediction["targets"]] + [len("target")])
    lines.append(f"{'target':<{width}}  value")
    for item in prediction["targets"]:
        scale, unit = UNITS[item["kind"]]
        value = f"{item['value'] / scale:.6g} {unit}"
        if item["kind"] == "leakage":
            value += " (" + ", ".join(f"{rail} {current / scale:.4g}" for rail, current in item["rails"].items()) + ")"
        lines.append(f"{item['key']:<{width}}  {value}")
    if prediction["left_out"]:
        lines.append(f"{len(prediction['left_out'])} targets were left out by the sweep and have no model: "
                     + ", ".join(prediction["left_out"]))
    return "\n".join(lines)
