import numpy as np

REFINE_PERCENT = 2.0          # half the specification's arc bound of 5% or 2 ps
REFINE_FLOOR = 0.5e-12        # s
MAX_ADDED = 3                 # points per axis


class TableError(Exception):
    """A table that cannot be interpolated or assembled."""


def dense_axis(axis: np.ndarray) -> np.ndarray:
    """The axis with the midpoint of every interval added."""
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise TableError(f"axis {axis} is not strictly increasing with two or more points")
    dense = np.empty(2 * len(axis) - 1)
    dense[0::2] = axis
    dense[1::2] = (axis[:-1] + axis[1:]) / 2
    return dense


def bilinear(index_1: np.ndarray, index_2: np.ndarray, values: np.ndarray, x: float, y: float) -> float:
    """Liberty-style bilinear lookup, extrapolating linearly from the edge intervals."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"table of shape {values.shape} does not match indices of {len(index_1)} and {len(index_2)}")
    if len(index_1) < 2 or len(index_2) < 2:
        raise TableError("bilinear lookup needs two or more points on each axis")
    i = int(np.clip(np.searchsorted(index_1, x) - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, y) - 1, 0, len(index_2) - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def tolerance(value: float) -> float:
    return max(abs(value) * REFINE_PERCENT / 100.0, REFINE_FLOOR)


def _interval_misses(dense_tables: list[np.ndarray], axis: int) -> list[float]:
    """For each interval of one axis, its worst midpoint miss as a multiple of the tolerance."""
    misses = []
    for table in dense_tables:
        table = np.moveaxis(table, axis, 0)
        count = (table.shape[0] - 1) // 2
        for interval in range(count):
            low, middle, high = table[2 * interval], table[2 * interval + 1], table[2 * interval + 2]
            miss = np.abs(middle - (low + high) / 2) / np.vectorize(tolerance)(middle)
            worst = float(np.max(miss))
            if len(misses) <= interval:
                misses.append(worst)
            else:
                misses[interval] = max(misses[interval], worst)
    return misses


def choose_points(dense_tables: list[np.ndarray], axis: int) -> list[int]:
    """Intervals of one axis whose midpoint is added: those that miss, worst first, at most MAX_ADDED."""
    misses = _interval_misses(dense_tables, axis)
    over = [interval for interval, miss in enumerate(misses) if miss > 1.0]
    over.sort(key=lambda interval: misses[interval], reverse=True)
    return sorted(over[:MAX_ADDED])


def refine(index_1, index_2, dense_tables: list[np.ndarray]):
    """Kit grid plus the chosen midpoints, and each table on that grid.

    dense_tables hold values on dense_axis(index_1) x dense_axis(index_2). Returns the new index_1,
    index_2, the tables on them, and the worst miss left at dense points that are not on the grid,
    as (table number, index_1 value, index_2 value, table value, simulated value).
    """
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    for table in dense_tables:
        if table.shape != (2 * len(index_1) - 1, 2 * len(index_2) - 1):
            raise TableError(f"dense table of shape {table.shape} does not match the kit grid")
    rows = sorted([2 * i for i in range(len(index_1))] + [2 * i + 1 for i in choose_points(dense_tables, 0)])
    columns = sorted([2 * j for j in range(len(index_2))] + [2 * j + 1 for j in choose_points(dense_tables, 1)])
    dense_1 = dense_axis(index_1)
    dense_2 = dense_axis(index_2)
    new_1, new_2 = dense_1[rows], dense_2[columns]
    tables = [table[np.ix_(rows, columns)] for table in dense_tables]

    worst = None
    for number, (dense, table) in enumerate(zip(dense_tables, tables)):
        for row, x in enumerate(dense_1):
            for column, y in enumerate(dense_2):
                if row in rows and column in columns:
                    continue
                estimate = bilinear(new_1, new_2, table, x, y)
                miss = abs(estimate - dense[row, column]) / tolerance(dense[row, column])
                if worst is None or miss > worst[0]:
                    worst = (miss, number, float(x), float(y), estimate, float(dense[row, column]))
    return new_1, new_2, tables, worst


def on_grid(dense_table: np.ndarray, index_1, index_2, new_1, new_2) -> np.ndarray:
    """A dense table's values at the points of a grid that refine chose from the same dense axes."""
    dense_1, dense_2 = dense_axis(index_1), dense_axis(index_2)
    if dense_table.shape != (len(dense_1), len(dense_2)):
        raise TableError(f"dense table of shape {dense_table.shape} does not match the kit grid")
    positions = []
    for dense, chosen in ((dense_1, new_1), (dense_2, new_2)):
        found = [np.flatnonzero(dense == value) for value in np.asarray(chosen, dtype=float)]
        if any(len(match) != 1 for match in found):
            raise TableError(f"grid {list(map(float, chosen))} holds a point that is not on the dense axis")
        positions.append([int(match[0]) for match in found])
    return dense_table[np.ix_(*positions)]
