import os
import stat
from pathlib import Path

import numpy as np
import pytest

from avers import measure, spice
from avers.spice import SpiceError

CASES = Path(__file__).parent / "cases"
WRDATA = CASES / "wrdata_rc.dat"        # six rows of ngspice wrdata output from an rc step
WRDATA_TEXT = WRDATA.read_text()
LAST_ROW = WRDATA_TEXT.splitlines(keepends=True)[-1]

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


def test_changed_spiceinit_misses(tmp_path, monkeypatch):
    deck = "* title\n.end\n"
    first = spice.cache_key(deck, tmp_path)
    monkeypatch.setattr(spice, "SPICEINIT", spice.SPICEINIT + "set ngbehavior=ps\n")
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


def test_stored_run_keeps_its_deck_and_log_but_not_its_waveforms(in_tmp):
    spice.run(RC_DECK, "rc", ["wave.dat"], half_time(0.5), root=in_tmp / "build")
    run_dir = in_tmp / "build" / "runs" / "rc"
    assert sorted(path.name for path in run_dir.iterdir()) == [".spiceinit", "deck.sp", "ngspice.out"]
    with pytest.raises(measure.MeasureError):
        spice.run(RC_DECK, "rc", ["wave.dat"], half_time(2.0), root=in_tmp / "build", use_cache=False)
    assert (run_dir / "wave.dat").is_file()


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


def rc(root, level=0.5, use_cache=True):
    return spice.run(RC_DECK, "rc", ["wave.dat"], half_time(level), root=root, use_cache=use_cache)


def only_entry(root):
    entries = list((root / "cache").glob("*.npz"))
    assert len(entries) == 1
    return entries[0]


def test_use_cache_false_simulates_and_stores(in_tmp):
    root = in_tmp / "build"
    _, first = rc(root, use_cache=False)
    entry = only_entry(root)
    entry.write_bytes(entry.read_bytes()[:100])
    result, second = rc(root, use_cache=False)
    assert not result.cached and result.set_aside == [] and second == first
    assert not (root / "cache" / "damaged").exists()
    assert rc(root)[0].cached


# DAMAGED CACHE ENTRIES

def truncate(entry):
    entry.write_bytes(entry.read_bytes()[:entry.stat().st_size // 2])


def flip_byte(entry):
    data = bytearray(entry.read_bytes())
    data[len(data) // 2] ^= 0xFF
    entry.write_bytes(bytes(data))


def drop_waveform(entry):
    with np.load(entry) as stored:
        lines = stored["lines"]
    np.savez_compressed(entry, lines=lines)


def flatten_output(entry):
    with np.load(entry) as stored:
        lines, wave = stored["lines"], stored["wave:wave.dat"].copy()
    wave[:, 2] = 0.0
    np.savez_compressed(entry, lines=lines, **{"wave:wave.dat": wave})


@pytest.mark.parametrize("damage, reason", [
    (truncate, "cannot be read"),
    (flip_byte, "cannot be read"),
    (drop_waveform, "no waveform wave.dat is stored"),
    (flatten_output, "failed its check (MeasureError"),
])
def test_damaged_entry_is_set_aside_and_simulated_again(in_tmp, damage, reason):
    root = in_tmp / "build"
    _, first = rc(root)
    entry = only_entry(root)
    damage(entry)
    damaged = entry.read_bytes()

    result, value = rc(root)
    assert not result.cached and value == first
    moved = root / "cache" / "damaged" / f"{entry.stem}.1.npz"
    assert moved.read_bytes() == damaged
    assert len(result.set_aside) == 1
    message = result.set_aside[0]
    assert str(entry) in message and str(moved) in message and reason in message and "\n" not in message

    again, value = rc(root)
    assert again.cached and again.set_aside == [] and value == first


def test_two_set_asides_of_one_key_are_both_kept(in_tmp):
    root = in_tmp / "build"
    rc(root)
    entry = only_entry(root)
    kept = []
    for damage in (truncate, flip_byte):
        damage(entry)
        kept.append(entry.read_bytes())
        assert not rc(root)[0].cached
    damaged = root / "cache" / "damaged"
    assert sorted(path.name for path in damaged.iterdir()) == [f"{entry.stem}.1.npz", f"{entry.stem}.2.npz"]
    assert [(damaged / f"{entry.stem}.{count}.npz").read_bytes() for count in (1, 2)] == kept


def test_fresh_run_that_fails_too_raises_its_own_error(in_tmp):
    root = in_tmp / "build"
    rc(root)
    entry = only_entry(root)
    with pytest.raises(measure.MeasureError) as error:
        rc(root, level=2.0)
    assert not entry.exists()
    assert (root / "cache" / "damaged" / f"{entry.stem}.1.npz").is_file()
    assert len(error.value.__notes__) == 1 and str(entry) in error.value.__notes__[0]


def test_entry_set_aside_by_another_worker_is_not_reported(tmp_path):
    (tmp_path / "cache").mkdir()
    assert spice._set_aside(tmp_path / "cache" / "gone.npz", "cannot be read") == []
    assert not any((tmp_path / "cache" / "damaged").iterdir())


# CACHE WRITES

def small_result():
    return spice.Result([{"kind": "test"}], {"wave.dat": np.arange(6.0).reshape(3, 2)})


def test_every_store_has_its_own_temporary_name(tmp_path, monkeypatch):
    entry = tmp_path / "cache" / "key.npz"
    sources = []
    replace = os.replace

    def recorded(source, target):
        sources.append(Path(source))
        replace(source, target)

    monkeypatch.setattr(spice.os, "replace", recorded)
    spice._store(entry, small_result())
    spice._store(entry, small_result())
    assert len(set(sources)) == 2
    assert all(source.parent == entry.parent and str(os.getpid()) in source.name for source in sources)
    assert [path.name for path in entry.parent.iterdir()] == ["key.npz"]


def test_failed_store_leaves_no_temporary_file(tmp_path, monkeypatch):
    def full(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(spice.os, "replace", full)
    with pytest.raises(SpiceError, match="key.npz cannot be stored: .*No space left") as error:
        spice._store(tmp_path / "cache" / "key.npz", small_result())
    assert "\n" not in str(error.value)
    assert not any((tmp_path / "cache").iterdir())


# WAVEFORM FILES

def waveform(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_bytes(text.encode() if isinstance(text, str) else text)
    return path


def read_fails(path, pattern):
    with pytest.raises(SpiceError, match=pattern) as error:
        spice._read_waveform(path)
    assert str(path) in str(error.value) and "\n" not in str(error.value)


def test_complete_waveform_is_read():
    data = spice._read_waveform(WRDATA)
    assert data.shape == (6, 4)
    assert data[-1, -1] == -6.07416967e-04


@pytest.mark.parametrize("cut", range(1, len(LAST_ROW)))
def test_waveform_cut_inside_its_last_row_fails(tmp_path, cut):
    read_fails(waveform(tmp_path, WRDATA_TEXT[:-cut]), "is cut in row 6$")


def test_current_cut_before_its_exponent_fails(tmp_path):
    text = WRDATA_TEXT[:-len("e-04 \n")]
    assert text.endswith("-6.07416967")
    read_fails(waveform(tmp_path, text), "is cut in row 6")


def test_waveform_cut_after_a_whole_row_reads_as_a_shorter_waveform(tmp_path):
    # The file cannot show this cut, so it is read as five rows and the check judges them
    data = spice._read_waveform(waveform(tmp_path, WRDATA_TEXT[:-len(LAST_ROW)]))
    assert np.array_equal(data, spice._read_waveform(WRDATA)[:5])


def test_row_with_a_field_missing_fails(tmp_path):
    rows = WRDATA_TEXT.splitlines(keepends=True)
    rows[3] = rows[3].replace(" 3.09539067e-01 ", " ")
    read_fails(waveform(tmp_path, "".join(rows)), "row 3 has 3 fields under 4 column names")


def test_blank_row_fails(tmp_path):
    rows = WRDATA_TEXT.splitlines(keepends=True)
    read_fails(waveform(tmp_path, "".join(rows[:3] + ["\n"] + rows[3:])), "row 3 has 0 fields")


def test_field_that_is_not_a_number_fails(tmp_path):
    read_fails(waveform(tmp_path, WRDATA_TEXT.replace("8.95000000e-01", "8.95000000x-01")),
               "row 2 holds '8.95000000x-01', which is not a number")


@pytest.mark.parametrize("text", ["", " time            v(in)", b"\x00\xff\x13garbled\n\xfe 1 2\n"])
def test_missing_or_garbled_waveform_fails(tmp_path, text):
    read_fails(waveform(tmp_path, text), "column names|row 1")


# RESULT LINES

def test_garbled_result_line():
    with pytest.raises(SpiceError, match="key=value"):
        spice.parse_line("kind=arc step 4")


def test_template_field_missing():
    with pytest.raises(SpiceError, match="needs the field"):
        spice.render("leakage.sp", step=1)
