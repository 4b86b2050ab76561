import json

import joblib
import pytest
from click.testing import CliRunner

from avers import kit, predict, regress, sample
from avers.cli import main

BOX = sample.Box((1.5, 1.8), (0.0, 100.0))
KIT = (1.28, 1.95)
KEY = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2/A-Y/fall/delay_4_4"
STATE = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2/A/leakage"


# FLAGS

@pytest.mark.parametrize("vdd, temp, reasons", [
    (1.5, 0.0, []),
    (1.8, 100.0, []),
    (1.499, 50.0, ["supply 1.499 V is outside the sweep's box"]),
    (1.801, 50.0, ["supply 1.801 V is outside the sweep's box"]),
    (1.6, -0.1, ["temperature -0.1 C is outside the sweep's box"]),
    (1.6, 100.1, ["temperature 100.1 C is outside the sweep's box"]),
])
def test_sweep_box_just_inside_and_just_past_each_edge(vdd, temp, reasons):
    found = sample.point_extrapolation(BOX, vdd, temp, KIT)
    assert [part.split(",")[0] for part in found.split("; ") if part] == reasons


@pytest.mark.parametrize("vdd, temp, reasons", [
    (1.28, -40.0, []),
    (1.95, 125.0, []),
    (1.279, 0.0, ["supply 1.279 V is outside the sweep's box", "supply 1.279 V is outside the kit's corners"]),
    (1.951, 0.0, ["supply 1.951 V is outside the sweep's box", "supply 1.951 V is outside the kit's corners"]),
    (1.6, -40.1, ["temperature -40.1 C is outside the sweep's box", "temperature -40.1 C is outside -40 to 125 C"]),
    (1.6, 125.1, ["temperature 125.1 C is outside the sweep's box", "temperature 125.1 C is outside -40 to 125 C"]),
])
def test_kit_limits_just_inside_and_just_past(vdd, temp, reasons):
    box = sample.Box((1.28, 1.95), (-40.0, 125.0))
    found = sample.point_extrapolation(box, vdd, temp, KIT)
    assert [part.split(",")[0] if "box" in part or "corners" in part else part
            for part in found.split("; ") if part] == reasons


def test_box_wider_than_the_kit_still_flags_the_kit():
    box = sample.Box((1.2, 2.0), (-55.0, 150.0))
    found = sample.point_extrapolation(box, 1.25, 140.0, KIT)
    assert found == "supply 1.25 V is outside the kit's corners, 1.28 to 1.95 V; temperature 140 C is outside -40 to 125 C"


# PREDICTION

class Linear:
    """A planted estimator: offset plus weights times the first two features (supply, then temperature)."""

    def __init__(self, offset, supply, temperature=0.0):
        self.offset, self.supply, self.temperature = offset, supply, temperature

    def predict(self, features):
        return self.offset + self.supply * features[:, 0] + self.temperature * features[:, 1]


@pytest.fixture
def folder(tmp_path):
    """A sweep folder with one delay (s = 1e-10 + 1e-12 * T - 1e-11 * V) and one two-rail state, by linear models."""
    delay = regress.TimingModel(Linear(1e-10, -1e-11, 1e-12), "planted")
    # Leakage features start with the supply, so a rail here moves with the supply alone
    rails = {"KAPWR": regress.RailModel(Linear(-4e-12, 1e-11 / 3), "planted", "linear", 1.0),
             "VPB": regress.RailModel(Linear(0.5e-12, 0.0), "planted", "linear", 1.0)}
    choice = regress.Choice("planted", {}, {})
    models = {KEY: regress.Fitted("timing", delay, {regress.TIMING: choice}),
              STATE: regress.Fitted("leakage", regress.StateModel(rails), {"KAPWR": choice, "VPB": choice})}
    document = {"process": "tt", "box": {"vdd": list(BOX.vdd), "temp": list(BOX.temp)}, "samples": 16, "seed": 7,
                "points": [], "cross_checks": {}, "reference_corner": "tt_025C_1v80",
                "targets": [{"key": KEY, "kind": "delay", "written": True},
                            {"key": STATE, "kind": "leakage", "written": True},
                            {"key": KEY.replace("delay", "slew"), "kind": "slew", "written": False}]}
    (tmp_path / "sweep.json").write_text(json.dumps(document))
    joblib.dump(models, tmp_path / "models.joblib")
    return tmp_path


def test_prediction_against_a_hand_figure(folder):
    found = predict.predict(folder, 1.6, 50.0)
    delay, state = found["targets"]
    # 1e-10 + 1e-12 * 50 - 1e-11 * 1.6 by hand
    assert delay["value"] == pytest.approx(1.34e-10, rel=1e-9) and delay["unit"] == "s"
    # KAPWR: -4e-12 + 1.6 * 1e-11 / 3, VPB 0.5e-12
    assert state["rails"]["KAPWR"] == pytest.approx(1.3333333e-12, rel=1e-6)
    assert state["value"] == pytest.approx(1.8333333e-12, rel=1e-6)
    assert not found["extrapolated"] and found["extrapolation"] is None
    assert found["left_out"] == [KEY.replace("delay", "slew")]


def test_prediction_names_the_supply_and_temperature_apart(folder):
    # Swapping the two would give 1e-10 + 1e-12 * 1.6 - 1e-11 * 50 here
    assert predict.predict(folder, 1.6, 50.0)["targets"][0]["value"] != pytest.approx(1e-10 + 1.6e-12 - 5e-10)


def run(*arguments):
    return CliRunner().invoke(main, list(arguments))


def test_cli_inside_the_box_prints_every_target_without_a_warning(folder):
    result = run("predict", str(folder), "--at", "1.6V,50C")
    assert result.exit_code == 0, result.output
    assert result.stderr == ""
    assert f"{KEY}  134 ps" in result.stdout and "1.83333 pA (KAPWR 1.333, VPB 0.5)" in result.stdout
    assert "1 targets were left out" in result.stdout


@pytest.mark.parametrize("at, flagged", [("1.8V,100C", False), ("1.8V,100.1C", True), ("1.801V,50C", True),
                                         ("1.6V,-0.1C", True)])
def test_cli_flags_a_point_past_each_limit(folder, at, flagged):
    result = run("predict", str(folder), "--at", at, "--json")
    assert result.exit_code == 0, result.output
    data = json.loads(result.stdout)
    assert data["extrapolated"] is flagged
    warnings = [line for line in result.stderr.splitlines() if line]
    assert len(warnings) == (1 if flagged else 0)
    if flagged:
        assert warnings[0].startswith("avers: warning: ") and "is extrapolated: " in warnings[0]
        assert data["extrapolation"] in warnings[0]


@pytest.mark.parametrize("arguments, message", [
    (["--at", "1.6,50"], "point '1.6,50' is not of the form 1.55V,85C"),
    (["--at", "0V,50C"], "supply 0 V must be above 0 V"),
    (["--at", "1.6V,-300C"], "must be above absolute zero"),
])
def test_cli_garbled_point_is_one_line(folder, arguments, message):
    result = run("predict", str(folder), *arguments)
    assert result.exit_code == 1
    lines = [line for line in result.stderr.splitlines() if line]
    assert len(lines) == 1 and lines[0].startswith("avers: error: ") and message in lines[0]


def test_cli_missing_or_garbled_folder_is_one_line(tmp_path, folder):
    result = run("predict", str(tmp_path / "none"), "--at", "1.6V,50C")
    assert result.exit_code == 1 and "sweep.json does not exist" in result.stderr
    (folder / "models.joblib").write_bytes(b"garbled")
    result = run("predict", str(folder), "--at", "1.6V,50C")
    assert result.exit_code == 1 and "cannot be read" in result.stderr
    assert len([line for line in result.stderr.splitlines() if line]) == 1


def test_written_target_without_a_model_fails(folder):
    models = joblib.load(folder / "models.joblib")
    del models[STATE]
    joblib.dump(models, folder / "models.joblib")
    with pytest.raises(predict.PredictError, match="no model is stored"):
        predict.predict(folder, 1.6, 50.0)


def test_parse_point_keeps_what_a_corner_name_cannot_hold():
    assert kit.parse_point("1.555V,85.5C", "point") == (1.555, 85.5)
    with pytest.raises(kit.KitError, match="whole number of 10 mV"):
        kit.parse_at("1.555V,85C")
