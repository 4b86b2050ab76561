import numpy as np
import pytest

from avers import characterise, discover, header, kit, measure, spice

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
SMALL_GRID = (np.array([0.05, 0.1]), np.array([0.005, 0.01]))


# R1: TEMPERATURE AND SUPPLY IN ONE LOOP

@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    """One deck whose loop steps the inverter through two temperatures and two supplies."""
    root = tmp_path_factory.mktemp("build")
    cell, path = characterise.load_cell(INVERTER, "extracted", root)
    hdr = header.read("tt_025C_1v80")
    corners = [kit.Corner("tt", vdd, temp) for vdd in (1.8, 1.6) for temp in (-40.0, 125.0)]
    grids = {("Y", "A"): SMALL_GRID}
    groups, steps = [], []
    for corner in corners:
        group = characterise.arc_steps(cell, corner, hdr, cell.arcs, grids, len(steps))
        groups.append((corner, group))
        steps += group
    job = characterise.Job("loop", INVERTER, characterise.bench(cell, corners[0], path, root / "runs" / "loop",
                                                                "temperature loop", steps, "tt_025C_1v80"), steps, "tt_025C_1v80")
    result, _ = spice.run(job.deck, job.name, job.waveforms, lambda result: None, root=root, use_cache=False)
    figures = {}
    for corner, group in groups:
        part = characterise.Job("loop", INVERTER, job.deck, group, "tt_025C_1v80")
        figures[corner] = characterise.measure_job(part, cell, corner, result)
    return cell, groups, figures, result


def test_echoed_temperature_and_supply_match_each_step(loop):
    _, groups, figures, _ = loop
    assert all(len(figures[corner]) == len(group) for corner, group in groups)


def test_delay_moves_with_temperature_and_supply(loop):
    _, groups, figures, _ = loop
    delay = {}
    for corner, group in groups:
        step = next(step for step in group if step.keys["row"] == 1 and step.keys["column"] == 1
                    and step.keys["input_edge"] == "rise")
        delay[(corner.vdd, corner.temp)] = figures[corner][step.number].delay
    assert delay[(1.8, 125.0)] > 1.05 * delay[(1.8, -40.0)]
    assert delay[(1.6, 125.0)] > 1.05 * delay[(1.8, 125.0)]


def test_a_step_checked_against_another_corner_is_rejected(loop):
    cell, groups, _, result = loop
    corner, group = groups[0]
    part = characterise.Job("loop", INVERTER, "", group, "tt_025C_1v80")
    wrong = kit.Corner("tt", corner.vdd, 25.0)
    with pytest.raises(characterise.CharacteriseError, match="ngspice ran at -40.0 C, not 25.0 C"):
        characterise.measure_job(part, cell, wrong, result)


# WORST SIDE STATE

RAIL_LEAKAGE = 2e-12       # W, drawn from each rail in every made-up state


def made_up_leakage(cell, corner, hdr, first):
    """Leakage steps with the same made-up power on every rail and nothing from the inputs."""
    steps = characterise.leakage_steps(cell, corner, hdr, first)
    figures = {step.number: dict({rail: RAIL_LEAKAGE for rail in cell.pg_pins}, **{pin: 0.0 for pin in cell.inputs})
               for step in steps}
    return steps, figures


@pytest.mark.parametrize("slow_side", [0, 1])
def test_worst_side_state_is_kept_in_either_order(slow_side):
    cell = discover.discover_kit("sky130_fd_sc_hd__xor2_1")
    corner = kit.Corner("tt", 1.8, 25.0)
    hdr = header.read("tt_025C_1v80")
    grids = {("X", "A"): SMALL_GRID, ("X", "B"): SMALL_GRID}
    steps = characterise.arc_steps(cell, corner, hdr, cell.arcs, grids, 0)
    leakage_steps, figures = made_up_leakage(cell, corner, hdr, len(steps))
    for step in steps:
        side = next(iter(step.keys["side"].values()))
        delay = 200e-12 if side == slow_side else 100e-12
        transition = 30e-12 if side == slow_side else 50e-12
        charge = 3e-15 if side == slow_side else 2e-15
        energy = 0.5e-12 if side == slow_side else 0.4e-12
        figures[step.number] = measure.Edge(delay, transition, charge, energy, 1e-9)
    job = characterise.Job("xor", cell.name, "", steps + leakage_steps, "tt_025C_1v80")
    model = characterise.assemble(cell, corner, [job], figures, grids)
    load_energy = np.array(SMALL_GRID[1]) * 1.8 ** 2 / 2
    leaked = 4 * RAIL_LEAKAGE * 1e-9 / 1e-12
    for timing in model.timings:
        assert np.all(timing.tables["cell_rise"] == pytest.approx(0.2))
        assert np.all(timing.tables["cell_fall"] == pytest.approx(0.2))
        assert np.all(timing.tables["rise_transition"] == pytest.approx(0.05))
        for name in ("rise_power", "fall_power"):
            assert timing.power[name] == pytest.approx(np.tile(0.5 - leaked - load_energy, (2, 1)))
    for pin in ("A", "B"):
        assert model.capacitance[pin]["rise"] == pytest.approx(3e-15 / 1.8 / 1e-12)


def test_internal_power_against_hand_figures():
    # Made-up supply energies on the inverter: rise 1.2 pJ, fall -0.004 pJ over 2 ns windows at 0.4 pF
    cell = discover.discover_kit(INVERTER)
    corner = kit.Corner("tt", 1.8, 25.0)
    hdr = header.read("tt_025C_1v80")
    grid = (np.array([0.01, 0.1]), np.array([0.04, 0.4]))
    steps = characterise.arc_steps(cell, corner, hdr, cell.arcs, {("Y", "A"): grid}, 0)
    leakage_steps, figures = made_up_leakage(cell, corner, hdr, len(steps))
    for step in steps:
        energy = 1.2e-12 if step.keys["output_edge"] == "rise" else -0.004e-12
        figures[step.number] = measure.Edge(50e-12, 40e-12, 1e-15, energy, 2e-9)
    job = characterise.Job("inverter", cell.name, "", steps + leakage_steps, "tt_025C_1v80")
    model = characterise.assemble(cell, corner, [job], figures, {("Y", "A"): grid})
    power = model.timings[0].power
    leaked = 5 * RAIL_LEAKAGE * 2e-9 / 1e-12
    # C*V^2/2 at 0.4 pF and 1.8 V is 0.648 pJ, taken off both edges
    assert power["rise_power"][0, -1] == pytest.approx(1.2 - leaked - 0.648)
    assert power["fall_power"][0, -1] == pytest.approx(-0.004 - leaked - 0.648)
    assert power["rise_power"].shape == (2, 2)


def test_missing_leakage_state_fails_internal_power():
    cell = discover.discover_kit(INVERTER)
    corner = kit.Corner("tt", 1.8, 25.0)
    hdr = header.read("tt_025C_1v80")
    steps = characterise.arc_steps(cell, corner, hdr, cell.arcs, {("Y", "A"): SMALL_GRID}, 0)
    leakage_steps, figures = made_up_leakage(cell, corner, hdr, len(steps))
    figures.update({step.number: measure.Edge(50e-12, 40e-12, 1e-15, 1e-13, 1e-9) for step in steps})
    job = characterise.Job("inverter", cell.name, "", steps + leakage_steps[:1], "tt_025C_1v80")
    with pytest.raises(characterise.CharacteriseError, match="no leakage of state"):
        characterise.assemble(cell, corner, [job], figures, {("Y", "A"): SMALL_GRID})


def test_jobs_of_one_cell_from_two_references_are_refused():
    cell = discover.discover_kit("sky130_fd_sc_hd__xor2_1")
    jobs = [characterise.Job("xor-A", cell.name, "", [], "tt_025C_1v80"),
            characterise.Job("xor-B", cell.name, "", [], "tt_100C_1v80")]
    with pytest.raises(characterise.CharacteriseError, match="tt_025C_1v80, tt_100C_1v80"):
        characterise.assemble(cell, kit.Corner("tt", 1.8, 25.0), jobs, {}, {})


# PLAN

def test_plan_of_isobufsrc(tmp_path):
    cell, path = characterise.load_cell("sky130_fd_sc_hd__lpflow_isobufsrc_4", "extracted", tmp_path)
    jobs, _ = characterise.plan(cell, kit.Corner("tt", 1.8, 25.0), path, tmp_path, "tt_025C_1v80")
    assert [job.name.rsplit("-", 1)[1] for job in jobs] == ["A", "SLEEP"]
    assert sum(step.kind == "leakage" for step in jobs[0].steps) == 4
    assert sum(step.kind == "leakage" for step in jobs[1].steps) == 0
    assert all(sum(step.kind == "arc" for step in job.steps) == 2 * 13 * 13 for job in jobs)
    assert all(job.deck.count(".lib ") == 0 and job.deck.count("sky130.lib.spice section tt,") == 1 for job in jobs)
    numbers = [step.number for job in jobs for step in job.steps]
    assert len(numbers) == len(set(numbers))


# REFERENCE CORNER

def test_ss_reference_is_nearest_in_supply_then_temperature():
    # ss_100C_1v60 and ss_n40C_1v60 are 0.05 V away, the nearest; 100 C is nearer 85 C than -40 C
    reference = characterise.reference_corner(kit.Corner("ss", 1.55, 85.0))
    assert reference == "ss_100C_1v60"
    assert float(header.read(reference).group["default_max_transition"]) == 1.5
    assert characterise.reference_corner(kit.Corner("tt", 1.55, 85.0)) == "tt_100C_1v80"


@pytest.mark.parametrize("name", kit.shipped_corners())
def test_shipped_corner_is_its_own_reference(name):
    assert characterise.reference_corner(kit.parse_corner_name(name)) == name


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("corner, expected", [
    (kit.Corner("ss", 1.55, 90.0), "ss_n40C_1v50"),      # nearer in supply, farther in temperature
    (kit.Corner("ss", 1.65, -30.0), "ss_100C_1v70"),
    (kit.Corner("ss", 1.6, 0.0), "ss_n40C_1v50"),        # equal in supply, nearer in temperature
    (kit.Corner("ss", 1.6, 60.0), "ss_100C_1v70"),
    (kit.Corner("ss", 1.6, 30.0), "ss_100C_1v70"),       # a full tie goes by name
])
def test_reference_in_either_order(monkeypatch, order, corner, expected):
    monkeypatch.setattr(kit, "shipped_corners", lambda: ["ss_n40C_1v50", "ss_100C_1v70", "tt_025C_1v80"][::order])
    assert characterise.reference_corner(corner) == expected


def test_process_without_a_shipped_corner_has_no_reference():
    with pytest.raises(characterise.CharacteriseError, match="the kit ships no nokit corner"):
        characterise.reference_corner(kit.Corner("nokit", 1.8, 25.0))


# EXTRACTED NETLIST

@pytest.mark.parametrize("name", [INVERTER, "sky130_fd_sc_hd__lpflow_isobufsrc_4"])
def test_discovery_on_the_extracted_netlist_equals_the_kit(name, tmp_path):
    extracted, _ = characterise.load_cell(name, "extracted", tmp_path)
    shipped = discover.discover_kit(name)
    assert extracted.ports == shipped.ports and extracted.pg_pins == shipped.pg_pins
    assert {output: extracted.liberty_function(output) for output in extracted.outputs} == \
        {output: shipped.liberty_function(output) for output in shipped.outputs}
    assert [(arc.output, arc.related_pin, arc.timing_sense, arc.side_states) for arc in extracted.arcs] == \
        [(arc.output, arc.related_pin, arc.timing_sense, arc.side_states) for arc in shipped.arcs]
    assert extracted.isolation == shipped.isolation and extracted.always_on == shipped.always_on


# LATCH: STORED BIT WRITTEN BEFORE THE ENABLE EDGE

LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


@pytest.mark.parametrize("side", [{"D": 1, "Q": 0}, {"D": 0, "Q": 1}])
def test_write_sequence_stores_the_bit_then_moves_d(side):
    cell = discover.discover_kit(LATCH)
    corner = kit.Corner("tt", 1.8, 25.0)
    waveforms, start = characterise.write_sequence(cell, side, corner, header.read("tt_025C_1v80"))
    enable, data = waveforms["SLEEP_B"], waveforms["D"]
    for points in (enable, data):
        times = [time for time, _ in points]
        assert all(early < late for early, late in zip(times, times[1:]))
        assert times[-1] < start
    # Transparent at the start with D at the stored bit, closed before D moves, D at the side state at the end
    assert enable[0][1] == 1.8 and enable[-1][1] == 0.0
    assert data[0][1] == 1.8 * side["Q"] and data[-1][1] == 1.8 * side["D"]
    closed = next(time for time, level in enable if level == 0.0)
    moving = next(time for time, level in data if level != data[0][1])
    assert moving - closed > 0.3e-9


def test_enable_arc_steps_open_the_latch_once_after_writing():
    cell = discover.discover_kit(LATCH)
    corner = kit.Corner("tt", 1.8, 25.0)
    arcs = [arc for arc in cell.arcs if arc.related_pin == "SLEEP_B"]
    steps = characterise.arc_steps(cell, corner, header.read("tt_025C_1v80"), arcs, {("Q", "SLEEP_B"): SMALL_GRID}, 0)
    assert {(step.keys["input_edge"], step.keys["output_edge"], step.keys["side"]["D"]) for step in steps} == {
        ("rise", "rise", 1), ("rise", "fall", 0)}
    assert len(steps) == 2 * 3 * 3
    assert all(step.keys["start"] == 2 * characterise.WRITE_SETTLE for step in steps)
    assert all("alter @VPIN_D[pwl] = [ 0 0 4e-10 0" in step.text for step in steps if step.keys["side"]["D"] == 1)


def test_data_arc_of_the_latch_needs_no_writing():
    cell = discover.discover_kit(LATCH)
    corner = kit.Corner("tt", 1.8, 25.0)
    arcs = [arc for arc in cell.arcs if arc.related_pin == "D"]
    steps = characterise.arc_steps(cell, corner, header.read("tt_025C_1v80"), arcs, {("Q", "D"): SMALL_GRID}, 0)
    assert {(step.keys["input_edge"], step.keys["output_edge"]) for step in steps} == {("rise", "rise"), ("fall", "fall")}
    assert all(step.keys["start"] == 0.0 for step in steps)


@pytest.mark.parametrize("timing_type, edges", [
    ("combinational", ("rise", "fall")), ("rising_edge", ("rise",)), ("falling_edge", ("fall",))])
def test_input_edges_by_timing_type(timing_type, edges):
    assert characterise.input_edges(timing_type) == edges


def hidden_by_pin(jobs, cell):
    found = {}
    for job in jobs:
        for step in job.steps:
            if step.kind == "hidden":
                keys = step.keys
                found.setdefault((keys["pin"], keys["input_edge"]), set()).add(cell.when(keys["state"]))
                assert step.waveform in job.waveforms
    return found


def test_latch_edges_that_move_no_output(tmp_path):
    cell, path = characterise.load_cell(LATCH, "extracted", tmp_path)
    jobs, _ = characterise.plan(cell, kit.Corner("tt", 1.8, 25.0), path, tmp_path, "tt_025C_1v80")
    assert hidden_by_pin(jobs, cell) == {
        ("SLEEP_B", "fall"): {"!D&SLEEP_B&!Q", "D&SLEEP_B&Q"},
        ("SLEEP_B", "rise"): {"!D&!SLEEP_B&!Q", "D&!SLEEP_B&Q"},
        ("D", "rise"): {"!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q"},
        ("D", "fall"): {"D&!SLEEP_B&!Q", "D&!SLEEP_B&Q"}}
    steps = [step for job in jobs for step in job.steps if step.kind == "hidden"]
    assert len(steps) == 8 * 7
    # The closing edge moves no output in any state, so it alone takes its capacitance from here
    charges = [step for step in steps if step.keys["capacitance"]]
    assert [(step.keys["pin"], step.keys["input_edge"], cell.when(step.keys["state"])) for step in charges] == [
        ("SLEEP_B", "fall", "!D&SLEEP_B&!Q"), ("SLEEP_B", "fall", "D&SLEEP_B&Q")]
    # A holding state has its bit written before the measured edge
    assert all(step.keys["start"] == (0.0 if step.keys["state"]["SLEEP_B"] else 2 * characterise.WRITE_SETTLE)
               for step in steps)


def test_static_cell_edges_that_move_no_output(tmp_path):
    cell, path = characterise.load_cell("sky130_fd_sc_hd__lpflow_isobufsrc_4", "extracted", tmp_path)
    jobs, _ = characterise.plan(cell, kit.Corner("tt", 1.8, 25.0), path, tmp_path, "tt_025C_1v80")
    assert hidden_by_pin(jobs, cell) == {
        ("A", "rise"): {"!A&SLEEP"}, ("A", "fall"): {"A&SLEEP"},
        ("SLEEP", "rise"): {"!A&!SLEEP"}, ("SLEEP", "fall"): {"!A&SLEEP"}}
    assert not any(step.keys["capacitance"] for job in jobs for step in job.steps if step.kind == "hidden")


def test_inverter_has_no_edge_that_moves_no_output(tmp_path):
    cell, path = characterise.load_cell(INVERTER, "extracted", tmp_path)
    jobs, _ = characterise.plan(cell, kit.Corner("tt", 1.8, 25.0), path, tmp_path, "tt_025C_1v80")
    assert hidden_by_pin(jobs, cell) == {}


def test_input_power_is_written_for_each_state_of_the_other_pins():
    cell = discover.discover_kit(LATCH)
    corner = kit.Corner("tt", 1.8, 25.0)
    hdr = header.read("tt_025C_1v80")
    grids = {("Q", "D"): SMALL_GRID, ("Q", "SLEEP_B"): SMALL_GRID}
    steps = characterise.arc_steps(cell, corner, hdr, cell.arcs, grids, 0)
    hidden = characterise.hidden_steps(cell, corner, hdr, "D", {"rise", "fall"}, SMALL_GRID, len(steps))
    closing = characterise.hidden_steps(cell, corner, hdr, "SLEEP_B", {"rise"}, SMALL_GRID, len(steps) + len(hidden))
    leakage_steps, figures = made_up_leakage(cell, corner, hdr, len(steps) + len(hidden) + len(closing))
    figures.update({step.number: measure.Edge(50e-12, 40e-12, 1e-15, 1e-13, 1e-9) for step in steps})
    figures.update({step.number: measure.HiddenEdge(2e-15, 1e-14, 1e-9) for step in closing})
    # Unequal energies for the two stored bits and the two edges, which must not be mixed
    energy = {("rise", 0): -0.020e-12, ("rise", 1): -0.021e-12, ("fall", 0): 0.022e-12, ("fall", 1): 0.024e-12}
    for step in hidden:
        keys = step.keys
        figures[step.number] = measure.HiddenEdge(1e-15, energy[(keys["input_edge"], keys["state"]["Q"])], 1e-9)
    job = characterise.Job("latch", cell.name, "", steps + hidden + closing + leakage_steps, "tt_025C_1v80")
    model = characterise.assemble(cell, corner, [job], figures, grids)
    index, groups = model.input_power["D"]
    leaked = 4 * RAIL_LEAKAGE * 1e-9 / 1e-12
    assert list(index) == list(SMALL_GRID[0])
    tables = dict(groups)
    assert set(tables) == {"!SLEEP_B&!Q", "!SLEEP_B&Q"}
    assert tables["!SLEEP_B&!Q"]["rise_power"] == pytest.approx([-0.020 - leaked] * 2)
    assert tables["!SLEEP_B&!Q"]["fall_power"] == pytest.approx([0.022 - leaked] * 2)
    assert tables["!SLEEP_B&Q"]["rise_power"] == pytest.approx([-0.021 - leaked] * 2)
    assert tables["!SLEEP_B&Q"]["fall_power"] == pytest.approx([0.024 - leaked] * 2)


def test_an_input_edge_measured_twice_in_one_state_fails():
    cell = discover.discover_kit("sky130_fd_sc_hd__lpflow_isobufsrc_4")
    corner = kit.Corner("tt", 1.8, 25.0)
    hdr = header.read("tt_025C_1v80")
    grids = {("X", "A"): SMALL_GRID, ("X", "SLEEP"): SMALL_GRID}
    steps = characterise.arc_steps(cell, corner, hdr, cell.arcs, grids, 0)
    hidden = characterise.hidden_steps(cell, corner, hdr, "A", {"rise", "fall"}, SMALL_GRID, len(steps))
    twin = characterise.Step("hidden", 1000, dict(hidden[0].keys), hidden[0].text, hidden[0].waveform)
    leakage_steps, figures = made_up_leakage(cell, corner, hdr, len(steps) + len(hidden))
    figures.update({step.number: measure.Edge(50e-12, 40e-12, 1e-15, 1e-13, 1e-9) for step in steps})
    figures.update({step.number: measure.HiddenEdge(1e-15, 1e-14, 1e-9) for step in hidden + [twin]})
    job = characterise.Job("isobufsrc", cell.name, "", steps + hidden + [twin] + leakage_steps, "tt_025C_1v80")
    with pytest.raises(characterise.CharacteriseError, match="measured twice"):
        characterise.assemble(cell, corner, [job], figures, grids)


