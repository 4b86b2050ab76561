import json
from pathlib import Path

import numpy as np
import pytest

from avers import characterise, constraint, discover, header, kit, measure
from avers.characterise import CharacteriseError, ConstraintTable
from avers.constraint import Bracket, Outcome, Point
from avers.logic import Storage
from avers.measure import MeasureError

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CORNER = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases"
VDD = 1.8
TIME = np.linspace(0.0, 2e-9, 4001)        # 0.5 ps a point
HIGH_LATCH = Storage("D", "E", 1, "Q", "n", {"n": 1}, {"Q": 1})
LOW_LATCH = Storage("D", "E", 0, "Q", "n", {"n": 1}, {"Q": 1})


@pytest.fixture(scope="module")
def shipped():
    return header.read(CORNER)


def ramp(middle, width, rising):
    """Linear full-swing edge crossing half the supply at `middle`."""
    level = np.clip((TIME - middle) / width + 0.5, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def bump(middle, width, height):
    return np.clip(1 - np.abs(TIME - middle) / width, 0.0, 1.0) * height


# SETUP CRITERION

def setup_trial(shipped, q, relaxed=100e-12):
    data = ramp(0.5e-9, 20e-12, True)
    enable = ramp(1.0e-9, 20e-12, False)
    return constraint.judge_setup(TIME, data, enable, q, VDD, shipped, "rise", "fall", relaxed)


def test_setup_delay_just_inside_the_push_out_passes(shipped):
    outcome = setup_trial(shipped, ramp(0.5e-9 + 109.8e-12, 30e-12, True))
    assert outcome.passed
    assert outcome.delay == pytest.approx(109.8e-12)
    assert outcome.time == pytest.approx(0.5e-9)


def test_setup_delay_just_past_the_push_out_fails(shipped):
    outcome = setup_trial(shipped, ramp(0.5e-9 + 110.2e-12, 30e-12, True))
    assert not outcome.passed
    assert outcome.delay == pytest.approx(110.2e-12)


def test_setup_with_q_back_at_the_old_value_fails(shipped):
    q = np.minimum(ramp(0.6e-9, 30e-12, True), ramp(0.9e-9, 30e-12, False))
    outcome = setup_trial(shipped, q)
    assert not outcome.passed
    assert outcome.delay is None
    assert outcome.final == pytest.approx(0.0)


def test_setup_with_d_falling_takes_q_falling(shipped):
    data = ramp(0.5e-9, 20e-12, False)
    enable = ramp(1.0e-9, 20e-12, False)
    q = ramp(0.5e-9 + 80e-12, 30e-12, False)
    outcome = constraint.judge_setup(TIME, data, enable, q, VDD, shipped, "fall", "fall", 100e-12)
    assert outcome.passed and outcome.delay == pytest.approx(80e-12)


def test_relaxed_trial_gives_its_delay(shipped):
    outcome = setup_trial(shipped, ramp(0.6e-9, 30e-12, True), relaxed=None)
    assert outcome.passed and outcome.delay == pytest.approx(100e-12)


def test_relaxed_trial_with_q_settling_after_the_closing_edge_is_an_error(shipped):
    with pytest.raises(MeasureError, match="relaxed trial"):
        setup_trial(shipped, ramp(1.05e-9, 30e-12, True), relaxed=None)


def test_setup_without_a_d_crossing_is_an_error(shipped):
    data = np.zeros_like(TIME)
    enable = ramp(1.0e-9, 20e-12, False)
    with pytest.raises(MeasureError, match="never crosses"):
        constraint.judge_setup(TIME, data, enable, ramp(0.6e-9, 30e-12, True), VDD, shipped, "rise", "fall", 1e-10)


def test_setup_with_q_already_at_the_new_value_is_an_error(shipped):
    with pytest.raises(MeasureError, match="starts at"):
        setup_trial(shipped, np.full_like(TIME, VDD))


def test_setup_with_q_at_neither_rail_at_the_end_is_an_error(shipped):
    q = np.clip((TIME - 0.6e-9) / 10e-9, 0, 1) * VDD
    with pytest.raises(MeasureError, match="neither rail"):
        setup_trial(shipped, q)


def test_setup_with_too_few_points_is_an_error(shipped):
    keep = slice(0, None, 500)
    data, enable = ramp(0.5e-9, 20e-12, True), ramp(1.0e-9, 20e-12, False)
    q = ramp(0.6e-9, 30e-12, True)
    with pytest.raises(MeasureError, match="fewer than"):
        constraint.judge_setup(TIME[keep], data[keep], enable[keep], q[keep], VDD, shipped, "rise", "fall", 1e-10)


def test_setup_with_columns_of_unequal_length_is_an_error(shipped):
    data, enable = ramp(0.5e-9, 20e-12, True), ramp(1.0e-9, 20e-12, False)
    with pytest.raises(MeasureError, match="one length"):
        constraint.judge_setup(TIME, data, enable[:-1], ramp(0.6e-9, 30e-12, True), VDD, shipped, "rise", "fall",
                               1e-10)


# HOLD CRITERION

def hold_trial(shipped, q, data_edge="rise"):
    data = ramp(1.1e-9, 20e-12, data_edge == "rise")
    enable = ramp(1.0e-9, 20e-12, False)
    return constraint.judge_hold(TIME, data, enable, q, VDD, shipped, data_edge, "fall")


@pytest.mark.parametrize("data_edge", ["rise", "fall"])
def test_hold_with_q_moving_just_under_a_tenth_of_the_supply_passes(shipped, data_edge):
    move = bump(1.2e-9, 50e-12, 0.0999 * VDD)
    outcome = hold_trial(shipped, move if data_edge == "rise" else VDD - move, data_edge)
    assert outcome.passed
    assert outcome.excursion == pytest.approx(0.0999)
    assert outcome.time == pytest.approx(0.1e-9)


@pytest.mark.parametrize("data_edge", ["rise", "fall"])
def test_hold_with_q_moving_just_over_a_tenth_of_the_supply_fails(shipped, data_edge):
    move = bump(1.2e-9, 50e-12, 0.1001 * VDD)
    outcome = hold_trial(shipped, move if data_edge == "rise" else VDD - move, data_edge)
    assert not outcome.passed
    assert outcome.excursion == pytest.approx(0.1001)


def test_hold_with_q_taking_the_new_value_fails(shipped):
    outcome = hold_trial(shipped, ramp(1.2e-9, 30e-12, True))
    assert not outcome.passed
    assert outcome.excursion == pytest.approx(1.0)


def test_hold_counts_q_only_from_the_closing_edge(shipped):
    outcome = hold_trial(shipped, bump(0.8e-9, 50e-12, 0.3 * VDD))
    assert outcome.passed
    assert outcome.excursion == pytest.approx(0.0)


def test_hold_without_a_closing_edge_is_an_error(shipped):
    data = ramp(1.1e-9, 20e-12, True)
    with pytest.raises(MeasureError, match="never crosses"):
        constraint.judge_hold(TIME, data, np.full_like(TIME, VDD), np.zeros_like(TIME), VDD, shipped, "rise", "fall")


def test_hold_with_q_starting_at_the_wrong_rail_is_an_error(shipped):
    with pytest.raises(MeasureError, match="starts at"):
        hold_trial(shipped, np.full_like(TIME, VDD))


# PULSE WIDTH CRITERION

def pulse_trial(shipped, q, output_edge="rise", wide=200e-12):
    enable = np.maximum(ramp(0.2e-9, 20e-12, False), np.minimum(ramp(0.8e-9, 20e-12, True),
                                                                 ramp(1.2e-9, 20e-12, False)))
    return constraint.judge_pulse(TIME, enable, q, VDD, shipped, "rise", output_edge, wide)


def test_pulse_delay_just_inside_the_push_out_passes(shipped):
    outcome = pulse_trial(shipped, ramp(0.8e-9 + 219.8e-12, 30e-12, True))
    assert outcome.passed
    assert outcome.time == pytest.approx(0.4e-9)


def test_pulse_delay_just_past_the_push_out_fails(shipped):
    assert not pulse_trial(shipped, ramp(0.8e-9 + 220.2e-12, 30e-12, True)).passed


@pytest.mark.parametrize("delay, passed", [(219.8e-12, True), (220.2e-12, False)])
def test_pulse_with_q_falling_keeps_the_same_limit(shipped, delay, passed):
    assert pulse_trial(shipped, ramp(0.8e-9 + delay, 30e-12, False), output_edge="fall").passed is passed


def test_pulse_with_q_left_at_the_old_value_fails(shipped):
    outcome = pulse_trial(shipped, np.full_like(TIME, VDD), output_edge="fall")
    assert not outcome.passed


def test_pulse_that_never_opens_is_an_error(shipped):
    enable = ramp(0.2e-9, 20e-12, False)
    with pytest.raises(MeasureError, match="never crosses"):
        constraint.judge_pulse(TIME, enable, ramp(1.0e-9, 30e-12, True), VDD, shipped, "rise", "rise", 2e-10)


# BISECTION ON A MADE-UP JUDGE

def threshold_judge(thresholds, log):
    def run_round(number, asked):
        log.append((number, {key: list(times) for key, times in asked.items()}))
        return {key: [time >= thresholds[key] for time in times] for key, times in asked.items()}
    return run_round


THRESHOLDS = {"near zero": 0.4e-12, "negative": -213.7e-12, "positive": 1.234e-9}


def test_search_converges_within_the_stop_width_on_the_passing_end():
    brackets = {key: Bracket(-3e-9, 3e-9) for key in THRESHOLDS}
    log = []
    rounds = constraint.search(brackets, threshold_judge(THRESHOLDS, log))
    assert rounds == len(log) <= constraint.ROUND_LIMIT
    for key, bracket in brackets.items():
        assert bracket.lower < THRESHOLDS[key] <= bracket.upper
        assert bracket.upper - bracket.lower <= 0.5 * max(0.05 * abs(bracket.upper), 2e-12)


def test_first_round_tries_both_ends_and_later_rounds_only_the_inside():
    brackets = {"positive": Bracket(-3e-9, 3e-9)}
    log = []
    constraint.search(brackets, threshold_judge(THRESHOLDS, log))
    assert log[0][1]["positive"] == pytest.approx([-3e-9, -1.5e-9, 0.0, 1.5e-9, 3e-9])
    assert all(len(asked["positive"]) == constraint.TRIALS_PER_ROUND for _, asked in log[1:])


def test_written_table_takes_the_passing_end():
    points = {Point("rise_constraint", row, column, 0.1, 0.1, "rise"): Bracket(-1e-10 + row * 1e-11, 2e-10)
              for row in range(2) for column in range(2)}
    for bracket in points.values():
        bracket.checked = True
    tables = constraint.written(points, np.array([0.1, 0.2]), np.array([0.1, 0.2]), 1e-9)
    assert np.all(tables["rise_constraint"] == pytest.approx(0.2))


@pytest.mark.parametrize("rise, fall", [(0.3e-9, 0.2e-9), (0.2e-9, 0.3e-9)])
def test_pulse_width_writes_the_wider_of_q_rising_and_falling(rise, fall):
    brackets = {Point("rise_constraint", 0, None, 0.1, 0.1, "rise"): Bracket(0.0, rise),
                Point("rise_constraint", 0, None, 0.1, 0.1, "fall"): Bracket(0.0, fall)}
    tables = constraint.written(brackets, np.array([0.1]), None, 1e-9)
    assert tables["rise_constraint"][0] == pytest.approx(0.3)


def test_a_table_entry_without_a_bracket_is_an_error():
    brackets = {Point("fall_constraint", 0, 0, 0.1, 0.1, "fall"): Bracket(0.0, 1e-10)}
    with pytest.raises(CharacteriseError, match="fall_constraint"):
        constraint.written(brackets, np.array([0.1, 0.2]), np.array([0.1]), 1e-9)


def test_search_stops_at_the_round_limit_with_an_error():
    brackets = {key: Bracket(-3e-9, 3e-9) for key in THRESHOLDS}
    log = []
    with pytest.raises(CharacteriseError, match="still open after 2 rounds: near zero between") as error:
        constraint.search(brackets, threshold_judge(THRESHOLDS, log), limit=2)
    assert "positive between 1.125e-09 and 1.5e-09 s" in str(error.value)
    assert len(log) == 2


def test_a_failing_end_that_passes_is_an_error():
    brackets = {"positive": Bracket(1.3e-9, 3e-9)}
    with pytest.raises(CharacteriseError, match="positive: the starting bracket's failing end 1.3e-09 s passes"):
        constraint.search(brackets, threshold_judge(THRESHOLDS, []))


def test_a_passing_end_that_fails_is_an_error():
    brackets = {"positive": Bracket(-3e-9, 1.2e-9)}
    with pytest.raises(CharacteriseError, match="positive: the starting bracket's passing end 1.2e-09 s fails"):
        constraint.search(brackets, threshold_judge(THRESHOLDS, []))


def test_a_judge_that_is_not_monotone_is_an_error():
    def run_round(number, asked):
        return {key: [time >= 3e-9 or abs(time) < 1e-15 for time in times] for key, times in asked.items()}
    with pytest.raises(CharacteriseError, match="not monotone"):
        constraint.search({"odd": Bracket(-3e-9, 3e-9)}, run_round)


def test_stop_width_limits():
    wide = Bracket(1e-9 - 25.1e-12, 1e-9, checked=True)
    assert not wide.done
    assert Bracket(1e-9 - 24.9e-12, 1e-9, checked=True).done
    assert not Bracket(10e-12 - 1.01e-12, 10e-12, checked=True).done
    assert Bracket(10e-12 - 0.99e-12, 10e-12, checked=True).done
    assert not Bracket(0.0, 0.5e-12).done


# STIMULUS

def crossing(points, level, direction):
    times = np.array([time for time, _ in points])
    levels = np.array([value for _, value in points])
    dense = np.linspace(0.0, times[-1], 200001)
    return measure.crossing(dense, np.interp(dense, times, levels), level, direction)


def test_narrow_pulse_on_a_slow_ramp_is_a_clipped_triangle(shipped):
    point = Point("rise_constraint", 2, None, 1.5, 1.5, "rise")
    wave = constraint.stimulus("pulse", HIGH_LATCH, point, 0.3e-9, VDD, shipped)
    times = [time for time, _ in wave.enable]
    assert times[0] == 0.0 and all(later > earlier for earlier, later in zip(times, times[1:]))
    printed = [float(word) for word in characterise._pwl(wave.enable).split()[::2]]
    assert all(later > earlier for earlier, later in zip(printed, printed[1:]))

    opening, closing = crossing(wave.enable, 0.5 * VDD, "rise"), crossing(wave.enable, 0.5 * VDD, "fall")
    assert closing - opening == pytest.approx(0.3e-9, abs=1e-15)
    # The 2.5 ns ramps meet at (2.5 + 0.3) / 5 of the supply
    assert max(level for time, level in wave.enable if time > opening - 1e-9) == pytest.approx(0.56 * VDD)


def test_wide_pulse_reaches_the_supply(shipped):
    point = Point("rise_constraint", 2, None, 1.5, 1.5, "fall")
    wave = constraint.stimulus("pulse", HIGH_LATCH, point, 3e-9, VDD, shipped)
    opening, closing = crossing(wave.enable, 0.5 * VDD, "rise"), crossing(wave.enable, 0.5 * VDD, "fall")
    assert closing - opening == pytest.approx(3e-9, abs=1e-15)
    assert max(level for time, level in wave.enable if time > opening) == VDD
    assert wave.data[0][1] == VDD and wave.data[-1][1] == 0.0


def test_narrowest_pulse_still_crosses_the_threshold(shipped):
    point = Point("rise_constraint", 2, None, 1.5, 1.5, "rise")
    lower, _ = constraint.starting_bracket("pulse", HIGH_LATCH, point, VDD, shipped)
    wave = constraint.stimulus("pulse", HIGH_LATCH, point, lower, VDD, shipped)
    opening, closing = crossing(wave.enable, 0.5 * VDD, "rise"), crossing(wave.enable, 0.5 * VDD, "fall")
    assert closing - opening == pytest.approx(lower, abs=1e-15)


def test_active_low_pulse_is_low(shipped):
    point = Point("fall_constraint", 0, None, 0.01, 0.01, "rise")
    wave = constraint.stimulus("pulse", LOW_LATCH, point, 0.2e-9, VDD, shipped)
    levels = [level for _, level in wave.enable]
    assert levels[0] == 0.0 and levels[-1] == VDD and min(levels[2:]) == 0.0


@pytest.mark.parametrize("kind, asked", [("setup", 0.1e-9), ("setup", -0.3e-9), ("hold", 0.1e-9), ("hold", -0.3e-9)])
def test_setup_and_hold_time_between_the_threshold_crossings(shipped, kind, asked):
    point = Point("fall_constraint", 1, 2, 0.5, 1.5, "fall")
    wave = constraint.stimulus(kind, HIGH_LATCH, point, asked, VDD, shipped)
    data, closing = crossing(wave.data, 0.5 * VDD, "fall"), crossing(wave.enable, 0.5 * VDD, "fall")
    measured = closing - data if kind == "setup" else data - closing
    assert measured == pytest.approx(asked, abs=1e-15)
    assert min(time for time, level in wave.data + wave.enable if level not in (0.0, VDD)) > 0


def test_active_low_latch_closes_on_a_rising_enable(shipped):
    point = Point("rise_constraint", 0, 0, 0.01, 0.01, "rise")
    wave = constraint.stimulus("setup", LOW_LATCH, point, 0.1e-9, VDD, shipped)
    assert wave.enable[0][1] == 0.0 and wave.enable[-1][1] == VDD


# DIRECT CHECK VERDICT

def outcome(passed):
    return Outcome(passed, 0.0)


def test_verdict_needs_every_trial_above_to_pass_and_one_below_to_fail():
    assert constraint.verdict([outcome(True), outcome(True)], [outcome(True), outcome(False)])
    assert constraint.verdict([outcome(True)], [outcome(False), outcome(True)])
    assert not constraint.verdict([outcome(True), outcome(False)], [outcome(False)])
    assert not constraint.verdict([outcome(False), outcome(True)], [outcome(False)])
    assert not constraint.verdict([outcome(True)], [outcome(True), outcome(True)])


def test_verdict_without_trials_is_an_error():
    with pytest.raises(CharacteriseError, match="above and below"):
        constraint.verdict([], [outcome(False)])


def test_a_failed_direct_check_is_an_error_naming_the_table():
    checks = [{"table": "rise_constraint", "index_1": 0.5, "index_2": 0.5, "value": 0.1, "margin": 0.005,
               "passed": True, "trials": []},
              {"table": "fall_constraint", "index_1": 0.5, "index_2": 0.5, "value": 0.2, "margin": 0.01,
               "passed": False, "trials": [{"side": "below", "edge": "fall", "passed": True}]}]
    with pytest.raises(CharacteriseError, match="fall_constraint at 0.5, 0.5: value 0.2, margin 0.01, below"):
        constraint.raise_failed("job", checks)
    constraint.raise_failed("job", checks[:1])


# PLAN

@pytest.fixture(scope="module")
def kit_latch():
    return discover.discover_kit(LATCH)


def test_plan_takes_the_kit_grid_and_the_first_q_load(kit_latch, tmp_path):
    corner = kit.parse_corner_name(CORNER)
    setup = next(item for item in kit_latch.constraints if item.timing_type == "setup_falling")
    work = constraint.plan(kit_latch, corner, setup, tmp_path / "cell.spice", tmp_path, CORNER)
    assert list(work.index_1) == [0.01, 0.5, 1.5] and list(work.index_2) == [0.01, 0.5, 1.5]
    assert len(work.points) == 18
    assert work.loads == {"Q": pytest.approx(0.0005e-12)}
    pulse = next(item for item in kit_latch.constraints if item.timing_type == "min_pulse_width")
    work = constraint.plan(kit_latch, corner, pulse, tmp_path / "cell.spice", tmp_path, CORNER)
    assert work.index_2 is None and {point.table for point in work.points} == {"rise_constraint"}
    assert len(work.points) == 6


def test_a_constraint_on_the_other_edge_is_an_error(kit_latch, tmp_path):
    wrong = discover.Constraint("D", "SLEEP_B", "setup_rising")
    with pytest.raises(CharacteriseError, match="closing edge"):
        constraint.plan(kit_latch, kit.parse_corner_name(CORNER), wrong, tmp_path, tmp_path, CORNER)


def test_a_waveform_without_four_columns_is_an_error(kit_latch, tmp_path):
    corner = kit.parse_corner_name(CORNER)
    work = constraint.plan(kit_latch, corner, kit_latch.constraints[0], tmp_path, tmp_path, CORNER)
    with pytest.raises(MeasureError, match="3 columns"):
        constraint.judge(work, work.points[0], np.zeros((20, 3)), 1e-10)


def fake_run(kit_latch, tmp_path, line):
    corner = kit.parse_corner_name(CORNER)
    work = constraint.plan(kit_latch, corner, kit_latch.constraints[1], tmp_path, tmp_path, CORNER)
    steps = [constraint._step(work, 0, work.points[0], 0.1e-9)]
    data = np.column_stack([TIME, ramp(1.1e-9, 20e-12, True), ramp(1.0e-9, 20e-12, False), np.zeros_like(TIME)])
    result = characterise.spice.Result([line] if line else [], {"step0.dat": data})
    return constraint._measure(work, "fake", steps, {}, result)


def test_a_trial_with_its_result_line_checks_its_echo(kit_latch, tmp_path):
    line = {"kind": "constraint", "step": "0", "temp": "25", "v_VGND": "0", "v_VNB": "0", "v_VPB": "1.8",
            "v_VPWR": "1.8"}
    outcomes, _ = fake_run(kit_latch, tmp_path, line)
    assert outcomes[0].passed
    with pytest.raises(CharacteriseError, match="fake step 0 .*ngspice ran at 27.0 C, not 25"):
        fake_run(kit_latch, tmp_path, dict(line, temp="27"))


def test_a_trial_without_its_result_line_is_an_error(kit_latch, tmp_path):
    with pytest.raises(CharacteriseError, match="fake step 0 .*no result line"):
        fake_run(kit_latch, tmp_path, None)


def test_a_cell_without_a_latch_is_an_error(tmp_path):
    inverter = discover.discover_kit("sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
    item = discover.Constraint("A", "A", "min_pulse_width", "Y")
    with pytest.raises(CharacteriseError, match="has none"):
        constraint.plan(inverter, kit.parse_corner_name(CORNER), item, tmp_path, tmp_path, CORNER)


def test_tasks_name_one_job_a_constraint_and_collect_raises_a_failed_one(kit_latch, tmp_path):
    corner = kit.parse_corner_name(CORNER)
    tasks = constraint.tasks(kit_latch, corner, tmp_path, tmp_path, CORNER)
    assert [name for name, _, _ in tasks] == [f"{LATCH}-{CORNER}-{timing_type}"
                                              for timing_type in ("setup_falling", "hold_falling", "min_pulse_width")]
    assert all(function is constraint.run for _, function, _ in tasks)
    answers = {name: index for index, (name, _, _) in enumerate(tasks)}
    assert constraint.collect(kit_latch, corner, answers) == [0, 1, 2]
    answers[tasks[1][0]] = CharacteriseError("hold went wrong")
    with pytest.raises(CharacteriseError, match="hold went wrong"):
        constraint.collect(kit_latch, corner, answers)


# DIRECT CHECK ON THE CELL

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    cell, path = characterise.load_cell(LATCH, "extracted", root)
    return cell, path, root


def measured_table(work, shift=None):
    """The bisection's tables from tests/cases, with one middle entry moved by a number of margins."""
    recorded = json.loads((CASES / "inputisolatch_1_tt_025C_1v80_constraints.json").read_text())
    tables = {name: np.array(values) for name, values in recorded[work.constraint.timing_type].items()}
    if shift:
        name, margins = shift
        value = tables[name][1, 1]
        tables[name][1, 1] = value + margins * max(0.05 * abs(value), 0.002)
    return ConstraintTable(work.constraint.pin, work.constraint.related_pin, work.constraint.timing_type, None,
                           work.index_1, work.index_2, tables)


@pytest.mark.parametrize("timing_type", ["setup_falling", "hold_falling"])
def test_direct_check_holds_the_measured_tables(extracted, timing_type):
    cell, path, root = extracted
    item = next(item for item in cell.constraints if item.timing_type == timing_type)
    work = constraint.plan(cell, kit.parse_corner_name(CORNER), item, path, root, CORNER)
    records = []
    checks = constraint.direct_check(work, measured_table(work), records)
    assert [check["table"] for check in checks] == ["rise_constraint", "fall_constraint"]
    for check in checks:
        above = next(trial for trial in check["trials"] if trial["side"] == "above")
        below = next(trial for trial in check["trials"] if trial["side"] == "below")
        assert check["passed"] and above["passed"] and not below["passed"]
        assert above["time"] - below["time"] == pytest.approx(2 * check["margin"], rel=1e-6)
        if timing_type == "setup_falling":
            assert above["delay"] <= 1.1 * above["reference_delay"]
        else:
            assert above["excursion"] <= 0.1 < below["excursion"]
    assert len(records) == 1 and records[0]["trials"] == (6 if timing_type == "setup_falling" else 4)


def test_direct_check_fails_a_value_three_margins_too_small(extracted):
    cell, path, root = extracted
    item = next(item for item in cell.constraints if item.timing_type == "setup_falling")
    work = constraint.plan(cell, kit.parse_corner_name(CORNER), item, path, root, CORNER)
    checks = constraint.direct_check(work, measured_table(work, ("fall_constraint", -3)), [])
    assert [check["passed"] for check in checks] == [True, False]
    with pytest.raises(CharacteriseError, match="direct check failed: fall_constraint at 0.5, 0.5"):
        constraint.raise_failed(work.name, checks)
