import math
import re

import pytest

import reference_tables
from avers import leakage
from avers.leakage import LeakageError
from avers.logic import Storage

TEXT = reference_tables.read_paper()
PAPER_RESULTS = [189.8, 174.7, 165.2, 39.2, 13.4]     # pA, quoted in the text of section 2.3


def as_state(bits: str) -> dict[str, int]:
    return {"A": int(bits[0]), "B": int(bits[1])}


def one_line(error) -> bool:
    message = str(error.value)
    return bool(message) and "\n" not in message


# PAPER ARITHMETIC

def test_state_table_reads():
    columns, rows = reference_tables.read_state_table(TEXT)
    assert columns == ["all low-Vt", "group 1", "group 2", "group 3", "all high-Vt"]
    assert list(rows) == ["00", "01", "10", "11"]
    assert all(len(values) == 5 for values in rows.values())


def test_paper_weighting():
    columns, rows = reference_tables.read_state_table(TEXT)
    probabilities = leakage.input_probabilities(["A", "B"], {"A": 0.8, "B": 0.2})
    results = [leakage.weighted([(as_state(bits), values[column]) for bits, values in rows.items()], probabilities)
               for column in range(len(columns))]
    assert results == pytest.approx(PAPER_RESULTS, abs=0.05)
    assert results == pytest.approx(reference_tables.read_weighted_row(TEXT), abs=0.05)


def test_weighted_row_matches_quoted_results():
    assert reference_tables.read_weighted_row(TEXT) == PAPER_RESULTS


def test_state_10_probability():
    probabilities = leakage.input_probabilities(["A", "B"], {"A": 0.8, "B": 0.2})
    assert leakage.state_probability(as_state("10"), probabilities) == pytest.approx(0.64)


# DAMAGED TABLES

def _row_index(lines: list[str], caption: str, state: str | None) -> int:
    """Index of a state row of Table 2, or of the last line of the table block for Table 3."""
    start = next(index for index, line in enumerate(lines) if line.startswith(caption))
    block = []
    for index in range(start + 1, len(lines)):
        if lines[index].strip():
            block.append(index)
        elif block:
            break
    if state is None:
        return block[-1]
    return next(index for index in block if lines[index].startswith(state + "\t"))


def _drop_caption(lines, caption, row):
    del lines[next(index for index, line in enumerate(lines) if line.startswith(caption))]


def _drop_row(lines, caption, row):
    del lines[row]


def _letters(lines, caption, row):
    fields = lines[row].split("\t")
    fields[2] = "abc"
    lines[row] = "\t".join(fields)


def _drop_number(lines, caption, row):
    fields = lines[row].split("\t")
    del fields[3]
    lines[row] = "\t".join(fields)


def _repeat_row(lines, caption, row):
    lines.insert(row, lines[row])


DAMAGES = [
    (_drop_caption, "caption"),
    (_drop_row, "no row|0 rows"),
    (_letters, "'abc' where a number"),
    (_drop_number, "4 values"),
    (_repeat_row, "twice|2 rows"),
]
TABLES = [
    (reference_tables.read_state_table, "Table 2.", "01"),
    (reference_tables.read_state_table, "Table 2.", "11"),
    (reference_tables.read_weighted_row, "Table 3.", None),
]


@pytest.mark.parametrize("read, caption, state", TABLES)
@pytest.mark.parametrize("damage, reason", DAMAGES)
def test_damaged_table(read, caption, state, damage, reason):
    lines = TEXT.splitlines()
    damage(lines, caption, _row_index(lines, caption, state))
    damaged = "\n".join(lines)
    assert damaged != TEXT
    with pytest.raises(ValueError, match=reason) as error:
        read(damaged)
    assert caption.rstrip(".") in str(error.value)
    assert one_line(error)


# LIMITS

@pytest.mark.parametrize("value", [0, 1, 0.0, 1.0])
def test_probability_limits_pass(value):
    assert leakage.input_probabilities(["A", "B"], {"A": value}) == {"A": float(value), "B": 0.5}


@pytest.mark.parametrize("value", [1.0000001, -0.0000001, math.nan, math.inf, "0.5", True])
def test_probability_out_of_range(value):
    with pytest.raises(LeakageError, match="probability of A") as error:
        leakage.input_probabilities(["A", "B"], {"A": value})
    assert one_line(error)


def test_unknown_pin():
    with pytest.raises(LeakageError, match="C is not an input") as error:
        leakage.input_probabilities(["A", "B"], {"C": 0.5})
    assert one_line(error)


def test_state_value_two():
    probabilities = leakage.input_probabilities(["A", "B"])
    with pytest.raises(LeakageError, match="value 2") as error:
        leakage.state_probability({"A": 2, "B": 0}, probabilities)
    assert one_line(error)


def test_state_pin_without_probability():
    probabilities = leakage.input_probabilities(["A", "B"])
    with pytest.raises(LeakageError, match="C, which has no probability") as error:
        leakage.state_probability({"A": 1, "C": 0}, probabilities)
    assert one_line(error)


@pytest.mark.parametrize("entries, reason", [
    ([], "no states"),
    ([("00", 1.0), ("01", 2.0), ("10", 3.0)], "missing"),
    ([("00", 1.0), ("01", 2.0), ("10", 3.0), ("11", 4.0), ("01", 2.0)], "twice"),
    ([("00", 1.0), ("01", 2.0), ("10", math.nan), ("11", 4.0)], "not a finite number"),
])
def test_weighted_rejects(entries, reason):
    probabilities = leakage.input_probabilities(["A", "B"], {"A": 0.3, "B": 0.6})
    with pytest.raises(LeakageError, match=reason) as error:
        leakage.weighted([(as_state(bits), value) for bits, value in entries], probabilities)
    assert one_line(error)


def test_weighted_rejects_mixed_pins():
    probabilities = leakage.input_probabilities(["A", "B"])
    with pytest.raises(LeakageError, match="exactly the pins") as error:
        leakage.weighted([({"A": 1}, 1.0), ({"A": 0, "B": 0}, 2.0), ({"A": 0, "B": 1}, 3.0)], probabilities)
    assert one_line(error)


# HAND-COMPUTED CASES

VALUES = {"00": 10.0, "01": 20.0, "10": 40.0, "11": 70.0}


def _weigh(given: dict[str, float]) -> float:
    probabilities = leakage.input_probabilities(["A", "B"], given)
    return leakage.weighted([(as_state(bits), value) for bits, value in VALUES.items()], probabilities)


def test_equal_probabilities_give_mean():
    assert _weigh({}) == pytest.approx((10.0 + 20.0 + 40.0 + 70.0) / 4)
    assert _weigh({"A": 0.5, "B": 0.5}) == pytest.approx(35.0)


def test_swapped_probabilities():
    forward = _weigh({"A": 0.9, "B": 0.3})
    swapped = _weigh({"A": 0.3, "B": 0.9})
    assert forward == pytest.approx(0.1 * 0.7 * 10.0 + 0.1 * 0.3 * 20.0 + 0.9 * 0.7 * 40.0 + 0.9 * 0.3 * 70.0)
    assert forward == pytest.approx(45.4)
    assert swapped == pytest.approx(0.7 * 0.1 * 10.0 + 0.7 * 0.9 * 20.0 + 0.3 * 0.1 * 40.0 + 0.3 * 0.9 * 70.0)
    assert swapped == pytest.approx(33.4)


# LATCH STATES

LATCH = Storage("D", "SLEEP_B", 1, "Q", "a_476_47#", {"a_476_47#": 0, "a_629_21#": 1}, {"Q": 1})
LATCH_STATES = ["!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B&Q"]


def latch_state(when: str) -> dict[str, int]:
    return {literal.lstrip("!"): int(not literal.startswith("!")) for literal in when.split("&")}


def latch_probabilities(data=0.9, enable=0.2):
    return leakage.input_probabilities(["D", "SLEEP_B"], {"D": data, "SLEEP_B": enable})


def test_six_latch_weights():
    weights = leakage.weights([latch_state(when) for when in LATCH_STATES], latch_probabilities(), LATCH)
    # Transparent P(D) P(SLEEP_B); holding P(D) (1 - P(SLEEP_B)) P(Q), with P(Q=1) = P(D=1)
    assert weights == pytest.approx([0.1 * 0.8 * 0.1, 0.1 * 0.8 * 0.9, 0.1 * 0.2,
                                     0.9 * 0.8 * 0.1, 0.9 * 0.8 * 0.9, 0.9 * 0.2])
    assert weights == pytest.approx([0.008, 0.072, 0.02, 0.072, 0.648, 0.18])
    assert sum(weights) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("low, high", [(1.0, 3.0), (3.0, 1.0)])
def test_latch_weighting_in_either_order(low, high):
    # Stored bit 1 leaks low, stored bit 0 leaks high
    values = {when: high if when.endswith("!Q") else low for when in LATCH_STATES}
    states = [(latch_state(when), value) for when, value in values.items()]
    result = leakage.weighted(states, latch_probabilities(), LATCH)
    q_low = 0.008 + 0.02 + 0.072
    assert result == pytest.approx(q_low * high + (1 - q_low) * low)
    assert result == pytest.approx(0.1 * high + 0.9 * low)


@pytest.mark.parametrize("data, enable", [(0.0, 0.0), (1.0, 1.0), (0.3, 0.7), (0.5, 0.5), (1.0, 0.0)])
def test_latch_weights_add_to_one(data, enable):
    weights = leakage.weights([latch_state(when) for when in LATCH_STATES], latch_probabilities(data, enable), LATCH)
    assert sum(weights) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("enable", [0.2, 1.0])
def test_latch_state_list_missing_a_hold_state(enable):
    # At P(SLEEP_B) = 1 the hold states weigh nothing, so only the count can find the gap
    states = [latch_state(when) for when in LATCH_STATES if when != "D&!SLEEP_B&!Q"]
    with pytest.raises(LeakageError, match=r"state D=1 Q=0 SLEEP_B=0 is missing") as error:
        leakage.weights(states, latch_probabilities(enable=enable), LATCH)
    assert one_line(error)


def test_transparent_latch_state_with_q_unlike_d():
    states = [latch_state(when) for when in LATCH_STATES]
    states[2] = latch_state("!D&SLEEP_B&Q")
    with pytest.raises(LeakageError, match="is transparent, so Q must equal D") as error:
        leakage.weights(states, latch_probabilities(), LATCH)
    assert one_line(error)


@pytest.mark.parametrize("states, reason", [
    ([latch_state(when) for when in LATCH_STATES] + [latch_state("D&!SLEEP_B&Q")], "twice"),
    ([{"D": 0, "SLEEP_B": 0}, {"D": 0, "SLEEP_B": 1}, {"D": 1, "SLEEP_B": 0}, {"D": 1, "SLEEP_B": 1}],
     "does not give the stored bit Q"),
    ([dict(latch_state(when), Q=2) if when == "D&!SLEEP_B&Q" else latch_state(when) for when in LATCH_STATES],
     "gives Q the value 2"),
    ([{"D": 0, "Q": 0}, {"D": 1, "Q": 1}], "does not give the latch's SLEEP_B"),
])
def test_latch_weights_reject(states, reason):
    with pytest.raises(LeakageError, match=reason) as error:
        leakage.weights(states, latch_probabilities(), LATCH)
    assert one_line(error)


# --prob

def test_probabilities_given_on_the_command_line():
    assert leakage.parse_probabilities("A=0.9,SLEEP=0.1") == {"A": 0.9, "SLEEP": 0.1}
    assert leakage.parse_probabilities(" A = 1 , SLEEP_B=0 ") == {"A": 1.0, "SLEEP_B": 0.0}
    assert leakage.parse_probabilities("D=.25") == {"D": 0.25}


@pytest.mark.parametrize("text, reason", [
    ("", "item '' is not of the form PIN=PROBABILITY"),
    ("A", "item 'A' is not of the form PIN=PROBABILITY"),
    ("A=", "item 'A=' is not of the form PIN=PROBABILITY"),
    ("=0.5", "item '=0.5' is not of the form PIN=PROBABILITY"),
    ("A:0.5", "item 'A:0.5' is not of the form PIN=PROBABILITY"),
    ("A=0.5,", "item '' is not of the form PIN=PROBABILITY"),
    ("A=0.5;SLEEP=0.1", "gives A the value '0.5;SLEEP=0.1', which is not a number"),
    ("1A=0.5", "item '1A=0.5' is not of the form PIN=PROBABILITY"),
    ("A=0.5,A=0.6", "gives A twice"),
    ("A=high", "gives A the value 'high', which is not a number"),
    ("A=nan", "gives A the value 'nan', which is not a number"),
    ("A=1.0001", "gives A the value '1.0001', outside 0 to 1"),
    ("A=-0.0001", "gives A the value '-0.0001', outside 0 to 1"),
    ("A=inf", "gives A the value 'inf', outside 0 to 1"),
])
def test_probabilities_that_cannot_be_read(text, reason):
    with pytest.raises(LeakageError, match=re.escape(reason)) as error:
        leakage.parse_probabilities(text)
    assert one_line(error)


def test_each_cell_takes_the_pins_it_has():
    inputs = {"nand2": ["A", "B"], "isobuf": ["A", "SLEEP"], "inverter": ["A"]}
    found = leakage.cell_probabilities(inputs, {"A": 0.9, "SLEEP": 0.1})
    assert found == {"nand2": {"A": 0.9, "B": 0.5}, "isobuf": {"A": 0.9, "SLEEP": 0.1}, "inverter": {"A": 0.9}}
    assert leakage.cell_probabilities(inputs) == {name: {pin: 0.5 for pin in pins} for name, pins in inputs.items()}


@pytest.mark.parametrize("inputs, listed", [({"inverter": ["A"]}, "the listed cell"),
                                            ({"inverter": ["A"], "nand2": ["A", "B"]}, "any listed cell")])
def test_pin_that_no_listed_cell_has(inputs, listed):
    with pytest.raises(LeakageError, match=f"--prob names SLEEP, which is not an input of {listed}") as error:
        leakage.cell_probabilities(inputs, {"A": 0.2, "SLEEP": 0.1})
    assert one_line(error)
