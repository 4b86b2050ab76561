import json

from avers import build, characterise, jobs, kit
from test_liberty import INVERTER, made_up_model

CORNER = kit.Corner("tt", 1.8, 25.0)


def test_reference_corner_is_chosen_once_per_build(tmp_path, monkeypatch):
    """A reference other than the rule's own shows that every step takes the one handed down."""
    calls = []

    def reference_corner(corner):
        calls.append(corner)
        return "tt_100C_1v80"

    tasks = []

    def run_all(given, *arguments, **options):
        tasks.extend(given)
        return {name: RuntimeError("not run") for name, _, _ in given}

    monkeypatch.setattr(characterise, "reference_corner", reference_corner)
    monkeypatch.setattr(jobs, "run_all", run_all)
    summary = build.library([INVERTER], CORNER, "kit", tmp_path, 1, command="avers lib test")
    assert calls == [CORNER]
    assert tasks and all(arguments[0].reference == "tt_100C_1v80" for _, _, arguments in tasks)
    assert list(summary.failed) == [INVERTER]
    assert not (tmp_path / "lib").exists()


def test_report_names_the_reference_and_the_extrapolation():
    models = [made_up_model(INVERTER)]
    inside = build.report(CORNER, models, {}, "tt_025C_1v80")
    assert inside["reference_corner"] == "tt_025C_1v80"
    assert inside["extrapolated"] is False and inside["extrapolation"] is None
    hot = build.report(kit.Corner("tt", 1.8, 126.0), models, {}, "tt_100C_1v80")
    assert hot["reference_corner"] == "tt_100C_1v80"
    assert hot["extrapolated"] is True
    assert hot["extrapolation"] == "temperature 126 C is outside -40 to 125 C"
    assert '"extrapolated": true' in json.dumps(hot)
