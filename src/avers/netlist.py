import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS_MODEL = re.compile(r"^sky130_fd_pr__(?:special_)?(nfet|pfet)_01v8(?:_(lvt|hvt))?$")
MODEL_KINDS = [("res", "resistor"), ("cap", "capacitor"), ("diode", "diode"), ("pnp", "bipolar transistor"),
               ("npn", "bipolar transistor"), ("fet", "MOSFET")]
ELEMENT_KINDS = {"r": "resistor", "l": "inductor", "d": "diode", "q": "bipolar transistor", "v": "voltage source",
                 "i": "current source", "e": "controlled source", "f": "controlled source",
                 "g": "controlled source", "h": "controlled source", "b": "behavioural source"}


class NetlistError(Exception):
    """A netlist line or subcircuit that cannot be read."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # nmos or pmos
    vt: str              # lvt, svt or hvt
    d: str
    g: str
    s: str
    b: str
    w: float             # um
    l: float             # um
    model: str


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    devices: list[Device]
    capacitors: list[tuple[str, str, str, float]] = field(default_factory=list)
    text: str = ""

    @property
    def nets(self) -> set[str]:
        nets = set(self.ports)
        for device in self.devices:
            nets.update((device.d, device.g, device.s, device.b))
        return nets


def parse_value(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _logical_lines(text: str, source: str):
    """Yield (line number, line) with continuations joined and comments dropped."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line.strip())
    if pending is not None:
        yield pending


def _kind(model: str) -> str:
    lowered = model.lower()
    return next((kind for part, kind in MODEL_KINDS if part in lowered), "subcircuit")


def _device(words: list[str], where: str) -> Device:
    # A subcircuit call is nets, then the model, then key=value parameters
    positional = next((index for index, word in enumerate(words) if "=" in word), len(words))
    name, model = words[0], words[positional - 1]
    nets = words[1:positional - 1]
    match = MOS_MODEL.match(model) if positional >= 2 else None
    if match is None:
        if positional >= 2 and model.lower().startswith("sky130_fd_pr__"):
            raise NetlistError(f"{where}: device {name} is a {_kind(model)} ({model}, {len(nets)} terminals), and "
                               f"AVERS reads only sky130_fd_pr 1.8 V MOSFETs and capacitors")
        raise NetlistError(f"{where}: device {name} calls '{model}' with {len(nets)} nets, which is not a "
                           f"sky130_fd_pr 1.8 V MOSFET, and AVERS reads only those and capacitors")
    if len(nets) != 4:
        raise NetlistError(f"{where}: transistor {name} has {len(nets)} nets where drain, gate, source and body "
                           f"were expected")
    d, g, s, b = nets
    params = {}
    for word in words[positional:]:
        if "=" not in word:
            raise NetlistError(f"{where}: device {name} has '{word}' where a parameter was expected")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: device {name} has no {key}=")
    kind = "nmos" if match.group(1) == "nfet" else "pmos"
    # The kit writes w=1e+06u for 1 um and Magic writes w=1, so both read as model units of 1 um.
    try:
        width = parse_value(params["w"])
        length = parse_value(params["l"])
    except NetlistError as error:
        raise NetlistError(f"{where}: device {name}: {error}") from None
    return Device(name, kind, match.group(2) or "svt", d, g, s, b, round(width, 9), round(length, 9), model)


def parse(text: str, cell: str, source: str = "netlist") -> Subcircuit:
    """Read the subcircuit named cell from SPICE text."""
    found = None
    for number, line in _logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        where = f"{source}:{number}"
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if words[1] == cell:
                found = Subcircuit(cell, words[2:], [], [], "")
                lines = [line]
            continue
        if found is None:
            continue
        if keyword.startswith(".ends"):
            lines.append(line)
            found.text = "\n".join(lines) + "\n"
            _check(found, source)
            return found
        lines.append(line)
        if keyword[0] == "x":
            found.devices.append(_device(words, where))
        elif keyword[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"{where}: capacitor line '{line}' has no value")
            try:
                found.capacitors.append((words[0], words[1], words[2], parse_value(words[3])))
            except NetlistError as error:
                raise NetlistError(f"{where}: capacitor {words[0]}: {error}") from None
        elif keyword[0] == "m":
            raise NetlistError(f"{where}: M device '{words[0]}'; the kit's transistors are subcircuit calls (X)")
        elif keyword[0] in ELEMENT_KINDS:
            raise NetlistError(f"{where}: {words[0]} is a {ELEMENT_KINDS[keyword[0]]}, and AVERS reads only "
                               f"sky130_fd_pr 1.8 V MOSFETs and capacitors")
        else:
            raise NetlistError(f"{where}: cannot read line '{line}'")
    if found is not None:
        raise NetlistError(f"{source}: subcircuit {cell} has no .ends")
    raise NetlistError(f"{source}: no subcircuit named {cell}")


def _check(subcircuit: Subcircuit, source: str):
    if not subcircuit.devices:
        raise NetlistError(f"{source}: subcircuit {subcircuit.name} has no transistors")
    if len(set(subcircuit.ports)) != len(subcircuit.ports):
        raise NetlistError(f"{source}: subcircuit {subcircuit.name} repeats a port")


def read_kit(cell: str) -> Subcircuit:
    path = kit.spice_library()
    return parse(path.read_text(), cell, str(path))


def read_file(path: Path, cell: str) -> Subcircuit:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    return parse(path.read_text(), cell, str(path))
