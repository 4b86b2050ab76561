import numpy as np
import pytest
from matplotlib.figure import Figure

from avers import report
from avers.report import ReportError

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
MISS = len(report.BIN_EDGES) - 1       # index of the "> 1" bin


# BINS

@pytest.mark.parametrize("ratio, expected", [
    (0.0, 0),
    (0.05, 0),
    (0.1, 0),                  # an edge belongs to the bin below it
    (0.1 + 1e-9, 1),
    (0.5, 4),
    (0.5 + 1e-9, 5),
    (0.95, 9),
    (1.0, 9),                  # exactly at the bound passes
    (1.0 + 1e-9, MISS),
    (7.0, MISS),
])
def test_ratio_lands_in_its_bin(ratio, expected):
    counts = report.bin_counts([ratio])
    assert counts[expected] == 1 and sum(counts) == 1


def test_labels():
    labels = report.bin_labels()
    assert labels[0] == "0 to 0.1" and labels[9] == "0.9 to 1" and labels[10] == "> 1"
    assert len(labels) == 11


@pytest.mark.parametrize("bins", [[1.0], [0.0, 0.5, 0.5, 1.0], [1.0, 0.5], [0.0, float("nan")], "bins"])
def test_bad_bin_edges(bins):
    with pytest.raises(ReportError, match="bin edges"):
        report.bin_counts([0.5], bins)


# TEXT

def test_text_by_hand():
    text = report.histogram_text([0.05, 0.1, 0.15, 0.15, 0.15, 0.15, 1.0, 1.2], bins=[0.0, 0.1, 0.2, 1.0])
    assert text == ("0 to 0.1    2  ####################\n"
                    "0.1 to 0.2  4  ########################################\n"
                    "0.2 to 1    1  ##########\n"
                    "> 1         1  ##########\n")


def test_miss_shows_in_the_last_bin():
    lines = report.histogram_text([0.2, 0.3, 1.01]).splitlines()
    assert len(lines) == 11
    assert lines[-1] == "> 1         1  " + "#" * 40
    assert lines[9] == "0.9 to 1    0"


@pytest.mark.parametrize("ratios", [[0.05] * 100 + [1.5], [1.5] + [0.05] * 100])
def test_largest_bin_sets_the_scale_in_either_order(ratios):
    lines = report.histogram_text(ratios).splitlines()
    assert lines[0].endswith("100  " + "#" * 40)
    assert lines[-1].endswith("  1  #")            # a single point still shows


@pytest.mark.parametrize("ratios", [[2.0, 2.0, 0.35], [0.35, 2.0, 2.0]])
def test_largest_bin_last(ratios):
    lines = report.histogram_text(ratios).splitlines()
    assert lines[-1].endswith("2  " + "#" * 40)
    assert lines[3].endswith("1  " + "#" * 20)


def test_text_is_deterministic():
    ratios = np.random.default_rng(3).uniform(0, 1.3, 500)
    assert report.histogram_text(ratios) == report.histogram_text(ratios[::-1]) == report.histogram_text(list(ratios))


@pytest.mark.parametrize("ratios, message", [
    ([], "ratios holds no held-out ratio"),
    (np.array([]), "ratios holds no held-out ratio"),
    ([0.5, float("nan")], "ratios holds the ratio nan, which is not finite"),
    ([float("inf"), 0.5], "ratios holds the ratio inf, which is not finite"),
    ([0.5, -0.01], "ratios holds the ratio -0.01, below the first bin edge 0"),
    (["0.5", "half"], "ratios holds a ratio that is not a number"),
    ([0.5, None], "not finite"),
])
def test_empty_or_garbled_ratios(ratios, message):
    with pytest.raises(ReportError, match=message) as error:
        report.histogram_text(ratios)
    assert "\n" not in str(error.value)


# PICTURE

GROUPS = {"delay": np.array([0.1, 0.2, 0.2, 1.2]), "slew": np.array([0.5, 0.9]), "leakage": np.array([0.0])}


def test_png_is_written(tmp_path):
    path = tmp_path / "histograms.png"
    report.histogram_png(GROUPS, path)
    assert path.read_bytes().startswith(PNG_SIGNATURE)
    assert [item.name for item in tmp_path.iterdir()] == ["histograms.png"]


def test_png_replaces_an_old_file(tmp_path):
    path = tmp_path / "histograms.png"
    path.write_text("old")
    report.histogram_png({"delay": [0.3]}, str(path))
    assert path.read_bytes().startswith(PNG_SIGNATURE)


def test_failed_write_leaves_nothing(tmp_path, monkeypatch):
    def broken(self, handle, **options):
        handle.write(PNG_SIGNATURE)
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(Figure, "savefig", broken)
    path = tmp_path / "histograms.png"
    with pytest.raises(ReportError, match=f"histogram {path} cannot be written: No space left on device"):
        report.histogram_png(GROUPS, path)
    assert list(tmp_path.iterdir()) == []


def test_failed_write_keeps_the_old_file(tmp_path, monkeypatch):
    monkeypatch.setattr(Figure, "savefig", lambda self, handle, **options: 1 / 0)
    path = tmp_path / "histograms.png"
    path.write_text("old")
    with pytest.raises(ReportError, match="cannot be written: division by zero"):
        report.histogram_png(GROUPS, path)
    assert path.read_text() == "old"
    assert [item.name for item in tmp_path.iterdir()] == ["histograms.png"]


def test_path_that_is_a_folder(tmp_path):
    path = tmp_path / "histograms.png"
    path.mkdir()
    with pytest.raises(ReportError, match=f"histogram {path} cannot be written") as error:
        report.histogram_png(GROUPS, path)
    assert "\n" not in str(error.value)
    assert [item.name for item in tmp_path.iterdir()] == ["histograms.png"]
    assert list(path.iterdir()) == []


def test_missing_folder(tmp_path):
    path = tmp_path / "missing" / "histograms.png"
    with pytest.raises(ReportError, match=f"histogram {path} cannot be written"):
        report.histogram_png(GROUPS, path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("groups, message", [
    ({}, "no quantity to draw"),
    ({"delay": [0.1], "slew": []}, "slew holds no held-out ratio"),
    ({"delay": [0.1, np.nan], "slew": [0.2]}, "delay holds the ratio nan, which is not finite"),
    ({"leakage": ["a"]}, "leakage holds a ratio that is not a number"),
])
def test_empty_or_garbled_groups(tmp_path, groups, message):
    path = tmp_path / "histograms.png"
    with pytest.raises(ReportError, match=f"histogram {path}.*{message}"):
        report.histogram_png(groups, path)
    assert list(tmp_path.iterdir()) == []


# SWEEP REPORT

def _record(key, kind, ratios, predicted, direct, model="gp", written=True):
    return {"key": key, "cell": "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "kind": kind, "models": {"timing": model},
            "written": written, "miss": None if written else "held-out error 1.5 times the bound",
            "held_out": {"worst": max(ratios), "median": float(np.median(ratios)), "ratios": ratios,
                         "predicted": predicted, "direct": direct}}


def _document(records):
    check = {"cell": "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "arc_edge": "A-Y/fall", "vdd": 1.4, "temp": 125.0,
             "previous_temp": -40.0, "delay": {"option_temp_s": 1e-10, "dot_temp_s": 1e-10, "difference": 0.0},
             "slew": {"option_temp_s": 5e-11, "dot_temp_s": 5e-11, "difference": 0.0}}
    return {"command": "avers sweep cells.txt", "commit": "abc", "process": "tt",
            "box": {"vdd": [1.4, 1.95], "temp": [-40, 125]}, "samples": 40, "seed": 7,
            "reference_corner": "tt_025C_1v80", "extrapolation": None,
            "points": [{"role": "held"}] * 3, "cross_checks": {"temperature": check}, "targets": records,
            "rounds": _rounds(), "inversion": _inversion()}


def _largest(disagreement, flagged, target="c/A-Y/fall/delay_7_1"):
    return {"disagreement": disagreement, "target": target, "vdd": 1.94, "temp": 121.3, "flagged_targets": flagged}


def _rounds():
    first = {"round": 1, "points": [{"vdd": 1.942, "temp": -36.6, "disagreement": 1.3},
                                    {"vdd": 1.402, "temp": 123.3, "disagreement": 0.9}],
             "before": _largest(1.3, 4), "after": _largest(0.61, 1)}
    second = {"round": 2, "points": [{"vdd": 1.7, "temp": 110.0, "disagreement": 0.61}],
              "before": _largest(0.61, 1), "after": _largest(0.2, 0)}
    return {"limit": 4, "threshold": 0.5, "points_per_round": 8, "spacing": 0.05, "pool": {"size": 1000, "seed": 2007},
            "cells": {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2": {"first": _largest(1.3, 4), "rounds": [first, second],
                                                                "stopped": "within half of the bound"},
                      "sky130_fd_sc_hd__lpflow_isobufsrc_4": {"first": _largest(0.3, 0, "c/!A&SLEEP/leakage"),
                                                              "rounds": [], "stopped": "within half of the bound"}}}


def _inversion():
    subgrid = [{"position": [row, column], "key": f"c/A-Y/fall/delay_{row}_{column}", "roots": [], "sign": "+"}
               for row in (1, 4, 7) for column in (1, 4, 7)]
    subgrid[4].update(roots=[{"vdd": 1.7741, "below": "-", "above": "+"}], sign=None)
    check = {"kind": "root", "name": "root 0", "fitted_vdd": 1.7741, "span": [1.7241, 1.8241],
             "fitted_secant_vdd": 1.7745, "direct_vdd": 1.7718, "tolerance": 0.0049, "problems": [], "passed": True}
    entry = {"cell": "sky130_fd_sc_hd__lpflow_clkbufkapwr_8", "arc_edge": "A-X/rise", "key": "c/A-X/rise",
             "subgrid": subgrid, "checks": [check], "problems": [], "passed": True,
             "measured": [{"vdd": 1.7241, "third_s": -0.456e-12, "half_s": -0.4561e-12, "whole_s": -0.4558e-12},
                          {"vdd": 1.8241, "third_s": 0.415e-12, "half_s": 0.415e-12, "whole_s": 0.415e-12}]}
    hand = {"key": "c/A-X/rise", "fitted_vdd": 1.7745, "direct_vdd": 1.7718, "tolerance": 0.0049,
            "supplies": [1.6741 + 0.01 * step for step in range(21)], "problems": [], "passed": True}
    return {"scan_temp": 25.0, "half_step": 1.0, "scan_step": 0.005, "check_temps": [0.0, 50.0],
            "check_offset": 0.05, "bisections": 4, "spread_factor": 3.0, "position": [4, 4],
            "arc_edges": [entry], "hand_check": hand}


def test_inversion_section_names_each_crossover_and_its_direct_runs():
    text = report.sweep_markdown(_document([_record("a", "delay", [0.1], 1e-10, 1e-10)]))
    row = next(line for line in text.splitlines() if line.startswith("| lpflow_clkbufkapwr_8 | A-X/rise | 1.774 V"))
    assert "-0.456 ps at 1.7241 V (spread 0.000); +0.415 ps at 1.8241 V (spread 0.000)" in row
    assert row.endswith("| 1.7745 V | 1.7718 V | 4.9 mV | pass |")
    assert "| lpflow_clkbufkapwr_8 | A-X/rise | none (+) | none (+) | none (+) | none (+) | 1.774 V (- to +) |" in text
    assert "Its sign change lies at 1.7718 V, against the fit's 1.7745 V and a tolerance of 4.9 mV: pass." in text


def test_inversion_section_says_why_it_is_missing():
    document = _document([_record("a", "delay", [0.1], 1e-10, 1e-10)])
    document["inversion"] = {"skipped": "the box's temperatures, 60 to 125 C, do not hold 0 to 50 C"}
    assert "No crossover is reported: the box's temperatures, 60 to 125 C" in report.sweep_markdown(document)


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_report_takes_the_worst_target_in_either_order(order):
    small = _record("a", "delay", [0.1, 0.2, 0.3], 101e-12, 100e-12)
    large = _record("b", "delay", [0.1, 0.9, 0.2], 109e-12, 100e-12, model="ridge4")
    text = report.sweep_markdown(_document([small, large][::order]))
    row = next(line for line in text.splitlines() if line.startswith("| lpflow_clkinvkapwr_2 | delay"))
    assert "| 2 | 2 | 0.900 | 9 ps (9.00%) | 0.200 |" in row
    assert "| gp | 1 | 0 |" in text and "| ridge4 | 1 | 0 |" in text
    assert "Every target meets the bound" in text and text.count("```") == 2


def test_sweep_report_lists_a_miss_and_its_histogram_bin():
    miss = _record("c/leakage", "leakage", [0.2, 1.5, 0.1], 1.6e-12, 1e-12, written=False)
    text = report.sweep_markdown(_document([miss]))
    assert "- `c/leakage`: held-out error 1.5 times the bound" in text
    assert "\n> 1         1  ####" in text
    assert report.sweep_ratios(_document([miss]))["leakage"].tolist() == [0.2, 1.5, 0.1]


def test_sweep_report_gives_each_round_before_and_after():
    text = report.sweep_markdown(_document([_record("a", "delay", [0.1], 1e-10, 1e-10)]))
    assert ("| lpflow_clkinvkapwr_2 | 1.300 (A-Y/fall/delay_7_1 at 1.940 V, 121.3 C) | 2 | 3 | "
            "0.200 (A-Y/fall/delay_7_1 at 1.940 V, 121.3 C) | within half of the bound |") in text
    assert "| lpflow_isobufsrc_4 | 0.300 (!A&SLEEP/leakage at 1.940 V, 121.3 C) | 0 | 0 |" in text
    assert ("lpflow_clkinvkapwr_2 round 1: largest disagreement 1.300 before, 0.610 after (1 targets still over "
            "0.5). Points: (1.942 V, -36.6 C), (1.402 V, 123.3 C).") in text
    assert "lpflow_clkinvkapwr_2 round 2: largest disagreement 0.610 before, 0.200 after" in text
    assert "The first design holds 40 training points (seed 7), and the rounds below added 3 more in all." in text


def test_sweep_report_without_its_cross_check_fails():
    document = _document([_record("a", "delay", [0.1], 1e-10, 1e-10)])
    del document["cross_checks"]["temperature"]
    with pytest.raises(KeyError):
        report.sweep_markdown(document)


def test_slope_plot_is_written_and_an_empty_one_fails(tmp_path):
    supplies = np.linspace(1.4, 1.95, 12)
    curves = {(4, 4): (supplies, (supplies - 1.7) * 1e-13), (1, 1): (supplies, -(supplies + 1) * 1e-12)}
    path = tmp_path / "slope.png"
    report.slope_png(curves, (4, 4), [1.7], "c A-Y/fall", path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ReportError, match="no curve to draw"):
        report.slope_png({}, (4, 4), [], "c A-Y/fall", tmp_path / "empty.png")
    assert not (tmp_path / "empty.png").exists()
