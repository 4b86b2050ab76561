import json
from pathlib import Path

import numpy as np
import pytest

from avers import bench, characterise, header, kit, measure, spice, sweep

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
ISOLATOR = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
SS_REFERENCE = "ss_100C_1v60"
RECORDED = Path(__file__).parent / "cases" / "isobufsrc_4_ss_fallback.json"
IMPOSSIBLE_SAMPLES = 1_000_000
SAMPLES_ECHO = "window-test samples"
GRID = (np.array([0.02, 0.2, 0.6]), np.array([0.002, 0.02, 0.06]))
# Both runs step at a sixtieth of the edge width or finer, so they agree far inside this
SECOND_RUN_TOLERANCE = 0.005


# NEIGHBOURS

def test_load_neighbours_extrapolate_a_line_exactly():
    slews, loads = np.array([0.1, 0.2, 0.4]), np.array([1.0, 2.0, 5.0, 11.0])
    points = characterise.neighbours(1, 3, slews, loads)
    assert [position for position, _ in points] == [(1, 2), (1, 1)]
    line = {column: 3.0 + 0.5 * load for column, load in enumerate(loads)}
    assert sum(weight * line[column] for (_, column), weight in points) == pytest.approx(line[3])


def test_slew_neighbours_in_the_first_two_columns():
    slews, loads = np.array([0.1, 0.3, 0.4, 1.0]), np.array([1.0, 2.0, 5.0])
    points = characterise.neighbours(3, 1, slews, loads)
    assert [position for position, _ in points] == [(2, 1), (1, 1)]
    line = {row: 7.0 - 2.0 * slew for row, slew in enumerate(slews)}
    assert sum(weight * line[row] for (row, _), weight in points) == pytest.approx(line[3])


def test_the_first_points_of_a_sweep_have_no_prediction():
    slews, loads = np.array([0.1, 0.2, 0.4]), np.array([1.0, 2.0, 5.0])
    assert characterise.neighbours(0, 0, slews, loads) is None
    assert characterise.neighbours(0, 1, slews, loads) is None
    assert characterise.neighbours(1, 0, slews, loads) is None
    plane = characterise.neighbours(1, 1, slews, loads)
    assert sorted(plane) == [((0, 0), -1.0), ((0, 1), 1.0), ((1, 0), 1.0)]


# TIMINGS FROM NGSPICE'S OUTPUT

STDOUT = """Netlist loading time= 9.5
Subckt and Param expansion time= 0.25
Netlist parsing time= 0.25
Transient analysis time = 0
Transient analysis time = 0.5
AVERS kind=arc step=2 window=coarse
Transient analysis time = 0.75
Transient analysis time = 1.0
Transient analysis time = 1.25
Transient analysis time = 2.0
AVERS kind=arc step=3 window=fallback
"""


def test_timings_count_only_the_last_run_of_each_step():
    spent = spice.timings(STDOUT)
    assert spent.load == pytest.approx(10.0)
    assert spent.measured == pytest.approx(0.5 + 0.75)


def test_timings_without_load_lines_give_no_load():
    assert spice.timings("AVERS kind=arc step=1\n").load is None


MARKED = """Netlist loading time= 9.5
Transient analysis time = 0
Transient analysis time = 0.5
avers-timing coarse
Transient analysis time = 0.5
Transient analysis time = 1.5
AVERS kind=arc step=2 window=coarse
Transient analysis time = 1.5
Transient analysis time = 3.5
avers-timing thrown-away
Transient analysis time = 3.5
Transient analysis time = 3.75
avers-timing coarse
Transient analysis time = 3.75
Transient analysis time = 5.0
AVERS kind=arc step=3 window=fallback
"""


def test_timings_part_coarse_and_thrown_away_runs_from_measured_ones():
    spent = spice.timings(MARKED)
    assert (spent.measured, spent.coarse, spent.thrown) == pytest.approx((1.0 + 1.25, 0.5 + 0.25, 2.0))


@pytest.mark.parametrize("mark", ["avers-timing", "avers-timing measured", "avers-timing wasted",
                                  "avers-timing coarse extra"])
def test_unreadable_timing_mark_fails(mark):
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.timings(f"Transient analysis time = 0\nTransient analysis time = 1\n{mark}\n")


def test_timing_mark_without_its_readings_fails():
    with pytest.raises(spice.SpiceError, match="without two transient time readings"):
        spice.timings("Transient analysis time = 1\navers-timing coarse\n")


def test_an_unknown_window_fails_the_job():
    step = arc_step()
    job = characterise.Job("job", INVERTER, "", [step], "tt_025C_1v80")
    result = spice.Result([{"kind": "arc", "step": "0", "window": "guessed"}])
    with pytest.raises(characterise.CharacteriseError, match="unknown window 'guessed'"):
        characterise.window_counts(job, result)


def arc_step():
    return characterise.Step("arc", 0, {}, "", "step0.dat")


# BENCH RECORD

def record(**changes):
    entry = {"job": "job-A", "cached": False, "wall_s": 13.0, "load_s": 9.0, "measured_s": 1.0, "coarse_s": 0.5,
             "thrown_s": 0.0, "analysis_s": 2.0, "windows": {"coarse": 3, "predicted": 20, "fallback": 1}}
    entry.update(changes)
    return entry


def test_bench_prints_the_ratio_and_names_jobs_over_the_target(tmp_path):
    path = tmp_path / "jobs.json"
    path.write_text(json.dumps([record(wall_s=13.1), record(job="job-B", wall_s=13.0)]))
    text = bench.table(bench.read(path))
    assert "1.31" in text and "1.30" in text
    assert text.splitlines()[-2].endswith("target: job-A")


@pytest.mark.parametrize("content, message", [
    (None, "does not exist"),
    ("{not json", "is not JSON"),
    ("[]", "holds no job"),
    ('[{"job": "x"}]', "without job, windows or one of"),
    ('[{"job": "x", "windows": {}, "wall_s": 1, "measured_s": 1, "coarse_s": 0, "cached": false, "load_s": 1}]',
     "thrown_s"),
])
def test_a_missing_or_garbled_jobs_record_fails(tmp_path, content, message):
    path = tmp_path / "jobs.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(bench.BenchError, match=message):
        bench.read(path)


@pytest.mark.parametrize("thrown, verdict", [(0.0998, "within"), (0.1002, "over")])
def test_thrown_away_analysis_just_either_side_of_five_percent(tmp_path, thrown, verdict):
    # 1.0 measured, 0.5 coarse and 0.5 + thrown over two jobs: 0.1 s is 5% of 2.0 s
    path = tmp_path / "jobs.json"
    path.write_text(json.dumps([record(thrown_s=thrown), record(job="job-B", measured_s=0.5 - thrown, coarse_s=0.0)]))
    text = bench.table(bench.read(path))
    assert f"{verdict} the 5% target" in text.splitlines()[-1]


def test_thrown_away_share_counts_both_jobs_in_either_order():
    first, second = record(thrown_s=0.3), record(job="job-B", thrown_s=0.0, measured_s=2.0)
    assert bench.thrown_share([first, second]) == bench.thrown_share([second, first]) == pytest.approx(0.3 / 4.3)


def test_a_cached_job_has_no_timing(tmp_path):
    path = tmp_path / "jobs.json"
    path.write_text(json.dumps([record(cached=True)]))
    with pytest.raises(bench.BenchError, match="from the cache"):
        bench.read(path)


# PREDICTED, COARSE AND FALLBACK WINDOWS IN ONE DECK

@pytest.fixture(scope="module")
def windows(tmp_path_factory):
    """The inverter's arc three times: predicted windows, coarse runs only, and two planted bad predictions."""
    root = tmp_path_factory.mktemp("build")
    cell, path = characterise.load_cell(INVERTER, "extracted", root)
    corner = kit.parse_at("1.8V,25C")
    hdr = header.read("tt_025C_1v80")
    grids = {("Y", "A"): GRID}
    predicted = characterise.arc_steps(cell, corner, hdr, cell.arcs, grids, 0)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "neighbours", lambda *arguments: None)
        coarse = characterise.arc_steps(cell, corner, hdr, cell.arcs, grids, len(predicted))
    planted = characterise.arc_steps(cell, corner, hdr, cell.arcs, grids, 2 * len(predicted))
    short, wide = (next(step for step in planted if step.keys["row"] == row and step.keys["column"] == 4
                        and step.keys["input_edge"] == "rise") for row in (1, 3))
    short.text = plant(short.text, "1e-15", "2e-15")
    wide.text = plant(wide.text, "1e-12", "5e-9")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "neighbours", lambda *arguments: None)
        again = characterise.arc_steps(cell, corner, hdr, cell.arcs, grids, 3 * len(predicted))
    coarse_wide = next(step for step in again if (step.keys["row"], step.keys["column"], step.keys["input_edge"])
                       == (2, 2, "rise"))
    coarse_wide.text = coarse_wide.text.replace("let avers_width = abs(avers_hi - avers_lo)",
                                                "let avers_width = 4 * abs(avers_hi - avers_lo)", 1)
    steps = predicted + coarse + [short, wide, coarse_wide]
    job = characterise.Job("windows", INVERTER, characterise.bench(cell, corner, path, root / "runs" / "windows",
                                                                   "window test", steps, "tt_025C_1v80"), steps, "tt_025C_1v80")
    result, figures = spice.run(job.deck, job.name, job.waveforms,
                                lambda result: characterise.measure_job(job, cell, corner, result),
                                root=root, use_cache=False)
    output = (root / "runs" / "windows" / "ngspice.out").read_text().splitlines()
    return predicted, coarse, (short, wide, coarse_wide, output), result, figures


def plant(text: str, lower: str, upper: str) -> str:
    """A prediction replaced by a window that is far off."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("let avers_lo = ") and "avers_lo_" in line:
            lines[index] = f"let avers_lo = {lower}"
        elif line.startswith("let avers_hi = ") and "avers_hi_" in line:
            lines[index] = f"let avers_hi = {upper}"
    return "\n".join(lines)


def window_of(result, step):
    return next(line["window"] for line in result.lines if line.get("step") == str(step.number))


def step_output(output: list[str], step) -> list[str]:
    """ngspice's lines after the previous step's result line, up to this step's."""
    end = next(index for index, line in enumerate(output) if line.startswith(f"AVERS kind=arc step={step.number} "))
    start = max((index for index, line in enumerate(output[:end]) if line.startswith("AVERS ")), default=-1)
    return output[start + 1:end]


def marks(output: list[str], step) -> list[str]:
    return [line.split()[1] for line in step_output(output, step) if line.startswith(spice.TIMING_MARK)]


def test_only_the_first_points_of_each_sweep_run_coarse(windows):
    predicted, coarse, _, result, _ = windows
    job = characterise.Job("windows", INVERTER, "", predicted, "tt_025C_1v80")
    assert characterise.window_counts(job, result) == {"coarse": 6, "predicted": 44, "fallback": 0}
    assert {window_of(result, step) for step in coarse} == {"coarse"}


def test_predicted_windows_match_coarse_runs(windows):
    predicted, coarse, _, _, figures = windows
    for first, second in zip(predicted, coarse):
        one, two = figures[first.number], figures[second.number]
        assert one.delay == pytest.approx(two.delay, rel=SECOND_RUN_TOLERANCE)
        assert one.transition == pytest.approx(two.transition, rel=SECOND_RUN_TOLERANCE)


def test_a_coarse_window_with_too_few_points_runs_again_from_its_own_edge(windows):
    predicted, coarse, planted, result, figures = windows
    step, output = planted[2], planted[3]
    assert window_of(result, step) == "coarse"
    assert marks(output, step) == ["coarse", "thrown-away"]
    same = next(other for other in coarse if (other.keys["row"], other.keys["column"], other.keys["input_edge"])
                == (2, 2, "rise"))
    assert figures[step.number].delay == pytest.approx(figures[same.number].delay, rel=SECOND_RUN_TOLERANCE)
    assert figures[step.number].transition == pytest.approx(figures[same.number].transition,
                                                            rel=SECOND_RUN_TOLERANCE)


@pytest.mark.parametrize("which", [0, 1], ids=["tail too short", "too few points on the edge"])
def test_a_bad_prediction_falls_back_to_the_coarse_run(windows, which):
    predicted, coarse, planted, result, figures = windows
    step = planted[which]
    assert window_of(result, step) == "fallback"
    same = next(other for other in coarse if (other.keys["row"], other.keys["column"], other.keys["input_edge"])
                == (step.keys["row"], step.keys["column"], step.keys["input_edge"]))
    assert figures[step.number].delay == pytest.approx(figures[same.number].delay, rel=1e-9)
    assert figures[step.number].transition == pytest.approx(figures[same.number].transition, rel=1e-9)


# RECORDED SS FALLBACK AND A STEP THAT NEVER MEETS ITS POINTS

@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    """isobufsrc_4's A fall at the last sweep position at ss, 1.76 V, 30 C: planted, unplanted, impossible."""
    root = tmp_path_factory.mktemp("recorded")
    record = json.loads(RECORDED.read_text())
    cell, path = characterise.load_cell(ISOLATOR, "kit")
    hdr = header.read(SS_REFERENCE)
    shipped = header.cell(SS_REFERENCE, ISOLATOR)
    point = sweep.Point("recorded", "train", 1.76, 30.0)
    edge = next(edge for edge in sweep.arc_edges(cell) if edge.label == "A-X/fall")

    # Failed prediction, then the recorded step for the fallback's first measured run
    planted = sweep.edge_steps(cell, point, "ss", hdr, shipped, edge, 0)[-1]
    planted.text = plant_width(plant(planted.text, "1e-15", "2e-15"), "set avers_window = fallback",
                               record["time_step_ps"] * 1e-12 * sweep.EDGE_POINTS)
    planted.text = echo_samples(planted.text)
    unplanted = sweep.edge_steps(cell, point, "ss", hdr, shipped, edge, planted.number + 1, positions={(7, 7)})[0]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sweep, "EDGE_SAMPLES", IMPOSSIBLE_SAMPLES)
        impossible = sweep.edge_steps(cell, point, "ss", hdr, shipped, edge, unplanted.number + 1,
                                      positions={(1, 1)})[0]

    # Each test measures only its own steps, because the impossible step fails its measurement
    steps = [planted, unplanted, impossible]
    deck = characterise.bench(cell, kit.parse_corner_name(SS_REFERENCE), path, root / "runs" / "recorded",
                              "window test", steps, SS_REFERENCE)
    job = characterise.Job("recorded", ISOLATOR, deck, steps, SS_REFERENCE)
    result, _ = spice.run(job.deck, job.name, job.waveforms, lambda result: None, root=root, use_cache=False)
    output = (root / "runs" / "recorded" / "ngspice.out").read_text().splitlines()
    return record, cell, hdr, (planted, unplanted, impossible), result, output


def plant_width(text: str, after: str, width: float) -> str:
    """The first window after a given line set to a fixed width (s) in place of its edge times' own."""
    head, line, tail = text.partition(after)
    found = "let avers_width = abs(avers_hi - avers_lo)"
    assert line and found in tail, f"no '{found}' after '{after}'"
    return head + line + tail.replace(found, f"let avers_width = {spice.number(width)}", 1)


def echo_samples(text: str) -> str:
    """Every measured run made to print its points on the edge."""
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if line.startswith("let avers_ok = (avers_mlo gt 0)"):
            lines.append(f'echo "{SAMPLES_ECHO} $&avers_samples"')
    return "\n".join(lines)


def edge_times(step, data, hdr, vdd: float) -> tuple[float, float]:
    edge = step.keys["output_edge"]
    levels = [hdr.threshold(f"slew_{side}_threshold_pct_{edge}") * vdd for side in ("lower", "upper")]
    first, last = sorted(measure.crossing(data[:, 0], data[:, 2], level, edge) for level in levels)
    return first, last


def test_the_recorded_ss_fallback_reaches_its_points_on_a_rerun(recorded):
    record, cell, hdr, (planted, unplanted, _), result, output = recorded
    assert record["points_on_edge"] < sweep.EDGE_SAMPLES
    assert round(record["edge_ns"] * 1e3 / record["time_step_ps"]) == record["points_on_edge"]
    keys = planted.keys
    assert (keys["position"], keys["slew"], keys["load"], keys["input_edge"], keys["output_edge"]) == \
        ((7, 7), 5.0, pytest.approx(0.534068), "fall", "fall")
    assert keys["point"].corner("ss") == kit.Corner("ss", 1.76, 30.0)

    # The prediction is given up unrun, and the planted fallback run holds the recorded points
    assert window_of(result, planted) == "fallback"
    assert marks(output, planted)[:2] == ["coarse", "thrown-away"]
    assert len(marks(output, planted)) <= 3
    samples = [float(line.split()[-1]) for line in step_output(output, planted) if line.startswith(SAMPLES_ECHO)]
    assert samples[0] == record["points_on_edge"] and samples[-1] >= sweep.EDGE_SAMPLES

    job = characterise.Job("recorded", ISOLATOR, "", [planted, unplanted], SS_REFERENCE)
    figures = sweep.measure_job(job, cell, "ss", result)
    data = result.waveforms[planted.waveform]
    first, last = edge_times(planted, data, hdr, 1.76)
    assert np.count_nonzero((data[:, 0] >= first) & (data[:, 0] <= last)) >= sweep.EDGE_SAMPLES
    for one, two in zip(figures[planted.number], figures[unplanted.number]):
        assert one == pytest.approx(two, rel=SECOND_RUN_TOLERANCE)


def test_a_step_that_never_meets_its_points_runs_three_times_then_fails(recorded):
    _, cell, hdr, (_, _, step), result, output = recorded
    assert f"(avers_samples gt {IMPOSSIBLE_SAMPLES} - 0.5)" in step.text
    assert step.keys["edge_samples"] == IMPOSSIBLE_SAMPLES
    assert marks(output, step) == ["coarse", "thrown-away", "thrown-away"]

    # Two readings bracket each run: the coarse one and three measured ones
    readings = [line for line in step_output(output, step) if line.startswith("Transient analysis time")]
    assert len(readings) == 2 * 4

    # The kept run is the second rerun, at half a thirtieth of the edge; 1% covers the edge moving between runs
    data = result.waveforms[step.waveform]
    first, last = edge_times(step, data, hdr, 1.76)
    assert np.diff(data[:, 0]).max() <= (last - first) / (2 * sweep.EDGE_POINTS) * 1.01

    job = characterise.Job("recorded", ISOLATOR, "", [step], SS_REFERENCE)
    with pytest.raises(sweep.SweepError, match=rf"recorded step {step.number} \(A fall -> X fall, slew 0\.\d+, "
                                               rf"load .*fewer than {IMPOSSIBLE_SAMPLES}$"):
        sweep.measure_job(job, cell, "ss", result)
