import json
import os
import shutil
import stat
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from avers import blocking, spice
from test_cli import one_error_line, run
from test_liberty import run_sta

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "cells_leak.txt"
NAND = "sky130_fd_sc_hd__nand2_1"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
FOLDER = Path("leak") / "tt_025C_1v80"
SUPPLY = 1.8


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """avers leak on the kit's nand2_1 and isobufsrc_4 at tt, at equal probabilities and then with --prob."""
    root = tmp_path_factory.mktemp("build")
    found = {}
    for label, extra in (("equal", []), ("prob", ["--prob", "A=0.9,SLEEP=0.1"])):
        result = run("--jobs", "2", "--netlist", "kit", "--out", str(root), "leak", str(CELLS), "--corner", "tt", *extra)
        assert result.exit_code == 0, result.output
        kept = root / label
        shutil.copytree(root / FOLDER, kept)
        found[label] = (kept, json.loads((kept / "avers_leak.json").read_text()), result)
    return root, found


def state(data, cell, when):
    return next(item for item in data["cells"][cell]["states"] if item["when"] == when)


def devices(item):
    return {device["name"]: device for path in item["paths"] for device in path["devices"]}


# NAND2 PATHS

def test_nand2_state_00_stack_holds_the_rail(written):
    _, found = written
    item = state(found["equal"][1], NAND, "!A&!B")
    by_name = devices(item)
    assert [name for name, device in by_name.items() if device["called"] == "off"] == ["N1", "N2"]
    for path in item["paths"]:
        assert path["held_off_V"] >= 0.9 * path["rail_V"]
        assert path["held_followers_V"] == 0
    # N2 is the lower NMOS, whose source is VGND, and holds only the stack node
    assert by_name["N2"]["vds_V"] < 0.1
    assert by_name["N1"]["vds_V"] > 0.9 * SUPPLY


def test_nand2_state_11_each_pmos_holds_the_rail(written):
    _, found = written
    item = state(found["equal"][1], NAND, "A&B")
    by_name = devices(item)
    for name in ("P1", "P2"):
        assert by_name[name]["called"] == "off"
        assert by_name[name]["vds_V"] >= 0.9 * SUPPLY
    assert all(path["held_off_V"] >= 0.9 * path["rail_V"] for path in item["paths"])


def test_nand2_state_10_needs_the_follower(written):
    # The lower NMOS alone holds about 83% of the rail, and N1 above it follows the stack node up
    _, found = written
    item = state(found["equal"][1], NAND, "A&!B")
    by_name = devices(item)
    assert 0.75 < by_name["N2"]["vds_V"] / SUPPLY < 0.9
    assert by_name["N1"]["called"] == "on" and by_name["N1"]["follower"]
    assert all(path["held_share"] >= 0.9 for path in item["paths"])


def test_groups_and_split_per_source(written):
    _, found = written
    data = found["equal"][1]
    assert [item["groups"] for item in data["cells"][NAND]["states"]] == [[["N1"], ["N2"]], [["N1"]], [["N2"]],
                                                                          [["P1", "P2"]]]
    for item in data["cells"][ISOBUF]["states"]:
        assert set(item["channel_pA"]) == {"VPWR", "VGND"} and set(item["junction_pA"]) == {"VPB", "VNB"}
        assert set(item["gate_pA"]) == {"A", "SLEEP"}
        drawn = item["channel_pA"]["VPWR"] + item["junction_pA"]["VPB"]
        assert item["total_power"] == pytest.approx(drawn * 1e-12 * SUPPLY / 1e-9, rel=1e-3)
    assert data["power_unit"] == "1nW"


def test_report_names_its_command_and_every_state(written):
    _, found = written
    report = (found["prob"][0] / "report.md").read_text()
    # The command line is pytest's here, so only its start is known
    assert report.splitlines()[2].startswith("Written by `avers ")
    assert "P(A) = 0.9, P(SLEEP) = 0.1" in report and "P(A) = 0.9, P(B) = 0.5" in report
    for when in ("`!A&!B`", "`A&B`", "`!A&SLEEP`", "`A&SLEEP`"):
        assert report.count(when) == 2


# WEIGHTING

def test_cell_leakage_power_is_the_weighted_sum(written):
    _, found = written
    for label, (folder, data, _) in found.items():
        library = parse_liberty((folder / "avers_leak.lib").read_text())
        for name, cell in data["cells"].items():
            weighted = sum(item["probability"] * item["total_power"] for item in cell["states"])
            assert cell["cell_leakage_power"] == pytest.approx(weighted, rel=1e-12)
            written_value = float(library.get_group("cell", name)["cell_leakage_power"])
            assert written_value == pytest.approx(weighted, rel=1e-6)
    assert found["prob"][1]["probabilities_given"] == {"A": 0.9, "SLEEP": 0.1}
    assert state(found["prob"][1], ISOBUF, "A&!SLEEP")["probability"] == pytest.approx(0.81)


def test_opensta_reads_the_library_without_warning(written, tmp_path):
    _, found = written
    run_read = run_sta("read_liberty.tcl", found["equal"][0] / "avers_leak.lib", tmp_path)
    assert run_read.returncode == 0, run_read.stdout + run_read.stderr
    assert "Warning" not in run_read.stdout + run_read.stderr and "Error" not in run_read.stdout + run_read.stderr


def test_opensta_weighs_isobufsrc_4_by_duty_as_avers_does(written, tmp_path):
    _, found = written
    weighted = found["prob"][1]["cells"][ISOBUF]["cell_leakage_power"]
    equal = found["equal"][1]["cells"][ISOBUF]["cell_leakage_power"]
    run_power = run_sta("power_duty.tcl", found["prob"][0] / "avers_leak.lib", tmp_path)
    output = run_power.stdout + run_power.stderr
    assert run_power.returncode == 0 and "Warning" not in output and "Error" not in output, output
    row = next(line for line in run_power.stdout.splitlines() if line.strip().endswith("u0"))
    leakage = float(row.split()[2]) / 1e-9
    assert leakage == pytest.approx(weighted, rel=0.01)
    assert abs(leakage - equal) > 0.1 * equal


# FAILED CHECK

def test_failed_path_check_names_cell_state_and_path_and_writes_nothing(written, monkeypatch):
    root, _ = written
    out = root / "strict"
    shutil.copytree(root / "cache", out / "cache")
    monkeypatch.setattr(blocking, "HELD_FRACTION", 1.001)
    result = run("--jobs", "2", "--netlist", "kit", "--out", str(out), "leak", str(CELLS), "--corner", "tt")
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert result.exit_code == 1 and len(lines) == 2, result.output
    assert lines[0].startswith(f"avers: error: {NAND} state !A&!B path VPWR P1 N1 N2 VGND: the OFF transistors hold ")
    assert lines[0].endswith("under 100%")
    assert lines[1].startswith(f"avers: error: {ISOBUF} state !A&!SLEEP path VPWR P1 N1 VGND: ")
    assert "simulated 0 ngspice jobs, took 2 from the cache" in result.stdout
    assert not (out / FOLDER).exists()


def test_failed_ngspice_run_writes_nothing(tmp_path):
    spice.ngspice_version.cache_clear()
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : fake'; exit 0; fi\n"
                    "echo 'Error: fake failure'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    env = {"PATH": str(folder) + os.pathsep + "/usr/bin:/bin"}
    result = run("--netlist", "kit", "--out", str(tmp_path), "leak", str(CASES / "cells_one.txt"), "--corner", "tt",
                 env=env)
    spice.ngspice_version.cache_clear()
    line = one_error_line(result)
    assert "ngspice exited with 1" in line and "sky130_fd_sc_hd__lpflow_clkinvkapwr_2-tt_025C_1v80-leakage" in line
    assert not (tmp_path / "leak").exists() and not (tmp_path / "cache").exists()


# BAD INPUTS

@pytest.mark.parametrize("prob, message", [
    ("A=0.9,SLEEP", "--prob item 'SLEEP' is not of the form PIN=PROBABILITY, as in A=0.9,SLEEP=0.1"),
    ("A=0.9;SLEEP=0.1", "--prob gives A the value '0.9;SLEEP=0.1', which is not a number"),
    ("A=0.9,A=0.1", "--prob gives A twice"),
    ("A=high", "--prob gives A the value 'high', which is not a number"),
    ("A=1.5", "--prob gives A the value '1.5', outside 0 to 1"),
    ("A=-0.1", "--prob gives A the value '-0.1', outside 0 to 1"),
    ("SLEEP=0.1", "--prob names SLEEP, which is not an input of the listed cell"),
])
@pytest.mark.parametrize("command", [["leak", "--corner", "tt"], ["lib", "--at", "1.8V,25C"]])
def test_bad_probabilities(tmp_path, command, prob, message):
    arguments = ["--netlist", "kit", "--out", str(tmp_path), command[0], str(CASES / "cells_one.txt")] + command[1:]
    line = one_error_line(run(*arguments, "--prob", prob))
    assert line == f"avers: error: {message}"
    assert not (tmp_path / "leak").exists() and not (tmp_path / "lib").exists() and not (tmp_path / "runs").exists()


@pytest.mark.parametrize("options, message", [
    (["--corner", "tt_030C_1v80"], "corner 'tt_030C_1v80' is not shipped by the kit; it ships "),
    (["--corner", "nokit"], "process 'nokit' has no shipped corner in the kit; choose one of ff, ss, tt"),
    (["--at", "1.8V,25C", "--process", "nokit"], "process 'nokit' has no shipped corner in the kit"),
    (["--at", "1.8,25"], "corner '1.8,25' is not of the form 1.55V,85C"),
])
def test_corner_the_kit_does_not_ship(tmp_path, options, message):
    line = one_error_line(run("--out", str(tmp_path), "leak", str(CASES / "cells_one.txt"), *options))
    assert line.startswith(f"avers: error: {message}")
    assert not (tmp_path / "leak").exists()


def test_cell_list_naming_nokit(tmp_path):
    line = one_error_line(run("--out", str(tmp_path), "leak", str(CASES / "cells_with_nokit.txt"), "--corner", "tt"))
    assert "cells_with_nokit.txt:3:" in line and "'nokit'" in line
    assert not (tmp_path / "leak").exists()


@pytest.mark.parametrize("options", [[], ["--corner", "tt", "--at", "1.8V,25C"], ["--corner", "tt", "--process", "ss"]])
def test_corner_options_that_do_not_go_together(tmp_path, options):
    result = run("--out", str(tmp_path), "leak", str(CASES / "cells_one.txt"), *options)
    assert result.exit_code == 2, result.output
    assert not (tmp_path / "leak").exists()
