import functools
import re
from dataclasses import dataclass

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group

from . import kit

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', re.MULTILINE)


class HeaderError(Exception):
    """The shipped Liberty lacks a cell or an attribute that AVERS reads."""


@dataclass(frozen=True)
class DriverWaveform:
    transitions: np.ndarray      # index_1, in time units
    voltages: np.ndarray         # index_2, normalized
    times: np.ndarray            # values, one row a transition

    def edge(self, transition: float) -> list[tuple[float, float]]:
        """Time and normalized voltage of the input edge for one transition."""
        if transition <= 0:
            raise HeaderError(f"input transition {transition} is not positive")
        if self.transitions[0] <= transition <= self.transitions[-1]:
            times = [np.interp(transition, self.transitions, column) for column in self.times.T]
        else:
            # Outside index_1 the nearest row is stretched, which is exact for the kit's ramp
            row = 0 if transition < self.transitions[0] else -1
            times = self.times[row] * transition / self.transitions[row]
        return [(float(time), float(voltage)) for time, voltage in zip(times, self.voltages)]


@dataclass(frozen=True)
class Header:
    corner: str
    thresholds: dict
    slew_derate: float
    units: dict
    capacitive_load_unit: tuple[float, str]
    driver: DriverWaveform
    group: Group

    def threshold(self, name: str) -> float:
        return self.thresholds[name] / 100.0


@functools.lru_cache(maxsize=4)
def _text(corner: str) -> str:
    return kit.liberty(corner).read_text()


def _split(text: str):
    starts = [(match.start(), match.group(1)) for match in CELL_START.finditer(text)]
    if not starts:
        raise HeaderError("the shipped Liberty holds no cell group")
    return starts


@functools.lru_cache(maxsize=4)
def _index(corner: str):
    text = _text(corner)
    starts = _split(text)
    spans = {}
    for position, (start, name) in enumerate(starts):
        end = starts[position + 1][0] if position + 1 < len(starts) else text.rindex("}")
        spans[name] = (start, end)
    return starts[0][0], spans


@functools.lru_cache(maxsize=32)
def library(corner: str, cells: tuple[str, ...] = ()) -> Group:
    """The shipped header of one corner with the named cells, parsed from a slice of the file."""
    text = _text(corner)
    header_end, spans = _index(corner)
    pieces = [text[:header_end]]
    for cell in cells:
        if cell not in spans:
            raise HeaderError(f"cell '{cell}' is not in the shipped Liberty of {corner}")
        pieces.append(text[spans[cell][0]:spans[cell][1]])
    pieces.append("}\n")
    return parse_liberty("".join(pieces))


def _number(group: Group, name: str) -> float:
    value = group.get(name)
    if value is None:
        raise HeaderError(f"the shipped header has no {name}")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise HeaderError(f"the shipped header's {name} is '{value}', not a number") from None


def _string(group: Group, name: str) -> str:
    value = group.get(name)
    if value is None:
        raise HeaderError(f"the shipped header has no {name}")
    return str(value).strip('"')


@functools.lru_cache(maxsize=4)
def read(corner: str = "tt_025C_1v80") -> Header:
    group = library(corner)
    thresholds = {name: _number(group, name) for name in THRESHOLDS}
    units = {name: _string(group, name) for name in UNITS}
    load_unit = group.get("capacitive_load_unit")
    if load_unit is None:
        raise HeaderError("the shipped header has no capacitive_load_unit")
    load_unit = (float(load_unit[0]), str(load_unit[1]).strip('"'))
    waveforms = group.get_groups("normalized_driver_waveform")
    if len(waveforms) != 1:
        raise HeaderError(f"the shipped header has {len(waveforms)} normalized_driver_waveform groups, not one")
    waveform = waveforms[0]
    driver = DriverWaveform(
        np.asarray(waveform.get_array("index_1")).ravel(),
        np.asarray(waveform.get_array("index_2")).ravel(),
        np.asarray(waveform.get_array("values")),
    )
    if driver.times.shape != (len(driver.transitions), len(driver.voltages)):
        raise HeaderError("the shipped driver waveform's values do not match its indices")
    for name, axis in (("index_1", driver.transitions), ("index_2", driver.voltages)):
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise HeaderError(f"the shipped driver waveform's {name} is not strictly increasing")
    return Header(corner, thresholds, _number(group, "slew_derate_from_library"), units, load_unit, driver, group)


def cell(corner: str, name: str) -> Group:
    return library(corner, (name,)).get_group("cell", name)


def timing_groups(cell_group: Group, output: str) -> list[Group]:
    return cell_group.get_group("pin", output).get_groups("timing")


def grid(cell_group: Group, output: str, related_pin: str) -> tuple[np.ndarray, np.ndarray]:
    """index_1 (input transition) and index_2 (load) of the cell's own delay table for one arc."""
    for timing in timing_groups(cell_group, output):
        if str(timing.get("related_pin")).strip('"') != related_pin:
            continue
        for table_name in ("cell_rise", "cell_fall"):
            tables = timing.get_groups(table_name)
            if tables:
                table = tables[0]
                return (np.asarray(table.get_array("index_1")).ravel(),
                        np.asarray(table.get_array("index_2")).ravel())
    raise HeaderError(f"{str(cell_group.args[0]).strip(chr(34))} has no delay table for {related_pin} -> {output}")


def constraint_grid(cell_group: Group, pin: str, related_pin: str,
                    timing_type: str) -> tuple[np.ndarray, np.ndarray | None]:
    """index_1 (related pin transition) and index_2 (constrained pin transition, if any) of a constraint table."""
    for timing in cell_group.get_group("pin", pin).get_groups("timing"):
        if (str(timing.get("related_pin")).strip('"') != related_pin
                or str(timing.get("timing_type")).strip('"') != timing_type):
            continue
        for table_name in ("rise_constraint", "fall_constraint"):
            tables = timing.get_groups(table_name)
            if tables:
                table = tables[0]
                index_2 = table.get("index_2")
                return (np.asarray(table.get_array("index_1")).ravel(),
                        None if index_2 is None else np.asarray(table.get_array("index_2")).ravel())
    raise HeaderError(f"{str(cell_group.args[0]).strip(chr(34))} has no {timing_type} table for {related_pin} -> {pin}")


# UNITS

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text: str, base: str) -> float:
    """SI value of a Liberty unit such as '1ns' (base 's') or '1nW' (base 'W')."""
    match = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnumk]?){re.escape(base)}\s*", text, re.IGNORECASE)
    if not match or match.group(2).lower() not in SCALE:
        raise HeaderError(f"unit '{text}' is not a multiple of {base}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def time_scale(header: Header) -> float:
    return unit_scale(header.units["time_unit"], "s")


def power_scale(header: Header) -> float:
    return unit_scale(header.units["leakage_power_unit"], "W")


def capacitance_scale(header: Header) -> float:
    value, unit = header.capacitive_load_unit
    return value * unit_scale("1" + unit, "f")


def voltage_scale(header: Header) -> float:
    return unit_scale(header.units["voltage_unit"], "V")


def energy_scale(header: Header) -> float:
    """Liberty's unit of internal power: the voltage unit squared times the capacitive load unit."""
    return voltage_scale(header) ** 2 * capacitance_scale(header)
