import math
import os
import tempfile
from pathlib import Path

import numpy as np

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
    # Imported here, because matplotlib writes its cache under HOME when it is first loaded
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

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


# SWEEP REPORT

QUANTITIES = ("delay", "slew", "leakage")
UNITS = {"delay": (1e-12, "ps"), "slew": (1e-12, "ps"), "leakage": (1e-12, "pA")}


def sweep_ratios(document: dict) -> dict[str, np.ndarray]:
    """Every held-out ratio of the gated targets, by quantity."""
    groups = {}
    for record in document["targets"]:
        if record["held_out"] is not None:
            groups.setdefault(record["kind"], []).extend(record["held_out"]["ratios"])
    return {quantity: np.array(groups[quantity]) for quantity in QUANTITIES if quantity in groups}


def _table(rows: list[tuple]) -> list[str]:
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows[1:]]
    return lines


def sweep_markdown(document: dict) -> str:
    box = document["box"]
    points = document["points"]
    held = sum(point["role"] == "held" for point in points)
    added = sum(len(found["points"]) for record in document["rounds"]["cells"].values() for found in record["rounds"])
    lines = [f"# Sweep over supply and temperature", "",
             f"Made by `{document['command']}` at commit {document['commit']}.", "",
             f"The box is {box['vdd'][0]:g} to {box['vdd'][1]:g} V and {box['temp'][0]:g} to {box['temp'][1]:g} C at "
             f"process {document['process']}. The first design holds {document['samples']} training points (seed "
             f"{document['seed']}), and the rounds below added {added} more in all. {held} held-out points of an "
             f"independent hypercube gate the fits, which never see them. The reference corner is "
             f"{document['reference_corner']}."]
    if document.get("extrapolation"):
        lines += ["", f"The box is extrapolated: {document['extrapolation']}."]

    # Errors by cell and quantity
    rows = [("cell", "quantity", "targets", "written", "worst / bound", "worst error", "median / bound")]
    by_group = {}
    for record in document["targets"]:
        by_group.setdefault((record["cell"], record["kind"]), []).append(record)
    for (cell, quantity), records in sorted(by_group.items(), key=lambda item: (item[0][0], QUANTITIES.index(item[0][1]))):
        gated = [record for record in records if record["held_out"] is not None]
        written = sum(record["written"] for record in records)
        if gated:
            worst = max(gated, key=lambda record: record["held_out"]["worst"])["held_out"]
            ratios = np.concatenate([record["held_out"]["ratios"] for record in gated])
            scale, unit = UNITS[quantity]
            error = abs(worst["predicted"] - worst["direct"]) / scale
            relative = abs(worst["predicted"] - worst["direct"]) / abs(worst["direct"]) if worst["direct"] else math.inf
            rows.append((cell.removeprefix("sky130_fd_sc_hd__"), quantity, len(records), written,
                         f"{worst['worst']:.3f}", f"{error:.3g} {unit} ({relative:.2%})", f"{np.median(ratios):.3f}"))
        else:
            rows.append((cell.removeprefix("sky130_fd_sc_hd__"), quantity, len(records), written, "no fit", "", ""))
    lines += ["", "## Held-out errors", "",
              "An error is a ratio to the bound: 5% or 2 ps for timing, 5% or 0.5 pA for a state's total leakage, "
              "whichever is larger. Above 1 is a miss.", ""] + _table(rows)

    lines += added_markdown(document["rounds"])

    # Models
    counts = {}
    for record in document["targets"]:
        for part, model in record["models"].items():
            kind = "leakage rails" if record["kind"] == "leakage" else "timing targets"
            counts.setdefault(model or "none (miss)", {}).setdefault(kind, 0)
            counts[model or "none (miss)"][kind] += 1
    rows = [("model", "timing targets", "leakage rails")]
    rows += [(name, found.get("timing targets", 0), found.get("leakage rails", 0)) for name, found in sorted(counts.items())]
    lines += ["", "## Models chosen", "", "Each target's model is chosen by 5-fold cross-validation on the training "
              "points alone.", ""] + _table(rows)

    # Misses
    misses = [record for record in document["targets"] if not record["written"]]
    lines += ["", "## Left out", ""]
    if misses:
        lines += [f"- `{record['key']}`: {record['miss']}" for record in misses]
    else:
        lines += ["Every target meets the bound at every held-out point, so every model is written."]

    # Cross-check
    check = document["cross_checks"]["temperature"]
    lines += ["", "## Temperature set in the loop", "",
              f"{check['cell'].removeprefix('sky130_fd_sc_hd__')} {check['arc_edge']} at {check['vdd']:g} V and "
              f"{check['temp']:g} C, run after a step at {check['previous_temp']:g} C with its temperature set by "
              "`option temp`, against a separate ngspice process whose deck sets `.temp`:", ""]
    rows = [("quantity", "option temp", ".temp", "difference")]
    rows += [(quantity, f"{check[quantity]['option_temp_s'] * 1e12:.4f} ps", f"{check[quantity]['dot_temp_s'] * 1e12:.4f} ps",
              f"{check[quantity]['difference']:.4%}") for quantity in ("delay", "slew")]
    lines += _table(rows)

    lines += inversion_markdown(document["inversion"])

    # Histograms
    lines += ["", "## Histograms", ""]
    for quantity, ratios in sweep_ratios(document).items():
        lines += [f"{quantity} ({len(ratios)} held-out points, error / bound):", "", "```",
                  histogram_text(ratios).rstrip("\n"), "```", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def _where(found: dict) -> str:
    if found["target"] is None:
        return "no fitted target"
    return (f"{found['disagreement']:.3f} ({found['target'].split('/', 1)[1]} at {found['vdd']:.3f} V, "
            f"{found['temp']:.1f} C)")


def added_markdown(part: dict) -> list[str]:
    """Each cell's largest fold disagreement before and after each round, and the points each round added."""
    lines = ["", "## Added points", "",
             f"After each fit, the five fold models of every target are compared over {part['pool']['size']} "
             f"candidate points (seed {part['pool']['seed']}). A cell whose largest range of fold predictions exceeds "
             f"{part['threshold']:g} of the bound gets {part['points_per_round']} added training points, picked by "
             f"that range and each at least {part['spacing']:g} of the box's diagonal from every training point, "
             f"for at most {part['limit']} rounds. Held-out points take no part in the choice.", ""]
    rows = [("cell", "first fits", "rounds", "points added", "last fits", "stopped by")]
    for cell, record in part["cells"].items():
        last = record["rounds"][-1]["after"] if record["rounds"] else record["first"]
        rows.append((_short(cell), _where(record["first"]), len(record["rounds"]),
                     sum(len(found["points"]) for found in record["rounds"]), _where(last), record["stopped"]))
    lines += _table(rows)
    for cell, record in part["cells"].items():
        for found in record["rounds"]:
            placed = ", ".join(f"({point['vdd']:.3f} V, {point['temp']:.1f} C)" for point in found["points"])
            lines += ["", f"{_short(cell)} round {found['round']}: largest disagreement "
                          f"{found['before']['disagreement']:.3f} before, {found['after']['disagreement']:.3f} after "
                          f"({found['after']['flagged_targets']} targets still over {part['threshold']:g}). "
                          f"Points: {placed}."]
    return lines


# INVERSION

def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def _crossing_text(item: dict) -> str:
    if item.get("roots") is None:
        return "no model"
    if not item["roots"]:
        return f"none ({item['sign']})"
    return ", ".join(f"{root['vdd']:.3f} V ({root['below']} to {root['above']})" for root in item["roots"])


def _measured_text(entry: dict, supplies: list[float]) -> str:
    measured = {round(item["vdd"], 4): item for item in entry["measured"]}
    parts = []
    for vdd in supplies:
        item = measured.get(round(vdd, 4))
        if item is not None:
            spread = max(abs(item["third_s"] - item["half_s"]), abs(item["third_s"] - item["whole_s"]))
            parts.append(f"{item['third_s'] * 1e12:+.3f} ps at {vdd:g} V (spread {spread * 1e12:.3f})")
    return "; ".join(parts)


def inversion_markdown(document: dict) -> list[str]:
    lines = ["", "## Temperature inversion", ""]
    if document.get("skipped"):
        return lines + [f"No crossover is reported: {document['skipped']}."]
    cold, hot = document["check_temps"]
    lines += [f"d(delay)/dT is taken from each arc-edge's fitted delay at {document['scan_temp']:g} C by a central "
              f"difference of {document['half_step']:g} C, scanned over the box's supplies in "
              f"{document['scan_step'] * 1e3:g} mV steps, with each sign change refined by brentq. A sign of + means "
              "that the arc is slower hot. At the sub-grid centre the fitted crossover is checked by direct runs at "
              f"{document['check_offset']:g} V either side of it, each the delay at {hot:g} C less that at {cold:g} C "
              "with one window and time step at both temperatures, taken at a third of the largest step. The spread "
              "is its largest change at half and at the whole of that step, and a sign counts only past "
              f"{document['spread_factor']:g} times its spread. Up to {document['bisections']} bisections then "
              "bracket the direct crossover, which is held to the crossing of the fit's own difference. An "
              "arc-edge with no crossover is checked at both ends and the middle of the supply range.", ""]
    rows = [("cell", "arc-edge", "crossover at the centre", "direct differences", "fit's difference crosses",
             "direct crossover", "tolerance", "result")]
    for entry in document["arc_edges"]:
        middle = next(item for item in entry["subgrid"] if tuple(item["position"]) == tuple(document["position"]))
        secant, direct, tolerance, supplies = [], [], [], []
        for check in entry["checks"]:
            if check["kind"] == "root":
                supplies += check["span"]
                if check.get("direct_vdd") is not None:
                    secant.append(f"{check['fitted_secant_vdd']:.4f} V")
                    direct.append(f"{check['direct_vdd']:.4f} V")
                    tolerance.append(f"{check['tolerance'] * 1e3:.1f} mV")
            else:
                supplies += check["supplies"]
        rows.append((_short(entry["cell"]), entry["arc_edge"], _crossing_text(middle), _measured_text(entry, supplies),
                     ", ".join(secant), ", ".join(direct), ", ".join(tolerance), "pass" if entry["passed"] else "FAIL"))
    lines += _table(rows)

    failing = [(entry["key"], problem) for entry in document["arc_edges"] for problem in entry["problems"]]
    if failing:
        lines += ["", "Failing checks:", ""] + [f"- `{key}`: {problem}" for key, problem in failing]

    positions = [tuple(item["position"]) for item in document["arc_edges"][0]["subgrid"]] if document["arc_edges"] else []
    rows = [("cell", "arc-edge") + tuple(f"{row},{column}" for row, column in positions)]
    for entry in document["arc_edges"]:
        rows.append((_short(entry["cell"]), entry["arc_edge"]) + tuple(_crossing_text(item) for item in entry["subgrid"]))
    lines += ["", "Crossover at every sub-grid point (kit index_1 and index_2 positions), from the fitted models "
              "alone:", ""] + _table(rows)

    hand = document["hand_check"]
    lines += ["", "### Finer direct sweep", ""]
    if "key" in hand:
        found = f"{hand['direct_vdd']:.4f} V" if hand["direct_vdd"] is not None else "no single crossing"
        lines += [f"`{hand['key']}`: the difference was run directly at {len(hand['supplies'])} supplies from "
                  f"{hand['supplies'][0]:g} to {hand['supplies'][-1]:g} V. Its sign change lies at {found}, against "
                  f"the fit's {hand['fitted_vdd']:.4f} V and a tolerance of {hand['tolerance'] * 1e3:.1f} mV: "
                  f"{'pass' if hand['passed'] else 'FAIL'}."]
    else:
        lines += [f"Not run: {'; '.join(hand['problems'])}."]
    return lines


def slope_png(curves: dict[tuple[int, int], tuple[np.ndarray, np.ndarray]], centre: tuple[int, int],
              roots: list[float], title: str, path):
    """d(delay)/dT against supply at each sub-grid point, the centre drawn bold with its crossovers marked."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    path = Path(path)
    if not curves:
        raise ReportError(f"slope plot {path}: no curve to draw")
    # The centre gets a panel of its own, because the largest slews dwarf it on a shared axis
    figure = Figure(figsize=(PANEL_SIZE[0], PANEL_SIZE[1] * 2.2), layout="constrained")
    FigureCanvasAgg(figure)
    alone, every = figure.subplots(2, 1, sharex=True)
    for position, (supplies, slopes) in sorted(curves.items()):
        bold = position == centre
        label = f"index {position[0]},{position[1]}"
        every.plot(supplies, np.asarray(slopes) * 1e15, color=PASS_COLOUR if bold else "0.6",
                   linewidth=2.0 if bold else 0.8, label=label if bold else None)
        if bold:
            alone.plot(supplies, np.asarray(slopes) * 1e15, color=PASS_COLOUR, linewidth=2.0, label=label)
    for axes in (alone, every):
        for vdd in roots:
            axes.axvline(vdd, color=MISS_COLOUR, linewidth=0.8, linestyle="--")
        axes.axhline(0.0, color="black", linewidth=0.6)
        axes.set_ylabel("d(delay)/dT (fs/C)")
        axes.legend(loc="best", fontsize="small")
    alone.set_title(title, fontsize="medium")
    every.set_title("every sub-grid point", fontsize="small")
    every.set_xlabel("supply (V)")
    try:
        figure.savefig(path, format="png", dpi=RESOLUTION)
    except Exception as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        raise ReportError(f"slope plot {path} cannot be written: {(reason.splitlines() or [type(error).__name__])[0]}") \
            from None
