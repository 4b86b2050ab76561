import itertools
from dataclasses import dataclass

import networkx as nx
from sympy import And, Not, Or, SOPform, Symbol, Xor, false, simplify_logic, true
from sympy.logic.boolalg import Boolean, BooleanFalse, BooleanTrue

from .topology import Topology, stage_graph


class LogicError(Exception):
    """A cell whose logic is not static CMOS, or an expression that cannot be evaluated."""


# EVALUATION

def evaluate(expression: Boolean, values: dict[str, int]) -> int:
    if isinstance(expression, Symbol):
        if expression.name not in values:
            raise LogicError(f"no value is given for {expression.name}")
        return values[expression.name]
    if isinstance(expression, BooleanTrue):
        return 1
    if isinstance(expression, BooleanFalse):
        return 0
    if isinstance(expression, Not):
        return 1 - evaluate(expression.args[0], values)
    if isinstance(expression, And):
        return int(all(evaluate(term, values) for term in expression.args))
    if isinstance(expression, Or):
        return int(any(evaluate(term, values) for term in expression.args))
    if isinstance(expression, Xor):
        return sum(evaluate(term, values) for term in expression.args) % 2
    raise LogicError(f"cannot evaluate '{expression}'")


def vectors(names: list[str]) -> list[dict[str, int]]:
    """Every assignment in binary order, first name most significant."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def truth_table(expression: Boolean, names: list[str]) -> tuple[int, ...]:
    return tuple(evaluate(expression, vector) for vector in vectors(names))


def from_table(table: list[int], names: list[str]) -> Boolean:
    symbols = [Symbol(name) for name in names]
    minterms = [index for index, bit in enumerate(table) if bit]
    if len(minterms) == len(table):
        return true
    return SOPform(symbols, minterms) if minterms else false


# STAGE COMPOSITION

@dataclass(frozen=True)
class Storage:
    """A storage loop recognised as a latch, Q+ = E&D | !E&Q (or with !E)."""
    data_in: str
    enable: str
    enable_level: int            # enable level at which the latch is transparent
    state: str                   # output whose value is the stored bit, IQ
    cut: str                     # loop node taken as the free variable
    nodes: dict[str, int]        # loop node -> 1 where it holds IQ, 0 where it holds IQ_N
    outputs: dict[str, int]      # output -> 1 for IQ, 0 for IQ_N

    def next_state(self, values: dict[str, int]) -> int:
        """Stored bit once the inputs have settled, from the inputs and the bit held before."""
        for name in (self.enable, self.data_in, self.state):
            if name not in values:
                raise LogicError(f"no value is given for {name}")
        if values[self.enable] == self.enable_level:
            return values[self.data_in]
        return values[self.state]

    def transparent(self, values: dict[str, int]) -> bool:
        return values[self.enable] == self.enable_level


def _loop_nets(topology: Topology, graph: nx.DiGraph) -> tuple[list[str], set[int]] | None:
    loops = [component for component in nx.strongly_connected_components(graph)
             if len(component) > 1 or any(graph.has_edge(index, index) for index in component)]
    if not loops:
        return None
    if len(loops) > 1:
        nodes = sorted(topology.components[min(loop)].outputs[0] for loop in loops)
        raise LogicError(f"{topology.cell}: {len(loops)} storage loops (at nodes {', '.join(nodes)}); "
                         "only a cell with one storage loop is supported")
    members = loops[0]
    nets = sorted({net for index in members for net in topology.components[index].outputs
                   if any(net in topology.components[other].inputs for other in members)})
    return nets, members


def _order(topology: Topology, cut: str | None = None) -> list[int]:
    """Stages in an order where each follows the stages driving its gates, the cut net excepted."""
    owner = {node: index for index, component in enumerate(topology.components) for node in component.outputs}
    graph = nx.DiGraph()
    graph.add_nodes_from(range(len(topology.components)))
    for index, component in enumerate(topology.components):
        for net in component.inputs:
            if net in owner and net != cut:
                graph.add_edge(owner[net], index)
    try:
        return list(nx.lexicographical_topological_sort(graph))
    except nx.NetworkXUnfeasible:
        raise LogicError(f"{topology.cell}: storage loop at node {cut} cannot be opened at that one node") from None


def _describe(vector: dict[str, int]) -> str:
    return " ".join(f"{name}={bit}" for name, bit in vector.items())


def _settle(topology: Topology, order: list[int], vector: dict[str, int], cut: str | None = None) -> tuple[dict, int | None]:
    """Every stage output for one input vector; the cut net keeps its given value, and its driver's value is returned."""
    values = dict(vector)
    driven = None
    for index in order:
        component = topology.components[index]
        for node in component.outputs:
            up = evaluate(component.pull_up[node], values)
            down = evaluate(component.pull_down[node], values)
            if up == down:
                state = "both pull-up and pull-down conduct" if up else "neither pull-up nor pull-down conducts"
                raise LogicError(f"{topology.cell}: node {node} is not static CMOS, "
                                 f"{state} for {_describe(vector)}")
            if node == cut:
                driven = up
            else:
                values[node] = up
    return values, driven


def _latch_form(topology: Topology, cut: str, others: list[str], table: dict[tuple, int]) -> tuple[str, str, int]:
    """Enable, data pin and transparent level of a next-state table over (inputs, cut value).

    The cut node may hold the data pin's inverse, so both senses of the data pin are tried.
    """
    names = topology.inputs
    for enable, data_in in itertools.permutations(names, 2):
        for level, sense in itertools.product((1, 0), (1, 0)):
            position, data = names.index(enable), names.index(data_in)
            if all(bit == ((vector[data] if sense else 1 - vector[data]) if vector[position] == level else held)
                   for (vector, held), bit in table.items()):
                return enable, data_in, level
    held_name = f"{cut}_held"
    form = from_table([table[key] for key in sorted(table)], names + [held_name])
    form = liberty_string(form, names + [held_name])
    through = f" (feedback through {', '.join(others)})" if others else ""
    raise LogicError(f"{topology.cell}: storage loop at node {cut}{through} has next state {cut} = {form}, "
                     "which is not a latch of the form E&D | !E&Q")


def _storage(topology: Topology, nets: list[str]) -> tuple[Storage, dict[str, list[int]]]:
    """Recognise the loop as a latch, and tabulate every node over the inputs and the stored bit."""
    cut = nets[0]
    order = _order(topology, cut)
    names = topology.inputs
    settled, table = {}, {}
    for vector in vectors(names):
        for held in (0, 1):
            values, driven = _settle(topology, order, dict(vector, **{cut: held}), cut)
            key = (tuple(vector.values()), held)
            table[key] = driven
            settled[key] = values
    enable, data_in, level = _latch_form(topology, cut, nets[1:], table)

    # Polarity of each output and loop node against the loop's held value, at every fixed point
    fixed = [key for key, bit in table.items() if bit == key[1]]
    polarity = {}
    for node in topology.outputs + nets:
        signs = {int(settled[key][node] == key[1]) for key in fixed}
        if len(signs) != 1:
            raise LogicError(f"{topology.cell}: node {node} is neither the stored bit of the loop at {cut} "
                             "nor its inverse")
        polarity[node] = signs.pop()
    state = topology.outputs[0]
    stored_sign = polarity[state]
    data = names.index(data_in)
    passed = {int(settled[key][state] == key[0][data]) for key in fixed if key[0][names.index(enable)] == level}
    if passed != {1}:
        raise LogicError(f"{topology.cell}: output {state} of the latch is not {data_in} while it is transparent; "
                         "only a latch that passes its data pin unchanged is supported")
    storage = Storage(data_in, enable, level, state, cut,
                      {net: int(polarity[net] == stored_sign) for net in nets},
                      {output: int(polarity[output] == stored_sign) for output in topology.outputs})

    # Tables over (inputs, Q), where Q is the stored bit IQ seen at the first output
    tables = {}
    for vector in vectors(names + [state]):
        q = vector.pop(state)
        held = q if stored_sign else 1 - q
        values = settled[(tuple(vector.values()), held)]
        for node in values:
            if node not in names:
                tables.setdefault(node, []).append(values[node])
    return storage, tables


def node_functions(topology: Topology) -> dict[str, Boolean]:
    """Function of every stage output over the input pins; a storage loop is an error here."""
    functions, storage = logic_of(topology)
    if storage is not None:
        raise LogicError(f"{topology.cell}: storage loop at node {storage.cut} where combinational logic was expected")
    return functions


def logic_of(topology: Topology) -> tuple[dict[str, Boolean], Storage | None]:
    """Function of every stage output, and the latch where the stages hold a storage loop.

    For a latch the functions are over the input pins and the stored bit, named as the latch's output.
    """
    found = _loop_nets(topology, stage_graph(topology))
    if found is not None:
        storage, tables = _storage(topology, found[0])
        names = topology.inputs + [storage.state]
        return {node: from_table(table, names) for node, table in tables.items()}, storage

    order = _order(topology)
    tables = {}
    for vector in vectors(topology.inputs):
        values, _ = _settle(topology, order, vector)
        for node, value in values.items():
            if node not in vector:
                tables.setdefault(node, []).append(value)
    return {node: from_table(table, topology.inputs) for node, table in tables.items()}, None


# BOOLEAN DIFFERENCE AND UNATENESS

def cofactors(expression: Boolean, pin: str) -> tuple[Boolean, Boolean]:
    symbol = Symbol(pin)
    return expression.subs(symbol, false), expression.subs(symbol, true)


def timing_sense(expression: Boolean, pin: str, names: list[str]) -> str | None:
    """None where the pin never moves the output."""
    low, high = cofactors(expression, pin)
    low_table = truth_table(low, names)
    high_table = truth_table(high, names)
    if low_table == high_table:
        return None
    if all(a <= b for a, b in zip(low_table, high_table)):
        return "positive_unate"
    if all(a >= b for a, b in zip(low_table, high_table)):
        return "negative_unate"
    return "non_unate"


def sensitising_states(expression: Boolean, pin: str, names: list[str]) -> list[dict[str, int]]:
    others = [name for name in names if name != pin]
    low, high = cofactors(expression, pin)
    return [vector for vector in vectors(others) if evaluate(low, vector) != evaluate(high, vector)]


# LIBERTY STRINGS

def _literal(symbol: Symbol, positive: bool) -> str:
    return symbol.name if positive else f"!{symbol.name}"


def liberty_string(expression: Boolean, order: list[str] | None = None) -> str:
    """Sum of products in the kit's style, literals in the given pin order."""
    if expression in (true, false):
        return "1" if expression == true else "0"
    names = order or sorted(symbol.name for symbol in expression.free_symbols)
    rank = {name: index for index, name in enumerate(names)}
    expression = simplify_logic(expression, form="dnf")
    if expression in (true, false):
        return "1" if expression == true else "0"
    terms = expression.args if isinstance(expression, Or) else (expression,)
    products = []
    for term in terms:
        literals = term.args if isinstance(term, And) else (term,)
        pairs = [(literal.args[0], False) if isinstance(literal, Not) else (literal, True) for literal in literals]
        pairs.sort(key=lambda pair: rank.get(pair[0].name, len(rank)))
        products.append([_literal(symbol, positive) for symbol, positive in pairs])
    products.sort(key=lambda literals: [rank.get(text.lstrip("!"), len(rank)) for text in literals])
    if len(products) == 1:
        return f"({'&'.join(products[0])})"
    return "(" + "|".join(
        "&".join(literals) if len(literals) == 1 else f"({'&'.join(literals)})" for literals in products
    ) + ")"
