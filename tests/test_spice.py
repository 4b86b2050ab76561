import os
import stat

import numpy as np
import pytest

from avers import measure, spice
from avers.spice import SpiceError

RC_DECK = """* rc step for the cache tests
VIN in 0 pwl(0 0 10p 0 20p 1)
R1 in out 1k
C1 out 0 10f
.control
set wr_singlescale
set wr_vecnames
tran 0.1p 200p
wrdata wave.dat v(in) v(out)
echo "AVERS kind=test step=0 temp=27"
quit
.endc
.end
"""


@pytest.fixture
def in_tmp(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


def fake_ngspice(folder, exit_code):
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : fake'; exit 0; fi\n"
                      f"echo 'Error: fake failure'\nexit {exit_code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def half_time(level):
    def check(result):
        data = result.waveforms["wave.dat"]
        return measure.crossing(data[:, 0], data[:, 2], level, "rise")
    return check


# CACHE KEY

def model_tree(root):
    (root / "models" / "sub").mkdir(parents=True)
    (root / "models" / "top.lib").write_text(".lib tt\n.include sub/params.spice\n.endl tt\n")
    (root / "models" / "sub" / "params.spice").write_text(".param a=1\n.include deeper.spice\n")
    (root / "models" / "sub" / "deeper.spice").write_text(".param b=2\n")
    (root / "models" / "unused.spice").write_text(".param c=3\n")
    return f'* key probe\n.lib "{root / "models" / "top.lib"}" tt\n.end\n'


def test_change_in_a_file_reached_through_lib_and_include_misses(tmp_path):
    deck = model_tree(tmp_path)
    first = spice.cache_key(deck, tmp_path)
    (tmp_path / "models" / "unused.spice").write_text(".param c=4\n")
    assert spice.cache_key(deck, tmp_path) == first
    (tmp_path / "models" / "sub" / "deeper.spice").write_text(".param b=2.5\n")
    assert spice.cache_key(deck, tmp_path) != first


def test_missing_included_file_fails(tmp_path):
    deck = model_tree(tmp_path)
    (tmp_path / "models" / "sub" / "deeper.spice").unlink()
    with pytest.raises(SpiceError, match="deeper.spice"):
        spice.cache_key(deck, tmp_path)


# RUNS AND THE CACHE

def test_measurement_is_applied_again_on_every_read(in_tmp):
    _, first = spice.run(RC_DECK, "rc", ["wave.dat"], half_time(0.5), root=in_tmp / "build")
    assert first == pytest.approx(15e-12 + 10e-12 * np.log(2), rel=0.02)
    result, second = spice.run(RC_DECK, "rc", ["wave.dat"], half_time(0.8), root=in_tmp / "build")
    assert result.cached
    assert second > first
    assert len(list((in_tmp / "build" / "cache").iterdir())) == 1


def test_run_whose_check_fails_is_not_stored(in_tmp):
    with pytest.raises(measure.MeasureError):
        spice.run(RC_DECK, "rc", ["wave.dat"], half_time(2.0), root=in_tmp / "build")
    assert not (in_tmp / "build" / "cache").exists() or not any((in_tmp / "build" / "cache").iterdir())


def test_failed_ngspice_run_is_not_stored(in_tmp, monkeypatch):
    spice.ngspice_version.cache_clear()
    monkeypatch.setenv("PATH", str(fake_ngspice(in_tmp / "bin", 1)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(SpiceError, match="ngspice exited with 1") as error:
        spice.run(RC_DECK, "rc", ["wave.dat"], half_time(0.5), root=in_tmp / "build")
    assert "\n" not in str(error.value)
    assert not (in_tmp / "build" / "cache").exists()
    spice.ngspice_version.cache_clear()


def test_missing_step_output_fails(in_tmp):
    with pytest.raises(SpiceError, match="other.dat was not written"):
        spice.run(RC_DECK, "rc", ["other.dat"], half_time(0.5), root=in_tmp / "build")


def test_ngspice_missing_from_path(in_tmp, monkeypatch):
    spice.ngspice_version.cache_clear()
    (in_tmp / "empty").mkdir()
    monkeypatch.setenv("PATH", str(in_tmp / "empty"))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run(RC_DECK, "rc", ["wave.dat"], half_time(0.5), root=in_tmp / "build")
    spice.ngspice_version.cache_clear()


# RESULT LINES

def test_garbled_result_line():
    with pytest.raises(SpiceError, match="key=value"):
        spice.parse_line("kind=arc step 4")


def test_template_field_missing():
    with pytest.raises(SpiceError, match="needs the field"):
        spice.render("leakage.sp", step=1)
