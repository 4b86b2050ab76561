import pytest

from avers import header, kit


# PROCESSES

def test_shipped_processes_of_this_kit():
    assert kit.shipped_processes() == ["ff", "ss", "tt"]


def test_process_without_a_shipped_corner():
    with pytest.raises(kit.KitError, match="process 'nokit' has no shipped corner in the kit; choose one of ff, ss, tt"):
        kit.parse_at("1.8V,25C", "nokit")


# NAMED CORNERS

@pytest.mark.parametrize("text, corner", [
    ("tt", kit.Corner("tt", 1.8, 25.0)),
    ("ss", kit.Corner("ss", 1.8, 25.0)),
    ("tt_025C_1v80", kit.Corner("tt", 1.8, 25.0)),
    ("ss_n40C_1v60", kit.Corner("ss", 1.6, -40.0)),
    ("ff_100C_1v95", kit.Corner("ff", 1.95, 100.0)),
])
def test_named_corner(text, corner):
    found = kit.named_corner(text)
    assert found == corner and isinstance(found.temp, float)
    assert kit.named_corner("tt").name == "tt_025C_1v80"


@pytest.mark.parametrize("text, message", [
    ("nokit", "process 'nokit' has no shipped corner in the kit; choose one of ff, ss, tt"),
    ("tt_030C_1v80", "corner 'tt_030C_1v80' is not shipped by the kit; it ships ff_100C_1v65, "),
    ("nokit_025C_1v80", "corner 'nokit_025C_1v80' is not shipped by the kit"),
    ("tt_", "corner 'tt_' is not shipped by the kit"),
])
def test_named_corner_the_kit_does_not_ship(text, message):
    with pytest.raises(kit.KitError, match=message) as error:
        kit.named_corner(text)
    assert "\n" not in str(error.value)


# SUPPLY AND TEMPERATURE LIMITS

def test_supply_range_comes_from_the_shipped_corners():
    assert kit.supply_range() == (1.28, 1.95)


def test_kit_without_a_shipped_corner(monkeypatch):
    monkeypatch.setattr(kit, "shipped_corners", lambda: [])
    with pytest.raises(kit.KitError, match="ships no"):
        kit.supply_range()


@pytest.mark.parametrize("text, message", [
    ("1.8V,-273.15C", "temperature -273.15 C must be above absolute zero"),
    ("1.8V,-300C", "temperature -300 C must be above absolute zero"),
    ("0V,25C", "supply 0 V must be above 0 V"),
    ("-0V,25C", "supply -0 V must be above 0 V"),
    ("-1V,25C", "supply -1 V must be above 0 V"),
    ("1.2.3V,25C", "is not of the form 1.55V,85C"),
    (".V,25C", "is not of the form 1.55V,85C"),
    ("1.8V,25", "is not of the form 1.55V,85C"),
    ("1.279V,25C", "supply 1.279 V must be a whole number of 10 mV"),
    ("1.8V,125.01C", "temperature 125.01 C must be a whole number of degrees"),
    ("1.8V,-273.14C", "temperature -273.14 C must be a whole number of degrees"),
])
def test_corner_out_of_bounds_or_garbled(text, message):
    with pytest.raises(kit.KitError, match=message) as error:
        kit.parse_at(text)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("text, flagged", [
    ("1.8V,-273C", "temperature -273 C is outside -40 to 125 C"),
    ("0.01V,25C", "supply 0.01 V is outside the kit's corners, 1.28 to 1.95 V"),
    ("1.8V,-40C", ""),
    ("1.8V,-41C", "temperature -41 C is outside -40 to 125 C"),
    ("1.8V,125C", ""),
    ("1.8V,126C", "temperature 126 C is outside -40 to 125 C"),
    ("1.28V,25C", ""),
    ("1.27V,25C", "supply 1.27 V is outside the kit's corners, 1.28 to 1.95 V"),
    ("1.95V,25C", ""),
    ("1.96V,25C", "supply 1.96 V is outside the kit's corners, 1.28 to 1.95 V"),
    ("5V,200C", "supply 5 V is outside the kit's corners, 1.28 to 1.95 V and temperature 200 C is outside -40 to 125 C"),
])
def test_extrapolated_corner_is_accepted_and_flagged(text, flagged):
    corner = kit.parse_at(text, "ss")
    assert kit.extrapolation(corner) == flagged


def test_corner_names_hold_the_corner_exactly():
    assert kit.parse_at("1.8V,-273C").name == "tt_n273C_1v80"
    assert kit.parse_at("1.800V,125.0C").name == "tt_125C_1v80"
    assert kit.parse_at("0.01V,25C").name == "tt_025C_0v01"


# CONSTRAINT GRIDS OF THE SHIPPED LIBERTY

def test_latch_constraint_grids():
    cell = header.cell("tt_025C_1v80", "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    related, constrained = header.constraint_grid(cell, "D", "SLEEP_B", "hold_falling")
    assert list(related) == list(constrained) == [0.01, 0.5, 1.5]
    related, constrained = header.constraint_grid(cell, "SLEEP_B", "SLEEP_B", "min_pulse_width")
    assert list(related) == [0.01, 0.5, 1.5] and constrained is None


def test_missing_constraint_table_is_named():
    cell = header.cell("tt_025C_1v80", "sky130_fd_sc_hd__lpflow_inputisolatch_1")
    with pytest.raises(header.HeaderError, match="sky130_fd_sc_hd__lpflow_inputisolatch_1 has no setup_rising "
                                                 "table for SLEEP_B -> D"):
        header.constraint_grid(cell, "D", "SLEEP_B", "setup_rising")


# MODEL SECTIONS

def _library(tmp_path, text):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "fets.spice").write_text("* fets\n")
    path = tmp_path / "sky130.lib.spice"
    path.write_text(text)
    return path


def test_a_model_section_names_its_includes_by_absolute_path(tmp_path, monkeypatch):
    path = _library(tmp_path, ".lib ff\n.include continuous/fets.spice\n.endl ff\n"
                              ".lib tt\n.param corner_factor=1\n.include continuous/fets.spice\n.endl tt\n")
    monkeypatch.setattr(kit, "models", lambda: path)
    kit.model_section.cache_clear()
    try:
        lines = kit.model_section("tt").splitlines()
    finally:
        kit.model_section.cache_clear()
    assert lines[1:] == [".param corner_factor=1", f'.include "{tmp_path / "continuous" / "fets.spice"}"']


@pytest.mark.parametrize("text, message", [
    (".lib ff\n.endl ff\n", "has no section tt"),
    (".lib tt\n.param corner_factor=1\n", "section tt never ends"),
    (".lib tt\n.lib sky130.lib.spice ff\n.endl tt\n", "holds '.lib sky130.lib.spice ff', which this reader"),
    (".lib tt\n.include continuous/missing.spice\n.endl tt\n", "missing.spice does not exist"),
    (".lib tt\n.include a.spice b.spice\n.endl tt\n", "is not .include FILE"),
])
def test_a_model_section_that_cannot_be_read_fails(tmp_path, monkeypatch, text, message):
    path = _library(tmp_path, text)
    monkeypatch.setattr(kit, "models", lambda: path)
    kit.model_section.cache_clear()
    try:
        with pytest.raises(kit.KitError, match=message):
            kit.model_section("tt")
    finally:
        kit.model_section.cache_clear()


def test_the_section_loads_the_same_models_as_the_library_line(tmp_path):
    # A second simulation: one transistor at one operating point, its models read both ways
    import subprocess
    from avers import spice
    circuit = ("XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nVD d 0 1.8\nVG g 0 0.9\n"
               ".control\nop\nprint i(VD)\n.endc\n.end\n")
    currents = []
    for models in (f'.lib "{kit.models()}" tt', kit.model_section("tt")):
        (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
        (tmp_path / "deck.sp").write_text(f"* models read two ways\n{models}\n{circuit}")
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
        currents.append(next(line for line in run.stdout.splitlines() if line.strip().startswith("i(vd)")))
    assert currents[0] == currents[1] and "e-" in currents[0]
