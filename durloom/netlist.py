"""Reader of xschem netlists."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .layout.limits import check_count, check_length

__all__ = [
    "NetlistError",
    "Device",
    "Subckt",
    "Netlist",
    "Resistor",
    "parse_value",
    "logical_lines",
    "read_netlist",
    "parse_netlist",
    "find_resistor",
]


class NetlistError(ValueError):
    """A netlist that cannot be read, or that does not hold what the caller needs."""


@dataclass(frozen=True)
class Device:
    """One instance line. Sizes in µm as written; None where the line gives none."""

    name: str
    model: str
    nodes: tuple[str, ...]
    w: float | None
    l: float | None
    m: int
    nf: int | None
    params: dict = field(default_factory=dict, compare=False)
    line: int = 0


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    # The subcircuits of the same netlist that this one instantiates, by lower-case name (a block
    # drawn from its parts' own schematics reads their sizes here).
    children: dict = field(default_factory=dict, compare=False, repr=False)

    def device(self, name: str) -> Device:
        for dev in self.devices:
            if dev.name.lower() == name.lower():
                return dev
        raise NetlistError(f"subcircuit {self.name} has no device {name}")


@dataclass(frozen=True)
class Netlist:
    path: str
    subckts: dict

    def subckt(self, name: str) -> Subckt:
        try:
            return self.subckts[name.lower()]
        except KeyError:
            known = ", ".join(sorted(self.subckts)) or "none"
            raise NetlistError(f"{self.path}: no subcircuit {name} (found: {known})") from None


_SUFFIX = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
    "f": 1e-15, "mil": 25.4e-6,
}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


def parse_value(text: str) -> float:
    """A SPICE number: 2.65, 2.65u, 1e-6, 10k. Expressions, names and values past the range of
    a double (1e999) are refused."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    unit = match.group(2).lower()
    if unit:
        for suffix in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f"):
            if unit.startswith(suffix):
                value *= _SUFFIX[suffix]
                break
        else:
            raise NetlistError(f"not a number: {text!r} (unknown suffix {unit!r})")
    if not math.isfinite(value):
        raise NetlistError(f"not a finite number: {text!r}")
    return value


# The kit's device models take W and L with a scale of 1e-6: ngspice reads l=10 as 10 µm and
# stops on l=10u (ngspice 45, xhigh_po w=1.41, tt: a parse error). xschem writes sizes for the
# kit as plain numbers, so a suffix here is a size typed by hand in another unit, never one to
# convert.
SIZE_RULE = "W and L are plain numbers in µm, as the kit's symbols write them"
COUNT_RULE = "m, mult and nf are plain whole numbers, as the kit's symbols write them"


def _plain(text: str, what: str, where: str, rule: str) -> float:
    """A plain finite number (no suffix, no unit): 2.65, 1e1. Anything else names the rule."""
    text = text.strip()
    match = _NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {what}={text}: not a number; {rule}")
    if match.group(2):
        raise NetlistError(f"{where}: {what}={text}: {rule}; {text} is not")
    value = float(text)
    if not math.isfinite(value):
        raise NetlistError(f"{where}: {what}={text} is not a finite number; {rule}")
    return value


def _size_um(text: str, what: str, where: str) -> float:
    """W or L in µm: a plain finite positive number."""
    value = _plain(text, what, where, SIZE_RULE)
    if not value > 0:
        raise NetlistError(f"{where}: {what}={text} is not positive")
    return value


def _count(text: str, what: str, where: str) -> int:
    value = _plain(text, what, where, COUNT_RULE)
    if value != int(value) or value < 1:
        raise NetlistError(f"{where}: {what}={text} is not a positive whole number")
    check_count(f"{where}: {what}", int(value), NetlistError)
    return int(value)


def logical_lines(text: str, path: str):
    """Join '+' continuations; drop comments and blank lines. Yields (line number, text)."""
    current = None
    start = 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        # xschem exits 0 where it cannot find a symbol and writes this comment in the device's
        # place: a netlist that says so lacks devices and must not be read as complete.
        if line.startswith("*") and "IS MISSING" in line:
            raise NetlistError(f"{path}:{number}: xschem could not find a symbol: {line.lstrip('* ')}")
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}:{number}: continuation '+' with no line before it")
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def _instance(tokens: list[str], number: int, path: str) -> Device:
    where = f"{path}:{number}"
    name = tokens[0]
    positional = [t for t in tokens[1:] if "=" not in t]
    assignments = [t for t in tokens[1:] if "=" in t]
    # Parameters follow the model; a bare token after a k=v pair means a garbled line.
    first_assign = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if any("=" not in t for t in tokens[first_assign:]):
        raise NetlistError(f"{where}: garbled instance line (a bare word among parameters)")
    letter = name[0].upper()
    if letter == "X":
        if len(positional) < 2:
            raise NetlistError(f"{where}: instance {name} has no nodes or no model")
        nodes, model = positional[:-1], positional[-1]
    elif letter in "MRCD":
        if len(positional) < 3:
            raise NetlistError(f"{where}: instance {name} has too few fields")
        if letter == "M":
            if len(positional) != 5:
                raise NetlistError(f"{where}: MOS {name} needs four nodes and a model")
            nodes, model = positional[:4], positional[4]
        elif len(positional) == 3:
            # R1 a b value: an ideal element. Read it so that callers can refuse it by name.
            nodes, model = positional[:2], "ideal_" + letter.lower()
        else:
            nodes, model = positional[:-1], positional[-1]
    else:
        raise NetlistError(f"{where}: unknown element {name!r} (expected X, M, R, C or D)")
    params = {}
    for item in assignments:
        key, _, value = item.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: garbled parameter {item!r}")
        params[key.lower()] = value
    w = _size_um(params["w"], "W", where) if "w" in params else None
    l = _size_um(params["l"], "L", where) if "l" in params else None
    # xschem's kit symbols write both mult= and m=; they must agree, and m multiplies.
    m_values = {k: _count(params[k], k, where) for k in ("m", "mult") if k in params}
    if len(set(m_values.values())) > 1:
        raise NetlistError(f"{where}: {name} has m={params['m']} but mult={params['mult']}")
    m = next(iter(m_values.values()), 1)
    nf = _count(params["nf"], "nf", where) if "nf" in params else None

    # Hold W per finger and L to the length limit
    if w is not None:
        fingers = nf or 1
        check_length(f"{where}: W" if fingers == 1 else f"{where}: W/nf", w / fingers,
                     NetlistError, per_finger=nf is not None)
    if l is not None:
        check_length(f"{where}: L", l, NetlistError)
    return Device(name=name, model=model, nodes=tuple(nodes), w=w, l=l, m=m, nf=nf,
                  params=params, line=number)


def parse_netlist(text: str, path: str = "<netlist>") -> Netlist:
    subckts: dict = {}
    current = None
    for number, line in logical_lines(text, path):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside subcircuit {current['name']}")
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .subckt with no name")
            ports = [t for t in tokens[2:] if "=" not in t]
            current = {"name": tokens[1], "ports": ports, "devices": [], "line": number}
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt open")
            if len(tokens) > 1 and tokens[1].lower() != current["name"].lower():
                raise NetlistError(f"{path}:{number}: .ends {tokens[1]} closes {current['name']}")
            names = [d.name.lower() for d in current["devices"]]
            if len(names) != len(set(names)):
                raise NetlistError(f"{path}: subcircuit {current['name']} names a device twice")
            key = current["name"].lower()
            if key in subckts:
                raise NetlistError(f"{path}:{number}: subcircuit {current['name']} defined twice")
            subckts[key] = Subckt(current["name"], tuple(current["ports"]), tuple(current["devices"]))
            current = None
        elif head == ".end":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .end inside subcircuit {current['name']}")
        elif head.startswith("."):
            # .include, .param, .option and the like say nothing about sizes here.
            continue
        else:
            if current is None:
                # xschem writes the top as a subcircuit; a device outside one is not ours.
                raise NetlistError(f"{path}:{number}: device line outside any .subckt")
            current["devices"].append(_instance(tokens, number, path))
    if current is not None:
        raise NetlistError(
            f"{path}: subcircuit {current['name']} (line {current['line']}) has no .ends: "
            "the netlist is truncated")
    if not subckts:
        raise NetlistError(f"{path}: no subcircuit found (empty or not an xschem netlist)")
    for sub in subckts.values():
        for dev in sub.devices:
            child = subckts.get(dev.model.lower())
            if dev.name[0].upper() == "X" and child is not None:
                if len(dev.nodes) != len(child.ports):
                    raise NetlistError(f"{path}:{dev.line}: {dev.name} gives {len(dev.nodes)} nodes to "
                                       f"{child.name}, which has {len(child.ports)} ports")
                sub.children[child.name.lower()] = child
    return Netlist(path=path, subckts=subckts)


def read_netlist(path) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None
    return parse_netlist(text, str(path))


# ---- resistors between two nets ---------------------------------------------------------

@dataclass(frozen=True)
class Resistor:
    """The units of one resistor of the schematic, from net a to net b, in netlist order."""

    a: str
    b: str
    connect: str  # "series" or "parallel"
    units: tuple[Device, ...]
    model: str
    w: float | None
    l: float
    body: str  # the net of every unit's third terminal


def _ends(dev: Device) -> tuple[str, str]:
    if len(dev.nodes) != 3:
        raise NetlistError(f"{dev.name}: a kit resistor has three terminals, found {len(dev.nodes)}")
    return dev.nodes[0], dev.nodes[1]


def find_resistor(sub: Subckt, a: str, b: str) -> Resistor:
    """The resistor drawn from net a to net b: units all in parallel between a and b, or a
    chain of units in series through nets that nothing else touches. Units must share model,
    W, L and body net (they are one matched resistor); m > 1 counts as that many units in
    parallel only where the whole resistor is parallel."""
    resistors = [d for d in sub.devices if d.model.startswith("sky130_fd_pr__res_")]
    touching = {}
    for dev in sub.devices:
        for node in dev.nodes:
            touching.setdefault(node, []).append(dev)
    direct = [d for d in resistors if set(_ends(d)) == {a, b}]
    chains = []
    for first in resistors:
        if a not in _ends(first) or first in direct:
            continue
        chain = [first]
        node = _other(first, a)
        while node != b:
            onward = [d for d in touching.get(node, []) if d not in chain]
            # A chain goes on only through a net that is no port and meets just the next unit.
            if node in sub.ports or node == a or len(onward) != 1 or onward[0] not in resistors:
                chain = None
                break
            chain.append(onward[0])
            node = _other(onward[0], node)
        if chain is not None:
            chains.append(tuple(chain))
    if direct and chains:
        raise NetlistError(
            f"{sub.name}: between {a} and {b} there are units in parallel and in series; "
            "a mixed resistor is not supported")
    if len(chains) > 1:
        raise NetlistError(f"{sub.name}: {len(chains)} series chains run from {a} to {b}")
    if direct:
        units = []
        for dev in direct:
            units.extend([dev] * dev.m)
        connect = "parallel" if len(units) > 1 else "series"
        return _resistor(sub, a, b, connect, tuple(units))
    if not chains:
        raise NetlistError(f"{sub.name}: no resistor between {a} and {b}")
    for dev in chains[0]:
        if dev.m != 1:
            raise NetlistError(f"{sub.name}: {dev.name} has m={dev.m} inside a series chain")
    return _resistor(sub, a, b, "series", chains[0])


def _other(dev: Device, node: str) -> str:
    r0, r1 = _ends(dev)
    if r0 == r1:
        raise NetlistError(f"{dev.name}: both ends on net {r0}")
    return r1 if r0 == node else r0


def _resistor(sub: Subckt, a: str, b: str, connect: str, units: tuple) -> Resistor:
    if not units:
        raise NetlistError(f"{sub.name}: no resistor between {a} and {b}")
    first = units[0]
    for dev in units[1:]:
        if (dev.model, dev.w, dev.l, dev.nodes[2]) != (first.model, first.w, first.l, first.nodes[2]):
            raise NetlistError(
                f"{sub.name}: units of the resistor {a}-{b} differ ({first.name}: {first.model} "
                f"W={first.w} L={first.l} body {first.nodes[2]}; {dev.name}: {dev.model} "
                f"W={dev.w} L={dev.l} body {dev.nodes[2]})")
    if first.l is None:
        raise NetlistError(f"{sub.name}: {first.name} has no L")
    return Resistor(a=a, b=b, connect=connect, units=units, model=first.model, w=first.w,
                    l=first.l, body=first.nodes[2])
