import functools
from pathlib import Path

import pytest
from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function
from sympy import Symbol, Xor, false, true
from sympy.logic.boolalg import Boolean
from sympy.logic.inference import satisfiable

from avers import characterise, header, logic, netlist, topology
from avers.discover import ERRORS, DiscoverError, discover, discover_kit, format_text, minimal_groups, to_json
from avers.kit import KitError
from avers.logic import LogicError
from avers.netlist import NetlistError
from avers.topology import TopologyError

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
KIT_CELLS = [
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
    "sky130_fd_sc_hd__lpflow_isobufsrc_4",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__lpflow_inputiso0n_1",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
    "sky130_fd_sc_hd__nand2_1",
]
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def text(value) -> str | None:
    return None if value is None else str(value).strip('"')


def read_function(value) -> Boolean:
    return parse_boolean_function(text(value))


def equivalent(first: Boolean, second: Boolean) -> bool:
    return satisfiable(Xor(first, second)) is False


def madeup(name: str):
    return discover(netlist.read_file(CASES / "madeup.spice", name))


def one_line(error: pytest.ExceptionInfo) -> str:
    message = str(error.value)
    assert message and "\n" not in message
    return message


@functools.lru_cache(maxsize=None)
def shipped_cell(name: str):
    return header.cell(CORNER, name)


@functools.lru_cache(maxsize=None)
def kit_cell(name: str):
    return discover_kit(name)


def pair(name: str):
    return kit_cell(name), shipped_cell(name)


# KIT CELLS AGAINST THE SHIPPED LIBERTY

@pytest.mark.parametrize("name", KIT_CELLS)
def test_function(name):
    cell, shipped = pair(name)
    for output in cell.outputs:
        expected = read_function(shipped.get_group("pin", output).get("function"))
        assert equivalent(cell.function[output], expected)
        assert equivalent(read_function(cell.liberty_function(output)), expected)


def shipped_timing(shipped) -> set[tuple]:
    """(pin, related_pin, timing_type, timing_sense) of every timing group on every pin."""
    return {
        (text(pin.args[0]), text(timing.get("related_pin")), text(timing.get("timing_type")),
         text(timing.get("timing_sense")))
        for pin in shipped.get_groups("pin")
        for timing in pin.get_groups("timing")
    }


@pytest.mark.parametrize("name", KIT_CELLS + [LATCH])
def test_arcs(name):
    cell, shipped = pair(name)
    found = {(arc.output, arc.related_pin, arc.timing_type, arc.timing_sense) for arc in cell.arcs}
    found |= {(item.pin, item.related_pin, item.timing_type, None) for item in cell.constraints}
    assert found == shipped_timing(shipped)


@pytest.mark.parametrize("name", KIT_CELLS + [LATCH])
def test_pg_pins_and_related_pins(name):
    cell, shipped = pair(name)
    groups = shipped.get_groups("pg_pin")
    assert cell.pg_pins == {text(group.args[0]): text(group.get("pg_type")) for group in groups}
    assert cell.related_bias_pin == {
        text(group.args[0]): text(group.get("related_bias_pin")) for group in groups if group.get("related_bias_pin")
    }
    for pin in cell.inputs + cell.outputs:
        group = shipped.get_group("pin", pin)
        assert cell.direction(pin) == text(group.get("direction"))
        assert cell.related_power_pin[pin] == text(group.get("related_power_pin"))
        assert cell.related_ground_pin[pin] == text(group.get("related_ground_pin"))
    for output in cell.outputs:
        expected = text(shipped.get_group("pin", output).get("power_down_function")).replace(" ", "")
        assert cell.power_down_function(output) == expected


@pytest.mark.parametrize("name", KIT_CELLS + [LATCH])
def test_isolation_and_always_on(name):
    cell, shipped = pair(name)
    pins = {text(group.args[0]): group for group in shipped.get_groups("pin")}
    enable = [pin for pin, group in pins.items() if text(group.get("isolation_cell_enable_pin")) == "true"]
    data = [pin for pin, group in pins.items() if text(group.get("isolation_cell_data_pin")) == "true"]
    if text(shipped.get("is_isolation_cell")) == "true":
        assert cell.isolation == (enable[0], data[0])
    else:
        assert cell.isolation is None and not enable and not data
    assert cell.always_on == (text(shipped.get("always_on")) == "true")


def test_isobufsrc_details():
    cell = kit_cell("sky130_fd_sc_hd__lpflow_isobufsrc_4")
    assert cell.states == [{"A": 0, "SLEEP": 0}, {"A": 0, "SLEEP": 1}, {"A": 1, "SLEEP": 0}, {"A": 1, "SLEEP": 1}]
    assert [cell.when(state) for state in cell.states] == ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    assert [cell.evaluate("X", state) for state in cell.states] == [0, 0, 1, 0]
    sides = {arc.related_pin: arc.side_states for arc in cell.arcs}
    assert sides == {"A": [{"SLEEP": 0}], "SLEEP": [{"A": 1}]}
    assert "isolation cell, enable pin SLEEP, data pin A" in format_text(cell)
    assert to_json(cell)["function"] == {"X": cell.liberty_function("X")}


# THE LATCH

def test_latch_function_and_group():
    cell, shipped = pair(LATCH)
    latch = shipped.get_groups("latch")[0]
    assert [text(arg) for arg in latch.args] == ["IQ", "IQ_N"]
    assert (cell.latch.data_in, cell.latch.enable) == (text(latch.get("data_in")), text(latch.get("enable")))
    assert cell.liberty_function("Q") == text(shipped.get_group("pin", "Q").get("function")) == "IQ"
    assert cell.latch.enable_level == 1 and cell.latch.state == "Q"


def test_latch_states_are_the_shipped_when_strings():
    cell, shipped = pair(LATCH)
    assert {cell.when(state) for state in cell.states} == \
        {text(group.get("when")) for group in shipped.get_groups("leakage_power")}
    assert len(cell.states) == 6


def test_latch_clock_pin_and_pulse_width_output():
    cell, shipped = pair(LATCH)
    clocks = {text(pin.args[0]) for pin in shipped.get_groups("pin") if text(pin.get("clock")) == "true"}
    assert clocks == {cell.latch.enable}
    pulse = next(item for item in cell.constraints if item.timing_type == "min_pulse_width")
    timing = next(group for group in shipped.get_group("pin", pulse.pin).get_groups("timing")
                  if text(group.get("timing_type")) == "min_pulse_width")
    assert pulse.related_output_pin == text(timing.get("related_output_pin"))


def test_latch_storage_nodes_hold_the_bit_and_its_inverse():
    cell = kit_cell(LATCH)
    assert cell.latch.nodes == {"a_476_47#": 0, "a_629_21#": 1}
    nodes = {node: function for node, function in logic.logic_of(cell.topology)[0].items()}
    for state in cell.states:
        assert logic.evaluate(nodes["a_629_21#"], state) == state["Q"]
        assert logic.evaluate(nodes["a_476_47#"], state) == 1 - state["Q"]


@pytest.mark.parametrize("state, expected", [
    ({"D": 1, "SLEEP_B": 1}, 1), ({"D": 0, "SLEEP_B": 1}, 0),
    ({"D": 1, "SLEEP_B": 0, "Q": 0}, 0), ({"D": 0, "SLEEP_B": 0, "Q": 1}, 1),
])
def test_latch_settles_to_data_or_holds(state, expected):
    assert kit_cell(LATCH).evaluate("Q", state) == expected


def test_latch_hold_state_without_its_stored_bit_fails():
    with pytest.raises(LogicError, match="no value is given for Q"):
        kit_cell(LATCH).evaluate("Q", {"D": 1, "SLEEP_B": 0})


def test_latch_enable_arc_moves_q_only_where_d_differs_from_the_stored_bit():
    cell = kit_cell(LATCH)
    arc = next(arc for arc in cell.arcs if arc.related_pin == "SLEEP_B")
    assert arc.side_states == [{"D": 1, "Q": 0}, {"D": 0, "Q": 1}]
    for side in arc.side_states:
        held = cell.evaluate("Q", dict(side, SLEEP_B=0))
        assert held == side["Q"] and cell.evaluate("Q", dict(side, SLEEP_B=1)) == 1 - held


def test_active_low_latch_takes_the_other_edges():
    cell = madeup("dlatch_low")
    assert (cell.latch.enable, cell.latch.enable_level, cell.latch.data_in) == ("GATE_N", 0, "D")
    assert {(arc.related_pin, arc.timing_type, arc.timing_sense) for arc in cell.arcs} == {
        ("D", "combinational", "positive_unate"), ("GATE_N", "falling_edge", "non_unate")}
    assert [item.timing_type for item in cell.constraints] == ["setup_rising", "hold_rising", "min_pulse_width"]
    assert cell.isolation is None
    assert [cell.when(state) for state in cell.states] == [
        "!D&!GATE_N&!Q", "!D&GATE_N&!Q", "!D&GATE_N&Q", "D&!GATE_N&Q", "D&GATE_N&!Q", "D&GATE_N&Q"]


@pytest.mark.parametrize("name, message", [
    ("srlatch", "storage loop at node Q (feedback through QB) has next state Q = (!S_B|(R_B&Q_held)), "
                "which is not a latch of the form E&D | !E&Q"),
    ("srlatch_swapped", "storage loop at node Q (feedback through QB) has next state Q = (!S_B|(R_B&Q_held))"),
    ("dlatch_inverting", "output Q of the latch is not D while it is transparent"),
    ("twoloops", "2 storage loops (at nodes P, Q); only a cell with one storage loop is supported"),
])
def test_loop_that_is_not_a_supported_latch_is_named(name, message):
    with pytest.raises(LogicError) as error:
        madeup(name)
    assert message in one_line(error)


def test_latch_in_text_and_json():
    cell = kit_cell(LATCH)
    printed = format_text(cell)
    assert "D        SLEEP_B      setup_falling" in printed
    assert 'latch ("IQ","IQ_N"), data_in D, enable SLEEP_B (transparent while high)' in printed
    assert "state !D&!SLEEP_B&Q" in printed
    data = to_json(cell)
    assert data["latch"]["storage_nodes"] == {"a_476_47#": 0, "a_629_21#": 1}
    assert data["function"] == {"Q": "IQ"}
    assert {"pin": "SLEEP_B", "related_pin": "SLEEP_B", "timing_type": "min_pulse_width",
            "related_output_pin": "Q"} in data["constraints"]


# PATHS AND LEAKAGE GROUPS

def device_groups(cell, state: dict) -> set[frozenset[str]]:
    """A state's minimal groups as sets of netlist device names."""
    fingers = {item.name: item.devices for item in cell.transistors}
    found = next(item for item in cell.state_groups if item.state == state)
    return {frozenset(device for name in group for device in fingers[name]) for group in found.groups}


def test_supply_paths():
    cell = kit_cell("sky130_fd_sc_hd__nand2_1")
    paths = topology.supply_paths(cell.topology)
    assert [(path.power, path.ground, path.transistors) for path in paths] == [
        ("VPWR", "VGND", ("P1", "N1", "N2")), ("VPWR", "VGND", ("P2", "N1", "N2"))]
    fingers = {item.name: item.devices for item in cell.transistors}
    assert [[fingers[name] for name in path.transistors] for path in paths] == [
        [("X0",), ("X3",), ("X2",)], [("X1",), ("X3",), ("X2",)]]


def test_nand2_has_three_groups():
    cell = kit_cell("sky130_fd_sc_hd__nand2_1")
    kinds = {item.name: (item.kind, item.gate) for item in cell.transistors}
    assert [[kinds[name] for name in group] for group in cell.groups] == [
        [("pmos", "A"), ("pmos", "B")], [("nmos", "A")], [("nmos", "B")]]
    by_state = {cell.when(item.state): item.groups for item in cell.state_groups}
    assert by_state == {"!A&!B": [("N1",), ("N2",)], "!A&B": [("N1",)], "A&!B": [("N2",)], "A&B": [("P1", "P2")]}


def test_clkinvkapwr_2_groups_from_its_devices():
    cell = kit_cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
    assert device_groups(cell, {"A": 0}) == {frozenset({"X3", "X4"})}
    assert device_groups(cell, {"A": 1}) == {frozenset({"X0", "X1", "X2"})}
    assert [path.power for item in cell.state_groups for path in (entry.path for entry in item.paths)] == ["KAPWR"] * 2


def test_isobufsrc_4_groups_from_its_devices():
    cell = kit_cell("sky130_fd_sc_hd__lpflow_isobufsrc_4")
    input_pmos, input_nmos = {"X13"}, {"X15"}
    sleep_pmos, sleep_nmos = {"X2", "X3", "X6", "X7"}, {"X1", "X5", "X8", "X11"}
    output_pmos, output_nmos = {"X0", "X4", "X10", "X14"}, {"X9", "X12", "X16", "X17"}
    assert device_groups(cell, {"A": 0, "SLEEP": 0}) == {frozenset(output_pmos | input_nmos)}
    assert device_groups(cell, {"A": 0, "SLEEP": 1}) == {frozenset(sleep_pmos | input_nmos),
                                                         frozenset(output_pmos | input_nmos)}
    assert device_groups(cell, {"A": 1, "SLEEP": 0}) == {frozenset(sleep_nmos | output_nmos | input_pmos)}
    assert device_groups(cell, {"A": 1, "SLEEP": 1}) == {frozenset(sleep_pmos | input_pmos)}
    assert len(cell.groups) == 4


@pytest.fixture(scope="module")
def extracted_build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


def test_latch_hold_states_differ_in_their_groups():
    cell = kit_cell(LATCH)
    by_state = {cell.when(item.state): item.groups for item in cell.state_groups}
    assert by_state["!D&!SLEEP_B&!Q"] != by_state["!D&!SLEEP_B&Q"]
    kinds = {item.name: (item.kind, item.gate) for item in cell.transistors}
    # Holding 1, the output inverter's NMOS and the loop inverter's NMOS are OFF
    assert all(("nmos", "a_476_47#") in [kinds[name] for name in group] for group in by_state["!D&!SLEEP_B&Q"])
    assert len(cell.groups) == 8


@pytest.mark.parametrize("name", KIT_CELLS + [LATCH])
def test_extracted_and_kit_netlists_give_the_same_groups(name, extracted_build):
    kit_view = kit_cell(name)
    extracted_view, _ = characterise.load_cell(name, "extracted", extracted_build)
    assert {item.name: (item.kind, item.gate, item.channel, len(item.devices)) for item in extracted_view.transistors} \
        == {item.name: (item.kind, item.gate, item.channel, len(item.devices)) for item in kit_view.transistors}
    assert [(item.state, item.groups) for item in extracted_view.state_groups] == \
        [(item.state, item.groups) for item in kit_view.state_groups]
    assert extracted_view.groups == kit_view.groups
    assert {device for item in extracted_view.transistors for device in item.devices} == \
        {device.name for device in extracted_view.devices}


def test_path_limit_one_below_the_count_fails():
    cell = kit_cell("sky130_fd_sc_hd__lpflow_isobufsrc_4")
    assert len(topology.supply_paths(cell.topology, limit=3)) == 3
    with pytest.raises(TopologyError, match="more than 2 supply-to-ground paths") as error:
        topology.supply_paths(cell.topology, limit=2)
    one_line(error)


def test_all_on_path_is_a_short():
    with pytest.raises(DiscoverError) as error:
        madeup("hiddenshort")
    assert "state !A&B shorts VPWR to VGND through VPWR P2 N3 VGND, every transistor ON" in one_line(error)


@pytest.mark.parametrize("off_sets", [
    [frozenset({"P1", "N1"}), frozenset({"N1"})],
    [frozenset({"N1"}), frozenset({"P1", "N1"})],
])
def test_minimal_groups_take_the_smallest_in_either_order(off_sets):
    assert minimal_groups(off_sets, ["P1", "N1"]) == [("N1",)]
    assert minimal_groups(off_sets, ["N1", "P1"]) == [("N1",)]


def test_minimal_groups_lists_every_minimum():
    off_sets = [frozenset({"P1", "P2"}), frozenset({"P1", "P2", "N1"}), frozenset({"N1", "N2"})]
    assert minimal_groups(off_sets, ["P1", "P2", "N1", "N2"]) == [("P1", "N1"), ("P1", "N2"), ("P2", "N1"), ("P2", "N2")]


def test_minimal_groups_trial_limit():
    # Two single-transistor sets need two trials of size one and one of size two
    off_sets = [frozenset({"N1"}), frozenset({"N2"})]
    assert minimal_groups(off_sets, ["N1", "N2"], limit=3) == [("N1", "N2")]
    with pytest.raises(DiscoverError, match="more than 2 trials") as error:
        minimal_groups(off_sets, ["N1", "N2"], limit=2)
    one_line(error)


def test_minimal_groups_of_a_path_with_nothing_off_fails():
    with pytest.raises(DiscoverError, match="no set of OFF transistors") as error:
        minimal_groups([frozenset({"N1"}), frozenset()], ["N1"])
    one_line(error)


def test_groups_in_text_and_json():
    cell = kit_cell("sky130_fd_sc_hd__nand2_1")
    printed = format_text(cell)
    assert "state !A&!B" in printed and "  minimal groups: {N1}, {N2}" in printed
    assert printed.rstrip().endswith("leakage groups\n  1  P1 P2\n  2  N1\n  3  N2")
    data = to_json(cell)
    assert data["groups"] == [["P1", "P2"], ["N1"], ["N2"]]
    assert data["state_groups"][0]["paths"][0] == {"power": "VPWR", "ground": "VGND",
                                                  "transistors": ["P1", "N1", "N2"], "off": ["N1", "N2"]}


# UNSUPPORTED AND BROKEN INPUT

def test_garbled_netlist():
    with pytest.raises(NetlistError) as error:
        discover(netlist.read_file(CASES / "garbled.spice", "garbled"))
    assert "garbled.spice:5" in one_line(error)


def test_unknown_cell():
    with pytest.raises(KitError) as error:
        discover_kit("nokit")
    assert "nokit" in one_line(error)


def test_stray_port():
    with pytest.raises(TopologyError) as error:
        madeup("strayport")
    assert "port FOO reaches no device" in one_line(error)


def test_floating_node():
    with pytest.raises(LogicError) as error:
        madeup("floating")
    assert "node Y is not static CMOS, neither pull-up nor pull-down conducts for A=0 B=1" in one_line(error)


def test_transistor_on_no_supply_path():
    with pytest.raises(ERRORS) as error:
        madeup("deadend")
    assert "transistor N2 (XN2, channel Y stub) lies on no supply-to-ground path" in one_line(error)


def test_sleep_name_on_a_nand():
    with pytest.raises(ERRORS) as error:
        madeup("sleepnand")
    assert "sleep pin SLEEP asserted (1) does not clamp output Y" in one_line(error)


@pytest.mark.parametrize("name, message", [
    ("passgate", "ports A and Y share a channel-connected stage"),
    ("twosleep", "more than one sleep pin (SLEEP, SLEEP_B)"),
    ("twowells", "nwell pins VPB, VPB2 leave the primary_power bias ambiguous"),
    ("tworails", "stage at node Y reaches power rails KAPWR, VPWR, not exactly one"),
    ("splitinput", "input A gates stages on rails KAPWR/VGND, VPWR/VGND, not one pair"),
    ("bridge", "pull-down of node Y is not a series/parallel network"),
])
def test_one_past_the_limit(name, message):
    with pytest.raises(ERRORS) as error:
        madeup(name)
    assert message in one_line(error)


# SERIES AND PARALLEL

def test_series_gives_nand_and_parallel_gives_nor():
    a, b = Symbol("A"), Symbol("B")
    series = madeup("series2")
    parallel = madeup("parallel2")
    assert logic.truth_table(series.function["Y"], ["A", "B"]) == logic.truth_table(~(a & b), ["A", "B"])
    assert logic.truth_table(parallel.function["Y"], ["A", "B"]) == logic.truth_table(~(a | b), ["A", "B"])
    assert series.isolation is None and parallel.isolation is None


# LIBERTY STRINGS

A, B, C, SLEEP, VPWR, VGND = (Symbol(name) for name in ("A", "B", "C", "SLEEP", "VPWR", "VGND"))


@pytest.mark.parametrize("written, expected", [
    ("(A&!SLEEP)", A & ~SLEEP),
    ("((A&B)|C)", (A & B) | C),
    ("(!VPWR+VGND)", ~VPWR | VGND),
    ("!A&SLEEP", ~A & SLEEP),
    ("1", true),
    ("0", false),
    ("(A) | (SLEEP)", A | SLEEP),
    ("A B + C", (A & B) | C),
    ("A'&B", ~A & B),
    ("A^B C", (A ^ B) & C),
    ("A|B&C", A | (B & C)),
    ("A&B^C", A & (B ^ C)),
    ("!A^B", ~A ^ B),
    ('"!(A|B)"', ~A & ~B),
])
def test_reference_parser_reads_avers_operators(written, expected):
    assert equivalent(read_function(written), expected)


@pytest.mark.parametrize("garbled", ["A &", "A # B", "(A", "", "A )"])
def test_reference_parser_refuses_garbled_function(garbled):
    with pytest.raises(LarkError):
        read_function(garbled)


def test_liberty_string_round_trip():
    names = ["A", "B", "C"]
    for number in range(256):
        table = [(number >> bit) & 1 for bit in range(8)]
        expression = logic.from_table(table, names)
        written = logic.liberty_string(expression, names)
        assert list(logic.truth_table(read_function(written), names)) == table, written


@pytest.mark.parametrize("name, message", [
    ("bare_resistor", ":5: R1 is a resistor, and AVERS reads only sky130_fd_pr 1.8 V MOSFETs and capacitors"),
    ("called_resistor", ":10: device XR1 is a resistor (sky130_fd_pr__res_generic_po, 2 terminals), and AVERS reads"),
    ("three_net_transistor", ":14: transistor XN1 has 3 nets where drain, gate, source and body were expected"),
    ("other_model", ":18: device XN1 calls 'nokit_nfet' with 4 nets, which is not a sky130_fd_pr 1.8 V MOSFET"),
])
def test_unsupported_device_is_named(name, message):
    with pytest.raises(NetlistError) as error:
        netlist.read_file(CASES / "unsupported_devices.spice", name)
    assert message in one_line(error)
