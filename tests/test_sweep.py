import json
from pathlib import Path

import numpy as np
import pytest

from avers import characterise, gate, kit, regress, sample, spice, sweep

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
REFERENCE = "tt_025C_1v80"


@pytest.fixture(scope="module")
def design():
    return sample.design(sample.Box((1.4, 1.95), (-40.0, 125.0)), 16, 7)


@pytest.fixture(scope="module")
def planned(design):
    cell, path = characterise.load_cell(CELL, "kit")
    points = sweep.points(design, REFERENCE)[:2]
    return cell, sweep.plan(cell, path, points, "tt", REFERENCE, Path("build"))


# POINTS AND JOBS

def test_reference_point_inside_the_box_or_not(design):
    names = [point.name for point in sweep.points(design, REFERENCE)]
    assert names[-1] == sweep.REFERENCE and len(names) == 16 + 20 + 1
    outside = sample.design(sample.Box((1.4, 1.75), (-40.0, 125.0)), 16, 7)
    last = sweep.points(outside, REFERENCE)[-1]
    assert (last.name, last.role, last.vdd, last.temp) == (sweep.REFERENCE, sweep.REFERENCE, 1.8, 25.0)


def test_blocks_share_the_points():
    points = list(range(51))
    parts = sweep.blocks(points, 18, 480)
    assert [len(part) for part in parts] == [26, 25]
    assert sum(parts, []) == points
    assert sweep.blocks(points, 18, 18 * 51) == [points]
    assert len(sweep.blocks(points, 1000, 480)) == 51


def test_subgrid_positions_and_short_axis():
    assert sweep.subgrid(np.arange(7.0), "index_1", CELL) == [0.0, 3.0, 6.0]
    with pytest.raises(sweep.SweepError, match="index_2 has 6 points"):
        sweep.subgrid(np.arange(6.0), "index_2", CELL)


def test_plan_steps_every_point_and_subgrid_position(planned):
    cell, jobs = planned
    arcs = [step for job in jobs for step in job.steps if step.kind == "arc"]
    assert len(arcs) == 2 * 9 * 2
    assert {step.keys["position"] for step in arcs} == {(row, column) for row in (1, 4, 7) for column in (1, 4, 7)}
    for step in arcs:
        point = step.keys["point"]
        assert f"option temp={spice.number(point.temp)}\n" in step.text
        assert f"alter VRAIL_KAPWR = {spice.number(point.vdd)}" in step.text
        assert "i(VRAIL_" not in step.text
        assert f"avers_width / {sweep.EDGE_POINTS}\n" in step.text and sweep.EDGE_POINTS < characterise.EDGE_POINTS
        assert f"(avers_samples gt {sweep.EDGE_SAMPLES} - 0.5)" in step.text and step.keys["edge_samples"] == 25
    leakage = [step for job in jobs for step in job.steps if step.kind == "leakage"]
    assert len(leakage) == 2 * len(cell.states)


def test_temperature_check_steps_differ_by_the_option_line(design):
    cell, path = characterise.load_cell(CELL, "kit")
    points = sweep.points(design, REFERENCE)
    looped, alone = sweep.temperature_jobs(cell, path, points, "tt", REFERENCE, Path("build"))
    step = looped.steps[-1]
    point = step.keys["point"]
    assert abs(point.temp - 25.0) == max(abs(other.temp - 25.0) for other in points if other.role == "train")
    assert looped.steps[0].keys["point"].temp != point.temp
    assert ".temp 25\n" in looped.deck and f".temp {spice.number(point.temp)}\n" in alone.deck
    assert "option temp" not in alone.steps[0].text


# MEASUREMENT

def _waveform(step, corner, delay=20e-12):
    time = np.linspace(0, 2e-9, 4001)
    start = 10e-12
    slew = 40e-12
    rising = step.keys["input_edge"] == "rise"
    v_in = np.clip((time - start) / slew, 0, 1) * corner.vdd
    v_out = np.clip((time - start - delay) / slew, 0, 1) * corner.vdd
    if not rising:
        v_in = corner.vdd - v_in
    if step.keys["output_edge"] == "fall":
        v_out = corner.vdd - v_out
    return np.column_stack([time, v_in, v_out, np.zeros_like(time)])


def _fake(job, cell, temp_offset=0.0, columns=None, drop=None):
    lines, waveforms = [], {}
    for step in job.steps:
        if step.number == drop:
            continue
        corner = step.keys["point"].corner("tt")
        line = {"kind": step.kind, "step": str(step.number), "temp": str(corner.temp + temp_offset)}
        for rail, voltage in characterise.rail_voltages(cell, corner).items():
            line[f"v_{rail}"] = str(voltage)
            line[f"i_{rail}"] = "-1e-12"
        lines.append(line)
        if step.waveform:
            data = _waveform(step, corner)
            waveforms[step.waveform] = data if columns is None else data[:, :columns]
    return spice.Result(lines, waveforms)


def test_fake_results_measure(planned):
    cell, jobs = planned
    arc_job = jobs[-1]
    figures = sweep.measure_job(arc_job, cell, "tt", _fake(arc_job, cell))
    delay, transition = figures[0]
    assert delay == pytest.approx(20e-12, rel=1e-3)
    leakage_job = jobs[0]
    currents = sweep.measure_job(leakage_job, cell, "tt", _fake(leakage_job, cell))[0]
    assert set(currents) == {"VPWR", "KAPWR", "VPB"} and currents["KAPWR"] == pytest.approx(1e-12)


def test_missing_result_line_names_the_step(planned):
    cell, jobs = planned
    with pytest.raises(sweep.SweepError, match=r"-sweep-A-00 step 3 \(A .* (train|held)-\d+ at .*\): no result line"):
        sweep.measure_job(jobs[-1], cell, "tt", _fake(jobs[-1], cell, drop=3))


def test_empty_result_fails(planned):
    cell, jobs = planned
    with pytest.raises(sweep.SweepError, match="step 0 .*no result line"):
        sweep.measure_job(jobs[-1], cell, "tt", spice.Result([], {}))


def test_garbled_waveform_fails(planned):
    cell, jobs = planned
    with pytest.raises(sweep.SweepError, match="step 0 .*3 columns, not 4"):
        sweep.measure_job(jobs[-1], cell, "tt", _fake(jobs[-1], cell, columns=3))


def test_wrong_temperature_fails(planned):
    cell, jobs = planned
    with pytest.raises(sweep.SweepError, match=r"step 0 .*ngspice ran at"):
        sweep.measure_job(jobs[0], cell, "tt", _fake(jobs[0], cell, temp_offset=0.01))


def test_garbled_current_fails(planned):
    cell, jobs = planned
    result = _fake(jobs[0], cell)
    result.lines[1]["i_KAPWR"] = "nan"
    with pytest.raises(sweep.SweepError, match="step 1 .*KAPWR is nan"):
        sweep.measure_job(jobs[0], cell, "tt", result)


def test_collect_refuses_a_point_measured_twice(planned):
    cell, jobs = planned
    figures = {job.name: sweep.measure_job(job, cell, "tt", _fake(job, cell)) for job in jobs}
    timings, leakages = sweep.collect(cell, jobs, figures)
    assert len(timings) == 2 * 2 * 9 and len(leakages) == len(cell.states)
    with pytest.raises(sweep.SweepError, match="measured twice at point train-000"):
        sweep.collect(cell, jobs + [jobs[-1]], figures)


# OPTION TEMP CROSS-CHECK

@pytest.mark.parametrize("factor, passed", [(1.0009, True), (1.0011, False), (0.9989, False)])
def test_temperature_check_limit(design, factor, passed):
    cell, path = characterise.load_cell(CELL, "kit")
    looped, alone = sweep.temperature_jobs(cell, path, sweep.points(design, REFERENCE), "tt", REFERENCE,
                                           Path("build"))
    loop_figures = {looped.steps[-1].number: (100e-12 * factor, 50e-12)}
    deck_figures = {alone.steps[-1].number: (100e-12, 50e-12)}
    assert sweep.temperature_check(looped, alone, loop_figures, deck_figures)["passed"] is passed


# GATE AND ROWS

class Constant:
    def __init__(self, value):
        self.value = value

    def predict(self, features):
        return np.full(len(features), self.value)


def _target(values):
    edge = sweep.ArcEdge(type("Arc", (), {"related_pin": "A", "output": "Y"})(), {}, "rise", "fall")
    target = sweep.Timing(CELL, edge, "delay", (4, 4))
    target.values = dict(values)
    return target


def _fitted(value):
    choice = regress.Choice("planted", {"planted": 0.0}, {"planted": 1})
    return regress.Fitted("timing", regress.TimingModel(Constant(value), "planted"), {regress.TIMING: choice})


def _held(count=4):
    return [sweep.Point(f"held-{index:03d}", "held", 1.4 + 0.1 * index, 10.0 * index) for index in range(count)]


def test_planted_fit_that_misses_is_left_out_and_needs_its_row():
    held = _held()
    target = _target({point.name: 100e-12 for point in held})
    passing = sweep.judge(target, _fitted(104e-12), held)
    missing = sweep.judge(target, _fitted(106e-12), held)
    assert passing["written"] and passing["miss"] is None
    assert not missing["written"] and "1.2 times the bound" in missing["miss"]

    document = {"targets": [missing]}
    row = f"brief:sweep:{target.key}"
    problems = gate.pending_rows(document, {}).problems
    assert len(problems) == 1 and "has no row" in problems[0]
    assert gate.pending_rows(document, {row: "held-out error 1.2 times the bound"}).problems == []
    stale = gate.pending_rows({"targets": [passing]}, {row: "held-out error 1.2 times the bound"}).problems
    assert len(stale) == 1 and "passes; drop it" in stale[0]
    unknown = gate.pending_rows(document, {row: "x", "brief:sweep:nocell/A-Y/fall/delay_4_4": "x"}).problems
    assert len(unknown) == 1 and "names no target" in unknown[0]
    assert "narrow it" in gate.pending_rows(document, {row: "x", "brief:sweep": "x"}).problems[0]


def test_regate_fails_a_written_model_that_misses():
    held = _held()
    target = _target({point.name: 100e-12 for point in held})
    record = sweep.judge(target, _fitted(104e-12), held)
    document = {"points": [{"name": point.name, "role": "held", "vdd": point.vdd, "temp": point.temp}
                           for point in held], "targets": [record]}
    assert gate.held_out(document, {target.key: _fitted(104e-12)}).problems == []
    problems = gate.held_out(document, {target.key: _fitted(94.9e-12)}).problems
    assert len(problems) == 1 and "written, but its held-out error is 1.02 times the bound" in problems[0]
    assert "no model is stored" in gate.held_out(document, {}).problems[0]
    record["written"] = False
    assert "sweep left out" in gate.held_out(document, {target.key: _fitted(104e-12)}).problems[0]


def test_pending_list_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("brief:runtime   not built\n\nbrief:sweep:x/y/leakage   held-out error 2 times the bound\n")
    assert gate.read_pending(path) == {"brief:runtime": "not built",
                                       "brief:sweep:x/y/leakage": "held-out error 2 times the bound"}
    path.write_text("brief:runtime\n")
    with pytest.raises(gate.GateError, match="line 1: row 'brief:runtime' gives no reason"):
        gate.read_pending(path)
    with pytest.raises(gate.GateError, match="does not exist"):
        gate.read_pending(tmp_path / "none")


def test_gate_refuses_missing_and_garbled_folders(tmp_path):
    with pytest.raises(gate.GateError, match="sweep.json does not exist"):
        gate.load(tmp_path)
    (tmp_path / "sweep.json").write_text("{")
    (tmp_path / "models.joblib").write_bytes(b"garbled")
    with pytest.raises(gate.GateError, match="is not JSON"):
        gate.load(tmp_path)
    (tmp_path / "sweep.json").write_text(json.dumps({"points": []}))
    with pytest.raises(gate.GateError, match="cannot be read"):
        gate.load(tmp_path)


# CROSS-CHECK AGAINST AVERS LIB

def _library(path, value, index_1, index_2):
    rows = ", ".join('"' + ", ".join(f"{value * (1 + row + column):.7g}" if (row, column) != (1, 1) else f"{value:.7g}"
                                      for column in range(3)) + '"' for row in range(3))
    path.write_text(f"""library (avers_tt_025C_1v80) {{
  time_unit : "1ns";
  cell ({CELL}) {{
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
        cell_fall (table_3x3) {{
          index_1 ("{index_1[2]:.7g}, {index_1[3]:.7g}, {index_1[4]:.7g}");
          index_2 ("{index_2[2]:.7g}, {index_2[3]:.7g}, {index_2[4]:.7g}");
          values ({rows});
        }}
      }}
    }}
  }}
}}
""")


def _centre_document(swept):
    record = {"key": f"{CELL}/A-Y/fall/delay_4_4", "cell": CELL, "kind": "delay", "arc_edge": "A-Y/fall",
              "position": [4, 4], "values": {"reference": swept}}
    return {"reference_corner": REFERENCE, "targets": [record],
            "points": [{"name": "reference", "role": "reference", "vdd": 1.8, "temp": 25.0}]}


@pytest.mark.parametrize("swept, problems", [(0.1231e-9 * 1.0009, 0), (0.1231e-9 * 1.0011, 1),
                                             (0.1231e-9 * 0.9989, 1)])
def test_library_cross_check_limit(tmp_path, swept, problems):
    from avers import header
    index_1, index_2 = header.grid(header.cell(REFERENCE, CELL), "Y", "A")
    _library(tmp_path / "avers.lib", 0.1231, index_1, index_2)
    outcome = gate.library(_centre_document(swept), tmp_path / "avers.lib")
    assert len(outcome.lines) == 1 and len(outcome.problems) == problems


def test_library_cross_check_cannot_run(tmp_path):
    from avers import header
    with pytest.raises(gate.GateError, match="does not exist; build it with avers lib at tt_025C_1v80"):
        gate.library(_centre_document(1e-10), tmp_path / "avers.lib")
    index_1, index_2 = header.grid(header.cell(REFERENCE, CELL), "Y", "A")
    _library(tmp_path / "avers.lib", 0.1231, index_1 * 1.01, index_2)
    with pytest.raises(gate.GateError, match="has no entry at index_1"):
        gate.library(_centre_document(1e-10), tmp_path / "avers.lib")
    document = _centre_document(1e-10)
    document["points"] = []
    with pytest.raises(gate.GateError, match="no run at its reference corner"):
        gate.library(document, tmp_path / "avers.lib")


def test_temperature_cross_check_read_again():
    check = {"cell": CELL, "arc_edge": "A-Y/fall", "vdd": 1.4, "temp": 125.0,
             "delay": {"option_temp_s": 100.09e-12, "dot_temp_s": 100e-12},
             "slew": {"option_temp_s": 50e-12, "dot_temp_s": 50e-12}}
    assert gate.temperature({"cross_checks": {"temperature": check}}).problems == []
    check["slew"]["option_temp_s"] = 50.06e-12
    assert len(gate.temperature({"cross_checks": {"temperature": check}}).problems) == 1
    with pytest.raises(gate.GateError, match="no option temp cross-check"):
        gate.temperature({"cross_checks": {}})


# COMMAND LINE

@pytest.mark.parametrize("options, message", [
    (["--vdd", "1.95:1.4"], "must be below"),
    (["--vdd", "1.4-1.95"], "is not of the form LO:HI"),
    (["--vdd", "0:1.8"], "0 V"),
    (["--temp", "-273.15:25"], "absolute zero"),
    (["--samples", "15"], "15"),
    (["--samples", "401"], "401"),
])
def test_bad_box_is_one_line_and_writes_nothing(tmp_path, options, message):
    from test_cli import one_error_line, run
    cells = tmp_path / "cells.txt"
    cells.write_text(CELL + "\n")
    line = one_error_line(run("--out", str(tmp_path / "build"), "sweep", str(cells), *options))
    assert message in line
    assert not (tmp_path / "build" / "sweep").exists()


def test_box_outside_the_kit_is_flagged():
    low, high = kit.supply_range()
    assert sweep.box_extrapolation(sample.Box((low, high), (-40.0, 125.0))) == ""
    assert "supply" in sweep.box_extrapolation(sample.Box((low - 0.001, high), (-40.0, 125.0)))
    assert "temperature" in sweep.box_extrapolation(sample.Box((low, high), (-40.0, 125.1)))


def test_folder_name_follows_the_box(design):
    assert sweep.folder_name(design, "tt") == "tt_1.4-1.95V_-40-125C_16s_seed7"


def test_later_errors_are_caught_once_loaded():
    from avers import cli, gate as gate_module, regress as regress_module, report, sample as sample_module
    caught = cli.errors()
    for error in (sample_module.SampleError, sweep.SweepError, regress_module.RegressError, report.ReportError,
                  gate_module.GateError):
        assert error in caught
