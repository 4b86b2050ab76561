import math
import os
import tempfile
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

BIN_EDGES = tuple(round(0.1 * step, 1) for step in range(11))   # held-out error / bound
BAR_WIDTH = 40                 # characters, of the largest count
PANEL_SIZE = (7.0, 2.6)        # in, width and height of one quantity
RESOLUTION = 100               # dpi
PASS_COLOUR = "tab:blue"
MISS_COLOUR = "tab:red"


class ReportError(Exception):
    """Held-out ratios or a histogram file that cannot be reported."""


# BINS

def _edges(bins) -> np.ndarray:
    try:
        edges = np.asarray(bins, dtype=float)
    except (TypeError, ValueError):
        edges = np.array([])
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ReportError(f"bin edges {bins!r} are not two or more increasing numbers")
    return edges


def _ratios(ratios, what: str) -> np.ndarray:
    try:
        values = np.asarray(ratios, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ReportError(f"{what} holds a ratio that is not a number") from None
    if values.size == 0:
        raise ReportError(f"{what} holds no held-out ratio")
    bad = values[~np.isfinite(values)]
    if bad.size:
        raise ReportError(f"{what} holds the ratio {bad[0]}, which is not finite")
    return values


def bin_labels(bins=BIN_EDGES) -> list[str]:
    edges = _edges(bins)
    labels = [f"{low:g} to {high:g}" for low, high in zip(edges[:-1], edges[1:])]
    return labels + [f"> {edges[-1]:g}"]


def bin_counts(ratios, bins=BIN_EDGES, what: str = "ratios") -> list[int]:
    """Count of ratios in each bin, the misses above the last edge in the final bin.

    A bin holds its upper edge and not its lower one, so a ratio of exactly 1.0 (at the bound) is counted in
    0.9 to 1 and not as a miss. The first bin also holds its lower edge.
    """
    edges = _edges(bins)
    values = _ratios(ratios, what)
    low = values[values < edges[0]]
    if low.size:
        raise ReportError(f"{what} holds the ratio {low[0]:g}, below the first bin edge {edges[0]:g}")
    index = np.maximum(np.searchsorted(edges, values, side="left") - 1, 0)
    return [int(count) for count in np.bincount(index, minlength=len(edges))]


# TEXT

def histogram_text(ratios, bins=BIN_EDGES) -> str:
    """One line per bin with its range, its count and a bar scaled to the largest count."""
    counts = bin_counts(ratios, bins)
    labels = bin_labels(bins)
    largest = max(counts)
    label_width = max(len(label) for label in labels)
    count_width = len(str(largest))
    lines = []
    for label, count in zip(labels, counts):
        bar = "#" * math.ceil(count * BAR_WIDTH / largest)
        lines.append(f"{label:<{label_width}}  {count:>{count_width}}  {bar}".rstrip())
    return "\n".join(lines) + "\n"


# PICTURE

def histogram_png(groups: dict[str, np.ndarray], path, bins=BIN_EDGES):
    """One panel per quantity, in the order of groups, written whole or not at all."""
    path = Path(path)
    if not groups:
        raise ReportError(f"histogram {path}: no quantity to draw")
    labels = bin_labels(bins)
    counts = {quantity: bin_counts(ratios, bins, f"histogram {path}: {quantity}")
              for quantity, ratios in groups.items()}

    figure = Figure(figsize=(PANEL_SIZE[0], PANEL_SIZE[1] * len(counts)), layout="constrained")
    FigureCanvasAgg(figure)
    positions = np.arange(len(labels))
    colours = [PASS_COLOUR] * (len(labels) - 1) + [MISS_COLOUR]
    for axes, (quantity, heights) in zip(figure.subplots(len(counts), 1, squeeze=False)[:, 0], counts.items()):
        axes.bar(positions, heights, color=colours)
        axes.set_xticks(positions, labels, rotation=30, ha="right", fontsize="small")
        points = sum(heights)
        axes.set_title(f"{quantity}, {points} point{'s' if points != 1 else ''}, {heights[-1]} over the bound")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_xlabel("held-out error / bound")
        axes.set_ylabel("points")

    # Write beside the target and rename, so a failed write never leaves a partial PNG under its name
    temporary = None
    try:
        with tempfile.NamedTemporaryFile(dir=path.parent, prefix=f".{path.name}.", suffix=".part",
                                         delete=False) as handle:
            temporary = Path(handle.name)
            figure.savefig(handle, format="png", dpi=RESOLUTION)
        os.replace(temporary, path)
        temporary = None
    except Exception as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        raise ReportError(f"histogram {path} cannot be written: {(reason.splitlines() or [type(error).__name__])[0]}") \
            from None
    finally:
        if temporary is not None:
            temporary.unlink(missing_ok=True)
