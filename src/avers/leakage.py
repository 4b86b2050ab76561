import itertools
import math
import re

from .logic import Storage

TOTAL_TOLERANCE = 1e-9
PIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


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


def parse_probabilities(text: str) -> dict[str, float]:
    """Read a --prob list such as 'A=0.9,SLEEP=0.1' into each pin's probability of being 1."""
    given = {}
    for item in text.split(","):
        pin, equals, value = item.strip().partition("=")
        pin, value = pin.strip(), value.strip()
        if not equals or not PIN.fullmatch(pin) or not value:
            raise LeakageError(f"--prob item '{item.strip()}' is not of the form PIN=PROBABILITY, as in A=0.9,SLEEP=0.1")
        if pin in given:
            raise LeakageError(f"--prob gives {pin} twice")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if math.isnan(number):
            raise LeakageError(f"--prob gives {pin} the value '{value}', which is not a number")
        if not 0.0 <= number <= 1.0:
            raise LeakageError(f"--prob gives {pin} the value '{value}', outside 0 to 1")
        given[pin] = number
    return given


def cell_probabilities(inputs: dict[str, list[str]], given: dict[str, float] | None = None) -> dict[str, dict[str, float]]:
    """Each cell's input probabilities. A pin given applies to every listed cell that has it, and must be in one."""
    given = given or {}
    known = {pin for pins in inputs.values() for pin in pins}
    unknown = [pin for pin in given if pin not in known]
    if unknown:
        listed = "the listed cell" if len(inputs) == 1 else "any listed cell"
        raise LeakageError(f"--prob names {', '.join(unknown)}, which is not an input of {listed}")
    return {name: input_probabilities(pins, {pin: value for pin, value in given.items() if pin in pins})
            for name, pins in inputs.items()}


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


def latch_state_probability(state: dict[str, int], probabilities: dict[str, float], storage: Storage) -> float:
    """Probability of one latch state.

    A transparent state's stored bit is fixed by D. A holding state's stored bit was written while the
    latch was last open, so it is independent of the present D and is 1 with the probability of D.
    """
    if storage.state not in state:
        raise LeakageError(f"state {_label(state)} does not give the stored bit {storage.state}")
    stored = state[storage.state]
    inputs = {pin: value for pin, value in state.items() if pin != storage.state}
    for pin in (storage.enable, storage.data_in):
        if pin not in inputs:
            raise LeakageError(f"state {_label(state)} does not give the latch's {pin}")
    product = state_probability(inputs, probabilities)
    if stored not in (0, 1):
        raise LeakageError(f"state {_label(state)} gives {storage.state} the value {stored!r}, not 0 or 1")
    if storage.transparent(inputs):
        if stored != inputs[storage.data_in]:
            raise LeakageError(f"state {_label(state)} is transparent, so {storage.state} must equal "
                               f"{storage.data_in}")
        return product
    chance = probabilities[storage.data_in]
    return product * (chance if stored else 1.0 - chance)


def _latch_states(pins: list[str], storage: Storage) -> set[tuple]:
    inputs = [pin for pin in pins if pin != storage.state]
    expected = set()
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, bits))
        stored = [vector[storage.data_in]] if storage.transparent(vector) else [0, 1]
        expected.update(tuple(sorted(dict(vector, **{storage.state: bit}).items())) for bit in stored)
    return expected


def weights(states: list[dict[str, int]], probabilities: dict[str, float],
            storage: Storage | None = None) -> list[float]:
    """Probability of each state in order. The states must be complete and distinct, so the weights add to 1."""
    if not states:
        raise LeakageError("no states to weight")

    # Every state must name the same pins, or repeats and gaps cannot be told apart
    pins = sorted(states[0])
    seen = set()
    found = []
    for state in states:
        if sorted(state) != pins:
            raise LeakageError(f"state {_label(state)} does not name exactly the pins {' '.join(pins)}")
        key = tuple(sorted(state.items()))
        if key in seen:
            raise LeakageError(f"state {_label(state)} is given twice")
        seen.add(key)
        if storage is None:
            found.append(state_probability(state, probabilities))
        else:
            found.append(latch_state_probability(state, probabilities, storage))

    # Counted as well as summed, because a state of probability 0 is not seen in the sum
    if storage is not None:
        missing = sorted(_latch_states(pins, storage) - seen)
        if missing:
            raise LeakageError(f"state {_label(dict(missing[0]))} is missing")
    total = sum(found)
    if abs(total - 1.0) > TOTAL_TOLERANCE:
        raise LeakageError(f"state probabilities add up to {total:.12g}, not 1, so a state is missing")
    return found


def weighted(leakage: list[tuple[dict[str, int], float]], probabilities: dict[str, float],
             storage: Storage | None = None) -> float:
    """Leakage averaged over the states, each weighted by its probability. A latch's states also give the stored bit."""
    for state, value in leakage:
        if not _is_number(value):
            raise LeakageError(f"state {_label(state)} has leakage {value!r}, not a finite number")
    found = weights([state for state, _ in leakage], probabilities, storage)
    return sum(weight * value for weight, (_, value) in zip(found, leakage))
