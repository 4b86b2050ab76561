import json

from avers import build, characterise, constraint, jobs, kit, spice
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


# LATCH CONSTRAINT JOBS

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def fake_build(monkeypatch, tmp_path, constraint_value):
    """A latch build whose arc jobs pass with made-up tables and whose constraint jobs give constraint_value."""
    from test_liberty import made_up_latch

    model = made_up_latch()
    tables = {table.timing_type: table for table in model.constraints}
    model.constraints = []
    light = spice.Result([], cached=False, wall_seconds=1.0, load_seconds=0.5)
    names = []

    def run_all(given, *arguments, **options):
        names.extend(name for name, _, _ in given)
        answers = {}
        for name, function, arguments in given:
            if function is constraint.run:
                answers[name] = constraint_value(tables[arguments[2].timing_type])
            else:
                answers[name] = ({}, light, {"coarse": 0, "predicted": 0, "fallback": 0})
        return answers

    monkeypatch.setattr(jobs, "run_all", run_all)
    monkeypatch.setattr(characterise, "assemble", lambda *arguments: model)
    summary = build.library([LATCH], CORNER, "kit", tmp_path, 1, command="avers lib test")
    return summary, names


def test_constraint_jobs_are_queued_first_and_their_tables_written(tmp_path, monkeypatch):
    def passed(table):
        check = {"timing_type": table.timing_type, "table": "rise_constraint", "passed": True}
        record = {"job": f"{table.timing_type}-round1", "cached": False, "wall_s": 2.0, "load_s": 1.0,
                  "measured_s": 0.5, "analysis_s": 1.5, "windows": {}, "trials": 12, "set_aside": []}
        return constraint.Result(table, [check], 3, 12, [record])

    summary, names = fake_build(monkeypatch, tmp_path, passed)
    assert [name.rsplit("-", 1)[1] for name in names[:3]] == ["setup_falling", "hold_falling", "min_pulse_width"]
    assert summary.written == [LATCH] and not summary.failed
    report = json.loads(summary.path.with_suffix(".json").read_text())
    assert [item["timing_type"] for item in report["cells"][LATCH]["constraints"]] == [
        "setup_falling", "hold_falling", "min_pulse_width"]
    assert [check["timing_type"] for check in report["cells"][LATCH]["direct_checks"]] == [
        "setup_falling", "hold_falling", "min_pulse_width"]
    assert "timing_type : hold_falling;" in summary.path.read_text()
    assert summary.simulated_jobs == 2 + 3


def test_failed_constraint_job_leaves_the_latch_out(tmp_path, monkeypatch):
    def failed(table):
        if table.timing_type == "hold_falling":
            return characterise.CharacteriseError("hold_falling: direct check failed: rise_constraint at 0.5, 0.5")
        return constraint.Result(table, [], 1, 1, [])

    summary, _ = fake_build(monkeypatch, tmp_path, failed)
    assert summary.written == []
    assert "direct check failed" in summary.failed[LATCH]
    assert not summary.path.exists()
