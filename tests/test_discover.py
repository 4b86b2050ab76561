import functools
from pathlib import Path

import pytest
from sympy import Symbol

from avers import header, logic, netlist, topology
from avers.discover import ERRORS, discover, discover_kit, format_text, to_json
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


def text(value) -> str | None:
    return None if value is None else str(value).strip('"')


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
        expected = logic.parse_function(text(shipped.get_group("pin", output).get("function")))
        assert logic.truth_table(cell.function[output], cell.inputs) == logic.truth_table(expected, cell.inputs)
        written = logic.parse_function(cell.liberty_function(output))
        assert logic.truth_table(written, cell.inputs) == logic.truth_table(expected, cell.inputs)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_arcs(name):
    cell, shipped = pair(name)
    found = {(arc.output, arc.related_pin, arc.timing_type, arc.timing_sense) for arc in cell.arcs}
    expected = {
        (output, text(timing.get("related_pin")), text(timing.get("timing_type")), text(timing.get("timing_sense")))
        for output in cell.outputs
        for timing in header.timing_groups(shipped, output)
    }
    assert found == expected


@pytest.mark.parametrize("name", KIT_CELLS)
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


@pytest.mark.parametrize("name", KIT_CELLS)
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


def test_supply_paths():
    cell = kit_cell("sky130_fd_sc_hd__nand2_1")
    paths = topology.supply_paths(cell.topology)
    assert sorted(paths) == [("VPWR", "VGND", ("X0", "X3", "X2")), ("VPWR", "VGND", ("X1", "X3", "X2"))]


# UNSUPPORTED AND BROKEN INPUT

def test_kit_latch_is_a_storage_loop():
    with pytest.raises(LogicError, match=r"storage loop at node \S+ is not supported yet") as error:
        discover_kit("sky130_fd_sc_hd__lpflow_inputisolatch_1")
    one_line(error)


@pytest.mark.parametrize("name", ["srlatch", "srlatch_swapped"])
def test_madeup_latch_names_the_same_node(name):
    with pytest.raises(LogicError, match=r"storage loop at node Q is not supported yet \(feedback through QB\)"):
        madeup(name)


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

@pytest.mark.parametrize("written, expected", [
    ("(A) | (SLEEP)", "A|SLEEP"),
    ("A B + C", "(A&B)|C"),
    ("A'&B", "!A*B"),
    ("A^B C", "(A&!B&C)|(!A&B&C)"),
    ('"!(A|B)"', "!A&!B"),
    ("1", "A|!A"),
])
def test_parse_function(written, expected):
    names = ["A", "B", "C", "SLEEP"]
    assert logic.truth_table(logic.parse_function(written), names) == \
        logic.truth_table(logic.parse_function(expected), names)


@pytest.mark.parametrize("garbled", ["A &", "A # B", "(A", "", "A )"])
def test_parse_function_garbled(garbled):
    with pytest.raises(LogicError) as error:
        logic.parse_function(garbled)
    one_line(error)


def test_liberty_string_round_trip():
    names = ["A", "B", "C"]
    for table in ([0, 1, 1, 0, 1, 0, 0, 1], [0] * 8, [1] * 8, [1, 0, 0, 0, 0, 0, 0, 0]):
        expression = logic.from_table(table, names)
        written = logic.liberty_string(expression, names)
        assert list(logic.truth_table(logic.parse_function(written), names)) == table
