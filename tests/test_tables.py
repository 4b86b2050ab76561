import numpy as np
import pytest

from avers import tables
from avers.tables import TableError

INDEX_1 = np.array([1.0, 2.0, 4.0])
INDEX_2 = np.array([10.0, 20.0, 50.0])
VALUES = np.array([[1.0, 2.0, 4.0],
                   [3.0, 7.0, 8.0],
                   [5.0, 6.0, 13.0]])


# BILINEAR

@pytest.mark.parametrize("x, y, expected", [
    (1.5, 15.0, 3.25),          # first interval of both axes
    (3.0, 35.0, 8.5),           # last interval of both axes
    (3.5, 26.0, 7.35),          # off centre in the last intervals
    (1.25, 44.0, 4.65),         # first interval of index_1, last of index_2
    (2.0, 20.0, 7.0),           # on the grid
    (4.0, 50.0, 13.0),          # last corner
])
def test_bilinear_by_hand(x, y, expected):
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)


def test_bilinear_axes_are_not_interchangeable():
    swapped = tables.bilinear(INDEX_1, INDEX_2, VALUES.T, 3.5, 26.0)
    assert swapped != pytest.approx(7.35)


def test_bilinear_extrapolates_from_the_edge_interval():
    assert tables.bilinear(INDEX_1, INDEX_2, VALUES, 5.0, 50.0) == pytest.approx(13.0 + (13.0 - 8.0) / 2)


def test_bilinear_shape_mismatch():
    with pytest.raises(TableError):
        tables.bilinear(INDEX_1, INDEX_2, VALUES[:, :2], 1.5, 15.0)


def test_dense_axis_adds_midpoints():
    assert list(tables.dense_axis([1.0, 2.0, 4.0])) == [1.0, 1.5, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("axis", [[1.0], [1.0, 1.0, 2.0], [2.0, 1.0]])
def test_dense_axis_rejects_bad_axis(axis):
    with pytest.raises(TableError):
        tables.dense_axis(axis)


# REFINEMENT

def dense_table(function, index_1, index_2):
    rows, columns = tables.dense_axis(index_1), tables.dense_axis(index_2)
    return np.array([[function(x, y) for y in columns] for x in rows])


AXIS = np.array([0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5])       # ns
LOADS = np.array([0.0005, 0.0015, 0.0046, 0.014, 0.043, 0.13, 0.4])    # pF


def test_linear_table_needs_no_point():
    table = dense_table(lambda x, y: 0.02 + 0.3 * x + 2.5 * y, AXIS, LOADS)
    index_1, index_2, _, worst = tables.refine(AXIS, LOADS, [table])
    assert list(index_1) == list(AXIS) and list(index_2) == list(LOADS)
    assert worst[0] < 1e-6


def test_zero_crossing_stops_at_three_points():
    # A delay that crosses zero along the slew axis, as clkinvkapwr_2 fall does at 1.5 ns
    table = dense_table(lambda x, y: 0.1 * np.sin(6 * x) - 0.02 + y, AXIS, LOADS)
    index_1, index_2, _, worst = tables.refine(AXIS, LOADS, [table])
    assert len(index_1) == len(AXIS) + tables.MAX_ADDED
    assert set(AXIS) <= set(index_1)
    assert list(index_2) == list(LOADS)
    assert worst[0] > 1.0


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_intervals_are_chosen_in_either_order(order):
    # Bumps of rising size on four intervals; the three largest are kept whichever end they sit at
    sizes = [0.0, 0.02, 0.03, 0.04, 0.05, 0.0] if order == "worst last" else [0.0, 0.05, 0.04, 0.03, 0.02, 0.0]
    rows = tables.dense_axis(AXIS)
    table = np.zeros((len(rows), 2 * len(LOADS) - 1)) + 1.0
    for interval, size in enumerate(sizes):
        table[2 * interval + 1, :] += size
    chosen = tables.choose_points([table], axis=0)
    expected = [2, 3, 4] if order == "worst last" else [1, 2, 3]
    assert chosen == expected


@pytest.mark.parametrize("bump, added", [(0.49e-12, 0), (0.51e-12, 1)])
def test_floor_of_half_a_picosecond(bump, added):
    # Near zero the 2% term is tiny, so the 0.5 ps floor decides
    table = np.zeros((2 * len(AXIS) - 1, 2 * len(LOADS) - 1)) + 1e-15
    table[5, :] += bump
    index_1, _, _, _ = tables.refine(AXIS, LOADS, [table])
    assert len(index_1) == len(AXIS) + added


@pytest.mark.parametrize("scale, added", [(1.019, 0), (1.021, 1)])
def test_two_percent_term(scale, added):
    table = np.full((2 * len(AXIS) - 1, 2 * len(LOADS) - 1), 1e-9)
    table[:, 7] *= scale
    _, index_2, _, _ = tables.refine(AXIS, LOADS, [table])
    assert len(index_2) == len(LOADS) + added


def test_dense_table_of_wrong_shape():
    with pytest.raises(TableError):
        tables.refine(AXIS, LOADS, [np.zeros((7, 7))])
