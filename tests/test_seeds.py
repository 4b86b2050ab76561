import json

import joblib
import numpy as np
import pytest

from avers import regress, seeds


class Constant:
    def __init__(self, value):
        self.value = value

    def predict(self, points):
        return np.full(len(points), self.value)


def _sweep(folder, seed, held, delays, written=True, models=True):
    """A sweep folder of one delay target whose model predicts 100 ps everywhere."""
    folder.mkdir()
    points = [{"name": f"held-{index:03d}", "role": "held", "vdd": vdd, "temp": temp}
              for index, (vdd, temp) in enumerate(held)]
    record = {"key": "c/A-Y/fall/delay_4_4", "kind": "delay", "written": written,
              "values": {point["name"]: value for point, value in zip(points, delays)}}
    document = {"seed": seed, "process": "tt", "box": {"vdd": [1.4, 1.95], "temp": [-40, 125]},
                "points": points, "targets": [record], "cross_checks": {}, "reference_corner": "tt_025C_1v80"}
    (folder / "sweep.json").write_text(json.dumps(document))
    stored = {record["key"]: regress.Fitted("timing", Constant(100e-12), {})} if models else {}
    joblib.dump(stored, folder / "models.joblib")
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_each_sweep_is_held_at_the_others_points_and_the_worst_is_taken(tmp_path, order):
    # The bound is 5% of the direct value: 6 ps off 106 ps is 1.132 of it, 4 ps off 104 ps 0.769
    one = _sweep(tmp_path / "one", 7, [(1.5, 0.0), (1.9, 100.0)][::order], [104e-12, 101e-12][::order])
    other = _sweep(tmp_path / "other", 8, [(1.6, 10.0), (1.7, 50.0)][::order], [99e-12, 106e-12][::order])
    lines = seeds.table([one, other])
    assert lines[2] == "| 7 | 8 | delay | 1 | 1 | 1.132 | c/A-Y/fall/delay_4_4 at 1.7 V, 50 C |"
    assert lines[3] == "| 8 | 7 | delay | 1 | 0 | 0.769 | c/A-Y/fall/delay_4_4 at 1.5 V, 0 C |"


def test_a_left_out_target_is_not_held(tmp_path):
    one = _sweep(tmp_path / "one", 7, [(1.5, 0.0)], [104e-12], written=False)
    other = _sweep(tmp_path / "other", 8, [(1.6, 10.0)], [99e-12])
    assert [line for line in seeds.table([one, other]) if line.startswith("| 7 |")] == []


def test_missing_or_garbled_inputs_fail(tmp_path):
    one = _sweep(tmp_path / "one", 7, [(1.5, 0.0)], [104e-12])
    with pytest.raises(seeds.SeedsError, match="two or more"):
        seeds.table([one])
    short = _sweep(tmp_path / "short", 8, [(1.6, 10.0)], [])
    with pytest.raises(seeds.SeedsError, match="no direct value"):
        seeds.table([one, short])
    bare = _sweep(tmp_path / "bare", 9, [(1.6, 10.0)], [99e-12], models=False)
    with pytest.raises(seeds.SeedsError, match="written, but no model is stored"):
        seeds.table([bare, one])
    assert seeds.main([str(one), str(tmp_path / "nothing")]) == 1
