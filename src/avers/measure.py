from dataclasses import dataclass

import numpy as np

from .header import Header

ECHO_TEMP_TOLERANCE = 1e-3          # degrees C
ECHO_VOLT_TOLERANCE = 1e-6          # V
MIN_SAMPLES_ON_EDGE = 20
RAIL_FRACTION = 0.1                 # of the supply, between a node that must sit at a rail and that rail
SETTLED_SHARE = 0.005               # of the energy moved, that the power at a run's end may add if held as long again
TAIL_SHARE = 0.1                    # of a run, over which the power at its end is averaged
RELAXED_SHARE = 1e-3                # of the peak supply power, under which a run's end counts as settled


class MeasureError(Exception):
    """A waveform or result line that does not give the wanted figure."""


@dataclass(frozen=True)
class Edge:
    delay: float          # s, input threshold to output threshold
    transition: float     # s, slew thresholds over slew_derate_from_library
    charge: float         # C, drawn from the input source over the whole run
    energy: float         # J, drawn from the supplies from the measured edge's start to the end of the run
    window: float         # s, length of that span


@dataclass(frozen=True)
class HiddenEdge:
    charge: float         # C, drawn from the input source
    energy: float         # J, drawn from the supplies
    window: float         # s, from the edge's start to the end of the run


def crossing(time: np.ndarray, values: np.ndarray, level: float, direction: str) -> float:
    """Time of the last crossing of level in the given direction, linearly interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction '{direction}' is neither rise nor fall")
    above = values >= level
    if direction == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(hits) == 0:
        raise MeasureError(f"the waveform never crosses {level:.4g} V ({direction})")
    index = hits[-1]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def at_rail(time, values, at: float, level: float, vdd: float, what: str):
    """Reject a waveform that is not within RAIL_FRACTION of the supply of level at time at."""
    value = float(np.interp(at, time, values))
    if abs(value - level) > RAIL_FRACTION * vdd:
        raise MeasureError(f"{what} is {value:.4g} V at {at:.4g} s, not within {RAIL_FRACTION:.0%} of the "
                           f"supply of {level:.4g} V")


def timing(time, v_in, v_out, input_edge: str, output_edge: str, vdd: float, header: Header,
           start: float = 0.0, edge_samples: int = MIN_SAMPLES_ON_EDGE) -> tuple[float, float]:
    """Delay and transition of one transient at the library's thresholds (s).

    The measured input edge begins at start, where the output must still sit at its first rail, and
    the output must sit at its other rail at the end of the run.
    """
    input_level = header.threshold(f"input_threshold_pct_{input_edge}") * vdd
    output_level = header.threshold(f"output_threshold_pct_{output_edge}") * vdd
    lower = header.threshold(f"slew_lower_threshold_pct_{output_edge}") * vdd
    upper = header.threshold(f"slew_upper_threshold_pct_{output_edge}") * vdd

    t_in = crossing(time, v_in, input_level, input_edge)
    t_out = crossing(time, v_out, output_level, output_edge)
    t_lower = crossing(time, v_out, lower, output_edge)
    t_upper = crossing(time, v_out, upper, output_edge)

    first, last = sorted((t_lower, t_upper))
    samples = np.count_nonzero((time >= first) & (time <= last))
    if samples < edge_samples:
        raise MeasureError(f"only {samples} time points on the output edge, fewer than {edge_samples}")
    low, high = (0.0, vdd) if output_edge == "rise" else (vdd, 0.0)
    at_rail(time, v_out, start, low, vdd, "the output before its edge")
    at_rail(time, v_out, time[-1], high, vdd, "the output at the end of the run")
    return t_out - t_in, (last - first) / header.slew_derate


def edge(time, v_in, v_out, current, input_edge: str, output_edge: str, vdd: float, header: Header,
         supplies: list[tuple[float, np.ndarray]], start: float = 0.0, edge_start: float | None = None,
         edge_samples: int = MIN_SAMPLES_ON_EDGE) -> Edge:
    """Delay, transition, input charge and supply energy of one transient.

    Any part of the run before start (a latch's writing sequence) is left out of the charge.
    """
    delay, transition = timing(time, v_in, v_out, input_edge, output_edge, vdd, header, start, edge_samples)
    window = time >= start
    charge = float(np.trapezoid(current[window], time[window]))
    energy = supply_energy(time, supplies, start, edge_start)
    return Edge(delay, transition, charge, energy, float(time[-1] - start))


def supply_energy(time, supplies: list[tuple[float, np.ndarray]], start: float = 0.0,
                  edge_start: float | None = None) -> float:
    """Energy drawn from the supply sources, each a (voltage, current) pair, from start to the end of the run (J).

    ngspice's current flows into a source's + node, so a source that delivers power reads negative. The
    run must have ended once the supply current is back near leakage, or part of the edge's energy is
    missing. One of three must hold, with the power at the end taken as its mean over the last
    TAIL_SHARE of the run, because the trapezoidal method rings in source currents:
    - that power, held for as long again as the run lasted from start, adds at most SETTLED_SHARE of
      the energy moved (the integral of |power|);
    - the second half of the run past edge_start added at most SETTLED_SHARE of it, which a node charged
      by subthreshold current needs, because its current falls only as 1/t;
    - that power is at most RELAXED_SHARE of the peak, where all that is left is such a relaxation.
    """
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"the run holds fewer than two time points after {start:.4g} s")
    if not supplies:
        raise MeasureError("no supply source to take the energy from")
    power = np.zeros(np.count_nonzero(window))
    for voltage, current in supplies:
        power -= voltage * np.asarray(current)[window]
    if not np.all(np.isfinite(power)):
        raise MeasureError("the supply current is not finite")
    times = time[window]
    end = float(times[-1])
    edge_start = start if edge_start is None else edge_start
    moved = float(np.trapezoid(np.abs(power), times))
    parts = []
    for first in (end - TAIL_SHARE * (end - start), (end + edge_start) / 2):
        part = times >= first
        if np.count_nonzero(part) < 2:
            raise MeasureError(f"the run holds fewer than two time points after {first:.4g} s")
        parts.append(abs(float(np.trapezoid(power[part], times[part]))))
    held = parts[0] / TAIL_SHARE
    mean = parts[0] / (TAIL_SHARE * (end - start))
    peak = float(np.max(np.abs(power)))
    if held > SETTLED_SHARE * moved and parts[1] > SETTLED_SHARE * moved and mean > RELAXED_SHARE * peak:
        raise MeasureError(f"the supply current has not settled by the end of the run: the power at its end, "
                           f"{mean / peak:.3%} of the peak, held as long again would add {held / moved:.2%} of "
                           f"the energy moved, and the run's second half added {parts[1] / moved:.2%}")
    return float(np.trapezoid(power, times))


def input_charge(time, v_in, current, input_edge: str, vdd: float, start: float = 0.0) -> float:
    """Charge drawn from an input source from start to the end of a run in which the input makes one full edge (C)."""
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError("the input charge run holds fewer than two time points")
    first, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    at_rail(time, v_in, time[window][0], first, vdd, "the input at the start of the run")
    at_rail(time, v_in, time[-1], end, vdd, "the input at the end of the run")
    return float(np.trapezoid(current[window], time[window]))


def hidden_edge(time, v_in, current, input_edge: str, vdd: float, supplies: list[tuple[float, np.ndarray]],
                start: float = 0.0, edge_start: float | None = None) -> HiddenEdge:
    """Input charge and supply energy of an input edge that moves no output."""
    charge = input_charge(time, v_in, current, input_edge, vdd, start)
    return HiddenEdge(charge, supply_energy(time, supplies, start, edge_start), float(time[-1] - start))


def check_echo(line: dict, temp: float, rails: dict[str, float]):
    """Reject a result line whose echoed temperature or rail voltages differ from its step's keys."""
    step = line.get("step", "?")
    try:
        echoed = float(line["temp"])
    except (KeyError, ValueError):
        raise MeasureError(f"step {step}: no readable temperature in its result line") from None
    if abs(echoed - temp) > ECHO_TEMP_TOLERANCE:
        raise MeasureError(f"step {step}: ngspice ran at {echoed} C, not {temp} C")
    for rail, voltage in rails.items():
        try:
            value = float(line[f"v_{rail}"])
        except (KeyError, ValueError):
            raise MeasureError(f"step {step}: no readable voltage of {rail} in its result line") from None
        if abs(value - voltage) > ECHO_VOLT_TOLERANCE:
            raise MeasureError(f"step {step}: {rail} was {value} V, not {voltage} V")


def _voltage(line: dict, key: str, what: str) -> float:
    try:
        return float(line[key])
    except (KeyError, ValueError):
        raise MeasureError(f"step {line.get('step', '?')}: no readable voltage of {what} in its result line") from None


def check_state(line: dict, outputs: dict[str, float], inputs: dict[str, float], supply: float):
    """Reject a latch's leakage line whose outputs do not show the stored bit, or whose inputs are off their levels."""
    step = line.get("step", "?")
    limit = RAIL_FRACTION * supply
    for pin, level in outputs.items():
        value = _voltage(line, f"v_{pin}", pin)
        if not abs(value - level) <= limit:
            raise MeasureError(f"step {step}: output {pin} was {value} V, not within {limit:.4g} V of {level} V")
    for pin, level in inputs.items():
        value = _voltage(line, f"v_{pin}", pin)
        if not abs(value - level) <= ECHO_VOLT_TOLERANCE:
            raise MeasureError(f"step {step}: input {pin} was {value} V, not {level} V")


def check_written(line: dict, nodes: dict[str, float], supply: float):
    """Reject a hold step whose writing transient did not leave each storage node at the rail of the stored bit."""
    step = line.get("step", "?")
    limit = RAIL_FRACTION * supply
    for node, level in nodes.items():
        value = _voltage(line, f"end_{node}", f"storage node {node} after the writing transient")
        if not abs(value - level) <= limit:
            raise MeasureError(f"step {step}: the writing transient left storage node {node} at {value} V, "
                               f"not within {limit:.4g} V of {level} V")


def source_power(line: dict, sources: dict[str, float]) -> dict[str, float]:
    """Power delivered by each source (W), from its echoed current; ngspice's current flows into the + node."""
    power = {}
    step = line.get("step", "?")
    for name, voltage in sources.items():
        try:
            current = float(line[f"i_{name}"])
        except (KeyError, ValueError):
            raise MeasureError(f"step {step}: no readable current of {name} in its result line") from None
        power[name] = -voltage * current + 0.0
    return power


def source_currents(line: dict, names: list[str]) -> dict[str, float]:
    """Current drawn from each source (A), out of its + node into the cell, from its echoed current."""
    currents = {}
    step = line.get("step", "?")
    for name in names:
        try:
            current = float(line[f"i_{name}"])
        except (KeyError, ValueError):
            raise MeasureError(f"step {step}: no readable current of {name} in its result line") from None
        if not np.isfinite(current):
            raise MeasureError(f"step {step}: the current of {name} is {current}, not a finite number")
        currents[name] = -current + 0.0
    return currents
