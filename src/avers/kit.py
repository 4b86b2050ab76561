import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
ABSOLUTE_ZERO = -273.15                  # C
TEMPERATURE_RANGE = (-40.0, 125.0)       # C, flagged as extrapolated outside
NAMED_SUPPLY = 1.8                       # V, of a corner named by its process alone
NAMED_TEMPERATURE = 25.0                 # C, of a corner named by its process alone


class KitError(Exception):
    """A kit file, cell or corner that cannot be found or read."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist")
    return path


def library_root() -> Path:
    return pdk_root() / "libs.ref" / LIBRARY


def spice_library() -> Path:
    return _existing(library_root() / "spice" / f"{LIBRARY}.spice")


def layout(cell: str) -> Path:
    return _existing(library_root() / "mag" / f"{cell}.mag")


def lef_library() -> Path:
    return _existing(library_root() / "lef" / f"{LIBRARY}.lef")


def liberty(corner_name: str) -> Path:
    return _existing(library_root() / "lib" / f"{LIBRARY}__{corner_name}.lib")


def shipped_corners() -> list[str]:
    pattern = re.compile(rf"^{LIBRARY}__([a-z]{{2}}_(?:n\d{{2}}|\d{{3}})C_\dv\d\d)\.lib$")
    names = []
    for path in sorted((library_root() / "lib").iterdir()):
        match = pattern.match(path.name)
        if match:
            names.append(match.group(1))
    return names


def shipped_processes() -> list[str]:
    return sorted({name.split("_", 1)[0] for name in shipped_corners()})


def check_process(process: str) -> str:
    processes = shipped_processes()
    if process not in processes:
        raise KitError(f"process '{process}' has no shipped corner in the kit; choose one of {', '.join(processes)}")
    return process


def supply_range() -> tuple[float, float]:
    """Lowest and highest supply of the kit's shipped corners, all processes."""
    supplies = [parse_corner_name(name).vdd for name in shipped_corners()]
    if not supplies:
        raise KitError(f"the kit ships no {LIBRARY} Liberty in {library_root() / 'lib'}")
    return min(supplies), max(supplies)


def models() -> Path:
    return _existing(pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice")


@functools.cache
def model_section(process: str) -> str:
    """The lines of the kit's model library section for process, its includes named by absolute path.

    A .lib FILE SECTION line took 6 to 9 s a deck to load (8.1 s on a deck of one resistor), while the one
    section's own lines took 0.5 s on that deck and load the same models.
    """
    path = models()
    lines, inside = [], False
    for number, text in enumerate(path.read_text().splitlines(), 1):
        words = text.split()
        if words[:2] == [".lib", process]:
            if inside or lines:
                raise KitError(f"{path} line {number}: section {process} opens twice")
            inside = True
            lines.append(f"* {path.name} section {process}, its includes named by absolute path")
            continue
        if not inside:
            continue
        if words[:2] == [".endl", process]:
            return "\n".join(lines)
        if words and words[0].lower() in (".lib", ".endl"):
            raise KitError(f"{path} line {number}: section {process} holds '{text.strip()}', which this reader "
                           "does not follow")
        if words and words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise KitError(f"{path} line {number}: '{text.strip()}' is not .include FILE")
            lines.append(f'.include "{_existing(path.parent / words[1].strip(chr(34) + chr(39)))}"')
            continue
        lines.append(text)
    raise KitError(f"{path} has no section {process}" if not inside else f"{path}: section {process} never ends")


def magic_rc() -> Path:
    return _existing(pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc")


def _existing(path: Path) -> Path:
    if not path.exists():
        raise KitError(f"kit file {path} does not exist")
    return path


# CORNERS

@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        temp = round(self.temp)
        degrees = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
        centivolts = round(self.vdd * 100)
        return f"{self.process}_{degrees}C_{centivolts // 100}v{centivolts % 100:02d}"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"


def parse_point(text: str, what: str = "corner") -> tuple[float, float]:
    """Read a supply and temperature given as '1.55V,85C', as (V, C)."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*V\s*,\s*({NUMBER})\s*C\s*", text, re.IGNORECASE)
    if not match:
        raise KitError(f"{what} '{text}' is not of the form 1.55V,85C")
    vdd, temp = float(match.group(1)), float(match.group(2))
    if vdd <= 0:
        raise KitError(f"{what} '{text}': supply {match.group(1)} V must be above 0 V")
    if temp <= ABSOLUTE_ZERO:
        raise KitError(f"{what} '{text}': temperature {match.group(2)} C must be above absolute zero, "
                       f"{ABSOLUTE_ZERO:g} C")
    return vdd, temp


def parse_at(text: str, process: str = "tt") -> Corner:
    """Read a corner given as '1.55V,85C'."""
    vdd, temp = parse_point(text)

    # The corner's name (tt_025C_1v80) names its build folder and library, so it must be exact
    if abs(vdd * 100 - round(vdd * 100)) > 1e-6:
        raise KitError(f"corner '{text}': supply {vdd:.10g} V must be a whole number of 10 mV, "
                       f"which a corner name can hold")
    if abs(temp - round(temp)) > 1e-6:
        raise KitError(f"corner '{text}': temperature {temp:.10g} C must be a whole number of degrees, "
                       f"which a corner name can hold")
    return Corner(check_process(process), vdd, temp)


def extrapolation(corner: Corner) -> str:
    """Why the corner is extrapolated from the kit, or an empty string."""
    reasons = []
    low, high = supply_range()
    if not round(low, 6) <= round(corner.vdd, 6) <= round(high, 6):
        reasons.append(f"supply {corner.vdd:.10g} V is outside the kit's corners, {low:g} to {high:g} V")
    low, high = TEMPERATURE_RANGE
    if not low <= round(corner.temp, 6) <= high:
        reasons.append(f"temperature {corner.temp:.10g} C is outside {low:g} to {high:g} C")
    return " and ".join(reasons)


def parse_corner_name(name: str) -> Corner:
    match = re.fullmatch(r"([a-z]{2})_(n?)(\d{2,3})C_(\d)v(\d\d)", name)
    if not match or match.group(1) not in PROCESSES:
        raise KitError(f"corner name '{name}' is not of the form tt_025C_1v80")
    temp = int(match.group(3)) * (-1 if match.group(2) else 1)
    return Corner(match.group(1), int(match.group(4)) + int(match.group(5)) / 100, temp)


def named_corner(text: str) -> Corner:
    """A corner the kit ships, by its name (tt_025C_1v80), or a process alone at 1.80 V and 25 C."""
    if "_" not in text:
        return Corner(check_process(text), NAMED_SUPPLY, NAMED_TEMPERATURE)
    shipped = shipped_corners()
    if text not in shipped:
        raise KitError(f"corner '{text}' is not shipped by the kit; it ships {', '.join(shipped)}")
    corner = parse_corner_name(text)
    return Corner(corner.process, corner.vdd, float(corner.temp))


# CELLS

def kit_cells() -> set[str]:
    names = set()
    with open(spice_library()) as handle:
        for line in handle:
            if line[:7].lower() == ".subckt":
                names.add(line.split()[1])
    return names


def check_cell(name: str) -> str:
    if name not in kit_cells():
        raise KitError(f"cell '{name}' is not in the kit's {LIBRARY} netlist")
    return name


def read_cell_list(path: Path) -> list[str]:
    path = Path(path)
    if path.is_dir():
        raise KitError(f"cell list {path} is a folder, not a file")
    if not path.is_file():
        raise KitError(f"cell list {path} does not exist")
    try:
        content = path.read_text()
    except UnicodeDecodeError as error:
        line = path.read_bytes()[:error.start].count(b"\n") + 1
        raise KitError(f"{path}:{line}: cell list is not text (byte 0x{error.object[error.start]:02x} is not UTF-8)") \
            from None
    except OSError as error:
        raise KitError(f"cell list {path} cannot be read: {error.strerror}") from None
    known = kit_cells()
    cells = []
    for number, raw in enumerate(content.splitlines(), 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text.split()) != 1 or text not in known:
            raise KitError(f"{path}:{number}: '{text}' is not a cell of the kit's {LIBRARY} netlist")
        if text in cells:
            raise KitError(f"{path}:{number}: cell '{text}' is listed twice")
        cells.append(text)
    if not cells:
        raise KitError(f"cell list {path} names no cell")
    return cells


def cell_area(cell: str) -> float:
    """Area in um2 from the kit's LEF SIZE statement."""
    inside = False
    with open(lef_library()) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                inside = words[1] == cell
            elif inside and words and words[0] == "SIZE":
                return round(float(words[1]) * float(words[3]), 6)
    raise KitError(f"cell '{cell}' has no SIZE in {lef_library()}")
