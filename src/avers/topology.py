from dataclasses import dataclass, field

import networkx as nx
from sympy import And, Not, Or, Symbol, false
from sympy.logic.boolalg import Boolean

from .netlist import Device, Subcircuit

KIT_PG_TYPES = {
    "VPWR": "primary_power",
    "KAPWR": "backup_power",
    "VGND": "primary_ground",
    "VPB": "nwell",
    "VNB": "pwell",
}
POWER_TYPES = ("primary_power", "backup_power")
GROUND_TYPES = ("primary_ground",)
PATH_LIMIT = 1000                    # supply-to-ground paths of one cell


class TopologyError(Exception):
    """A netlist whose rails or stages cannot be told apart as static CMOS."""


@dataclass(frozen=True)
class Transistor:
    name: str                        # P1, N2, ... in a fixed order
    kind: str
    gate: str
    channel: tuple[str, str]         # source/drain nets, sorted
    devices: tuple[str, ...]         # netlist fingers

    def conducts(self, gate_level: int) -> bool:
        return bool(gate_level) == (self.kind == "nmos")


@dataclass(frozen=True)
class SupplyPath:
    power: str
    ground: str
    transistors: tuple[str, ...]     # from the power rail to the ground rail


@dataclass
class Component:
    nodes: list[str]                 # channel-connected nets, rails excluded
    devices: list[Device]
    outputs: list[str]               # nodes that are ports or gate a device
    inputs: list[str]                # gate nets
    power: str
    ground: str
    pull_up: dict[str, Boolean] = field(default_factory=dict)
    pull_down: dict[str, Boolean] = field(default_factory=dict)


@dataclass
class Topology:
    cell: str
    ports: list[str]
    pg_pins: dict[str, str]          # port -> pg_type
    inputs: list[str]
    outputs: list[str]
    components: list[Component]
    devices: list[Device]
    transistors: list[Transistor] = field(default_factory=list)

    @property
    def power_rails(self) -> list[str]:
        return [port for port, kind in self.pg_pins.items() if kind in POWER_TYPES]

    @property
    def ground_rails(self) -> list[str]:
        return [port for port, kind in self.pg_pins.items() if kind in GROUND_TYPES]

    @property
    def rails(self) -> set[str]:
        return set(self.pg_pins)

    def driver(self, node: str) -> Component:
        for component in self.components:
            if node in component.outputs:
                return component
        raise TopologyError(f"{self.cell}: no stage drives node {node}")


def conduction(device: Device) -> Boolean:
    gate = Symbol(device.g)
    return gate if device.kind == "nmos" else Not(gate)


# PORTS AND RAILS

def _port_use(subcircuit: Subcircuit) -> dict[str, set[str]]:
    use = {port: set() for port in subcircuit.ports}
    for device in subcircuit.devices:
        for net, role in ((device.d, "channel"), (device.s, "channel"), (device.g, "gate"), (device.b, "body")):
            if net in use:
                use[net].add(f"{device.kind} {role}")
    return use


def _rail_class(port: str, use: set[str], cell: str) -> str | None:
    """Rail kind from what the port reaches, None for a signal port."""
    if not use:
        return "unreached"
    if "nmos gate" in use or "pmos gate" in use:
        if "nmos body" in use or "pmos body" in use:
            raise TopologyError(f"{cell}: port {port} reaches both gates and device bodies")
        return None
    channel = {entry for entry in use if entry.endswith("channel")}
    if channel == {"pmos channel", "nmos channel"}:
        return None
    if channel == {"pmos channel"}:
        if "nmos body" in use:
            raise TopologyError(f"{cell}: port {port} reaches PMOS source/drain and NMOS bodies")
        return "power"
    if channel == {"nmos channel"}:
        if "pmos body" in use:
            raise TopologyError(f"{cell}: port {port} reaches NMOS source/drain and PMOS bodies")
        return "ground"
    if use == {"pmos body"}:
        return "nwell"
    if use == {"nmos body"}:
        return "pwell"
    raise TopologyError(f"{cell}: port {port} reaches both PMOS and NMOS bodies")


def _type_rails(classes: dict[str, str | None], cell: str) -> dict[str, str]:
    pg_pins = {}
    for port, rail in classes.items():
        if rail is None:
            continue
        named = KIT_PG_TYPES.get(port)
        if rail == "unreached":
            if named is None:
                raise TopologyError(f"{cell}: port {port} reaches no device and is not a kit supply name")
            pg_pins[port] = named
            continue
        if named is not None and _rail_of_type(named) != rail:
            raise TopologyError(f"{cell}: port {port} is used as a {rail} rail, but the kit names it {named}")
        pg_pins[port] = named or rail

    # An unnamed rail is typed primary only when it is alone of its kind, to avoid guessing between two
    for rail, primary in (("power", "primary_power"), ("ground", "primary_ground")):
        unnamed = [port for port, kind in pg_pins.items() if kind == rail]
        if not unnamed:
            continue
        taken = any(kind == primary for kind in pg_pins.values())
        if len(unnamed) > 1 or taken:
            raise TopologyError(f"{cell}: {rail} rails {', '.join(sorted(unnamed))} cannot be typed by the kit's pg_pin names")
        pg_pins[unnamed[0]] = primary
    return pg_pins


def _rail_of_type(pg_type: str) -> str:
    if pg_type in POWER_TYPES:
        return "power"
    if pg_type in GROUND_TYPES:
        return "ground"
    return pg_type


# CHANNEL-CONNECTED COMPONENTS

def _channel_graph(devices: list[Device], rails: set[str]) -> nx.Graph:
    graph = nx.Graph()
    for device in devices:
        ends = [net for net in (device.d, device.s) if net not in rails]
        graph.add_nodes_from(ends)
        if len(ends) == 2:
            graph.add_edge(*ends)
    return graph


def _components(subcircuit: Subcircuit, pg_pins: dict[str, str], signals: list[str]) -> list[Component]:
    cell = subcircuit.name
    rails = set(pg_pins)
    graph = _channel_graph(subcircuit.devices, rails)
    gates = {device.g for device in subcircuit.devices}
    found = []
    for nodes in nx.connected_components(graph):
        devices = [device for device in subcircuit.devices if device.d in nodes or device.s in nodes]
        ordered = sorted(nodes, key=lambda net: (net not in signals, net))
        outputs = [net for net in ordered if net in signals or net in gates]
        pins = [net for net in outputs if net in signals]
        if len(pins) > 1:
            raise TopologyError(f"{cell}: ports {' and '.join(pins)} share a channel-connected stage, "
                                "pass-transistor logic is not supported")
        if not outputs:
            raise TopologyError(f"{cell}: stage with nodes {', '.join(ordered)} drives no gate and no port")
        touched = {net for device in devices for net in (device.d, device.s) if net in rails}
        power = [net for net in touched if pg_pins[net] in POWER_TYPES]
        ground = [net for net in touched if pg_pins[net] in GROUND_TYPES]
        for kind, found_rails in (("power", power), ("ground", ground)):
            if len(found_rails) != 1:
                names = ", ".join(sorted(found_rails)) or "none"
                raise TopologyError(f"{cell}: stage at node {outputs[0]} reaches {kind} rails {names}, not exactly one")
        inputs = sorted({device.g for device in devices})
        found.append(Component(ordered, devices, outputs, inputs, power[0], ground[0]))
    return found


def _check_gates(subcircuit: Subcircuit, pg_pins: dict[str, str], inputs: list[str], components: list[Component]):
    driven = {node for component in components for node in component.outputs}
    for device in subcircuit.devices:
        if device.g in pg_pins:
            raise TopologyError(f"{subcircuit.name}: gate of {device.name} is tied to rail {device.g}")
        if device.g not in driven and device.g not in inputs:
            raise TopologyError(f"{subcircuit.name}: gate of {device.name} is on net {device.g}, which nothing drives")


# SERIES/PARALLEL REDUCTION

def reduce_network(devices: list[Device], source: str, target: str, cell: str = "", label: str = "network") -> Boolean:
    """Conduction between two nets of a switch network, as a Boolean expression of the gates."""
    ends = (source, target)
    graph = nx.MultiGraph()
    graph.add_nodes_from(ends)
    for device in devices:
        if device.d != device.s:
            graph.add_edge(device.d, device.s, conducts=conduction(device))

    while True:
        dangling = [node for node in graph if node not in ends and graph.degree(node) <= 1]
        if dangling:
            graph.remove_nodes_from(dangling)
            continue

        pair = next(((u, v) for u, v in graph.edges() if graph.number_of_edges(u, v) > 1), None)
        if pair:
            branches = [data["conducts"] for data in graph.get_edge_data(*pair).values()]
            graph.remove_edges_from([pair] * len(branches))
            graph.add_edge(*pair, conducts=Or(*branches))
            continue

        middle = next((node for node in graph if node not in ends and graph.degree(node) == 2), None)
        if middle:
            (_, first, first_conducts), (_, second, second_conducts) = graph.edges(middle, data="conducts")
            graph.remove_node(middle)
            graph.add_edge(first, second, conducts=And(first_conducts, second_conducts))
            continue
        break

    if graph.number_of_edges() == 0:
        return false
    if graph.number_of_nodes() == 2 and graph.number_of_edges(source, target) == 1:
        return graph.get_edge_data(source, target)[0]["conducts"]
    raise TopologyError(f"{cell}: {label} of node {target} is not a series/parallel network")


def _reduce(component: Component, cell: str, pg_pins: dict[str, str]):
    # Each network keeps both device kinds and drops only the opposite rail, so a mixed path still counts
    pull_up = [device for device in component.devices
               if pg_pins.get(device.d) not in GROUND_TYPES and pg_pins.get(device.s) not in GROUND_TYPES]
    pull_down = [device for device in component.devices
                 if pg_pins.get(device.d) not in POWER_TYPES and pg_pins.get(device.s) not in POWER_TYPES]
    for node in component.outputs:
        component.pull_up[node] = reduce_network(pull_up, component.power, node, cell, "pull-up")
        component.pull_down[node] = reduce_network(pull_down, component.ground, node, cell, "pull-down")


# ANALYSIS

def analyse(subcircuit: Subcircuit) -> Topology:
    cell = subcircuit.name
    use = _port_use(subcircuit)
    classes = {port: _rail_class(port, use[port], cell) for port in subcircuit.ports}
    pg_pins = _type_rails(classes, cell)
    signals = [port for port in subcircuit.ports if port not in pg_pins]

    components = _components(subcircuit, pg_pins, signals)
    driven = {node for component in components for node in component.outputs}
    outputs = [port for port in signals if port in driven]
    inputs = [port for port in signals if port not in driven]
    if not outputs:
        raise TopologyError(f"{cell}: no port is driven by a stage")
    _check_gates(subcircuit, pg_pins, inputs, components)

    for component in components:
        _reduce(component, cell, pg_pins)
    return Topology(cell, list(subcircuit.ports), pg_pins, inputs, outputs, components, list(subcircuit.devices),
                    logical_transistors(subcircuit.devices, inputs))


def stage_graph(topology: Topology) -> nx.DiGraph:
    """One vertex a component (by index), an edge where an output of one gates the other."""
    graph = nx.DiGraph()
    graph.add_nodes_from(range(len(topology.components)))
    owner = {node: index for index, component in enumerate(topology.components) for node in component.outputs}
    for index, component in enumerate(topology.components):
        for net in component.inputs:
            if net in owner:
                graph.add_edge(owner[net], index, node=net)
    return graph


# LOGICAL TRANSISTORS

def logical_transistors(devices: list[Device], inputs: list[str]) -> list[Transistor]:
    """Parallel fingers (same kind, gate and pair of channel nets) merged, PMOS first, then by gate and channel."""
    fingers = {}
    for device in devices:
        if device.d == device.s:
            continue
        key = (device.kind, device.g, tuple(sorted((device.d, device.s))))
        fingers.setdefault(key, []).append(device.name)
    rank = {pin: index for index, pin in enumerate(inputs)}

    def order(key):
        kind, gate, channel = key
        return (kind != "pmos", rank.get(gate, len(rank)), gate, channel)

    transistors = []
    counts = {"pmos": 0, "nmos": 0}
    for key in sorted(fingers, key=order):
        kind, gate, channel = key
        counts[kind] += 1
        name = f"{'P' if kind == 'pmos' else 'N'}{counts[kind]}"
        transistors.append(Transistor(name, kind, gate, channel, tuple(fingers[key])))
    return transistors


# SUPPLY-TO-GROUND PATHS

def supply_paths(topology: Topology, limit: int = PATH_LIMIT) -> list[SupplyPath]:
    """Every simple channel path from a power rail to a ground rail, through logical transistors."""
    graph = nx.MultiGraph()
    for transistor in topology.transistors:
        graph.add_edge(*transistor.channel, key=transistor.name)
    paths = []
    for power in topology.power_rails:
        for ground in topology.ground_rails:
            if power not in graph or ground not in graph:
                continue
            blocked = topology.rails - {power, ground}
            view = graph.subgraph(node for node in graph if node not in blocked)
            for path in nx.all_simple_edge_paths(view, power, ground):
                if len(paths) == limit:
                    raise TopologyError(f"{topology.cell}: more than {limit} supply-to-ground paths, "
                                        "the limit of the path search")
                paths.append(SupplyPath(power, ground, tuple(key for _, _, key in path)))
    # A transistor seen on no path would drop out of every state's groups and leakage check
    listed = {name for path in paths for name in path.transistors}
    for transistor in topology.transistors:
        if transistor.name not in listed:
            raise TopologyError(f"{topology.cell}: transistor {transistor.name} ({' '.join(transistor.devices)}, "
                                f"channel {' '.join(transistor.channel)}) lies on no supply-to-ground path")
    rank = {transistor.name: index for index, transistor in enumerate(topology.transistors)}
    return sorted(paths, key=lambda path: (topology.ports.index(path.power), topology.ports.index(path.ground),
                                           [rank[name] for name in path.transistors]))
