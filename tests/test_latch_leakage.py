import dataclasses
import functools
import os
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from avers import characterise, discover, header, kit, spice

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CORNER = kit.Corner("tt", 1.8, 25.0)
REFERENCE = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases"
SMALL_GRID = (np.array([0.05, 0.1]), np.array([0.005, 0.01]))
OP_VALUE = re.compile(r"^\s*(\S+)\s+(-?[0-9.]+e[+-][0-9]+)\s*$")


def run_job(cell, path, root, name, steps):
    job = characterise.Job(name, cell.name, characterise.bench(cell, CORNER, path, root / "runs" / name, name, steps,
                                                               REFERENCE), steps, REFERENCE)
    check = functools.partial(characterise.measure_job, job, cell, CORNER)
    result, figures = spice.run(job.deck, job.name, job.waveforms, check, root=root, use_cache=False)
    return job, result, figures


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    """The latch's six leakage steps in one deck, through the product's decks and measurement."""
    root = tmp_path_factory.mktemp("build")
    cell, path = characterise.load_cell(LATCH, "extracted", root)
    steps = characterise.leakage_steps(cell, CORNER, header.read(REFERENCE), 0)
    job, result, figures = run_job(cell, path, root, "leakage", steps)
    totals = {cell.when(step.keys["state"]): sum(figures[step.number].values()) for step in steps}
    return cell, path, root, job, result, figures, totals


def by_state(cell, steps, when):
    return next(step for step in steps if cell.when(step.keys["state"]) == when)


# DIRECT NODESET RUN

SOURCES = {"VRAIL_VGND": ("VGND", 0.0), "VRAIL_VNB": ("VNB", 0.0), "VRAIL_VPB": ("VPB", 1.8),
           "VRAIL_VPWR": ("VPWR", 1.8), "VPIN_D": ("D", 0.0), "VPIN_SLEEP_B": ("SLEEP_B", 0.0)}


def direct_run(path: Path, root: Path, stored: int) -> tuple[float, dict[str, float]]:
    """Total power (W) of the latch holding D=0, SLEEP_B=0 and the stored bit, from a plain .op with fixed nodesets."""
    deck = Template((CASES / "inputisolatch_1_hold.sp").read_text()).substitute(
        models=kit.models(), netlist=Path(path).resolve(),
        sources="\n".join(f"{name} {node} 0 {voltage}" for name, (node, voltage) in SOURCES.items()),
        iq=1.8 * stored, iq_n=1.8 * (1 - stored))
    folder = root / "runs" / f"direct-{stored}"
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert completed.returncode == 0, completed.stderr[-2000:]
    values = {}
    for text in completed.stdout.splitlines():
        match = OP_VALUE.match(text)
        if match:
            values[match.group(1)] = float(match.group(2))
    currents = {name: values[f"{name.lower()}#branch"] for name in SOURCES if f"{name.lower()}#branch" in values}
    assert len(currents) == len(SOURCES), completed.stdout[-3000:]
    total = sum(-voltage * currents[name] for name, (_, voltage) in SOURCES.items())
    return total, values


def test_hold_states_with_d_low_match_direct_nodeset_runs(product):
    cell, path, root, job, _, figures, totals = product
    direct = {}
    for stored in (0, 1):
        total, values = direct_run(path, root, stored)
        # The reference itself must hold the bit it was given
        assert values["q"] == pytest.approx(1.8 * stored, abs=0.01)
        direct[stored] = total
    low, high = totals["!D&!SLEEP_B&!Q"], totals["!D&!SLEEP_B&Q"]
    assert low == pytest.approx(direct[0], rel=0.01)
    assert high == pytest.approx(direct[1], rel=0.01)
    assert abs(low - high) > 0.01 * max(low, high)
    assert abs(direct[0] - direct[1]) > 0.01 * max(direct[0], direct[1])


def test_every_state_shows_its_stored_bit(product):
    cell, _, _, _, result, _, totals = product
    assert list(totals) == [cell.when(state) for state in cell.states]
    assert all(value > 0 for value in totals.values())
    stored = {int(line["step"]): float(line["v_Q"]) for line in result.lines}
    assert [round(stored[number] / 1.8) for number in range(6)] == [state["Q"] for state in cell.states]


# STEPS AFTER A HOLD STEP

def test_transparent_states_after_hold_steps_are_undisturbed(product):
    cell, path, root, job, _, figures, _ = product
    transparent = [step for step in job.steps if not step.keys["hold"]]
    alone, _, alone_figures = run_job(cell, path, root, "transparent", transparent)
    assert "STORED BIT" in job.deck and "STORED BIT" not in alone.deck
    for step in transparent:
        for source, value in alone_figures[step.number].items():
            assert figures[step.number][source] == pytest.approx(value, rel=1e-4, abs=1e-18), source


def test_d_arcs_after_a_hold_step_are_undisturbed(product):
    cell, path, root, job, _, _, _ = product
    hdr = header.read(REFERENCE)
    arc = next(arc for arc in cell.arcs if arc.related_pin == "D")
    grids = {(arc.output, arc.related_pin): SMALL_GRID}

    # The last hold step leaves Q=1 in the nodesets, against every rising D arc's start
    assert job.steps[-2].keys == {"state": {"D": 1, "SLEEP_B": 0, "Q": 1}, "hold": True}
    after = job.steps + characterise.arc_steps(cell, CORNER, hdr, [arc], grids, len(job.steps))
    _, _, mixed = run_job(cell, path, root, "after-hold", after)
    alone = characterise.arc_steps(cell, CORNER, hdr, [arc], grids, len(job.steps))
    _, _, reference = run_job(cell, path, root, "arcs-alone", alone)
    assert len(alone) == 18
    for step in alone:
        assert mixed[step.number].delay == pytest.approx(reference[step.number].delay, rel=1e-3)
        assert mixed[step.number].transition == pytest.approx(reference[step.number].transition, rel=1e-3)
        assert mixed[step.number].charge == pytest.approx(reference[step.number].charge, rel=1e-3)


# FORGED RESULT LINES

def forged(result, number, changes):
    lines = []
    for line in result.lines:
        line = dict(line)
        if int(line["step"]) == number:
            line.update(changes)
            line = {key: value for key, value in line.items() if value is not None}
        lines.append(line)
    return spice.Result(lines)


@pytest.mark.parametrize("when, changes, message", [
    ("!D&!SLEEP_B&Q", {"v_Q": "0"}, "output Q was 0.0 V, not within 0.18 V of 1.8 V"),
    ("!D&!SLEEP_B&!Q", {"v_Q": "1.8"}, "output Q was 1.8 V, not within 0.18 V of 0.0 V"),
    ("D&SLEEP_B&Q", {"v_Q": "1.61"}, "output Q was 1.61 V"),
    ("!D&SLEEP_B&!Q", {"v_D": "1.8"}, "input D was 1.8 V, not 0.0 V"),
    ("D&!SLEEP_B&!Q", {"v_SLEEP_B": "0.0001"}, "input SLEEP_B was 0.0001 V, not 0.0 V"),
    ("D&!SLEEP_B&Q", {"v_Q": None}, "no readable voltage of Q"),
    ("D&!SLEEP_B&Q", {"v_D": "garbled"}, "no readable voltage of D"),
    ("!D&!SLEEP_B&Q", {"end_a_629_21#": "0.9"}, "left storage node a_629_21# at 0.9 V"),
    ("!D&!SLEEP_B&!Q", {"end_a_476_47#": "0"}, "left storage node a_476_47# at 0.0 V"),
    ("D&!SLEEP_B&!Q", {"end_a_629_21#": None}, "no readable voltage of storage node a_629_21#"),
])
def test_forged_line_fails_its_step(product, when, changes, message):
    cell, _, _, job, result, _, _ = product
    step = by_state(cell, job.steps, when)
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)) as error:
        characterise.measure_job(job, cell, CORNER, forged(result, step.number, changes))
    assert f"step {step.number} (leakage, state {step.keys['state']})" in str(error.value)


def test_unforged_lines_pass(product):
    cell, _, _, job, result, figures, _ = product
    assert characterise.measure_job(job, cell, CORNER, forged(result, -1, {})) == figures


# DECKS

def latch_steps(cell=None, corner=CORNER, first=0):
    return characterise.leakage_steps(cell or discover.discover_kit(LATCH), corner, header.read(REFERENCE), first)


def test_first_hold_step_of_each_bit_writes_it():
    steps = latch_steps()
    assert [step.keys["hold"] for step in steps] == [True, True, False, True, True, False]
    assert [step.written_by for step in steps] == [0, 1, None, 0, 1, None]
    for step in steps:
        writes = step.written_by == step.number
        assert ("\ntran " in step.text) == writes
        assert ("\nreset\n" in step.text) == writes
        assert step.text.count("\nop\n") == 1
        assert "v_Q=$&avers_v_Q" in step.text and "v_D=$&avers_v_D" in step.text
        if step.keys["hold"] and not writes:
            writer = steps[step.written_by]
            assert writer.keys["state"]["Q"] == step.keys["state"]["Q"]
            assert f"* Stored bit written by step {writer.number}, " in step.text
            assert f"end_a_476_47#=$avers_end_{writer.number}_0" in step.text

    # Reset comes before the alters, the temperature and the .op
    text = steps[1].text
    assert text.index("alterparam avers_store_1") < text.index("\nreset\n") < text.rindex("alter VRAIL_VPWR") \
        < text.rindex("option temp") < text.index("\nop\n")
    # The write opens the latch with D at the stored bit 1, then D moves to 0
    assert "alter @VPIN_D[pwl] = [ 0 1.8 4e-10 1.8 4.1e-10 1.8 4.18333333e-10 0.9 4.26666667e-10 0 ]" in text
    assert "alter @VPIN_SLEEP_B[pwl] = [ 0 1.8 1e-11 1.8 1.83333333e-11 0.9 2.6666667e-11 0 ]" in text
    assert "rusage trantime\ntran 1e-11 8e-10 0 1e-11\nrusage trantime\n" in text


def test_one_write_and_reset_for_each_bit_of_a_corner(tmp_path):
    cell = discover.discover_kit(LATCH)
    steps = latch_steps(cell)
    deck = characterise.bench(cell, CORNER, tmp_path / "x.spice", tmp_path / "runs" / "x", "leakage", steps, REFERENCE)
    assert deck.count("\ntran ") == 2 and deck.count("\nreset\n") == 2

    # Each bit's hold steps run together, its writer first
    order = [step.number for step in characterise.deck_order(steps)]
    assert order == [0, 3, 1, 4, 2, 5]
    assert [deck.index(f"* step {number}:") for number in order] == sorted(deck.index(f"* step {number}:")
                                                                          for number in order)


def test_each_corner_writes_each_bit_once():
    hot = kit.Corner("tt", 1.4, 125.0)
    steps = latch_steps(corner=CORNER) + latch_steps(corner=hot, first=6)
    assert "".join(step.text for step in steps).count("\nreset\n") == 4
    assert [step.written_by for step in steps] == [0, 1, None, 0, 1, None, 6, 7, None, 6, 7, None]
    assert [step.number for step in characterise.deck_order(steps)] == [0, 3, 1, 4, 2, 5, 6, 9, 7, 10, 8, 11]


def test_alternating_bits_still_write_each_bit_once():
    cell = discover.discover_kit(LATCH)
    holds = [state for state in cell.states if not cell.latch.transparent(state)]
    transparent = [state for state in cell.states if state not in holds]
    steps = latch_steps(dataclasses.replace(cell, states=transparent + holds[::-1]))
    assert [step.keys["state"]["Q"] for step in steps[2:]] == [1, 0, 1, 0]
    assert sum("\nreset\n" in step.text for step in steps) == 2
    ordered = characterise.deck_order(steps)
    assert [step.number for step in ordered] == [0, 1, 2, 4, 3, 5]
    assert [step.written_by for step in ordered[2:]] == [2, 2, 3, 3]


def test_hold_step_without_its_write_is_an_error(tmp_path):
    cell = discover.discover_kit(LATCH)
    steps = [step for step in latch_steps(cell) if step.number != 0]
    with pytest.raises(characterise.CharacteriseError, match="step 3 holds the bit of step 0, which is not"):
        characterise.bench(cell, CORNER, tmp_path / "x.spice", tmp_path / "runs" / "x", "leakage", steps, REFERENCE)


def test_writing_transients_count_as_measured(product):
    _, _, _, job, result, _, _ = product
    assert result.measured_seconds > 0
    assert job.deck.count("rusage trantime") == 4


def test_nodesets_only_in_a_deck_with_a_hold_step(tmp_path):
    cell = discover.discover_kit(LATCH)
    steps = characterise.leakage_steps(cell, CORNER, header.read(REFERENCE), 0)
    deck = characterise.bench(cell, CORNER, tmp_path / "x.spice", tmp_path / "runs" / "x", "leakage", steps, REFERENCE)
    assert ".param avers_store_0 = 1.8\n.param avers_store_1 = 0\n" in deck
    assert ".nodeset v(xdut.a_476_47#)={avers_store_0}\n.nodeset v(xdut.a_629_21#)={avers_store_1}\n" in deck
    transparent = [step for step in steps if not step.keys["hold"]]
    deck = characterise.bench(cell, CORNER, tmp_path / "x.spice", tmp_path / "runs" / "x", "leakage", transparent,
                              REFERENCE)
    assert ".nodeset" not in deck and "avers_store" not in deck


STATIC = ["clkinvkapwr_2", "isobufsrc_4"]


def static_leakage_deck(short: str, folder: Path) -> str:
    name = f"sky130_fd_sc_hd__lpflow_{short}"
    cell = discover.discover_kit(name)
    steps = characterise.leakage_steps(cell, CORNER, header.read(REFERENCE), 0)
    deck = characterise.bench(cell, CORNER, folder / "extracted" / f"{name}.spice", folder / "runs" / "leakage",
                              "leakage", steps, REFERENCE)
    return deck.replace(str(kit.models().parent), "MODELS")


@pytest.mark.parametrize("short", STATIC)
def test_static_leakage_decks_are_unchanged(tmp_path, short):
    """Decks as rendered since every net has a voltage probe, so a change that moves their cache keys is seen.

    The cases are written by running this file (PYTHONPATH=src python tests/test_latch_leakage.py).
    """
    assert static_leakage_deck(short, tmp_path) == (CASES / f"{short}_leakage.sp").read_text()


# WEIGHTING

def test_cell_leakage_power_weighs_the_latch_states():
    cell = discover.discover_kit(LATCH)
    values = [10.0, 20.0, 30.0, 40.0, 50.0, 60.0]
    model = characterise.CellModel(cell, 0.0, [], {}, [(state, value, {}) for state, value in zip(cell.states, values)])
    # Each transparent state 1/4, each hold state 1/8
    assert model.cell_leakage_power == pytest.approx((10 + 20 + 40 + 50) / 8 + (30 + 60) / 4)


if __name__ == "__main__":
    for short in STATIC:
        (CASES / f"{short}_leakage.sp").write_text(static_leakage_deck(short, Path("build")))
