import numpy as np
import pytest

from avers import header, measure
from avers.measure import MeasureError

VDD = 1.8


@pytest.fixture(scope="module")
def shipped():
    return header.read("tt_025C_1v80")


def still(time):
    """A supply that draws nothing, for runs whose energy is not under test."""
    return [(VDD, np.zeros_like(time))]


def ramp(start, stop, rising, count=201):
    time = np.linspace(0.0, 100e-12, count)
    level = np.clip((time - start) / (stop - start), 0.0, 1.0) * VDD
    return time, level if rising else VDD - level


# CROSSINGS

def test_rising_crossings_at_50_20_80():
    time, values = ramp(10e-12, 60e-12, rising=True)
    assert measure.crossing(time, values, 0.5 * VDD, "rise") == pytest.approx(35e-12)
    assert measure.crossing(time, values, 0.2 * VDD, "rise") == pytest.approx(20e-12)
    assert measure.crossing(time, values, 0.8 * VDD, "rise") == pytest.approx(50e-12)


def test_falling_crossings_at_50_20_80():
    time, values = ramp(20e-12, 40e-12, rising=False)
    assert measure.crossing(time, values, 0.5 * VDD, "fall") == pytest.approx(30e-12)
    assert measure.crossing(time, values, 0.8 * VDD, "fall") == pytest.approx(24e-12)
    assert measure.crossing(time, values, 0.2 * VDD, "fall") == pytest.approx(36e-12)


def test_wrong_direction_never_crosses():
    time, values = ramp(10e-12, 60e-12, rising=True)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(time, values, 0.5 * VDD, "fall")


def test_flat_waveform_never_crosses():
    time = np.linspace(0.0, 1e-9, 50)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(time, np.full(50, 0.1), 0.9, "rise")


def test_last_crossing_is_taken_after_a_glitch():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert measure.crossing(time, values, 0.9, "rise") == pytest.approx(3.5)


def test_garbled_direction():
    time, values = ramp(10e-12, 60e-12, rising=True)
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 0.9, "up")


# EDGES

def test_inverting_edge(shipped):
    time, v_in = ramp(10e-12, 40e-12, rising=True, count=2001)
    _, v_out = ramp(30e-12, 70e-12, rising=False, count=2001)
    current = np.zeros_like(time)
    result = measure.edge(time, v_in, v_out, current, "rise", "fall", VDD, shipped, still(time))
    assert result.delay == pytest.approx(50e-12 - 25e-12)
    assert result.transition == pytest.approx(0.6 * 40e-12)


def test_edge_with_too_few_points_fails(shipped):
    time = np.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])
    v_in = np.array([0.0, 0.9, 1.8, 1.8, 1.8])
    v_out = np.array([1.8, 1.8, 0.9, 0.0, 0.0])
    with pytest.raises(MeasureError, match="time points"):
        measure.edge(time, v_in, v_out, np.zeros(5), "rise", "fall", VDD, shipped, still(time))


def edge_with_points(count):
    """A falling output from 30 to 70 ps with exactly count time points between its 80% and 20% crossings."""
    time = np.concatenate([[0.0, 10e-12, 20e-12, 30e-12], np.linspace(38.5e-12, 61.5e-12, count),
                           [70e-12, 80e-12, 90e-12, 100e-12]])
    v_in = np.clip((time - 10e-12) / 20e-12, 0.0, 1.0) * VDD
    v_out = VDD - np.clip((time - 30e-12) / 40e-12, 0.0, 1.0) * VDD
    return time, v_in, v_out


@pytest.mark.parametrize("count, needed, fails", [(24, 25, True), (25, 25, False), (24, 20, False),
                                                  (19, 20, True)])
def test_points_on_the_edge_just_either_side_of_the_limit(shipped, count, needed, fails):
    time, v_in, v_out = edge_with_points(count)
    if fails:
        with pytest.raises(MeasureError, match=f"only {count} time points on the output edge, fewer than {needed}"):
            measure.timing(time, v_in, v_out, "rise", "fall", VDD, shipped, edge_samples=needed)
    else:
        delay, transition = measure.timing(time, v_in, v_out, "rise", "fall", VDD, shipped, edge_samples=needed)
        assert delay == pytest.approx(50e-12 - 20e-12)
        assert transition == pytest.approx(0.6 * 40e-12)


def test_charge_is_the_integral_of_current(shipped):
    time, v_in = ramp(10e-12, 40e-12, rising=True, count=2001)
    _, v_out = ramp(30e-12, 70e-12, rising=False, count=2001)
    current = np.where((time > 10e-12) & (time < 40e-12), -1e-4, 0.0)
    result = measure.edge(time, v_in, v_out, current, "rise", "fall", VDD, shipped, still(time))
    assert result.charge == pytest.approx(-1e-4 * 30e-12, rel=0.01)


# ECHO CHECK

RAILS = {"VPWR": 1.8, "VGND": 0.0}


def line(**changes):
    fields = {"kind": "arc", "step": "4", "temp": "25", "v_VPWR": "1.8", "v_VGND": "0"}
    fields.update(changes)
    return fields


def test_echo_accepts_matching_line():
    measure.check_echo(line(), 25.0, RAILS)


@pytest.mark.parametrize("changes, message", [
    ({"temp": "27"}, "ngspice ran at 27.0 C, not 25.0 C"),
    ({"temp": "25.01"}, "not 25.0 C"),
    ({"v_VPWR": "1.6"}, "VPWR was 1.6 V, not 1.8 V"),
    ({"v_VGND": "0.00001"}, "VGND was"),
    ({"temp": ""}, "no readable temperature"),
    ({"v_VPWR": "nan?"}, "no readable voltage of VPWR"),
])
def test_echo_rejects_forged_line(changes, message):
    with pytest.raises(MeasureError, match=message):
        measure.check_echo(line(**changes), 25.0, RAILS)


def test_echo_rejects_missing_rail():
    fields = line()
    del fields["v_VGND"]
    with pytest.raises(MeasureError, match="VGND"):
        measure.check_echo(fields, 25.0, RAILS)


# SOURCE POWER

def test_source_power_signs():
    power = measure.source_power({"i_VPWR": "-2e-12", "i_VGND": "2e-12", "i_A": "1e-15"},
                                 {"VPWR": 1.8, "VGND": 0.0, "A": 1.8})
    assert power["VPWR"] == pytest.approx(3.6e-12)
    assert power["VGND"] == 0.0
    assert power["A"] == pytest.approx(-1.8e-15)


def test_source_power_missing_current():
    with pytest.raises(MeasureError, match="KAPWR"):
        measure.source_power({"i_VPWR": "-2e-12"}, {"VPWR": 1.8, "KAPWR": 1.8})


def test_source_currents_are_drawn_from_each_source():
    currents = measure.source_currents({"i_VPWR": "-2e-12", "i_VGND": "2e-12", "i_A": "0"}, ["VPWR", "VGND", "A"])
    assert currents == {"VPWR": pytest.approx(2e-12), "VGND": pytest.approx(-2e-12), "A": 0.0}
    assert str(currents["A"]) == "0.0"


@pytest.mark.parametrize("line, message", [
    ({"step": "4", "i_VPWR": "-2e-12"}, "step 4: no readable current of KAPWR"),
    ({"step": "4", "i_VPWR": "-2e-12", "i_KAPWR": "two"}, "step 4: no readable current of KAPWR"),
    ({"step": "4", "i_VPWR": "-2e-12", "i_KAPWR": "inf"}, "step 4: the current of KAPWR is inf"),
])
def test_source_currents_of_a_damaged_line(line, message):
    with pytest.raises(MeasureError, match=message):
        measure.source_currents(line, ["VPWR", "KAPWR"])


# OUTPUT AT ITS RAILS

@pytest.mark.parametrize("offset, fails", [(0.179, False), (0.181, True)])
def test_output_must_start_within_a_tenth_of_the_supply_of_its_rail(shipped, offset, fails):
    time, v_in = ramp(10e-12, 40e-12, rising=True, count=2001)
    _, v_out = ramp(30e-12, 70e-12, rising=False, count=2001)
    v_out = np.where(time < 30e-12, VDD - offset, v_out)
    if fails:
        with pytest.raises(MeasureError, match="the output before its edge is 1.619 V"):
            measure.edge(time, v_in, v_out, np.zeros_like(time), "rise", "fall", VDD, shipped, still(time))
    else:
        measure.edge(time, v_in, v_out, np.zeros_like(time), "rise", "fall", VDD, shipped, still(time))


@pytest.mark.parametrize("offset, fails", [(0.179, False), (0.181, True)])
def test_output_must_end_within_a_tenth_of_the_supply_of_its_rail(shipped, offset, fails):
    time, v_in = ramp(10e-12, 40e-12, rising=True, count=2001)
    _, v_out = ramp(30e-12, 70e-12, rising=True, count=2001)
    v_out = np.where(time > 70e-12, VDD - offset, v_out)
    if fails:
        with pytest.raises(MeasureError, match="the output at the end of the run"):
            measure.edge(time, v_in, v_out, np.zeros_like(time), "rise", "rise", VDD, shipped, still(time))
    else:
        measure.edge(time, v_in, v_out, np.zeros_like(time), "rise", "rise", VDD, shipped, still(time))


def test_charge_is_taken_from_the_start_of_the_measured_edge(shipped):
    # A writing sequence before 20 ps draws charge that the measured edge must not count
    time, v_in = ramp(30e-12, 50e-12, rising=True, count=2001)
    _, v_out = ramp(40e-12, 80e-12, rising=False, count=2001)
    current = np.where(time < 20e-12, 5e-4, np.where((time > 30e-12) & (time < 50e-12), -1e-4, 0.0))
    result = measure.edge(time, v_in, v_out, current, "rise", "fall", VDD, shipped, still(time), start=25e-12)
    assert result.charge == pytest.approx(-1e-4 * 20e-12, rel=0.01)
    whole = measure.edge(time, v_in, v_out, current, "rise", "fall", VDD, shipped, still(time))
    assert whole.charge == pytest.approx(5e-4 * 20e-12 - 1e-4 * 20e-12, rel=0.02)


# INPUT CHARGE WITH NO OUTPUT EDGE

def test_input_charge_of_a_falling_input():
    time, v_in = ramp(10e-12, 40e-12, rising=False, count=2001)
    current = np.where((time > 10e-12) & (time < 40e-12), 1e-4, 0.0)
    assert measure.input_charge(time, v_in, current, "fall", VDD) == pytest.approx(1e-4 * 30e-12, rel=0.01)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_charge_of_an_input_that_does_not_make_its_edge_fails(edge):
    time, v_in = ramp(10e-12, 40e-12, rising=edge == "fall", count=2001)
    with pytest.raises(MeasureError, match="the input at the start of the run"):
        measure.input_charge(time, v_in, np.zeros_like(time), edge, VDD)


def test_input_charge_of_a_run_cut_short_fails():
    with pytest.raises(MeasureError, match="fewer than two time points"):
        measure.input_charge(np.array([0.0]), np.array([1.8]), np.array([0.0]), "fall", VDD)


# SUPPLY ENERGY

def pulse(time, start, stop, current, tail=0.0):
    """A supply current of fixed size between start and stop, and tail from stop to the end of the run."""
    return np.where((time >= start) & (time < stop), current, np.where(time >= stop, tail, 0.0))


def test_energy_of_a_current_pulse_against_hand_figure():
    time = np.linspace(0.0, 100e-12, 2001)
    # 1 mA drawn for 20 ps from 1.8 V is 36 fJ; ngspice's current into the + node reads -1 mA
    energy = measure.supply_energy(time, [(VDD, pulse(time, 20e-12, 40e-12, -1e-3))])
    assert energy == pytest.approx(1.8 * 1e-3 * 20e-12, rel=0.01)


def test_energy_adds_the_supplies_and_a_ground_rail_adds_nothing():
    time = np.linspace(0.0, 100e-12, 2001)
    supplies = [(VDD, pulse(time, 20e-12, 40e-12, -1e-3)), (VDD, pulse(time, 50e-12, 60e-12, -2e-3)),
                (0.0, pulse(time, 20e-12, 60e-12, 5e-3))]
    assert measure.supply_energy(time, supplies) == pytest.approx(1.8 * (1e-3 * 20e-12 + 2e-3 * 10e-12), rel=0.01)


def test_energy_returned_to_a_supply_is_negative():
    time = np.linspace(0.0, 100e-12, 2001)
    assert measure.supply_energy(time, [(VDD, pulse(time, 20e-12, 40e-12, 1e-3))]) < 0


def test_energy_is_taken_from_the_start_of_the_measured_edge():
    time = np.linspace(0.0, 100e-12, 2001)
    current = pulse(time, 5e-12, 15e-12, -3e-3) + pulse(time, 50e-12, 70e-12, -1e-3)
    assert measure.supply_energy(time, [(VDD, current)], start=30e-12) == pytest.approx(1.8 * 1e-3 * 20e-12,
                                                                                        rel=0.01)


# 36 fJ moved by the pulse from 20 ps. A tail of P watts from 40 to 100 ps, held 100 ps more, adds
# P * 100 ps, and over the second half past the edge (60 to 100 ps) it adds P * 40 ps. The looser of the
# two, P * 40 ps <= 0.005 * (36 fJ + P * 60 ps), is P <= 4.534 uW, a current of 2.519 uA from 1.8 V.
@pytest.mark.parametrize("tail, fails", [(-2.47e-6, False), (-2.57e-6, True), (2.57e-6, True)])
def test_power_left_at_the_end_just_either_side_of_half_a_percent(tail, fails):
    time = np.linspace(0.0, 100e-12, 2001)
    supplies = [(VDD, pulse(time, 20e-12, 40e-12, -1e-3, tail))]
    if fails:
        with pytest.raises(MeasureError, match="has not settled"):
            measure.supply_energy(time, supplies, edge_start=20e-12)
    else:
        measure.supply_energy(time, supplies, edge_start=20e-12)


def test_a_tail_held_as_long_again_decides_where_the_second_half_holds_the_edge():
    # The edge fills the second half past its start, so only the tail's mean power can settle the run
    time = np.linspace(0.0, 100e-12, 2001)
    current = pulse(time, 60e-12, 90e-12, -1e-3, -1e-9)
    assert measure.supply_energy(time, [(VDD, current)], edge_start=0.0) == pytest.approx(1.8 * 1e-3 * 30e-12,
                                                                                          rel=0.01)


@pytest.mark.parametrize("scale, fails", [(0.98, False), (1.02, True)])
def test_a_tail_that_falls_as_one_over_t_just_either_side_of_half_a_percent(scale, fails):
    # Held as long again such a tail never settles, so the second half past the edge decides. From 20 to
    # 40 ps the pulse moves 36 fJ, and k / t from 40 to 100 ps adds k * ln(100 / 60) past the half at 60 ps.
    # With the tail's own share of the energy moved, k * ln(100 / 60) <= 0.005 * (36 fJ + k * ln(100 / 40)).
    time = np.linspace(0.0, 100e-12, 20001)
    limit = 0.005 * 36e-15 / (np.log(100 / 60) - 0.005 * np.log(100 / 40))
    power = np.where(time >= 40e-12, scale * limit / np.maximum(time, 40e-12), 0.0)
    current = pulse(time, 20e-12, 40e-12, -1e-3) - power / VDD
    if fails:
        with pytest.raises(MeasureError, match="has not settled"):
            measure.supply_energy(time, [(VDD, current)], edge_start=20e-12)
    else:
        measure.supply_energy(time, [(VDD, current)], edge_start=20e-12)


@pytest.mark.parametrize("share, fails", [(0.0009, False), (0.0011, True)])
def test_a_long_flat_tail_just_either_side_of_a_thousandth_of_the_peak(share, fails):
    # Over 1 ns the flat tail adds far more than 0.5% either way, so only its level against the peak decides
    time = np.linspace(0.0, 1e-9, 20001)
    current = pulse(time, 20e-12, 40e-12, -1e-3, -share * 1e-3)
    if fails:
        with pytest.raises(MeasureError, match="has not settled"):
            measure.supply_energy(time, [(VDD, current)], edge_start=20e-12)
    else:
        measure.supply_energy(time, [(VDD, current)], edge_start=20e-12)


def test_a_tail_that_rings_about_zero_is_settled():
    # The trapezoidal method rings in source currents, point by point about the settled value
    time = np.linspace(0.0, 100e-12, 2001)
    ringing = np.where(time >= 40e-12, 5e-6 * (-1.0) ** np.arange(len(time)), 0.0)
    current = pulse(time, 20e-12, 40e-12, -1e-3) + ringing
    assert measure.supply_energy(time, [(VDD, current)]) == pytest.approx(1.8 * 1e-3 * 20e-12, rel=0.01)


def test_a_run_that_draws_nothing_has_no_energy():
    time = np.linspace(0.0, 100e-12, 11)
    assert measure.supply_energy(time, [(VDD, np.zeros(11))]) == 0.0


@pytest.mark.parametrize("supplies, message", [
    ([], "no supply source"),
    ([(VDD, np.full(2001, np.nan))], "not finite"),
])
def test_garbled_supply_fails(supplies, message):
    time = np.linspace(0.0, 100e-12, 2001)
    with pytest.raises(MeasureError, match=message):
        measure.supply_energy(time, supplies)


def test_energy_of_a_run_cut_short_fails():
    time = np.linspace(0.0, 100e-12, 11)
    with pytest.raises(MeasureError, match="fewer than two time points"):
        measure.supply_energy(time, [(VDD, np.zeros(11))], start=95e-12)


def test_output_edge_carries_its_energy_and_window(shipped):
    time, v_in = ramp(10e-12, 40e-12, rising=True, count=2001)
    _, v_out = ramp(30e-12, 70e-12, rising=False, count=2001)
    result = measure.edge(time, v_in, v_out, np.zeros_like(time), "rise", "fall", VDD, shipped,
                          [(VDD, pulse(time, 20e-12, 40e-12, -1e-3))], start=5e-12)
    assert result.energy == pytest.approx(1.8 * 1e-3 * 20e-12, rel=0.01)
    assert result.window == pytest.approx(95e-12)


def test_hidden_edge_gives_charge_and_energy():
    time, v_in = ramp(10e-12, 40e-12, rising=False, count=2001)
    current = pulse(time, 10e-12, 40e-12, 1e-4)
    result = measure.hidden_edge(time, v_in, current, "fall", VDD, [(VDD, pulse(time, 20e-12, 30e-12, -2e-3))])
    assert result.charge == pytest.approx(1e-4 * 30e-12, rel=0.01)
    assert result.energy == pytest.approx(1.8 * 2e-3 * 10e-12, rel=0.01)
    assert result.window == pytest.approx(100e-12)


# LATCH STATE AND WRITTEN BIT

def latch_line(**changes):
    fields = {"kind": "leakage", "step": "1", "v_Q": "1.8", "v_D": "0", "v_SLEEP_B": "0",
              "end_a_476_47#": "4e-05", "end_a_629_21#": "1.8"}
    fields.update(changes)
    return {key: value for key, value in fields.items() if value is not None}


OUTPUTS = {"Q": 1.8}
INPUTS = {"D": 0.0, "SLEEP_B": 0.0}
WRITTEN = {"a_476_47#": 0.0, "a_629_21#": 1.8}


@pytest.mark.parametrize("changes", [{}, {"v_Q": "1.621"}, {"v_D": "0.0000009"}, {"v_SLEEP_B": "-0.0000009"}])
def test_state_accepts_line_within_limits(changes):
    measure.check_state(latch_line(**changes), OUTPUTS, INPUTS, 1.8)


@pytest.mark.parametrize("changes, message", [
    ({"v_Q": "1.619"}, "output Q was 1.619 V, not within 0.18 V of 1.8 V"),
    ({"v_Q": "0"}, "output Q was 0.0 V"),
    ({"v_Q": "nan"}, "output Q was nan V"),
    ({"v_D": "0.0000011"}, "input D was 1.1e-06 V, not 0.0 V"),
    ({"v_SLEEP_B": "1.8"}, "input SLEEP_B was 1.8 V"),
    ({"v_Q": None}, "no readable voltage of Q"),
    ({"v_D": None}, "no readable voltage of D"),
    ({"v_Q": "1.8V"}, "no readable voltage of Q"),
])
def test_state_rejects_forged_line(changes, message):
    with pytest.raises(MeasureError, match=message):
        measure.check_state(latch_line(**changes), OUTPUTS, INPUTS, 1.8)


def test_state_low_output_limit():
    measure.check_state(latch_line(v_Q="0.179"), {"Q": 0.0}, INPUTS, 1.8)
    with pytest.raises(MeasureError, match="output Q was 0.181 V"):
        measure.check_state(latch_line(v_Q="0.181"), {"Q": 0.0}, INPUTS, 1.8)


@pytest.mark.parametrize("changes", [{}, {"end_a_476_47#": "0.179"}, {"end_a_629_21#": "1.621"}])
def test_written_accepts_opposite_rails(changes):
    measure.check_written(latch_line(**changes), WRITTEN, 1.8)


@pytest.mark.parametrize("changes, message", [
    ({"end_a_476_47#": "1.8"}, "left storage node a_476_47# at 1.8 V, not within 0.18 V of 0.0 V"),
    ({"end_a_629_21#": "0"}, "left storage node a_629_21# at 0.0 V, not within 0.18 V of 1.8 V"),
    ({"end_a_476_47#": "0.9", "end_a_629_21#": "0.9"}, "left storage node a_476_47# at 0.9 V"),
    ({"end_a_476_47#": "0.181"}, "a_476_47# at 0.181 V"),
    ({"end_a_629_21#": "1.619"}, "a_629_21# at 1.619 V"),
    ({"end_a_629_21#": None}, "no readable voltage of storage node a_629_21#"),
    ({"end_a_476_47#": "$avers_end_0"}, "no readable voltage of storage node a_476_47#"),
])
def test_written_rejects_nodes_off_their_rails(changes, message):
    with pytest.raises(MeasureError, match=message):
        measure.check_written(latch_line(**changes), WRITTEN, 1.8)
