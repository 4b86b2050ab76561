import re
from pathlib import Path

import pytest

from avers import mapping
from avers.header import CELL_START
from avers.mapping import DESIGNS, MappingError

SAMPLE = Path(__file__).parents[1] / "libs" / "tt_025C_1v80" / "avers.lib"
ADDER, LATCH = DESIGNS
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
LATCH_CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def cut(path: Path, cells: list[str]) -> Path:
    """The sample's header with the named cells only."""
    text = SAMPLE.read_text()
    starts = [(match.start(), match.group(1)) for match in CELL_START.finditer(text)]
    ends = [start for start, _ in starts[1:]] + [text.rindex("}")]
    kept = [text[start:end] for (start, name), end in zip(starts, ends) if name in cells]
    path.write_text(text[:starts[0][0]] + "".join(kept) + "}\n")
    return path


def one_line(message: str) -> str:
    assert message and "\n" not in message
    return message


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    out = tmp_path_factory.mktemp("map")
    return {design.top: mapping.map_design(design, SAMPLE, out) for design in DESIGNS}


@pytest.fixture(scope="module")
def library():
    return mapping.read_library(SAMPLE)


@pytest.fixture(scope="module")
def latch_log(mapped):
    return (mapped[LATCH.top].folder / "yosys.log").read_text()


# RUNS ON THE SAMPLE

def test_both_designs_map_onto_the_sample(mapped):
    for result in mapped.values():
        assert result.passed, result.failure
        assert result.corner == "tt_025C_1v80"
        assert (result.folder / f"{result.design.top}.mapped.v").is_file()
    assert not any(name.startswith("$") for name in mapped[ADDER.top].cells)
    assert mapped[LATCH.top].cells == {LATCH_CELL: 1}
    assert f"{LATCH_CELL} " in (mapped[LATCH.top].folder / "hold_latch.mapped.v").read_text()


def test_a_buffer_alone_is_refused_before_yosys_runs(tmp_path):
    result = mapping.map_design(ADDER, cut(tmp_path / "buffer.lib", [BUFFER]), tmp_path)
    message = one_line(result.failure)
    assert result.folder is None
    assert "(tt_025C_1v80) holds only sky130_fd_sc_hd__lpflow_clkbufkapwr_8 (X = A)" in message
    assert "monotone" in message and "preserves 0 and 1" in message
    assert "cannot make an inverter" in message


def test_a_latch_design_needs_a_latch_cell(tmp_path):
    combinational = [name for name in mapping.read_library(SAMPLE).cells if name != LATCH_CELL]
    result = mapping.map_design(LATCH, cut(tmp_path / "gates.lib", combinational), tmp_path)
    assert "holds no cell with a latch group" in one_line(result.failure)


# POST'S CLASSES

@pytest.mark.parametrize("functions, closed", [
    (["!A", "A&B"], []),
    (["A&B", "!A"], []),
    (["!(A&B)"], []),
    (["A&B"], ["preserves 0", "preserves 1", "monotone"]),
    (["A|B"], ["preserves 0", "preserves 1", "monotone"]),
    (["A^B", "!A"], ["affine"]),
])
def test_closed_classes(functions, closed):
    assert mapping.closed_classes([mapping.gate_of(function) for function in functions]) == closed


# LOG JUDGEMENT

def test_the_latch_log_passes_as_it_is(latch_log, library):
    assert mapping.judge(latch_log, LATCH, library) == {LATCH_CELL: 1}


def test_an_extra_warning_fails(latch_log, library):
    log = latch_log.replace("End of script.", "Warning: Replacing memory \\mem with list of registers.\nEnd of script.")
    with pytest.raises(MappingError, match="Replacing memory"):
        mapping.judge(log, LATCH, library)


def test_a_latch_on_another_signal_fails(latch_log, library):
    assert "`\\hold_latch.\\q'" in latch_log
    log = latch_log.replace("`\\hold_latch.\\q'", "`\\hold_latch.\\p'")
    with pytest.raises(MappingError, match="Latch inferred"):
        mapping.judge(log, LATCH, library)
    with pytest.raises(MappingError, match="Latch inferred"):
        mapping.judge(latch_log, ADDER, library)


def test_an_unmapped_latch_fails(latch_log, library):
    head, marker, stat = latch_log.rpartition("Printing statistics.")
    stat = re.sub(r"\n\s+1\s+[\d.]+\s+" + LATCH_CELL + "\n", "\n        1   $_DLATCH_P_\n", stat)
    with pytest.raises(MappingError, match=re.escape("unmapped internal cells: $_DLATCH_P_")):
        mapping.judge(head + marker + stat, LATCH, library)


def test_a_missing_stat_section_fails(latch_log, library):
    log = re.sub(r"^\d+\. Printing statistics\.$", "", latch_log, flags=re.MULTILINE)
    with pytest.raises(MappingError, match="no stat section"):
        mapping.judge(log, LATCH, library)


# INPUTS AND TOOLS

def test_a_garbled_liberty_fails_with_one_line(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("nokit") {\n    cell ("a") {\n        area 3 ;\n')
    result = mapping.map_design(ADDER, garbled, tmp_path)
    assert "cannot be read as Liberty" in one_line(result.failure)
    assert mapping.main([str(garbled)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:2] for line in lines[:2]] == [["FAIL", "adder_mux"], ["FAIL", "hold_latch"]]


def test_yosys_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = mapping.map_design(ADDER, SAMPLE, tmp_path)
    assert one_line(result.failure) == "yosys is not on PATH"
