import itertools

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

def _order(topology: Topology) -> list[int]:
    graph = stage_graph(topology)
    try:
        cycle = nx.find_cycle(graph)
    except nx.NetworkXNoCycle:
        return list(nx.lexicographical_topological_sort(graph))
    loop = [graph.edges[edge]["node"] for edge in cycle]
    node = min(loop)
    others = [net for net in loop if net != node]
    through = f" (feedback through {', '.join(others)})" if others else ""
    raise LogicError(f"{topology.cell}: storage loop at node {node} is not supported yet{through}")


def _describe(vector: dict[str, int]) -> str:
    return " ".join(f"{name}={bit}" for name, bit in vector.items())


def node_functions(topology: Topology) -> dict[str, Boolean]:
    """Function of every stage output over the input pins."""
    order = _order(topology)
    tables = {}
    for vector in vectors(topology.inputs):
        values = dict(vector)
        for index in order:
            component = topology.components[index]
            for node in component.outputs:
                up = evaluate(component.pull_up[node], values)
                down = evaluate(component.pull_down[node], values)
                if up == down:
                    state = "both pull-up and pull-down conduct" if up else "neither pull-up nor pull-down conducts"
                    raise LogicError(f"{topology.cell}: node {node} is not static CMOS, "
                                     f"{state} for {_describe(vector)}")
                values[node] = up
                tables.setdefault(node, []).append(up)
    return {node: from_table(table, topology.inputs) for node, table in tables.items()}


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
