import functools
import json
import os
from pathlib import Path

import pytest
from click.testing import CliRunner

from avers import characterise, header, kit, netlist, spice
from avers.cli import main

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CORNER = kit.Corner("tt", 1.8, 25.0)
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    """Leakage of every state through the product's own decks and measurement."""
    root = tmp_path_factory.mktemp("build")
    cell, path = characterise.load_cell(CELL, "extracted", root)
    hdr = header.read("tt_025C_1v80")
    steps = characterise.leakage_steps(cell, CORNER, hdr, 0)
    job = characterise.Job("leakage", CELL, characterise.bench(cell, CORNER, path, root / "runs" / "leakage",
                                                               "leakage", steps, "tt_025C_1v80"), steps, "tt_025C_1v80")
    check = functools.partial(characterise.measure_job, job, cell, CORNER)
    _, figures = spice.run(job.deck, job.name, [], check, root=root, use_cache=False)
    power_unit = header.power_scale(hdr)
    totals = {cell.when(step.keys["state"]): sum(figures[step.number].values()) / power_unit for step in steps}
    split = {cell.when(step.keys["state"]): {name: value / power_unit for name, value in figures[step.number].items()}
             for step in steps}
    return cell, path, totals, root, split


def device_current_sum(cell, path, state: dict, root: Path) -> dict[str, float]:
    """Leakage power in nW per rail from a second .op that puts an ammeter on every device terminal tied to a rail."""
    subcircuit = netlist.read_file(path, CELL)
    rails = characterise.rail_voltages(cell, CORNER)
    lines = [f"* device currents of {CELL}", f'.lib "{kit.models()}" tt', ".option gmin=1e-15", ".temp 25"]
    for rail, voltage in rails.items():
        lines.append(f"VRAIL_{rail} {rail} 0 {voltage}")
    for pin in cell.inputs:
        lines.append(f"VPIN_{pin} {pin} 0 {CORNER.vdd * state[pin]}")
    meters = []
    for device in subcircuit.devices:
        nodes = []
        for terminal, node in zip("dgsb", (device.d, device.g, device.s, device.b)):
            if node in rails:
                meter = f"VAM_{device.name}_{terminal}"
                lines.append(f"{meter} {node} {meter}_n 0")
                meters.append((meter, node, rails[node]))
                node = f"{meter}_n"
            nodes.append(node)
        lines.append(f"X{device.name} {' '.join(nodes)} {device.model} w={device.w} l={device.l}")
    lines += [".control", "op"]
    lines += [f"print i({meter})" for meter, _, _ in meters]
    lines += ["quit", ".endc", ".end"]

    folder = root / "runs" / "device-currents"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    output = os.popen(f"cd {folder} && ngspice -b deck.sp 2>&1").read()
    currents = {}
    for text in output.splitlines():
        if text.strip().startswith("i(vam_"):
            name, value = text.split("=")
            currents[name.strip()[2:-1]] = float(value)
    assert len(currents) == len(meters), output[-2000:]
    # A positive current flows from the rail through the ammeter into the device
    power = {rail: 0.0 for rail in rails}
    for meter, rail, voltage in meters:
        power[rail] += voltage * currents[meter.lower()] / 1e-9
    return power


@pytest.fixture(scope="module")
def by_hand(product):
    cell, path, _, root, _ = product
    return device_current_sum(cell, path, {"A": 1}, root)


def test_leakage_of_state_a_equals_the_sum_of_device_currents(product, by_hand):
    cell, path, totals, root, split = product
    assert totals["A"] == pytest.approx(sum(by_hand.values()), rel=0.01)

    # Most of this state's leakage is drawn from the nwell (VPB), and the split must say so
    assert split["A"]["VPB"] > 0.5 * totals["A"]
    for rail, value in by_hand.items():
        assert split["A"][rail] == pytest.approx(value, rel=0.01, abs=0.001 * totals["A"]), rail


def test_every_state_has_a_positive_leakage(product):
    _, _, totals, _, _ = product
    assert set(totals) == {"A", "!A"}
    assert all(value > 0 for value in totals.values())


def test_avers_leak_of_state_a_equals_the_sum_of_device_currents(product, by_hand):
    _, _, _, root, _ = product
    result = CliRunner().invoke(main, ["--jobs", "1", "--out", str(root), "leak", str(CASES / "cells_one.txt"),
                                       "--corner", "tt"])
    assert result.exit_code == 0, result.output
    data = json.loads((root / "leak" / CORNER.name / "avers_leak.json").read_text())
    states = {item["when"]: item for item in data["cells"][CELL]["states"]}
    assert states["A"]["total_power"] == pytest.approx(sum(by_hand.values()), rel=0.01)
    assert data["cells"][CELL]["cell_leakage_power"] == pytest.approx(
        (states["A"]["total_power"] + states["!A"]["total_power"]) / 2, rel=1e-12)
