import math
from dataclasses import dataclass

from .discover import PathState, StateGroups
from .measure import RAIL_FRACTION
from .topology import Transistor

FOLLOWER_FRACTION = 0.5     # of the supply; an ON transistor with less gate drive follows its OFF neighbour
HELD_FRACTION = 0.9         # of the path's rail voltage, held by its OFF transistors and followers


class BlockingError(Exception):
    """A state whose operating point does not block a path where discovery says it is blocked."""


@dataclass(frozen=True)
class DeviceFigure:
    name: str
    kind: str
    off: bool                # as discovery calls it
    gate_drive: float        # V, NMOS gate over its lower channel net, PMOS higher channel net over its gate
    vds: float               # V, between its two channel nets
    follower: bool           # ON, with under half the supply of gate drive


@dataclass(frozen=True)
class PathFigure:
    route: tuple[str, ...]   # power rail, transistors, ground rail
    rail_voltage: float      # V
    held_off: float          # V, summed |Vds| of the OFF transistors
    held_followers: float    # V, summed |Vds| of the followers
    devices: tuple[DeviceFigure, ...]

    @property
    def name(self) -> str:
        return " ".join(self.route)

    @property
    def share(self) -> float:
        return (self.held_off + self.held_followers) / self.rail_voltage


# VOLTAGES

def net_voltages(line: dict, nets: list[str]) -> dict[str, float]:
    """Voltage of each net from the n_0, n_1, ... fields of a leakage line."""
    step = line.get("step", "?")
    voltages = {}
    for index, net in enumerate(nets):
        try:
            value = float(line[f"n_{index}"])
        except (KeyError, ValueError):
            raise BlockingError(f"step {step}: no readable voltage of net {net} (n_{index}) in its result line") \
                from None
        if not math.isfinite(value):
            raise BlockingError(f"step {step}: net {net} (n_{index}) is at {value} V, not a finite number")
        voltages[net] = value
    return voltages


def _voltage(voltages: dict[str, float], net: str, where: str) -> float:
    value = voltages.get(net)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockingError(f"{where}: the operating point gives no voltage of net {net}")
    return float(value)


# PATH CHECK

def check_path(entry: PathState, transistors: dict[str, Transistor], voltages: dict[str, float],
               where: str) -> PathFigure:
    """Figures of one supply-to-ground path, raising where the operating point disagrees with discovery.

    An ON transistor next to an OFF one can follow its source to within a threshold of its gate and so
    carry only the OFF one's leakage. Such followers count towards the held voltage with the OFF ones.
    """
    path = entry.path
    route = (path.power, *path.transistors, path.ground)
    where = f"{where} path {' '.join(route)}"
    power = _voltage(voltages, path.power, where)
    ground = _voltage(voltages, path.ground, where)
    supply = abs(power - ground)
    if supply <= 0:
        raise BlockingError(f"{where}: {path.power} and {path.ground} are both at {power:.4g} V")
    limit = RAIL_FRACTION * supply

    devices = []
    for name in path.transistors:
        transistor = transistors.get(name)
        if transistor is None:
            raise BlockingError(f"{where}: transistor {name} is not in the cell")
        gate = _voltage(voltages, transistor.gate, where)
        low, high = sorted(_voltage(voltages, net, where) for net in transistor.channel)
        nmos = transistor.kind == "nmos"
        drive = (gate - low if nmos else high - gate) + 0.0
        off = name in entry.off
        if off and drive > limit:
            raise BlockingError(f"{where}: {name} is OFF by discovery, and its gate drive is {drive:.4g} V, "
                                f"over {RAIL_FRACTION:.0%} of the {supply:.4g} V supply")
        if not off:
            target = power if nmos else ground
            if abs(gate - target) > limit:
                raise BlockingError(f"{where}: {name} is ON by discovery, and its gate {transistor.gate} is at "
                                    f"{gate:.4g} V, not within {limit:.4g} V of {target:.4g} V")
        follower = not off and drive < FOLLOWER_FRACTION * supply
        devices.append(DeviceFigure(name, transistor.kind, off, drive, high - low, follower))

    held_off = sum(device.vds for device in devices if device.off)
    held_followers = sum(device.vds for device in devices if device.follower)
    figure = PathFigure(route, supply, held_off, held_followers, tuple(devices))
    if not figure.share >= HELD_FRACTION:
        raise BlockingError(f"{where}: the OFF transistors hold {held_off:.4g} V and the followers "
                            f"{held_followers:.4g} V, {figure.share:.1%} of the {supply:.4g} V rail, "
                            f"under {HELD_FRACTION:.0%}")
    return figure


def check_state(groups: StateGroups, transistors: dict[str, Transistor], voltages: dict[str, float],
                where: str) -> list[PathFigure]:
    if not groups.paths:
        raise BlockingError(f"{where}: discovery gives no supply-to-ground path to check")
    return [check_path(entry, transistors, voltages, where) for entry in groups.paths]


def least_held(figures: list[PathFigure]) -> PathFigure:
    """The path whose blocking devices hold the smallest share of its rail, the first of equals."""
    if not figures:
        raise BlockingError("no path figures to compare")
    return min(figures, key=lambda figure: figure.share)
