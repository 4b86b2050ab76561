import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from avers import characterise, header, kit, spice

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "libs" / "tt_025C_1v80" / "avers.lib"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CORNER = kit.Corner("tt", 1.8, 25.0)
SLEW, LOAD = 0.122474, 0.0427662          # kit grid point, ns and pF
STOP = 6e-9                               # s, long past the edge, so the KAPWR current is back at leakage


def power_table(cell_group, name: str):
    group = cell_group.get_group("pin", "Y").get_groups("internal_power")[0]
    table = group.get_group(name)
    index_1 = np.ravel(table.get_array("index_1"))
    index_2 = np.ravel(table.get_array("index_2"))
    return index_1, index_2, np.asarray(table.get_array("values"))


def entry(cell_group, name: str, slew: float, load: float) -> float:
    index_1, index_2, values = power_table(cell_group, name)
    row = int(np.flatnonzero(np.isclose(index_1, slew, rtol=1e-6))[0])
    column = int(np.flatnonzero(np.isclose(index_2, load, rtol=1e-6))[0])
    return float(values[row, column])


@pytest.fixture(scope="module")
def sample():
    return parse_liberty(SAMPLE.read_text()).get_group("cell", CELL)


@pytest.fixture(scope="module")
def second_run(tmp_path_factory):
    """KAPWR current of one rising and one falling output edge, from a deck of its own with a long window."""
    root = tmp_path_factory.mktemp("build")
    cell, path = characterise.load_cell(CELL, "extracted", root)
    hdr = header.read("tt_025C_1v80")
    rails = characterise.rail_voltages(cell, CORNER)
    energies = {}
    for edge, output_edge in (("fall", "rise"), ("rise", "fall")):
        start = 0.0 if edge == "rise" else CORNER.vdd
        points = [(0.0, start)]
        for time, fraction in hdr.driver.edge(SLEW):
            level = fraction * CORNER.vdd if edge == "rise" else (1 - fraction) * CORNER.vdd
            points.append((10e-12 + time * 1e-9, level))
        pwl = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
        lines = [f"* KAPWR current of {CELL}, A {edge}", f'.lib "{kit.models()}" tt', f'.include "{path.resolve()}"',
                 ".option gmin=1e-15", ".temp 25"]
        lines += [f"V{rail} {rail} 0 {voltage}" for rail, voltage in rails.items()]
        lines += [f"VA A 0 pwl({pwl})", f"CY Y 0 {LOAD}p", f"X1 {' '.join(cell.ports)} {CELL}",
                  ".control", f"tran 0.1p {STOP} 0 0.5p", "wrdata supplies.dat v(Y) i(VKAPWR) i(VVPB) i(VVPWR)", "quit", ".endc", ".end"]
        folder = root / "runs" / f"energy-{edge}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text("\n".join(lines) + "\n")
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
        data = np.loadtxt(folder / "supplies.dat", skiprows=1)
        time, output = data[:, 0], data[:, 1]
        assert abs(output[-1] - (CORNER.vdd if output_edge == "rise" else 0.0)) < 0.01
        # A source's current flows into its + node, so the energy it delivers is -V * integral(i)
        energies[output_edge] = {rail: -CORNER.vdd * np.trapezoid(data[:, column], time)
                                 for rail, column in (("KAPWR", 3), ("VPB", 5), ("VPWR", 7))}
    return energies


def hand_figure(energy: float) -> float:
    # Leakage over the window is under 1e-8 pJ here, so it is left out of the hand figure
    load_energy = LOAD * 1e-12 * CORNER.vdd ** 2 / 2
    return (energy - load_energy) / 1e-12


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_energy_against_a_hand_integral_of_every_supply_current(sample, second_run, output_edge):
    by_hand = hand_figure(sum(second_run[output_edge].values()))
    assert entry(sample, f"{output_edge}_power", SLEW, LOAD) == pytest.approx(by_hand, rel=0.02)


@pytest.mark.parametrize("output_edge", [
    "rise",
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, reason=(
        "the nwell junction of the output PMOS returns 1.46 fJ through VPB on the fall, which the written "
        "figure counts as supply energy, so KAPWR alone is 2.1% from the table"))),
])
def test_energy_against_a_hand_integral_of_the_kapwr_current(sample, second_run, output_edge):
    by_hand = hand_figure(second_run[output_edge]["KAPWR"])
    assert entry(sample, f"{output_edge}_power", SLEW, LOAD) == pytest.approx(by_hand, rel=0.02)


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    """Energy of both output edges from arc steps as avers lib runs them, each window found by a coarse run."""
    root = tmp_path_factory.mktemp("build")
    cell, path = characterise.load_cell(CELL, "extracted", root)
    hdr = header.read("tt_025C_1v80")
    arc = next(arc for arc in cell.arcs if arc.related_pin == "A")
    steps = [characterise.arc_step(cell, CORNER, hdr, arc, arc.side_states[0], edge, SLEW, LOAD, number, None)
             for number, edge in enumerate(("fall", "rise"))]
    deck = characterise.bench(cell, CORNER, path, root / "runs" / "stepped", "energy test", steps, "tt_025C_1v80")
    job = characterise.Job("stepped", cell.name, deck, steps, "tt_025C_1v80")
    result, figures = spice.run(deck, job.name, job.waveforms,
                                lambda result: characterise.measure_job(job, cell, CORNER, result), root=root,
                                use_cache=False)
    return {step.keys["output_edge"]: figures[step.number].energy for step in steps}


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_resumed_arc_step_against_the_longer_deck(stepped, second_run, output_edge):
    by_hand = hand_figure(sum(second_run[output_edge].values()))
    assert hand_figure(stepped[output_edge]) == pytest.approx(by_hand, rel=0.01)


def test_kit_entries_at_the_fastest_slew_and_largest_load(sample):
    shipped = header.cell("tt_025C_1v80", CELL)
    for name in ("rise_power", "fall_power"):
        kit_value = entry(shipped, name, 0.01, 0.3955177)
        written = entry(sample, name, 0.01, 0.3955177)
        assert written == pytest.approx(kit_value, rel=0.10), name
    # C*V^2/2 at the largest load is 0.6407 pJ, so a convention off by that much or a swapped edge fails here
    assert entry(sample, "rise_power", 0.01, 0.3955177) > 0.5
    assert entry(sample, "fall_power", 0.01, 0.3955177) < -0.5


def test_opensta_internal_power_of_one_cell_against_the_tables(tmp_path):
    run = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "sta" / "internal_power_one_cell.tcl")], cwd=tmp_path,
                         env={"PATH": os.environ["PATH"], "AVERS_LIB": str(SAMPLE)}, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Warning" not in run.stdout + run.stderr and "Error" not in run.stdout + run.stderr
    moving, still = (float(line.split()[0]) for line in run.stdout.splitlines() if line.strip().endswith("u0"))

    isobuf = parse_liberty(SAMPLE.read_text()).get_group("cell", "sky130_fd_sc_hd__lpflow_isobufsrc_4")
    group = next(group for group in isobuf.get_group("pin", "X").get_groups("internal_power")
                 if str(group["related_pin"]).strip('"') == "A")
    output = []
    for name in ("rise_power", "fall_power"):
        table = group.get_group(name)
        index_1, index_2 = np.ravel(table.get_array("index_1")), np.ravel(table.get_array("index_2"))
        values = np.asarray(table.get_array("values"))
        output.append(values[np.flatnonzero(np.isclose(index_1, 0.0531329))[0],
                             np.flatnonzero(np.isclose(index_2, 0.0112811))[0]])
    (pin_group,) = isobuf.get_group("pin", "A").get_groups("internal_power")
    assert str(pin_group["when"]).strip('"') == "SLEEP"
    pin = []
    for name in ("rise_power", "fall_power"):
        table = pin_group.get_group(name)
        index_1 = np.ravel(table.get_array("index_1"))
        pin.append(np.ravel(table.get_array("values"))[np.flatnonzero(np.isclose(index_1, 0.0531329))[0]])

    # One A edge every 100 ns: with SLEEP low each moves X, with SLEEP high only A's own group counts
    rate = 0.1 / 10e-9
    assert moving == pytest.approx(rate * np.mean(output) * 1e-12, rel=0.01)
    assert still == pytest.approx(rate * np.mean(pin) * 1e-12, rel=0.01)
