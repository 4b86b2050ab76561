import functools
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import extract, header, kit, leakage, measure, netlist, spice, tables
from .discover import Cell, discover

INPUT_START = 10e-12          # s, before the input edge starts
WRITE_SETTLE = 400e-12        # s, after each edge that writes a latch's stored bit
SETTLE = 20e-12               # s, after the output edge in the measured run
COARSE_OHMS = 20e3            # drive resistance that bounds the coarse run's length
CAPACITANCE_SLEW_INDEX = 3    # kit index_1 position used for pin capacitance
HIDDEN_SETTLE = 200e-12       # s, after the input edge of a step that moves no output
HIDDEN_POINTS = 400           # time steps over that input edge
RAIL_VOLTAGE = {"primary_power": "vdd", "backup_power": "vdd", "nwell": "vdd",
                "primary_ground": 0.0, "pwell": 0.0}
INSTANCE = "xdut"             # the cell's instance in bench.sp, as ngspice names it
WRITE_STEP = 10e-12           # s, largest time step of a leakage step's writing transient
EXTENSIONS = 20               # times a run may be resumed until its supply current has settled
GROWTH = 2 ** 0.25            # of a run's length past its edge's start, from one stop to the next
TAIL_WIDTHS = 4               # output edges that a timing run's predicted stop leaves after the edge
SETTLED_TAIL_WIDTHS = 2       # the same for a run that is resumed until its tail is long enough
FINE_STEP = "0.01p"           # tran step argument of a measured run
MAX_POINTS = 200_000          # time steps of a predicted measured run, past which the prediction is taken as failed
EDGE_POINTS = 60              # largest time step of a measured run, as a fraction of its output edge
HIDDEN_STEP = 0.1e-12         # s, least time step bound of a step that moves no output


class CharacteriseError(Exception):
    """A cell that cannot be characterised at a corner."""


@dataclass
class Timing:
    output: str
    related_pin: str
    timing_type: str
    timing_sense: str
    index_1: np.ndarray                    # library time unit
    index_2: np.ndarray                    # library capacitance unit
    tables: dict[str, np.ndarray]          # cell_rise, rise_transition, cell_fall, fall_transition (library unit)
    worst_between: tuple | None = None     # worst miss left between points, from tables.refine
    power: dict[str, np.ndarray] = field(default_factory=dict)     # rise_power, fall_power (library energy unit)


@dataclass
class ConstraintTable:
    pin: str                               # constrained pin, which holds the timing group
    related_pin: str
    timing_type: str                       # setup_falling, hold_falling, min_pulse_width, ...
    related_output_pin: str | None
    index_1: np.ndarray                    # related pin transition (library unit)
    index_2: np.ndarray | None             # constrained pin transition; None for a pulse width
    tables: dict[str, np.ndarray]          # rise_constraint, fall_constraint (library unit)


@dataclass
class CellModel:
    cell: Cell
    area: float
    timings: list[Timing]
    capacitance: dict[str, dict[str, float]]            # pin -> {rise, fall}, library unit
    leakage: list[tuple[dict, float, dict[str, float]]]  # (state, total, power per source), library unit
    max_transition: dict[str, float] = field(default_factory=dict)
    max_capacitance: dict[str, float] = field(default_factory=dict)
    constraints: list[ConstraintTable] = field(default_factory=list)
    input_power: dict[str, tuple[np.ndarray, list[tuple[str, dict[str, np.ndarray]]]]] = field(
        default_factory=dict)                           # pin -> (index_1, [(when, tables)])
    probabilities: dict[str, float] | None = None       # each input's probability of 1, 0.5 where not given

    @property
    def name(self) -> str:
        return self.cell.name

    @property
    def cell_leakage_power(self) -> float:
        probabilities = leakage.input_probabilities(self.cell.inputs, self.probabilities)
        return leakage.weighted([(state, total) for state, total, _ in self.leakage], probabilities, self.cell.latch)


# PLAN

@dataclass
class Step:
    kind: str                     # arc or leakage
    number: int
    keys: dict
    text: str
    waveform: str | None = None
    written_by: int | None = None  # step that wrote a latch hold step's stored bit


@dataclass
class Job:
    name: str
    cell: str
    deck: str
    steps: list[Step]
    reference: str                # shipped corner whose header and grids the steps take

    @property
    def waveforms(self) -> list[str]:
        return [step.waveform for step in self.steps if step.waveform]


def rail_voltages(cell: Cell, corner: kit.Corner) -> dict[str, float]:
    voltages = {}
    for rail, pg_type in cell.pg_pins.items():
        level = RAIL_VOLTAGE[pg_type]
        voltages[rail] = corner.vdd if level == "vdd" else level
    return voltages


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{spice.number(time)} {spice.number(value)}" for time, value in points)


def _constant(level: float, count: int) -> list[tuple[float, float]]:
    return [(index * 1e-12, level) for index in range(count)]


def _ramp(edge: str, slew: float, vdd: float, hdr: header.Header) -> list[tuple[float, float]]:
    scale = header.time_scale(hdr)
    points = [(0.0, 0.0 if edge == "rise" else vdd)]
    for time, fraction in hdr.driver.edge(slew):
        level = fraction * vdd if edge == "rise" else (1 - fraction) * vdd
        points.append((INPUT_START + time * scale, level))
    return points


def _source(pin: str) -> str:
    return f"VPIN_{pin}"


def _probes(names: dict[str, str], prefix: str) -> tuple[str, str]:
    """Control lines that copy each value into a vector, and the echo words that print them."""
    lets = [f"let avers_{prefix}_{key} = {expression}" for key, expression in names.items()]
    echo = [f"{prefix}_{key}=$&avers_{prefix}_{key}" for key in names]
    return "\n".join(lets), " ".join(echo)


def bench(cell: Cell, corner: kit.Corner, netlist_path: Path, run_dir: Path, purpose: str,
          steps: list[Step], reference: str) -> str:
    """The deck, with the netlist named relative to its run folder so a copied build serves the same cache."""
    rails = rail_voltages(cell, corner)
    count = len(header.read(reference).driver.voltages) + 1
    return spice.render(
        "bench.sp",
        purpose=purpose,
        cell=cell.name,
        corner=corner.name,
        models=kit.model_section(corner.process),
        netlist=os.path.relpath(Path(netlist_path).resolve(), run_dir.resolve()),
        options="",
        temp=spice.number(corner.temp),
        rails="\n".join(f"VRAIL_{rail} {rail} 0 {spice.number(voltage)}" for rail, voltage in rails.items()),
        inputs="\n".join(f"{_source(pin)} {pin} 0 pwl({_pwl(_constant(0.0, count))})" for pin in cell.inputs),
        loads="\n".join(f"CLOAD_{pin} {pin} 0 0" for pin in cell.outputs),
        storage=_storage_lines(cell, corner, steps),
        ports=" ".join(cell.ports),
        steps="\n\n".join(step.text for step in deck_order(steps)),
    )


def _storage_lines(cell: Cell, corner: kit.Corner, steps: list[Step]) -> str:
    """Nodesets on a latch's storage nodes for a deck with a hold step, and nothing for any other deck.

    The text brings its own blank lines, so a deck without it keeps its bytes and its cache key.
    """
    if not any(step.keys.get("hold") for step in steps):
        return ""
    levels = storage_levels(cell, corner, {cell.latch.state: 0})
    lines = ["", "", "* STORED BIT"]
    lines += [f".param {_store_param(index)} = {spice.number(level)}" for index, level in enumerate(levels.values())]
    lines += [f".nodeset v({INSTANCE}.{node})={{{_store_param(index)}}}" for index, node in enumerate(levels)]
    return "\n".join(lines)


def _store_param(index: int) -> str:
    return f"avers_store_{index}"


def reference_corner(corner: kit.Corner) -> str:
    """The shipped corner whose header and grids stand for this one.

    Of the shipped corners of the same process, the nearest in supply is taken, then the nearest in
    temperature, then the first by name. Distances are rounded so that equal steps tie exactly.
    """
    candidates = [(name, kit.parse_corner_name(name)) for name in kit.shipped_corners()]
    candidates = [(name, shipped) for name, shipped in candidates if shipped.process == corner.process]
    if not candidates:
        raise CharacteriseError(f"the kit ships no {corner.process} corner to take the header and grids from")

    def distance(candidate):
        name, shipped = candidate
        return round(abs(shipped.vdd - corner.vdd), 6), round(abs(shipped.temp - corner.temp), 6), name

    return min(candidates, key=distance)[0]


def _alters(cell: Cell, corner: kit.Corner, state: dict[str, int], hdr, switching=None,
            waveforms: dict[str, list] | None = None) -> list[str]:
    """Rails at the corner, and every input held at its level in state unless it switches or has a waveform."""
    count = len(hdr.driver.voltages) + 1
    waveforms = waveforms or {}
    lines = [f"alter VRAIL_{rail} = {spice.number(voltage)}" for rail, voltage in rail_voltages(cell, corner).items()]
    for pin in cell.inputs:
        if pin in waveforms:
            points = waveforms[pin]
        elif switching and pin == switching[0]:
            points = _ramp(switching[1], switching[2], corner.vdd, hdr)
        else:
            points = _constant(corner.vdd * state[pin], count)
        lines.append(f"alter @{_source(pin)}[pwl] = [ {_pwl(points)} ]")
    return lines


def _shifted(points: list[tuple[float, float]], start: float) -> list[tuple[float, float]]:
    return [(start + time, level) for time, level in points]


def write_sequence(cell: Cell, side: dict[str, int], corner: kit.Corner, hdr) -> tuple[dict[str, list], float]:
    """Input waveforms that store a latch's bit before a measured edge, and the time that edge may start.

    The latch starts transparent with D at the bit to store, closes, and then D moves to the side
    state's level, each with the kit's fastest edge; the measured edge starts after the last has settled.
    """
    latch = cell.latch
    fastest = float(hdr.driver.transitions[0])
    stored, data = side[latch.state], side[latch.data_in]
    closing = "fall" if latch.enable_level else "rise"
    waveforms = {latch.enable: _ramp(closing, fastest, corner.vdd, hdr)}
    if data == stored:
        waveforms[latch.data_in] = _constant(corner.vdd * data, len(hdr.driver.voltages) + 1)
    else:
        moving = "rise" if data else "fall"
        waveforms[latch.data_in] = [(0.0, corner.vdd * stored)] + \
            _shifted(_ramp(moving, fastest, corner.vdd, hdr), WRITE_SETTLE)
    return waveforms, 2 * WRITE_SETTLE


def input_edges(timing_type: str) -> tuple[str, ...]:
    """Input edges that move the output: both for a combinational arc, one for an edge-triggered arc."""
    return {"rising_edge": ("rise",), "falling_edge": ("fall",)}.get(timing_type, ("rise", "fall"))


def probed_nets(cell: Cell) -> list[str]:
    """Every net of the cell in the order of its leakage lines' n_0, n_1, ...: the ports, then the inner nets."""
    inner = {net for device in cell.devices for net in (device.d, device.g, device.s, device.b)} - set(cell.ports)
    return list(cell.ports) + sorted(inner)


def _net_probes(cell: Cell) -> tuple[str, str]:
    # Keyed by index, because the extracted netlists' inner nets carry '#' in their names
    ports = set(cell.ports)
    return _probes({str(index): f"mean(v({net if net in ports else f'{INSTANCE}.{net}'}))"
                    for index, net in enumerate(probed_nets(cell))}, "n")


def leakage_steps(cell: Cell, corner: kit.Corner, hdr, first: int) -> list[Step]:
    if cell.latch:
        return latch_leakage_steps(cell, corner, hdr, first)
    rails = rail_voltages(cell, corner)
    net_lets, net_echo = _net_probes(cell)
    steps = []
    for offset, state in enumerate(cell.states):
        number = first + offset
        rail_lets, rail_echo = _probes({rail: f"mean(v({rail}))" for rail in rails}, "v")
        sources = {rail: f"i(VRAIL_{rail})" for rail in rails}
        sources.update({pin: f"i({_source(pin)})" for pin in cell.inputs})
        current_lets, current_echo = _probes(sources, "i")
        text = spice.render(
            "leakage.sp", step=number, state=cell.when(state),
            alters="\n".join(_alters(cell, corner, state, hdr)),
            temp=spice.number(corner.temp), rail_probes=rail_lets, current_probes=current_lets,
            net_probes=net_lets, rail_echo=rail_echo, current_echo=current_echo, net_echo=net_echo)
        steps.append(Step("leakage", number, {"state": state}, text))
    return steps


# LATCH LEAKAGE

def output_rails(cell: Cell, corner: kit.Corner, pin: str) -> tuple[float, float]:
    rails = rail_voltages(cell, corner)
    return rails[cell.related_ground_pin[pin]], rails[cell.related_power_pin[pin]]


def storage_levels(cell: Cell, corner: kit.Corner, state: dict[str, int]) -> dict[str, float]:
    """Voltage of each storage node while the latch holds the state's stored bit."""
    latch = cell.latch
    low, high = output_rails(cell, corner, latch.state)
    bit = state[latch.state]
    return {node: high if bit == sign else low for node, sign in latch.nodes.items()}


def state_levels(cell: Cell, corner: kit.Corner, state: dict[str, int]) -> tuple[dict[str, float], dict[str, float]]:
    """Voltages a latch's leakage line must show: each output from the stored bit, each input pin from the state."""
    outputs = {}
    for pin in cell.outputs:
        low, high = output_rails(cell, corner, pin)
        outputs[pin] = high if cell.evaluate(pin, state) else low
    inputs = {pin: corner.vdd * state[pin] for pin in cell.inputs}
    return outputs, inputs


def _write_alters(cell: Cell, corner: kit.Corner, state: dict[str, int], hdr) -> tuple[list[str], float]:
    """Sources that store the state's bit and leave every input at its level, and the time they have settled."""
    waveforms, settled = write_sequence(cell, state, corner, hdr)
    lines = _alters(cell, corner, state, hdr, waveforms=waveforms)
    return lines + [f"alter CLOAD_{pin} = 0" for pin in cell.outputs], settled


def latch_leakage_steps(cell: Cell, corner: kit.Corner, hdr, first: int) -> list[Step]:
    """One .op for each state, in the order of cell.states.

    A hold state's .op takes nodesets at the end values of a transient that wrote its stored bit. The first
    hold step of each bit writes it, and the other hold steps of that bit take the same nodesets, so
    deck_order runs them straight after their writer.
    """
    latch = cell.latch
    rails = rail_voltages(cell, corner)
    nodes = list(latch.nodes)
    net_lets, net_echo = _net_probes(cell)
    writers = {}
    steps = []
    for offset, state in enumerate(cell.states):
        number = first + offset
        hold = not latch.transparent(state)
        voltages = {rail: f"mean(v({rail}))" for rail in rails}
        voltages.update({pin: f"mean(v({pin}))" for pin in cell.inputs + cell.outputs})
        voltage_lets, voltage_echo = _probes(voltages, "v")
        sources = {rail: f"i(VRAIL_{rail})" for rail in rails}
        sources.update({pin: f"i({_source(pin)})" for pin in cell.inputs})
        current_lets, current_echo = _probes(sources, "i")
        writer = writers.setdefault(state[latch.state], number) if hold else None
        write, written_echo = "", ""
        if writer == number:
            write = _write(cell, corner, state, hdr, number)
        elif hold:
            write = f"* Stored bit written by step {writer}, and held by the nodesets of its reset\n"
        if hold:
            written_echo = "".join(f" end_{node}=${_end_variable(writer, index)}" for index, node in enumerate(nodes))
        alters = _alters(cell, corner, state, hdr) + [f"alter CLOAD_{pin} = 0" for pin in cell.outputs]
        text = spice.render(
            "leakage_latch.sp", step=number, state=cell.when(state), write=write, alters="\n".join(alters),
            temp=spice.number(corner.temp), voltage_probes=voltage_lets, current_probes=current_lets,
            net_probes=net_lets, voltage_echo=voltage_echo, current_echo=current_echo, net_echo=net_echo,
            written_echo=written_echo)
        steps.append(Step("leakage", number, {"state": state, "hold": hold}, text, written_by=writer))
    return steps


def _end_variable(writer: int, index: int) -> str:
    return f"avers_end_{writer}_{index}"


def _write(cell: Cell, corner: kit.Corner, state: dict[str, int], hdr, number: int) -> str:
    """Control lines that write the state's bit and set the nodesets' params to the storage nodes' end values."""
    nodes = list(cell.latch.nodes)
    ends = [f"let {_end_variable(number, index)} = v({INSTANCE}.{node})[length(time) - 1]\n"
            f'set {_end_variable(number, index)} = "$&{_end_variable(number, index)}"'
            for index, node in enumerate(nodes)]
    write_alters, settled = _write_alters(cell, corner, state, hdr)
    return spice.render(
        "latch_write.sp", alters="\n".join(write_alters),
        temp=spice.number(corner.temp), write_step=spice.number(WRITE_STEP),
        write_stop=spice.number(settled), end_probes="\n".join(ends),
        alterparams="\n".join(f"alterparam {_store_param(index)} = ${_end_variable(number, index)}"
                               for index in range(len(nodes))))


def deck_order(steps: list[Step]) -> list[Step]:
    """Steps in the order the deck runs them.

    A latch hold step that takes another step's write is moved to run straight after that step, because
    the next write and reset replace the nodesets. A hold step whose writer is not in the list is an error.
    """
    writers = {step.number for step in steps if step.written_by == step.number}
    followers = {}
    for step in steps:
        if step.written_by is None or step.written_by == step.number:
            continue
        if step.written_by not in writers:
            raise CharacteriseError(f"step {step.number} holds the bit of step {step.written_by}, "
                                    "which is not a writing step of the same deck")
        followers.setdefault(step.written_by, []).append(step)
    ordered = []
    for step in steps:
        if step.written_by is None or step.written_by == step.number:
            ordered += [step] + followers.get(step.number, [])
    return ordered


def settle(cell: Cell, corner: kit.Corner, window_start: float, edge_start: float, tran_step: str,
           tran_max: str, edge: dict | None = None) -> str:
    """One run from $avers_run_stop, halted and resumed at most EXTENSIONS times until its supply current has settled.

    edge holds the measured run's fields of a step with an output edge, whose tail must then be long
    enough as well.
    """
    terms = [f"{spice.number(voltage)} * i(VRAIL_{rail})" for rail, voltage in rail_voltages(cell, corner).items()
             if voltage != 0]
    if not terms:
        raise CharacteriseError(f"{cell.name}: no rail is above 0 V to draw supply current from")
    return spice.render("settle.sp", settled=spice.number(measure.SETTLED_SHARE),
                        tail_share=spice.number(measure.TAIL_SHARE), relaxed=spice.number(measure.RELAXED_SHARE),
                        extensions=EXTENSIONS, growth=spice.number(GROWTH),
                        edge_tail="let avers_tail_ok = 1" if edge is None else spice.render("settle_edge.sp", **edge),
                        supply_power=f"-({' + '.join(terms)})", window_start=spice.number(window_start),
                        edge_start=spice.number(edge_start),
                        tran_step=tran_step, tran_max=tran_max)


def neighbours(row: int, column: int, slews, loads) -> list[tuple[tuple[int, int], float]] | None:
    """Earlier grid points of the same sweep, with the weights that extrapolate their edge times to this one.

    Steps run row by row (slew), then column by column (load), so a point takes its two left neighbours
    along the load, or else its two upper neighbours along the slew, or else the plane of the three points
    above and to its left.
    """
    def line(near, far, axis, at):
        ratio = (at - axis[near]) / (axis[near] - axis[far])
        return [(near, 1 + ratio), (far, -ratio)]

    if column >= 2:
        return [((row, near), weight) for near, weight in line(column - 1, column - 2, loads, loads[column])]
    if row >= 2:
        return [((near, column), weight) for near, weight in line(row - 1, row - 2, slews, slews[row])]
    if row == 1 and column == 1:
        return [((1, 0), 1.0), ((0, 1), 1.0), ((0, 0), -1.0)]
    return None


def _extrapolated(name: str, points: list[tuple[int, float]]) -> str:
    terms = []
    for number, weight in points:
        sign = "-" if weight < 0 else "+"
        terms.append(f"{sign} {spice.number(abs(weight))} * $avers_{name}_{number}")
    return " ".join(terms).removeprefix("+ ")


def window(fields: dict, coarse_stop: float, points: list[tuple[int, float]] | None,
           fixed: tuple[float, float] | None = None) -> str:
    """Control lines that find the measured run's window and run it, or run the fixed (stop, step) given."""
    measured = spice.render("measured.sp", **fields)
    fields = dict(fields, window_stop=spice.render("window_stop.sp", **fields).rstrip("\n"))
    if fixed is not None:
        stop, step_size = fixed
        return spice.render("window_fixed.sp", stop=spice.number(stop), step_size=spice.number(step_size),
                            measured=measured)
    coarse = dict(fields, coarse_step="1p", coarse_stop=spice.number(coarse_stop), timing_mark=spice.TIMING_MARK,
                  coarse_max=spice.number(coarse_stop / 200), measured=measured)
    if points is None:
        return spice.render("window_coarse.sp", window="coarse", **coarse)
    return spice.render(
        "window_predicted.sp", neighbours=", ".join(f"step {number}" for number, _ in points),
        lower_time=_extrapolated("lo", points), upper_time=_extrapolated("hi", points),
        measured=measured, fallback=spice.render("window_coarse.sp", window="fallback", **coarse),
        timing_mark=spice.TIMING_MARK, **fields)


def arc_steps(cell: Cell, corner: kit.Corner, hdr, arcs, grids, first: int) -> list[Step]:
    steps = []
    number = first
    for arc in arcs:
        index_1, index_2 = grids[(arc.output, arc.related_pin)]
        slews, loads = tables.dense_axis(index_1), tables.dense_axis(index_2)
        for side in arc.side_states:
            for input_edge in input_edges(arc.timing_type):
                sweep = {}
                for row, slew in enumerate(slews):
                    for column, load in enumerate(loads):
                        points = neighbours(row, column, slews, loads)
                        if points is not None:
                            points = [(sweep[position], weight) for position, weight in points]
                        sweep[(row, column)] = number
                        step = arc_step(cell, corner, hdr, arc, side, input_edge, slew, load, number, points)
                        step.keys.update(row=row, column=column)
                        steps.append(step)
                        number += 1
    return steps


def output_edge_of(cell: Cell, arc, side: dict[str, int], input_edge: str) -> str:
    before = dict(side, **{arc.related_pin: 0 if input_edge == "rise" else 1})
    after = dict(side, **{arc.related_pin: 1 if input_edge == "rise" else 0})
    start, end = cell.evaluate(arc.output, before), cell.evaluate(arc.output, after)
    if start == end:
        raise CharacteriseError(f"{cell.name}: {arc.related_pin} {input_edge} does not move "
                                f"{arc.output} in side state {cell.when(side)}")
    return "rise" if end else "fall"


def ramp_time(points: list[tuple[float, float]], level: float) -> float:
    """First time a piecewise-linear waveform reaches level."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise CharacteriseError(f"the input waveform never reaches {level:.4g} V")


def arc_step(cell: Cell, corner: kit.Corner, hdr, arc, side: dict[str, int], input_edge: str, slew: float,
             load: float, number: int, points: list[tuple[int, float]] | None, power: bool = True,
             edge_points: int = EDGE_POINTS, fixed: tuple[float, float] | None = None,
             edge_samples: int = measure.MIN_SAMPLES_ON_EDGE) -> Step:
    """One transient of an arc at one slew and load; its window comes from the earlier steps in points.

    Without power the step writes only the input, output and input source, and its run need not outlast
    the input's ramp nor wait for the supply current to settle. fixed, a (stop, largest step) pair in s,
    takes the place of a found window.
    """
    rails = rail_voltages(cell, corner)
    cap_unit = header.capacitance_scale(hdr)
    before = dict(side, **{arc.related_pin: 0 if input_edge == "rise" else 1})
    output_edge = output_edge_of(cell, arc, side, input_edge)
    lower = hdr.threshold(f"slew_lower_threshold_pct_{output_edge}") * corner.vdd
    upper = hdr.threshold(f"slew_upper_threshold_pct_{output_edge}") * corner.vdd
    writing = cell.latch is not None and arc.related_pin == cell.latch.enable
    waveforms, start = write_sequence(cell, side, corner, hdr) if writing else ({}, 0.0)
    ramp = _shifted(_ramp(input_edge, slew, corner.vdd, hdr), start)
    waveforms[arc.related_pin] = waveforms.get(arc.related_pin, []) + ramp
    coarse_stop = ramp[-1][0] + max(2e-9, 20 * COARSE_OHMS * load * cap_unit)
    rail_lets, rail_echo = _probes({rail: f"mean(v({rail}))" for rail in rails}, "v")
    alters = _alters(cell, corner, before, hdr, waveforms=waveforms)
    alters.append(f"alter CLOAD_{arc.output} = {spice.number(load * cap_unit)}")
    edge = dict(output_node=arc.output, output_edge=output_edge, lower_level=spice.number(lower),
                upper_level=spice.number(upper), settle=spice.number(SETTLE))
    if power:
        currents = " ".join(f"i({source})" for source in current_sources(cell, arc.related_pin))
        run = settle(cell, corner, start, ramp[1][0], FINE_STEP, "$avers_run_max", edge)
        input_settled = ramp[-1][0] + SETTLE
        tail_widths = SETTLED_TAIL_WIDTHS
    else:
        # Timing alone needs the input's threshold inside the run, not its whole ramp
        currents = ""
        run = f"tran {FINE_STEP} $avers_run_stop 0 $avers_run_max\nset avers_extended = 0"
        threshold = hdr.threshold(f"input_threshold_pct_{input_edge}") * corner.vdd
        input_settled = ramp_time(ramp, threshold) + SETTLE
        tail_widths = TAIL_WIDTHS
    fields = dict(edge, max_points=MAX_POINTS, input_settled=spice.number(input_settled), run=run,
                  edge_points=edge_points, samples=edge_samples, tail_widths=tail_widths)
    waveform = f"step{number}.dat"
    text = spice.render(
        "arcs.sp", step=number, pin=arc.related_pin, input_edge=input_edge,
        output=arc.output, output_edge=output_edge, slew=spice.number(slew),
        load=spice.number(load), alters="\n".join(alters), temp=spice.number(corner.temp),
        window=window(fields, coarse_stop, points, fixed), waveform=waveform,
        input_node=arc.related_pin, output_node=arc.output, source=_source(arc.related_pin),
        currents=currents, rail_probes=rail_lets, rail_echo=rail_echo)
    keys = {"arc": arc, "side": side, "input_edge": input_edge, "output_edge": output_edge,
            "slew": slew, "load": load, "start": start, "edge_start": ramp[1][0], "edge_samples": edge_samples,
            "before": full_state(cell, before),
            "after": toggled(cell, full_state(cell, before), arc.related_pin)}
    return Step("arc", number, keys, text, waveform)


def input_crossing(cell: Cell, corner: kit.Corner, hdr, arc, side: dict[str, int], input_edge: str,
                   slew: float) -> float:
    """Time at which an arc step's measured input edge crosses its threshold (s)."""
    writing = cell.latch is not None and arc.related_pin == cell.latch.enable
    start = write_sequence(cell, side, corner, hdr)[1] if writing else 0.0
    ramp = _shifted(_ramp(input_edge, slew, corner.vdd, hdr), start)
    return ramp_time(ramp, hdr.threshold(f"input_threshold_pct_{input_edge}") * corner.vdd)


def capacitance_slew(index_1) -> float:
    return float(index_1[min(CAPACITANCE_SLEW_INDEX, len(index_1) - 1)])


def current_sources(cell: Cell, pin: str) -> list[str]:
    """Sources whose currents a step writes after its own pin's: every rail, then every other input."""
    return [f"VRAIL_{rail}" for rail in cell.pg_pins] + [_source(other) for other in cell.inputs if other != pin]


def full_state(cell: Cell, state: dict[str, int]) -> dict[str, int]:
    """The state with a latch's stored bit, which a transparent latch takes from D."""
    latch = cell.latch
    if latch is None or latch.state in state:
        return dict(state)
    if not latch.transparent(state):
        raise CharacteriseError(f"{cell.name}: state {cell.when(state)} holds a bit that it does not give")
    return dict(state, **{latch.state: state[latch.data_in]})


def toggled(cell: Cell, state: dict[str, int], pin: str) -> dict[str, int]:
    """The state after pin moves; a latch keeps its bit while it holds and takes D while transparent."""
    after = dict(state, **{pin: 1 - state[pin]})
    latch = cell.latch
    if latch is not None and latch.transparent(after):
        after[latch.state] = after[latch.data_in]
    return after


def hidden_states(cell: Cell, pin: str, input_edge: str) -> list[dict[str, int]]:
    """States from which the pin's edge moves no output."""
    level = 0 if input_edge == "rise" else 1
    found = []
    for state in cell.states:
        if state[pin] != level:
            continue
        after = toggled(cell, state, pin)
        if all(cell.evaluate(output, state) == cell.evaluate(output, after) for output in cell.outputs):
            found.append(state)
    return found


def hidden_steps(cell: Cell, corner: kit.Corner, hdr, pin: str, moving: set[str], grid, first: int) -> list[Step]:
    """Input charge and supply energy of every edge of a pin that moves no output, at each slew of its grid.

    A latch that holds has its bit written first, and the measured edge follows the writing sequence.
    The edges in moving also move an output in some state, so these steps give their input power only;
    the other edges take their capacitance from here as well.
    """
    rails = rail_voltages(cell, corner)
    cap_unit = header.capacitance_scale(hdr)
    scale = header.time_scale(hdr)
    index_1, index_2 = grid
    capacitance_at = capacitance_slew(index_1)
    currents = " ".join(f"i({source})" for source in current_sources(cell, pin))
    steps = []
    number = first
    for input_edge in ("rise", "fall"):
        for state in hidden_states(cell, pin, input_edge):
            holding = cell.latch is not None and not cell.latch.transparent(state)
            for slew in index_1:
                waveforms, start = write_sequence(cell, state, corner, hdr) if holding else ({}, 0.0)
                ramp = _shifted(_ramp(input_edge, slew, corner.vdd, hdr), start)
                waveforms[pin] = waveforms.get(pin, []) + ramp
                duration = ramp[-1][0] - ramp[1][0]
                step_size = spice.number(max(duration / HIDDEN_POINTS, HIDDEN_STEP))
                alters = _alters(cell, corner, state, hdr, waveforms=waveforms)
                alters += [f"alter CLOAD_{output} = {spice.number(index_2[0] * cap_unit)}" for output in cell.outputs]
                rail_lets, rail_echo = _probes({rail: f"mean(v({rail}))" for rail in rails}, "v")
                waveform = f"step{number}.dat"
                text = spice.render(
                    "hidden.sp", step=number, pin=pin, input_edge=input_edge, slew=spice.number(slew),
                    state=cell.when(state), alters="\n".join(alters), temp=spice.number(corner.temp),
                    step_size=step_size, stop=spice.number(ramp[-1][0] + HIDDEN_SETTLE), waveform=waveform,
                    source=_source(pin), run=settle(cell, corner, start, ramp[1][0], step_size, step_size),
                    currents=currents, rail_probes=rail_lets, rail_echo=rail_echo)
                keys = {"pin": pin, "input_edge": input_edge, "state": state, "slew": float(slew) * scale,
                        "index": float(slew), "start": start, "edge_start": ramp[1][0], "before": state,
                        "after": toggled(cell, state, pin),
                        "capacitance": input_edge not in moving and slew == capacitance_at}
                steps.append(Step("hidden", number, keys, text, waveform))
                number += 1
        if input_edge not in moving and not any(step.keys["capacitance"] and step.keys["input_edge"] == input_edge
                                                for step in steps):
            raise CharacteriseError(f"{cell.name}: no state to start {pin} {input_edge} from for its capacitance")
    return steps


def plan(cell: Cell, corner: kit.Corner, netlist_path: Path, root: Path, reference: str) -> tuple[list[Job], dict]:
    """The cell's jobs: leakage and the arcs of the first related pin in one, one more for each other pin."""
    hdr = header.read(reference)
    shipped = header.cell(reference, cell.name)
    grids = {}
    for arc in cell.arcs:
        grids[(arc.output, arc.related_pin)] = header.grid(shipped, arc.output, arc.related_pin)
    related = list(dict.fromkeys(arc.related_pin for arc in cell.arcs))
    jobs = []
    number = 0
    for position, pin in enumerate(related or [None]):
        steps = leakage_steps(cell, corner, hdr, number) if position == 0 else []
        number += len(steps)
        pin_arcs = [arc for arc in cell.arcs if arc.related_pin == pin]
        arc_list = arc_steps(cell, corner, hdr, pin_arcs, grids, number)
        number += len(arc_list)
        steps += arc_list
        moving = {edge for arc in pin_arcs for edge in input_edges(arc.timing_type)}
        if pin is not None:
            hidden_list = hidden_steps(cell, corner, hdr, pin, moving, grids[(pin_arcs[0].output, pin)], number)
            number += len(hidden_list)
            steps += hidden_list
        suffix = f"-{pin}" if pin else ""
        name = f"{cell.name}-{corner.name}{suffix}"
        deck = bench(cell, corner, netlist_path, root / "runs" / name, "characterisation", steps, reference)
        jobs.append(Job(name, cell.name, deck, steps, reference))
    return jobs, grids


# MEASUREMENT

def lines_by_step(name: str, result: spice.Result) -> dict[int, dict]:
    by_step = {}
    for line in result.lines:
        try:
            by_step[int(line["step"])] = line
        except (KeyError, ValueError):
            raise CharacteriseError(f"{name}: result line without a step number: {line}") from None
    return by_step


def measure_job(job: Job, cell: Cell, corner: kit.Corner, result: spice.Result) -> dict:
    """Every step's figure, keyed by step number; raises on the first step that cannot be used."""
    hdr = header.read(job.reference)
    rails = rail_voltages(cell, corner)
    by_step = lines_by_step(job.name, result)
    figures = {}
    for step in job.steps:
        line = by_step.get(step.number)
        where = f"{job.name} step {step.number}"
        if line is None or line.get("kind") != step.kind:
            raise CharacteriseError(f"{where}: no result line")
        try:
            measure.check_echo(line, corner.temp, rails)
            if step.kind == "leakage":
                sources = dict(rails)
                sources.update({pin: corner.vdd * step.keys["state"][pin] for pin in cell.inputs})
                figures[step.number] = measure.source_power(line, sources)
            elif step.kind == "hidden":
                data = _columns(result.waveforms[step.waveform], 3, cell, step.keys["pin"])
                keys = step.keys
                figures[step.number] = measure.hidden_edge(
                    data[:, 0], data[:, 1], data[:, 2], keys["input_edge"], corner.vdd,
                    _supplies(data, 3, rails), start=keys["start"], edge_start=keys["edge_start"])
            else:
                keys = step.keys
                data = _columns(result.waveforms[step.waveform], 4, cell, keys["arc"].related_pin)
                figures[step.number] = measure.edge(
                    data[:, 0], data[:, 1], data[:, 2], data[:, 3], keys["input_edge"], keys["output_edge"],
                    corner.vdd, hdr, _supplies(data, 4, rails), start=keys["start"], edge_start=keys["edge_start"],
                    edge_samples=keys["edge_samples"])
            if step.kind == "leakage" and cell.latch:
                check_latch_line(line, step, cell, corner)
        except (measure.MeasureError, KeyError, IndexError) as error:
            raise CharacteriseError(f"{where} ({describe(step)}): {error}") from None
    return figures


def _columns(data, first: int, cell: Cell, pin: str):
    """A step's waveform, checked to hold its own columns then one current for every other source."""
    expected = first + len(current_sources(cell, pin))
    if data.ndim != 2 or data.shape[1] != expected:
        raise measure.MeasureError(f"the waveform has {data.shape[-1]} columns, not {expected}")
    return data


def _supplies(data, first: int, rails: dict[str, float]) -> list[tuple[float, object]]:
    """Each rail's voltage and current column; the rails come first among the written currents."""
    return [(voltage, data[:, first + offset]) for offset, voltage in enumerate(rails.values())]


def check_latch_line(line: dict, step: Step, cell: Cell, corner: kit.Corner):
    state = step.keys["state"]
    low, high = output_rails(cell, corner, cell.latch.state)
    if step.keys["hold"]:
        measure.check_written(line, storage_levels(cell, corner, state), high - low)
    outputs, inputs = state_levels(cell, corner, state)
    measure.check_state(line, outputs, inputs, high - low)


def describe(step: Step) -> str:
    if step.kind == "leakage":
        return f"leakage, state {step.keys['state']}"
    if step.kind == "hidden":
        keys = step.keys
        return f"{keys['pin']} {keys['input_edge']} with no output edge, slew {keys['slew']:.6g}, state {keys['state']}"
    keys = step.keys
    return (f"{keys['arc'].related_pin} {keys['input_edge']} -> {keys['arc'].output} {keys['output_edge']}, "
            f"slew {keys['slew']:.6g}, load {keys['load']:.6g}")


def run_job(job: Job, cell: Cell, corner: kit.Corner, root: Path, use_cache: bool):
    check = functools.partial(measure_job, job, cell, corner)
    result, figures = spice.run(job.deck, job.name, job.waveforms, check, root=root, use_cache=use_cache)
    light = result.light()
    return figures, light, window_counts(job, result)


def window_counts(job: Job, result: spice.Result) -> dict[str, int]:
    """Arc steps by how their measured window was found: coarse run, prediction, or prediction then coarse run."""
    arcs = {step.number for step in job.steps if step.kind == "arc"}
    counts = {"coarse": 0, "predicted": 0, "fallback": 0}
    for line in result.lines:
        if line.get("kind") == "arc" and int(line["step"]) in arcs:
            window = line.get("window", "coarse")
            if window not in counts and window != "fixed":
                raise CharacteriseError(f"{job.name} step {line['step']}: unknown window '{window}'")
            counts[window] = counts.get(window, 0) + 1
    return counts


# ASSEMBLY

def assemble(cell: Cell, corner: kit.Corner, jobs: list[Job], figures: dict, grids: dict) -> CellModel:
    references = {job.reference for job in jobs}
    if len(references) != 1:
        raise CharacteriseError(f"{cell.name}: jobs take their header from {', '.join(sorted(references))}")
    hdr = header.read(references.pop())
    time_unit = header.time_scale(hdr)
    power_unit = header.power_scale(hdr)
    cap_unit = header.capacitance_scale(hdr)
    energy_unit = header.energy_scale(hdr)
    steps = [step for job in jobs for step in job.steps]

    leakage = []
    supply_leakage = {}
    for step in steps:
        if step.kind == "leakage":
            power = figures[step.number]
            total = sum(power.values()) / power_unit
            leakage.append((step.keys["state"], total, {name: value / power_unit for name, value in power.items()}))
            supply_leakage[cell.when(step.keys["state"])] = sum(value for name, value in power.items()
                                                                if name in cell.pg_pins)

    def internal(step: Step, figure) -> float:
        """Supply energy of a step less leakage over its window, in the library's energy unit."""
        try:
            before, after = (supply_leakage[cell.when(step.keys[name])] for name in ("before", "after"))
        except KeyError as missing:
            raise CharacteriseError(f"{cell.name}: no leakage of state {missing} to take from step {step.number}")
        return (figure.energy - (before + after) / 2 * figure.window) / energy_unit

    timings = []
    capacitance = {pin: {"rise": 0.0, "fall": 0.0} for pin in cell.inputs}
    for arc in cell.arcs:
        index_1, index_2 = grids[(arc.output, arc.related_pin)]
        low, high = output_rails(cell, corner, arc.output)
        shape = (2 * len(index_1) - 1, 2 * len(index_2) - 1)
        dense = {name: np.full(shape, -np.inf) for name in
                 ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        dense_power = {name: np.full(shape, -np.inf) for name in ("rise_power", "fall_power")}
        for step in steps:
            if step.kind != "arc" or step.keys["arc"] is not arc:
                continue
            keys = step.keys
            edge = figures[step.number]
            delay_name = "cell_rise" if keys["output_edge"] == "rise" else "cell_fall"
            slew_name = "rise_transition" if keys["output_edge"] == "rise" else "fall_transition"
            power_name = "rise_power" if keys["output_edge"] == "rise" else "fall_power"
            position = (keys["row"], keys["column"])
            # Worst side state and input edge for each output edge
            dense[delay_name][position] = max(dense[delay_name][position], edge.delay / time_unit)
            dense[slew_name][position] = max(dense[slew_name][position], edge.transition / time_unit)
            # The load's half of C*V^2 is taken off both edges, as the kit's tables do
            load_energy = keys["load"] * cap_unit * (high - low) ** 2 / 2 / energy_unit
            dense_power[power_name][position] = max(dense_power[power_name][position],
                                                    internal(step, edge) - load_energy)
            if keys["row"] == 2 * min(CAPACITANCE_SLEW_INDEX, len(index_1) - 1) and keys["column"] == 0:
                value = abs(edge.charge) / corner.vdd / cap_unit
                pin = arc.related_pin
                capacitance[pin][keys["input_edge"]] = max(capacitance[pin][keys["input_edge"]], value)
        present = [name for name, table in dense.items() if np.all(np.isfinite(table))]
        if not present:
            raise CharacteriseError(f"{cell.name}: arc {arc.related_pin} -> {arc.output} has no complete table")
        new_1, new_2, refined, worst = tables.refine(index_1, index_2, [dense[name] for name in present])
        if worst is not None:
            worst = (worst[0], present[worst[1]]) + worst[2:]
        power = {name: tables.on_grid(table, index_1, index_2, new_1, new_2)
                 for name, table in dense_power.items() if np.all(np.isfinite(table))}
        timings.append(Timing(arc.output, arc.related_pin, arc.timing_type, arc.timing_sense, new_1, new_2,
                              dict(zip(present, refined)), worst, power))

    # Edges that move no output, by the state of the other pins
    hidden = {}
    for step in steps:
        if step.kind != "hidden":
            continue
        keys = step.keys
        figure = figures[step.number]
        condition = cell.when({name: level for name, level in keys["state"].items() if name != keys["pin"]})
        by_slew = hidden.setdefault(keys["pin"], {}).setdefault(condition, {}).setdefault(keys["input_edge"], {})
        if keys["index"] in by_slew:
            raise CharacteriseError(f"{cell.name}: {keys['pin']} {keys['input_edge']} is measured twice at slew "
                                    f"{keys['index']} while {condition}")
        by_slew[keys["index"]] = internal(step, figure)
        if keys["capacitance"]:
            value = abs(figure.charge) / corner.vdd / cap_unit
            capacitance[keys["pin"]][keys["input_edge"]] = max(capacitance[keys["pin"]][keys["input_edge"]], value)

    for pin, values in capacitance.items():
        if values["rise"] <= 0 or values["fall"] <= 0:
            raise CharacteriseError(f"{cell.name}: pin {pin} has no capacitance measurement")

    model = CellModel(cell, kit.cell_area(cell.name), timings, capacitance, leakage)
    for pin, conditions in hidden.items():
        index = np.array(sorted({point for edges in conditions.values() for by_slew in edges.values()
                                 for point in by_slew}))
        groups = []
        for condition, edges in conditions.items():
            pin_tables = {}
            for input_edge, by_slew in edges.items():
                if sorted(by_slew) != list(index):
                    raise CharacteriseError(f"{cell.name}: {pin} {input_edge} power while {condition} is not "
                                            "measured at every slew")
                pin_tables[f"{input_edge}_power"] = np.array([by_slew[point] for point in index])
            groups.append((condition, pin_tables))
        model.input_power[pin] = (index, groups)

    for output in cell.outputs:
        transitions = [np.max(timing.tables[name]) for timing in timings if timing.output == output
                       for name in ("rise_transition", "fall_transition") if name in timing.tables]
        loads = [timing.index_2[-1] for timing in timings if timing.output == output]
        if transitions:
            model.max_transition[output] = float(max(transitions))
            model.max_capacitance[output] = float(max(loads))
    for pin in cell.inputs:
        slews = [timing.index_1[-1] for timing in timings if timing.related_pin == pin]
        model.max_transition[pin] = float(max(slews)) if slews else float(np.max(hdr.driver.transitions))
    return model


def load_cell(name: str, source: str, root: Path = Path("build")) -> tuple[Cell, Path]:
    path = extract.netlist_path(name, source, root)
    return discover(netlist.read_file(path, name)), path
