import itertools
from dataclasses import dataclass, field

from sympy import Symbol, false, true
from sympy.logic.boolalg import Boolean

from . import kit, logic, netlist
from .kit import KitError
from .logic import LogicError
from .netlist import Device, NetlistError, Subcircuit
from .topology import PATH_LIMIT, SupplyPath, Topology, TopologyError, Transistor, analyse, supply_paths

SLEEP_PINS = {"SLEEP": 1, "SLEEP_B": 0}    # pin -> asserted level
GROUP_TRIALS = 100_000                     # candidate sets tried for one state's minimal groups


class DiscoverError(Exception):
    """A cell whose pins, paths or leakage groups cannot be worked out."""


ERRORS = (KitError, NetlistError, TopologyError, LogicError, DiscoverError)


@dataclass
class Arc:
    output: str
    related_pin: str
    timing_type: str
    timing_sense: str
    side_states: list[dict[str, int]]


@dataclass
class Constraint:
    pin: str                        # constrained pin, which holds the timing group
    related_pin: str
    timing_type: str                # setup_falling, hold_falling, min_pulse_width, ...
    related_output_pin: str | None = None


@dataclass
class PathState:
    path: SupplyPath
    off: tuple[str, ...]            # transistors of the path that are OFF in the state


@dataclass
class StateGroups:
    state: dict[str, int]
    paths: list[PathState]
    groups: list[tuple[str, ...]]   # every minimum set of OFF transistors that cuts all paths


@dataclass
class Cell:
    name: str
    ports: list[str]
    subcircuit: Subcircuit
    devices: list[Device]
    pg_pins: dict[str, str]
    related_bias_pin: dict[str, str]
    inputs: list[str]
    outputs: list[str]
    related_power_pin: dict[str, str]
    related_ground_pin: dict[str, str]
    function: dict[str, Boolean]
    arcs: list[Arc]
    states: list[dict[str, int]]
    isolation: tuple[str, str] | None
    always_on: bool
    latch: logic.Storage | None = None
    constraints: list[Constraint] = field(default_factory=list)
    transistors: list[Transistor] = field(default_factory=list)
    state_groups: list[StateGroups] = field(default_factory=list)
    groups: list[tuple[str, ...]] = field(default_factory=list)     # distinct over states, numbered from 1
    topology: Topology = field(repr=False, default=None)

    def liberty_function(self, output: str) -> str:
        if self.latch:
            return "IQ" if self.latch.outputs[output] else "IQ_N"
        return logic.liberty_string(self.function[output], self.inputs)

    @property
    def state_pins(self) -> list[str]:
        """Names that a state sets: the inputs, then the stored bit of a latch."""
        return self.inputs + ([self.latch.state] if self.latch else [])

    def when(self, state: dict[str, int]) -> str:
        return "&".join(pin if state[pin] else f"!{pin}" for pin in self.state_pins if pin in state)

    def power_down_function(self, output: str) -> str:
        return f"(!{self.related_power_pin[output]}+{self.related_ground_pin[output]})"

    def evaluate(self, output: str, state: dict[str, int]) -> int:
        """Settled value of an output; a latch needs its stored bit in the state while it holds."""
        if self.latch:
            stored = self.latch.next_state(dict({self.latch.state: 0}, **state)
                                           if self.latch.transparent(state) else state)
            return stored if self.latch.outputs[output] else 1 - stored
        return logic.evaluate(self.function[output], state)

    def direction(self, pin: str) -> str:
        return "output" if pin in self.outputs else "input"


# RELATED PINS

def _bias_pins(pg_pins: dict[str, str], cell: str) -> dict[str, str]:
    related = {}
    for primary, well in (("primary_power", "nwell"), ("primary_ground", "pwell")):
        rails = [port for port, kind in pg_pins.items() if kind == primary]
        wells = [port for port, kind in pg_pins.items() if kind == well]
        if len(wells) > 1:
            raise DiscoverError(f"{cell}: {well} pins {', '.join(wells)} leave the {primary} bias ambiguous")
        if rails and wells:
            related[rails[0]] = wells[0]
    return related


def _related_rails(topology: Topology) -> tuple[dict[str, str], dict[str, str]]:
    power, ground = {}, {}
    for output in topology.outputs:
        stage = topology.driver(output)
        power[output] = stage.power
        ground[output] = stage.ground
    for pin in topology.inputs:
        stages = [component for component in topology.components if pin in component.inputs]
        rails = {(stage.power, stage.ground) for stage in stages}
        if len(rails) != 1:
            names = ", ".join(f"{up}/{down}" for up, down in sorted(rails))
            raise DiscoverError(f"{topology.cell}: input {pin} gates stages on rails {names}, not one pair")
        power[pin], ground[pin] = rails.pop()
    return power, ground


# ARCS

def _arcs(function: dict[str, Boolean], inputs: list[str], outputs: list[str]) -> list[Arc]:
    arcs = []
    for output in outputs:
        for pin in inputs:
            sense = logic.timing_sense(function[output], pin, inputs)
            if sense is None:
                continue
            side_states = logic.sensitising_states(function[output], pin, inputs)
            arcs.append(Arc(output, pin, "combinational", sense, side_states))
    return arcs


def _latch_arcs(storage: logic.Storage, outputs: list[str]) -> tuple[list[Arc], list[Constraint]]:
    """D to Q while transparent, enable to Q as it opens, and D's setup and hold against the closing edge."""
    enable, data_in = storage.enable, storage.data_in
    opening = "rising" if storage.enable_level else "falling"
    closing = "falling" if storage.enable_level else "rising"
    arcs = []
    for output in outputs:
        sense = "positive_unate" if storage.outputs[output] else "negative_unate"
        arcs.append(Arc(output, data_in, "combinational", sense, [{enable: storage.enable_level}]))
        # Q moves as the latch opens only where D differs from the stored bit
        sides = [{data_in: 1, storage.state: 0}, {data_in: 0, storage.state: 1}]
        arcs.append(Arc(output, enable, f"{opening}_edge", "non_unate", sides))
    constraints = [Constraint(data_in, enable, f"setup_{closing}"), Constraint(data_in, enable, f"hold_{closing}"),
                   Constraint(enable, enable, "min_pulse_width", storage.state)]
    return arcs, constraints


def latch_states(inputs: list[str], storage: logic.Storage) -> list[dict[str, int]]:
    """Each input vector; a transparent one with Q = D, a holding one with each stored bit."""
    states = []
    for vector in logic.vectors(inputs):
        if storage.transparent(vector):
            states.append(dict(vector, **{storage.state: vector[storage.data_in]}))
        else:
            states += [dict(vector, **{storage.state: bit}) for bit in (0, 1)]
    return states


# ISOLATION

def _isolation(cell: str, function: dict[str, Boolean], inputs: list[str], outputs: list[str],
               storage: logic.Storage | None = None):
    sleep_pins = [pin for pin in inputs if pin in SLEEP_PINS]
    if not sleep_pins:
        return None
    if len(sleep_pins) > 1:
        raise DiscoverError(f"{cell}: more than one sleep pin ({', '.join(sleep_pins)})")
    sleep = sleep_pins[0]
    asserted = SLEEP_PINS[sleep]
    others = [pin for pin in inputs if pin != sleep]
    if storage is not None:
        return _latch_isolation(cell, storage, sleep, asserted)

    for output in outputs:
        clamped = function[output].subs(Symbol(sleep), true if asserted else false)
        if len(set(logic.truth_table(clamped, others))) != 1:
            raise DiscoverError(f"{cell}: sleep pin {sleep} asserted ({asserted}) does not clamp output {output}")

    passing = []
    for pin in others:
        if all(logic.truth_table(function[output].subs(Symbol(sleep), false if asserted else true), others)
               == logic.truth_table(Symbol(pin), others) for output in outputs):
            passing.append(pin)
    if len(passing) != 1:
        raise DiscoverError(f"{cell}: with sleep pin {sleep} deasserted no single input passes to the output")
    return sleep, passing[0]


def _latch_isolation(cell: str, storage: logic.Storage, sleep: str, asserted: int):
    """A latch's sleep pin must be its enable, holding the stored bit while asserted."""
    if sleep != storage.enable or storage.enable_level == asserted:
        raise DiscoverError(f"{cell}: sleep pin {sleep} asserted ({asserted}) does not hold the latch's stored bit")
    return sleep, storage.data_in


# PATHS AND LEAKAGE GROUPS

def _gate_levels(nodes: dict[str, Boolean], state: dict[str, int]) -> dict[str, int]:
    levels = dict(state)
    for node, expression in nodes.items():
        levels[node] = logic.evaluate(expression, state)
    return levels


def minimal_groups(off_sets: list[frozenset[str]], order: list[str], cell: str = "", where: str = "",
                   limit: int = GROUP_TRIALS) -> list[tuple[str, ...]]:
    """Every minimum-size set of transistors that meets each of the OFF sets, smallest first by the given order."""
    if not off_sets:
        return []
    rank = {name: index for index, name in enumerate(order)}
    candidates = sorted(set().union(*off_sets), key=rank.__getitem__)
    trials = 0
    for size in range(1, len(candidates) + 1):
        found = []
        for chosen in itertools.combinations(candidates, size):
            trials += 1
            if trials > limit:
                raise DiscoverError(f"{cell}: {where} needs more than {limit} trials to find its minimal "
                                    "leakage groups")
            if all(off.intersection(chosen) for off in off_sets):
                found.append(chosen)
        if found:
            return found
    raise DiscoverError(f"{cell}: {where} has no set of OFF transistors that cuts every path")


def leakage_groups(topology: Topology, nodes: dict[str, Boolean], states: list[dict[str, int]],
                   when, path_limit: int = PATH_LIMIT) -> tuple[list[StateGroups], list[tuple[str, ...]]]:
    """OFF transistors on every supply-to-ground path of each state, each state's minimal groups and the cell's."""
    paths = supply_paths(topology, path_limit)
    by_name = {transistor.name: transistor for transistor in topology.transistors}
    order = [transistor.name for transistor in topology.transistors]
    per_state = []
    for state in states:
        levels = _gate_levels(nodes, state)
        found = []
        for path in paths:
            off = tuple(name for name in path.transistors if not by_name[name].conducts(levels[by_name[name].gate]))
            if not off:
                route = " ".join((path.power, *path.transistors, path.ground))
                raise DiscoverError(f"{topology.cell}: state {when(state)} shorts {path.power} to {path.ground} "
                                    f"through {route}, every transistor ON")
            found.append(PathState(path, off))
        groups = minimal_groups([frozenset(item.off) for item in found], order, topology.cell, f"state {when(state)}")
        per_state.append(StateGroups(dict(state), found, groups))

    rank = {name: index for index, name in enumerate(order)}
    distinct = {group for item in per_state for group in item.groups}
    cell_groups = sorted(distinct, key=lambda group: [rank[name] for name in group])
    return per_state, cell_groups


# DISCOVERY

def discover(subcircuit: Subcircuit) -> Cell:
    topology = analyse(subcircuit)
    cell = subcircuit.name
    nodes, storage = logic.logic_of(topology)
    function = {output: nodes[output] for output in topology.outputs}
    power, ground = _related_rails(topology)
    always_on = any(topology.pg_pins[power[output]] == "backup_power" for output in topology.outputs)
    if storage is None:
        states = logic.vectors(topology.inputs)
        arcs, constraints = _arcs(function, topology.inputs, topology.outputs), []
    else:
        states = latch_states(topology.inputs, storage)
        arcs, constraints = _latch_arcs(storage, topology.outputs)
    found = Cell(
        name=cell,
        ports=list(subcircuit.ports),
        subcircuit=subcircuit,
        devices=list(subcircuit.devices),
        pg_pins={port: topology.pg_pins[port] for port in subcircuit.ports if port in topology.pg_pins},
        related_bias_pin=_bias_pins(topology.pg_pins, cell),
        inputs=list(topology.inputs),
        outputs=list(topology.outputs),
        related_power_pin=power,
        related_ground_pin=ground,
        function=function,
        arcs=arcs,
        states=states,
        isolation=_isolation(cell, function, topology.inputs, topology.outputs, storage),
        always_on=always_on,
        latch=storage,
        constraints=constraints,
        transistors=list(topology.transistors),
        topology=topology,
    )
    found.state_groups, found.groups = leakage_groups(topology, nodes, states, found.when)
    return found


def discover_kit(name: str) -> Cell:
    kit.check_cell(name)
    return discover(netlist.read_kit(name))


# REPORTS

def format_text(cell: Cell) -> str:
    lines = [cell.name, ""]
    for output in cell.outputs:
        lines.append(f"function {output} = {cell.liberty_function(output)}")
    lines.append("")

    rows = [("pg_pin", "pg_type", "related_bias_pin")]
    rows += [(port, kind, cell.related_bias_pin.get(port, "")) for port, kind in cell.pg_pins.items()]
    lines += _table(rows) + [""]

    rows = [("pin", "direction", "related_power_pin", "related_ground_pin")]
    rows += [(pin, cell.direction(pin), cell.related_power_pin[pin], cell.related_ground_pin[pin])
             for pin in cell.ports if pin not in cell.pg_pins]
    lines += _table(rows) + [""]

    rows = [("pin", "related_pin", "timing_type", "timing_sense")]
    rows += [(arc.output, arc.related_pin, arc.timing_type, arc.timing_sense) for arc in cell.arcs]
    rows += [(item.pin, item.related_pin, item.timing_type, "") for item in cell.constraints]
    lines += _table(rows) + [""]

    if cell.latch:
        latch = cell.latch
        level = "high" if latch.enable_level else "low"
        nodes = ", ".join(f"{node} ({'IQ' if sign else 'IQ_N'})" for node, sign in latch.nodes.items())
        lines.append(f'latch ("IQ","IQ_N"), data_in {latch.data_in}, enable {latch.enable} '
                     f"(transparent while {level}), storage nodes {nodes}")

    if cell.isolation:
        lines.append(f"isolation cell, enable pin {cell.isolation[0]}, data pin {cell.isolation[1]}")
    else:
        lines.append("not an isolation cell")
    lines.append(f"always_on {'true' if cell.always_on else 'false'}")
    lines.append("")
    return "\n".join(lines + _format_groups(cell)) + "\n"


def _format_groups(cell: Cell) -> list[str]:
    rows = [("transistor", "kind", "gate", "channel", "devices")]
    rows += [(item.name, item.kind, item.gate, " ".join(item.channel), " ".join(item.devices))
             for item in cell.transistors]
    lines = _table(rows) + [""]

    for item in cell.state_groups:
        lines.append(f"state {cell.when(item.state)}")
        rows = [("  path", "off")]
        rows += [("  " + " ".join((entry.path.power, *entry.path.transistors, entry.path.ground)), " ".join(entry.off))
                 for entry in item.paths]
        lines += _table(rows)
        lines.append("  minimal groups: " + ", ".join("{" + " ".join(group) + "}" for group in item.groups))
        lines.append("")

    lines.append("leakage groups")
    lines += [f"  {number}  {' '.join(group)}" for number, group in enumerate(cell.groups, 1)]
    return lines


def _table(rows: list[tuple[str, ...]]) -> list[str]:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def to_json(cell: Cell) -> dict:
    return {
        "name": cell.name,
        "ports": list(cell.ports),
        "pg_pins": dict(cell.pg_pins),
        "related_bias_pin": dict(cell.related_bias_pin),
        "inputs": list(cell.inputs),
        "outputs": list(cell.outputs),
        "related_power_pin": dict(cell.related_power_pin),
        "related_ground_pin": dict(cell.related_ground_pin),
        "function": {output: cell.liberty_function(output) for output in cell.outputs},
        "power_down_function": {output: cell.power_down_function(output) for output in cell.outputs},
        "arcs": [
            {"output": arc.output, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
             "timing_sense": arc.timing_sense, "side_states": [dict(state) for state in arc.side_states]}
            for arc in cell.arcs
        ],
        "constraints": [
            {"pin": item.pin, "related_pin": item.related_pin, "timing_type": item.timing_type,
             "related_output_pin": item.related_output_pin}
            for item in cell.constraints
        ],
        "latch": None if cell.latch is None else {
            "data_in": cell.latch.data_in, "enable": cell.latch.enable, "enable_level": cell.latch.enable_level,
            "state": cell.latch.state, "storage_nodes": dict(cell.latch.nodes)},
        "states": [dict(state) for state in cell.states],
        "isolation": None if cell.isolation is None else {"enable_pin": cell.isolation[0], "data_pin": cell.isolation[1]},
        "always_on": cell.always_on,
        "devices": [
            {"name": device.name, "kind": device.kind, "vt": device.vt, "d": device.d, "g": device.g,
             "s": device.s, "b": device.b, "w": device.w, "l": device.l}
            for device in cell.devices
        ],
        "transistors": [
            {"name": item.name, "kind": item.kind, "gate": item.gate, "channel": list(item.channel),
             "devices": list(item.devices)}
            for item in cell.transistors
        ],
        "state_groups": [
            {"state": dict(item.state), "when": cell.when(item.state),
             "paths": [{"power": entry.path.power, "ground": entry.path.ground,
                        "transistors": list(entry.path.transistors), "off": list(entry.off)}
                       for entry in item.paths],
             "groups": [list(group) for group in item.groups]}
            for item in cell.state_groups
        ],
        "groups": [list(group) for group in cell.groups],
    }
