import re
from pathlib import Path

PAPER = Path(__file__).parent.parent / "doc" / "references" / "runtime-leakage-probability-aware-dual-vt.txt"
COLUMNS = ["all low-Vt", "group 1", "group 2", "group 3", "all high-Vt"]
STATES = ["00", "01", "10", "11"]            # input A first, then B
NUMBER = re.compile(r"\d+(\.\d+)?")


def read_paper() -> str:
    return PAPER.read_text(encoding="utf-8")


def _block(text: str, table: str) -> list[str]:
    """Lines of a table below its caption, up to the first blank line after them."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith(table + ".")), None)
    if start is None:
        raise ValueError(f"{table} has no caption '{table}.' in the text")
    block = []
    for line in lines[start + 1:]:
        if line.strip():
            block.append(line)
        elif block:
            break
    return block


def _numbers(table: str, row: str, fields: list[str]) -> list[float]:
    fields = [field.strip() for field in fields if field.strip()]
    if len(fields) != len(COLUMNS):
        raise ValueError(f"{table} row {row} has {len(fields)} values, not {len(COLUMNS)}")
    for field in fields:
        if not NUMBER.fullmatch(field):
            raise ValueError(f"{table} row {row} has '{field}' where a number is expected")
    return [float(field) for field in fields]


def read_state_table(text: str) -> tuple[list[str], dict[str, list[float]]]:
    """Table 2 of the paper: NAND2 leakage in pA per input state and Vt assignment."""
    table = "Table 2"
    rows = {}
    for line in _block(text, table):
        fields = line.split("\t")
        state = fields[0].strip()
        if state not in STATES:
            continue
        if state in rows:
            raise ValueError(f"{table} row {state} appears twice")
        rows[state] = _numbers(table, state, fields[1:])

    missing = [state for state in STATES if state not in rows]
    if missing:
        raise ValueError(f"{table} has no row for state {', '.join(missing)}")
    return list(COLUMNS), {state: rows[state] for state in STATES}


def read_weighted_row(text: str) -> list[float]:
    """Table 3 of the paper: NAND2 leakage in pA weighted for P_A = 0.8 and P_B = 0.2."""
    table = "Table 3"

    # The column headings all mention V_t or a group, and the single row of values neither
    rows = [line for line in _block(text, table) if "V_t" not in line and "group" not in line]
    if len(rows) != 1:
        raise ValueError(f"{table} has {len(rows)} rows of values, not 1")
    return _numbers(table, "of values", rows[0].split("\t"))
