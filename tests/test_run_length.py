import numpy as np
import pytest

from avers import characterise, discover, header, kit, measure, spice

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
CORNER = kit.Corner("tt", 1.8, 25.0)
SLEW, LOAD = 0.122474, 0.0427662          # kit grid point, ns and pF
SHORT_STOP = 0.35e-9                      # s, before the output edge has ended, so the run must be resumed
UNSETTLED_STOP = 0.45e-9                  # s, past the output edge but before the supply current has settled
MAX_STEP = 0.5e-12                        # s


def rise_step(cell, hdr, number, fixed=(SHORT_STOP, MAX_STEP)):
    arc = next(arc for arc in cell.arcs if arc.related_pin == "A")
    return characterise.arc_step(cell, CORNER, hdr, arc, arc.side_states[0], "rise", SLEW, LOAD, number, None,
                                 fixed=fixed)


def run(cell, path, root, name, steps):
    deck = characterise.bench(cell, CORNER, path, root / "runs" / name, "run length test", steps, "tt_025C_1v80")
    job = characterise.Job(name, cell.name, deck, steps, "tt_025C_1v80")
    result, _ = spice.run(deck, name, job.waveforms, lambda result: result, root=root, use_cache=False)
    return job, result


def measured(job, cell, result, step):
    one = characterise.Job(job.name, job.cell, job.deck, [step], job.reference)
    return characterise.measure_job(one, cell, CORNER, result)[step.number]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One step resumed from a short first stop, one that may not resume, then the first run afresh."""
    root = tmp_path_factory.mktemp("build")
    cell, path = characterise.load_cell(CELL, "extracted", root)
    hdr = header.read("tt_025C_1v80")
    resumed = rise_step(cell, hdr, 0)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "EXTENSIONS", 0)
        unsettled = rise_step(cell, hdr, 1, fixed=(UNSETTLED_STOP, MAX_STEP))
    job, result = run(cell, path, root, "resumed", [resumed, unsettled])
    end = float(result.waveforms[resumed.waveform][-1, 0])

    # The same step as one transient, to the resumed run's end
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "settle", lambda *arguments: (
            f"tran {characterise.FINE_STEP} {spice.number(end)} 0 $avers_run_max\nset avers_extended = 0"))
        fresh = rise_step(cell, hdr, 0)
    fresh_job, fresh_result = run(cell, path, root, "fresh", [fresh])
    lines = characterise.lines_by_step(job.name, result)
    return {"cell": cell, "job": job, "result": result, "resumed": resumed, "unsettled": unsettled,
            "end": end, "extended": int(lines[0]["extended"]), "fresh_job": fresh_job,
            "fresh_result": fresh_result, "fresh": fresh}


def test_the_short_first_stop_is_resumed_until_the_edge_has_its_tail(runs):
    assert runs["extended"] >= 1
    assert runs["end"] > SHORT_STOP
    data = runs["result"].waveforms[runs["resumed"].waveform]
    hdr = header.read("tt_025C_1v80")
    levels = [hdr.threshold(f"slew_{side}_threshold_pct_fall") * CORNER.vdd for side in ("lower", "upper")]
    lower, upper = (measure.crossing(data[:, 0], data[:, 2], level, "fall") for level in levels)
    width = abs(lower - upper)
    assert runs["end"] - max(lower, upper) >= 2 * width + characterise.SETTLE


def test_a_step_without_an_output_edge_waits_for_its_current_alone():
    text = characterise.settle(discover.discover_kit(CELL), CORNER, 0.0, 1e-11, "0.01p", "1p")
    assert "let avers_tail_ok = 1" in text.splitlines() and "meas tran" not in text


def test_resumed_step_matches_one_fresh_transient_of_the_same_length(runs):
    resumed = measured(runs["job"], runs["cell"], runs["result"], runs["resumed"])
    fresh = measured(runs["fresh_job"], runs["cell"], runs["fresh_result"], runs["fresh"])
    assert runs["fresh_result"].waveforms[runs["fresh"].waveform][-1, 0] == pytest.approx(runs["end"], rel=1e-9)
    for name in ("energy", "delay", "transition"):
        assert getattr(resumed, name) == pytest.approx(getattr(fresh, name), rel=1e-4), name


def test_step_that_does_not_settle_by_its_last_stop_is_an_error_naming_it(runs):
    with pytest.raises(characterise.CharacteriseError,
                       match=r"resumed step 1 \(A rise -> Y fall, slew 0.122474, load 0.0427662\): the supply "
                             r"current has not settled by the end of the run"):
        measured(runs["job"], runs["cell"], runs["result"], runs["unsettled"])


def test_every_stop_but_the_last_halts_the_run():
    lines = characterise.settle(discover.discover_kit(CELL), CORNER, 0.0, 1e-11, "0.01p", "1p").splitlines()
    assert sum(line.startswith("stop when v(avers_time) >") for line in lines) == 2
    assert not any("stop when time" in line for line in lines)
    assert lines.count("resume") == 1 and "repeat 20" in lines
    assert lines.count("delete all") == 2
    assert any(f"{spice.number(characterise.GROWTH)} ^ 20" in line for line in lines)


def test_stops_grow_to_the_old_limit():
    assert characterise.GROWTH ** characterise.EXTENSIONS == pytest.approx(2 ** 5)
    assert np.isclose(characterise.GROWTH, 2 ** 0.25)
