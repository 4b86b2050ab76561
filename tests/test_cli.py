import json
import os
import shutil
import stat
from pathlib import Path

import pytest
from click.testing import CliRunner

from avers import extract, spice
from avers.cli import main

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"


def run(*arguments, env=None):
    result = CliRunner().invoke(main, list(arguments), env=env)
    return result


def one_error_line(result):
    assert result.exit_code == 1, result.output
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("avers: error: ")
    return lines[0]


def tool_folder(tmp_path, names):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(shutil.which(name))
    return folder


def test_discover_prints_the_function(tmp_path):
    result = run("--out", str(tmp_path), "discover", CELL)
    assert result.exit_code == 0, result.output
    assert "function Y = (!A)" in result.output
    assert "KAPWR   backup_power" in result.output


def test_discover_prints_paths_and_groups(tmp_path):
    result = run("--out", str(tmp_path), "--netlist", "kit", "discover", CELL)
    assert result.exit_code == 0, result.output
    assert "state !A\n  path              off\n  KAPWR P1 N1 VGND  N1\n  minimal groups: {N1}" in result.output
    assert result.output.rstrip().endswith("leakage groups\n  1  P1\n  2  N1")

    result = run("--out", str(tmp_path), "--netlist", "kit", "discover", "--json", CELL)
    assert result.exit_code == 0, result.output
    data = json.loads(result.output)
    assert data["groups"] == [["P1"], ["N1"]]
    assert [item["groups"] for item in data["state_groups"]] == [[["N1"]], [["P1"]]]


def test_unknown_cell(tmp_path):
    line = one_error_line(run("--out", str(tmp_path), "discover", "nokit"))
    assert "'nokit'" in line
    assert not (tmp_path / "extracted").exists()


def test_garbled_netlist_line(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    target = extracted / f"{CELL}.spice"
    shutil.copy(CASES / "clkinvkapwr_2_garbled.spice", target)
    extract.write_stamp(target, extract.inputs(CELL))
    line = one_error_line(run("--out", str(tmp_path), "discover", CELL))
    assert "clkinvkapwr_2" in line and ":4:" in line


def test_cell_list_line_naming_no_cell(tmp_path):
    line = one_error_line(run("--out", str(tmp_path), "lib", str(CASES / "cells_with_nokit.txt"), "--at", "1.8V,25C"))
    assert "cells_with_nokit.txt:3:" in line and "'nokit'" in line
    assert not (tmp_path / "lib").exists()


def test_garbled_corner(tmp_path):
    line = one_error_line(run("--out", str(tmp_path), "lib", str(CASES / "cells_one.txt"), "--at", "1.8,25"))
    assert "1.55V,85C" in line
    assert not (tmp_path / "lib").exists()


def test_ngspice_missing_from_path(tmp_path):
    spice.ngspice_version.cache_clear()
    env = {"PATH": str(tool_folder(tmp_path, ["magic"]))}
    line = one_error_line(run("--out", str(tmp_path), "lib", str(CASES / "cells_one.txt"), "--at", "1.8V,25C", env=env))
    spice.ngspice_version.cache_clear()
    assert "ngspice is not on PATH" in line
    assert not (tmp_path / "lib").exists()


def test_failed_ngspice_run_writes_nothing(tmp_path):
    spice.ngspice_version.cache_clear()
    folder = tool_folder(tmp_path, ["magic"])
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : fake'; exit 0; fi\n"
                    "echo 'Error: fake failure'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    env = {"PATH": str(folder) + os.pathsep + "/usr/bin:/bin"}
    result = run("--out", str(tmp_path), "lib", str(CASES / "cells_one.txt"), "--at", "1.8V,25C", env=env)
    spice.ngspice_version.cache_clear()
    line = one_error_line(result)
    assert "ngspice exited with 1" in line and CELL in line
    assert not (tmp_path / "lib").exists()
    assert not (tmp_path / "cache").exists()


def test_reference_corner_and_extrapolation_are_printed(tmp_path):
    spice.ngspice_version.cache_clear()
    env = {"PATH": str(tool_folder(tmp_path, ["magic"]))}
    result = run("--out", str(tmp_path), "lib", str(CASES / "cells_one.txt"), "--at", "1.55V,126C", "--process", "ss",
                 env=env)
    spice.ngspice_version.cache_clear()
    assert result.exit_code == 1, result.output
    assert result.stdout.splitlines() == ["reference corner ss_100C_1v60 (header and index grids) for ss_126C_1v55"]
    assert result.stderr.splitlines() == [
        "avers: warning: ss_126C_1v55 is extrapolated: temperature 126 C is outside -40 to 125 C",
        "avers: error: ngspice is not on PATH"]
    assert not (tmp_path / "lib").exists()


def test_process_the_kit_does_not_ship(tmp_path):
    line = one_error_line(run("--out", str(tmp_path), "lib", str(CASES / "cells_one.txt"), "--at", "1.8V,25C",
                              "--process", "nokit"))
    assert "'nokit'" in line and "ff, ss, tt" in line
    assert not (tmp_path / "lib").exists()


def test_offered_processes_are_the_shipped_ones():
    result = run("lib", "--help")
    assert result.exit_code == 0, result.output
    assert "--process [ff|ss|tt]" in result.output


@pytest.mark.parametrize("at", ["1.8V,-300C", "1.8V,-273.15C", "0V,25C", "-1V,25C"])
def test_corner_out_of_bounds_runs_nothing(tmp_path, at):
    line = one_error_line(run("--out", str(tmp_path), "lib", str(CASES / "cells_one.txt"), "--at", at))
    assert f"corner '{at}'" in line
    assert not (tmp_path / "lib").exists() and not (tmp_path / "runs").exists()
