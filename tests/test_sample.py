import numpy as np
import pytest

from avers import sample
from avers.sample import Box, SampleError

BOX = Box((1.4, 1.95), (-40.0, 125.0))
KIT_SUPPLY = (1.28, 1.95)               # V


def on_edges(points: np.ndarray, box: Box) -> list[tuple[int, str]]:
    found = []
    for index, (v, t) in enumerate(points):
        for edge, hit in (("V lo", v == box.vdd[0]), ("V hi", v == box.vdd[1]),
                          ("T lo", t == box.temp[0]), ("T hi", t == box.temp[1])):
            if hit:
                found.append((index, edge))
    return found


# REPEATABILITY

@pytest.mark.filterwarnings("error")
def test_same_seed_gives_the_same_points():
    first, second = sample.design(BOX, 40, 7), sample.design(BOX, 40, 7)
    assert np.array_equal(first.training, second.training)
    assert np.array_equal(first.held_out, second.held_out)


def test_another_seed_gives_other_points():
    first, second = sample.design(BOX, 40, 7), sample.design(BOX, 40, 8)
    assert np.array_equal(first.training[:8], second.training[:8])
    assert not np.any(np.all(first.training[8:] == second.training[8:], axis=1))
    assert not np.any(np.all(first.held_out[8:] == second.held_out[8:], axis=1))
    assert not np.any(np.all(first.pool == second.pool, axis=1))


@pytest.mark.parametrize("samples", [16, 40, 400])
def test_held_out_and_training_are_disjoint(samples):
    design = sample.design(BOX, samples, 7)
    training = {tuple(point) for point in design.training}
    held_out = {tuple(point) for point in design.held_out}
    pool = {tuple(point) for point in design.pool}
    assert len(training) == samples and len(held_out) == len(design.held_out)
    assert not training & held_out
    assert not pool & (training | held_out) and len(design.pool) == sample.POOL_SIZE
    assert all(sample.inside(BOX, v, t) for v, t in design.pool)


# EDGES, CORNERS AND COUNTS

EIGHT_ON_EDGES = [(0, "V lo"), (1, "V lo"), (2, "V hi"), (3, "V hi"), (4, "T lo"), (5, "T lo"), (6, "T hi"),
                  (7, "T hi")]


@pytest.mark.parametrize("samples, seed", [(16, 7), (40, 7), (40, 8), (400, 7)])
def test_eight_held_out_points_on_the_edges(samples, seed):
    design = sample.design(BOX, samples, seed)
    assert on_edges(design.held_out, BOX) == EIGHT_ON_EDGES


def test_hypercube_points_are_kept_off_the_edges(monkeypatch):
    class Edgy(RepeatingHypercube):
        def __init__(self, d, rng):
            self.held_out = rng >= sample.HELD_OUT_SEED_OFFSET

        def random(self, count):
            if self.held_out:
                rows = self.table[::-1][:count].copy()
                rows[8:12] = [(0.0, 0.3), (1.0, 0.4), (0.6, 0.00001), (0.7, 0.99999)]
            else:
                rows = self.table[:count].copy()
                rows[0:4] = [(0.0, 0.2), (1.0, 0.5), (0.3, 0.0), (0.4, 1.0)]
            return rows

    monkeypatch.setattr(sample.qmc, "LatinHypercube", Edgy)
    design = sample.design(BOX, 40, 7)
    assert on_edges(design.held_out, BOX) == EIGHT_ON_EDGES
    assert all(index < 8 for index, _ in on_edges(design.training, BOX))
    assert design.training[8:12].tolist() == [[1.401, -7.0], [1.949, 42.5], [1.565, -39.9], [1.62, 124.9]]
    assert design.held_out[8:12].tolist() == [[1.401, 9.5], [1.949, 26.0], [1.73, -39.9], [1.785, 124.9]]


def test_corners_and_midpoints_come_first():
    design = sample.design(BOX, 40, 7)
    assert design.training[:8].tolist() == [
        [1.4, -40.0], [1.95, -40.0], [1.4, 125.0], [1.95, 125.0],
        [1.675, -40.0], [1.675, 125.0], [1.4, 42.5], [1.95, 42.5]]
    assert all(index < 8 for index, _ in on_edges(design.training, BOX))


@pytest.mark.parametrize("samples, held_out", [(16, 20), (40, 20), (41, 21), (42, 21), (43, 22), (400, 200)])
def test_counts(samples, held_out):
    design = sample.design(BOX, samples, 7)
    assert design.training.shape == (samples, 2)
    assert design.held_out.shape == (held_out, 2)
    assert (design.box, design.samples, design.seed) == (BOX, samples, 7)


def test_points_are_rounded_to_a_millivolt_and_a_tenth_of_a_degree():
    box = Box((1.40037, 1.9502), (-39.96, 124.04))
    design = sample.design(box, 400, 7)
    points = np.vstack([design.training, design.held_out])
    assert np.allclose(points[:, 0] * 1000, np.round(points[:, 0] * 1000), rtol=0, atol=1e-9)
    assert np.allclose(points[:, 1] * 10, np.round(points[:, 1] * 10), rtol=0, atol=1e-9)
    assert design.training[0].tolist() == [1.4, -40.0]
    assert design.training[3].tolist() == [1.95, 124.0]


def test_names_are_stable_and_unique():
    design = sample.design(BOX, 40, 7)
    names = [name for name, _, _ in design.points()]
    assert names[0] == "train-000" and names[39] == "train-039" and names[40] == "held-000"
    assert len(set(names)) == len(names) == 60
    assert sample.point_name("train", 7) == "train-007"
    assert sample.point_name("held", 3) == "held-003"
    assert design.points()[42] == ("held-002", 1.95, float(design.held_out[2, 1]))
    with pytest.raises(SampleError, match="point kind 'test'"):
        sample.point_name("test", 1)


def test_design_arrays_are_read_only():
    design = sample.design(BOX, 40, 7)
    with pytest.raises(ValueError):
        design.training[0, 0] = 1.8


# RANGES

@pytest.mark.parametrize("text, expected", [
    ("1.4:1.95", (1.4, 1.95)),
    ("-40:125", (-40.0, 125.0)),
    (" -40 : +125 ", (-40.0, 125.0)),
    (".5:1", (0.5, 1.0)),
    ("1e-3:1.95", (0.001, 1.95)),
])
def test_range_is_read(text, expected):
    low, high = sample.parse_range(text, "supply")
    assert (low, high) == expected and isinstance(low, float) and isinstance(high, float)


@pytest.mark.parametrize("text", ["1.4-1.95", "1.4:", ":1.9", "a:b", "1.4:1.6:1.8", "", "1.4 1.95", "1.4V:1.95V"])
def test_garbled_range(text):
    with pytest.raises(SampleError, match=f"supply range '{text}' is not of the form LO:HI") as error:
        sample.parse_range(text, "supply")
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("text, message", [
    ("1.4:1.4", "temperature range '1.4:1.4': LO 1.4 must be below HI 1.4"),
    ("1.95:1.4", "temperature range '1.95:1.4': LO 1.95 must be below HI 1.4"),
    ("1e999:2", "temperature range '1e999:2' holds a number too large"),
])
def test_range_low_not_below_high(text, message):
    with pytest.raises(SampleError, match=message):
        sample.parse_range(text, "temperature")


def test_range_just_wider_than_a_point():
    assert sample.parse_range("1.4:1.4001", "supply") == (1.4, 1.4001)


# BOX LIMITS

@pytest.mark.parametrize("vdd, temp, message", [
    ((0.0, 1.95), (-40.0, 125.0), "supply range 0 to 1.95 V must lie above 0 V"),
    ((-0.1, 1.95), (-40.0, 125.0), "supply range -0.1 to 1.95 V must lie above 0 V"),
    ((1.4, 1.95), (-273.15, 125.0), "temperature range -273.15 to 125 C must lie above absolute zero, -273.15 C"),
    ((1.4, 1.95), (-300.0, 125.0), "temperature range -300 to 125 C must lie above absolute zero"),
    ((1.4, 1.4), (-40.0, 125.0), "supply range 1.4 to 1.4 V: LO must be below HI"),
    ((1.4, 1.95), (125.0, -40.0), "temperature range 125 to -40 C: LO must be below HI"),
    ((1.4,), (-40.0, 125.0), "supply range \\(1.4,\\) is not two numbers"),
    ((1.4, "hot"), (-40.0, 125.0), "supply range \\(1.4, 'hot'\\) is not two numbers"),
    ((1.4, 1.95), (float("nan"), 125.0), "temperature range nan to 125 C must be finite"),
])
def test_box_out_of_bounds_or_garbled(vdd, temp, message):
    with pytest.raises(SampleError, match=message) as error:
        Box(vdd, temp)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("vdd, temp", [
    ((1e-9, 1.95), (-40.0, 125.0)),
    ((1.4, 1.95), (-273.14, 125.0)),
    ((1.4, 1.95), (-273.1499, 125.0)),
])
def test_box_just_inside_its_limits(vdd, temp):
    box = Box(vdd, temp)
    assert box.vdd == vdd and box.temp == temp


def test_supply_that_rounds_to_zero():
    with pytest.raises(SampleError, match="supply range 0.0004 to 1.95 V has its LO at 0 V once rounded"):
        sample.design(Box((0.0004, 1.95), (-40.0, 125.0)))
    design = sample.design(Box((0.0006, 1.95), (-40.0, 125.0)))
    assert design.training[0, 0] == 0.001


def test_temperature_just_above_absolute_zero_gives_a_design():
    design = sample.design(Box((1.4, 1.95), (-273.1499, 125.0)))
    assert design.training[0, 1] == -273.1


@pytest.mark.parametrize("vdd, temp, message", [
    ((1.8, 1.801), (-40.0, 125.0), "supply range 1.8 to 1.801 V is too narrow to hold a point between its edges"),
    ((1.4, 1.95), (25.0, 25.1), "temperature range 25 to 25.1 C is too narrow"),
])
def test_box_too_narrow(vdd, temp, message):
    with pytest.raises(SampleError, match=message):
        sample.design(Box(vdd, temp))


def test_box_two_steps_wide_has_no_room_for_the_held_out_points():
    # Every hypercube supply is 1.801 V, the midpoint, so the held-out point moved to T lo lands on train-004,
    # and one millivolt either way is a training corner
    with pytest.raises(SampleError, match="the box 1.8 to 1.802 V, -40 to 125 C is too small to hold this many "
                                          "distinct points"):
        sample.design(Box((1.8, 1.802), (-40.0, 125.0)))


@pytest.mark.parametrize("samples, passes", [(15, False), (16, True), (400, True), (401, False)])
def test_sample_count_limits(samples, passes):
    if passes:
        assert sample.check_samples(samples) == samples
        assert sample.design(BOX, samples).training.shape == (samples, 2)
    else:
        with pytest.raises(SampleError, match=f"--samples {samples} is outside 16 to 400"):
            sample.design(BOX, samples)


@pytest.mark.parametrize("samples", ["40", 40.0, True, None])
def test_sample_count_that_is_not_a_whole_number(samples):
    with pytest.raises(SampleError, match="--samples .* is not a whole number"):
        sample.check_samples(samples)


@pytest.mark.parametrize("seed", [-1, "7", 7.0, None])
def test_bad_seed(seed):
    with pytest.raises(SampleError, match="--seed .* must be a whole number of 0 or more"):
        sample.design(BOX, 40, seed)


def test_seed_zero():
    assert sample.design(BOX, 40, 0).seed == 0


# REPEATED POINTS

class RepeatingHypercube:
    """Stands in for qmc.LatinHypercube and draws rows from a fixed table, whatever the seed."""

    table = np.column_stack([np.linspace(0.11, 0.89, 400), np.linspace(0.87, 0.13, 400)])

    def __init__(self, d, rng):
        self.d = d

    def random(self, count):
        return self.table[:count].copy()


def test_repeated_point_within_the_training_set(monkeypatch):
    class Stuck(RepeatingHypercube):
        def random(self, count):
            rows = super().random(count)
            rows[5] = rows[2]
            return rows

    monkeypatch.setattr(sample.qmc, "LatinHypercube", Stuck)
    with pytest.raises(SampleError, match="points train-010 and train-013 are both at") as error:
        sample.design(BOX, 40, 7)
    assert "\n" not in str(error.value)


def test_held_out_points_on_training_points_move_one_millivolt(monkeypatch):
    # Both sets draw the same table, so held-008 onwards fall on train-016 onwards
    monkeypatch.setattr(sample.qmc, "LatinHypercube", RepeatingHypercube)
    design = sample.design(BOX, 40, 7)
    assert np.allclose(design.held_out[8:] - design.training[16:28], [0.001, 0.0], rtol=0, atol=1e-9)
    assert not {tuple(point) for point in design.held_out} & {tuple(point) for point in design.training}


def test_a_seed_whose_held_out_point_fell_on_a_training_point():
    # At seed 70 held-003 lands on the V hi midpoint; on a supply edge it moves in temperature to stay there
    design = sample.design(BOX, 40, 70)
    assert design.training[7].tolist() == [1.95, 42.5]
    assert design.held_out[3].tolist() == [1.95, 42.6]


def test_a_seed_whose_candidate_fell_on_a_training_point():
    # At seed 44 the candidate pool's point 461 lands on train-014
    design = sample.design(BOX, 40, 44)
    assert design.training[14].tolist() == [1.652, 93.9]
    assert design.pool[461].tolist() == [1.653, 93.9]


# EXTRAPOLATION AND THE REFERENCE CORNER

@pytest.mark.parametrize("vdd, temp, flagged", [
    ((1.28, 1.8), (-40.0, 125.0), ""),
    ((1.279, 1.8), (-40.0, 125.0), "supply 1.279 to 1.8 V reaches outside the kit's corners, 1.28 to 1.95 V"),
    ((1.4, 1.95), (-40.0, 125.0), ""),
    ((1.4, 1.951), (-40.0, 125.0), "supply 1.4 to 1.951 V reaches outside the kit's corners, 1.28 to 1.95 V"),
    ((1.4, 1.95), (-40.0, 25.0), ""),
    ((1.4, 1.95), (-40.1, 25.0), "temperature -40.1 to 25 C reaches outside -40 to 125 C"),
    ((1.4, 1.95), (25.0, 125.0), ""),
    ((1.4, 1.95), (25.0, 125.1), "temperature 25 to 125.1 C reaches outside -40 to 125 C"),
    ((1.2, 2.0), (-50.0, 150.0), "supply 1.2 to 2 V reaches outside the kit's corners, 1.28 to 1.95 V and "
                                 "temperature -50 to 150 C reaches outside -40 to 125 C"),
])
def test_extrapolation_flag(vdd, temp, flagged):
    assert sample.extrapolation(Box(vdd, temp), KIT_SUPPLY) == flagged


@pytest.mark.parametrize("vdd, temp, expected", [
    (1.8, 25.0, True),
    (1.4, -40.0, True),
    (1.95, 125.0, True),
    (1.3999, 25.0, False),
    (1.9501, 25.0, False),
    (1.8, -40.01, False),
    (1.8, 125.01, False),
])
def test_reference_corner_inside_the_box(vdd, temp, expected):
    assert sample.inside(BOX, vdd, temp) is expected
