import math

TOTAL_TOLERANCE = 1e-9


class LeakageError(Exception):
    """Input probabilities or per-state leakage that cannot be weighted."""


def _label(state: dict[str, int]) -> str:
    return " ".join(f"{pin}={value}" for pin, value in state.items()) or "(no pins)"


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def input_probabilities(inputs: list[str], given: dict[str, float] | None = None) -> dict[str, float]:
    """Probability that each input pin is 1, with 0.5 for every pin not given."""
    given = given or {}
    for pin, value in given.items():
        if pin not in inputs:
            raise LeakageError(f"probability is given for {pin}={value!r}, and {pin} is not an input")
        if not _is_number(value) or not 0.0 <= value <= 1.0:
            raise LeakageError(f"probability of {pin} is {value!r}, not a number in [0, 1]")
    return {pin: float(given.get(pin, 0.5)) for pin in inputs}


def state_probability(state: dict[str, int], probabilities: dict[str, float]) -> float:
    """Probability of one input state, taking the pins as independent."""
    product = 1.0
    for pin, value in state.items():
        if pin not in probabilities:
            raise LeakageError(f"state {_label(state)} names {pin}, which has no probability")
        if value not in (0, 1):
            raise LeakageError(f"state {_label(state)} gives {pin} the value {value!r}, not 0 or 1")
        product *= probabilities[pin] if value else 1.0 - probabilities[pin]
    return product


def weighted(leakage: list[tuple[dict[str, int], float]], probabilities: dict[str, float]) -> float:
    """Leakage averaged over the states, each weighted by its probability."""
    if not leakage:
        raise LeakageError("no states to weight")

    # Every state must name the same pins, or repeats and gaps cannot be told apart
    pins = sorted(leakage[0][0])
    seen = set()
    total = 0.0
    result = 0.0
    for state, value in leakage:
        if sorted(state) != pins:
            raise LeakageError(f"state {_label(state)} does not name exactly the pins {' '.join(pins)}")
        key = tuple(sorted(state.items()))
        if key in seen:
            raise LeakageError(f"state {_label(state)} is given twice")
        seen.add(key)
        if not _is_number(value):
            raise LeakageError(f"state {_label(state)} has leakage {value!r}, not a finite number")
        probability = state_probability(state, probabilities)
        total += probability
        result += probability * value

    if abs(total - 1.0) > TOTAL_TOLERANCE:
        raise LeakageError(f"state probabilities add up to {total:.12g}, not 1, so a state is missing")
    return result
