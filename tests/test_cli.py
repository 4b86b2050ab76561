import json
import os
import random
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


def garbled_extraction(tmp_path):
    """A garbled netlist with a fresh stamp, so it is read as the cell's extraction."""
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    target = extracted / f"{CELL}.spice"
    shutil.copy(CASES / "clkinvkapwr_2_garbled.spice", target)
    extract.write_stamp(target, extract.inputs(CELL))
    return target


def test_garbled_netlist_line(tmp_path):
    garbled_extraction(tmp_path)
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


# COMMAND LINE

def test_version():
    result = run("--version")
    assert result.exit_code == 0
    assert result.output.strip() == "avers 0.1.0"


@pytest.mark.parametrize("arguments", [["lib", "cells.txt"], ["-v", "discover", CELL], ["lib", "--nokit"]])
def test_usage_error_exits_2(arguments):
    result = run(*arguments)
    assert result.exit_code == 2, result.output


def test_options_after_discover(tmp_path):
    result = run("discover", CELL, "--netlist", "kit", "--out", str(tmp_path))
    assert result.exit_code == 0, result.output
    assert (tmp_path / "netlists" / "kit" / f"{CELL}.spice").is_file()


def test_out_that_is_a_file(tmp_path):
    plain = tmp_path / "plain"
    plain.write_text("not a folder\n")
    line = one_error_line(run("--out", str(plain), "discover", CELL))
    assert line == f"avers: error: --out {plain} is a file, not a folder"
    line = one_error_line(run("discover", CELL, "--out", str(plain / "below")))
    assert line == f"avers: error: --out {plain / 'below'} cannot be written: Not a directory"


def test_folder_as_cell_list(tmp_path):
    line = one_error_line(run("--out", str(tmp_path / "out"), "lib", str(tmp_path), "--at", "1.8V,25C"))
    assert line == f"avers: error: cell list {tmp_path} is a folder, not a file"


def test_cell_list_of_random_bytes(tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_bytes(b"# cells\n" + bytes(random.Random(7).randrange(128, 256) for _ in range(300)))
    line = one_error_line(run("--out", str(tmp_path / "out"), "lib", str(cells), "--at", "1.8V,25C"))
    assert line.startswith(f"avers: error: {cells}:2: cell list is not text (byte 0x")
    assert not (tmp_path / "out").exists()


def test_resistor_is_named_as_a_resistor(tmp_path):
    tie = "sky130_fd_sc_hd__conb_1"
    line = one_error_line(run("--out", str(tmp_path), "--netlist", "kit", "discover", tie))
    assert "device XR0 is a resistor (sky130_fd_pr__res_generic_po, 2 terminals)" in line
    line = one_error_line(run("--out", str(tmp_path), "discover", tie))
    assert line.startswith(f"avers: error: {tie} is not extracted, because the kit's netlist that gives its port "
                           "order cannot be read: ")
    assert "device XR0 is a resistor" in line
    assert not (tmp_path / "extracted" / f"{tie}.spice").exists()


def test_netlist_error_in_a_list_names_the_cell(tmp_path):
    target = garbled_extraction(tmp_path)
    line = one_error_line(run("--out", str(tmp_path), "lib", str(CASES / "cells_one.txt"), "--at", "1.8V,25C"))
    assert line.startswith(f"avers: error: {CELL}: {target}:4: ")
