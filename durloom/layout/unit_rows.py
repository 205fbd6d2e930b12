"""Rows of FET units and their tracks."""

from __future__ import annotations

from dataclasses import dataclass

from .fet import FetRecord, fet_rules
from .geometry import Box, box, snap, union
from .limits import check_count, check_extent
from .magic import render
from .record import LayoutError

__all__ = ["Placed", "Row", "Unit", "RowStack", "unit_rows", "kit_device", "wiring_faults", "check_nets", "kit_transistors", "GAP",
           "Q", "RISER", "TRACK", "PITCH", "CLEAR"]

GAP = 0.40      # unit to unit, bbox to bbox: met1 and met2 bars 0.14 µm apart, taps further
Q = 0.60        # gate and drain risers this far left and right of the unit's centre
RISER = 0.26    # met1 riser, as wide as a via1 in Magic (cut and enclosure)
VIA_END = 0.03  # met1 beyond a via1 on two opposite sides (met1 overlap in one direction)
TRACK = 0.40    # met2 track, and met1 strap
PITCH = 0.80    # track to track, strap to strap
CLEAR = 0.40    # a unit's bars to the first track; the last unit to the first strap
TERMINAL_SIDES = {"gate": "top", "drain": "top", "source": "bottom"}
_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Placed:
    """One instance of a cell, its origin at (x, y) µm in the parent."""

    cell: str
    x: float
    y: float


@dataclass(frozen=True)
class Row:
    unit: FetRecord     # the fet cell of every unit in the row
    labels: str         # one letter per unit, left to right, dummies included
    nets: dict          # letter -> {"gate": net, "drain": net, "source": net}


@dataclass(frozen=True)
class Unit:
    label: str
    row: int
    col: int
    x: float            # the fet's origin: the centre of its ring
    y: float
    ring: Box           # the fet's device cell (its ring and well), placed


@dataclass(frozen=True)
class RowStack:
    name: str
    units: tuple        # Unit, row by row, left to right
    pitch: float
    channels: tuple     # per channel, bottom up: {net: track Box (met2)}
    straps: dict        # net -> Box (met1), right of the units
    body: Box           # the first unit's left ring met1, where a parent may label the body
    shapes: tuple       # (layer, Box) painted in the stack's cell
    bbox: Box
    tcl: str            # the unit cells' Tcl, then the stack cell's


def _channel_nets(rows: tuple, order: tuple) -> list:
    """Nets of each channel: row c-1's top terminals and row c's bottom ones, in `order`."""
    chans = []
    for c in range(len(rows) + 1):
        found = set()
        if c > 0:
            r = rows[c - 1]
            found |= {r.nets[lab][t] for lab in set(r.labels) for t in ("gate", "drain")}
        if c < len(rows):
            r = rows[c]
            found |= {r.nets[lab]["source"] for lab in set(r.labels)}
        chans.append([n for n in order if n in found])
    return chans


def unit_rows(name: str, rows: list, order: tuple, well: bool) -> tuple:
    """Place and wire rows of units in the cell `name`.

    rows   Row per row, bottom up; every row has the same number of units
    order  every net, in the order its tracks stack within a channel and its straps stand
    well   paint an n-well over the whole stack (pfet units: their wells become one)

    Returns (RowStack, cells below the stack to save, children first).
    """
    if not rows:
        raise LayoutError(f"{name}: no rows to place")
    count = {len(r.labels) for r in rows}
    if len(count) != 1:
        raise LayoutError(f"{name}: rows of {sorted(count)} units; every row has as many units")
    n = count.pop()
    check_count(f"{name}: units", n * len(rows), LayoutError)
    for r in rows:
        sides = {t: r.unit.sides[t] for t in TERMINAL_SIDES}
        if sides != TERMINAL_SIDES:
            raise LayoutError(f"{name}: unit {r.unit.name} has its terminals on {sides}; a row "
                              f"takes {TERMINAL_SIDES}")
        if not r.labels or set(r.labels) - set(r.nets):
            raise LayoutError(f"{name}: labels {sorted(set(r.labels) - set(r.nets))} have no nets")
        for lab, nets in r.nets.items():
            if set(nets) != set(TERMINAL_SIDES):
                raise LayoutError(f"{name}: label {lab} names {sorted(nets)}; it names gate, "
                                  "drain and source")
        # The risers stand on the bars, which span the unit: 0.05 µm of bar beyond each.
        reach = min(-r.unit.bbox.x0, r.unit.bbox.x1)
        if reach < Q + RISER / 2 + 0.05 - 1e-9:
            raise LayoutError(f"{name}: unit {r.unit.name} is {r.unit.bbox.width} µm wide; its "
                              f"gate and drain risers need {snap(2 * (Q + RISER / 2 + 0.05))} µm "
                              "about its centre")
    chans = _channel_nets(rows, tuple(order))
    every = {r.nets[lab][t] for r in rows for lab in set(r.labels) for t in TERMINAL_SIDES}
    missing = sorted(every - set(order))
    if missing:
        raise LayoutError(f"{name}: nets {missing} are not in the track order {list(order)}")

    pitch = snap(max(r.unit.bbox.width for r in rows) + GAP)
    xs = [snap((k - (n - 1) / 2) * pitch) for k in range(n)]

    # Stack bottom up: a channel's tracks, then a row clear of them, and so on.
    tracks: list = []           # per channel {net: (y0, y1)}
    row_y: list = []
    y = 0.0
    for c, nets in enumerate(chans):
        tracks.append({net: (snap(y + k * PITCH), snap(y + k * PITCH + TRACK))
                       for k, net in enumerate(nets)})
        top = y + (len(nets) - 1) * PITCH + TRACK      # every channel has a net
        if c < len(rows):
            ry = snap(top + CLEAR - rows[c].unit.bbox.y0)
            row_y.append(ry)
            y = snap(ry + rows[c].unit.bbox.y1 + CLEAR)

    units_x0 = min(snap(xs[0] + r.unit.bbox.x0) for r in rows)
    units_x1 = max(snap(xs[-1] + r.unit.bbox.x1) for r in rows)
    used = [net for net in order if any(net in t for t in tracks)]
    strap_x = {net: snap(units_x1 + CLEAR + k * PITCH) for k, net in enumerate(used)}

    # Check the stack's extent before the wiring is traced
    right = max(units_x1, *(x + TRACK for x in strap_x.values()))
    check_extent(f"row stack {name}", right - units_x0, top, LayoutError)

    shapes: list = []

    def paint(layer: str, b: Box) -> None:
        shapes.append((layer, b))

    def via(x: float, yc: float) -> None:
        paint("via1", box(x - RISER / 2, yc - RISER / 2, x + RISER / 2, yc + RISER / 2))

    track_boxes = []
    for t in tracks:
        track_boxes.append({net: box(units_x0, y0, strap_x[net] + TRACK, y1)
                            for net, (y0, y1) in t.items()})
    for chan in track_boxes:
        for b in chan.values():
            paint("metal2", b)

    units = []
    instances = []
    for r_i, (r, ry) in enumerate(zip(rows, row_y)):
        u = r.unit
        for col, (lab, x) in enumerate(zip(r.labels, xs)):
            instances.append(Placed(u.name, x, ry))
            units.append(Unit(label=lab, row=r_i, col=col, x=x, y=ry, ring=u.ring_box.moved(x, ry)))
            nets = r.nets[lab]
            for term, dx in (("gate", -Q), ("drain", Q), ("source", 0.0)):
                bar = u.pin(term).box.moved(x, ry)
                rx = snap(x + dx)
                if TERMINAL_SIDES[term] == "top":
                    track = track_boxes[r_i + 1][nets[term]]
                    if term == "gate":
                        y0 = bar.y0                    # met1 on met1: one shape
                    else:
                        via(rx, bar.cy)
                        y0 = snap(bar.cy - RISER / 2 - VIA_END)
                    paint("metal1", box(rx - RISER / 2, y0, rx + RISER / 2, track.y1))
                else:
                    track = track_boxes[r_i][nets[term]]
                    via(rx, bar.cy)
                    paint("metal1", box(rx - RISER / 2, track.y0, rx + RISER / 2,
                                        snap(bar.cy + RISER / 2 + VIA_END)))
                via(rx, track.cy)

    straps = {}
    for net, sx in strap_x.items():
        mine = [chan[net] for chan in track_boxes if net in chan]
        s = box(sx, min(b.y0 for b in mine), sx + TRACK, max(b.y1 for b in mine))
        straps[net] = s
        paint("metal1", s)
        for b in mine:
            via(snap(sx + TRACK / 2), b.cy)

    terminals = [(rows[u.row].nets[u.label][term], f"row {u.row} unit {u.col} ({u.label}) {term}",
                  rows[u.row].unit.pin(term).layer, rows[u.row].unit.pin(term).box.moved(u.x, u.y))
                 for u in units for term in TERMINAL_SIDES]
    faults = wiring_faults(terminals, straps, shapes)
    if faults:
        raise LayoutError(f"{name}: " + "; ".join(faults[:6]))

    placed = [u.ring for u in units] + [rows[u.row].unit.bbox.moved(u.x, u.y) for u in units]
    bbox = union(placed + [b for _, b in shapes])
    if well:
        shapes.insert(0, ("nwell", bbox))
    first = rows[0].unit
    body = first.ring_m1[0].moved(xs[0], row_y[0])

    cells, tcl = [], ""
    for r in rows:
        if r.unit.name not in cells:
            cells += [f"{r.unit.name}_dev", r.unit.name]
            tcl += r.unit.tcl
    tcl += render("block.tcl.j2", name=name,
                  about=f"{len(rows)} rows of {n} units at a pitch of {pitch} um",
                  instances=instances, shapes=shapes, labels=[])
    stack = RowStack(name=name, units=tuple(units), pitch=pitch, channels=tuple(track_boxes),
                     straps=straps, body=body, shapes=tuple(shapes), bbox=bbox, tcl=tcl)
    return stack, tuple(cells)


def check_nets(nets: dict | None, names: tuple, error: type[Exception]) -> dict:
    """The cell's net of each named terminal (default: the terminal's own name): every name given,
    each net one word, no two terminals on one net."""
    nets = dict(zip(names, names)) if nets is None else dict(nets)
    if set(nets) != set(names):
        raise error(f"nets names {sorted(nets)}; it must name {list(names)}")
    for key, net in nets.items():
        if not isinstance(net, str) or not net or any(c.isspace() for c in net):
            raise error(f"{key}: net name {net!r} is not one word")
    if len(set(nets.values())) != len(names):
        raise error(f"nets {nets}: the {len(names)} terminals are {len(names)} nets")
    return nets


_WORDS = {2: "two", 4: "four"}


def kit_transistors(sub, count: int, what: str, error: type[Exception]) -> list:
    """The `count` kit transistors of a cell's subcircuit, which holds nothing else, each with W, L
    and its four nodes (d g s b)."""
    mos = [d for d in sub.devices if d.model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet"))]
    if len(mos) != count or len(sub.devices) != count:
        found = ", ".join(f"{d.name} ({d.model})" for d in sub.devices) or "none"
        raise error(f"{sub.name}: {what} holds {_WORDS.get(count, count)} kit transistors and nothing "
                    f"else; found {found}")
    for d in mos:
        if len(d.nodes) != 4 or d.w is None or d.l is None:
            raise error(f"{sub.name}: {d.name} lacks W, L or one of its four nodes")
    return mos


def kit_device(device: str) -> str:
    """The kit's name of a transistor: nfet_01v8 and sky130_fd_pr__nfet_01v8 are one device.
    An unknown device is fet's error."""
    if isinstance(device, str) and not device.startswith(_PREFIX):
        device = _PREFIX + device
    fet_rules(device)
    return device


_CONDUCTORS = ("metal1", "metal2")


def _touch(a: Box, b: Box) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _overlap(a: Box, b: Box) -> bool:
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def wiring_faults(terminals: list, straps: dict, shapes: list) -> list:
    """What the wiring gets wrong, traced on the boxes: a terminal that does not reach its net's
    strap, and two nets' straps that are joined. Met1 and met2 boxes join where they touch on
    one layer, and through a via1 that overlaps both.

    terminals  (net, what, layer, Box): each unit's bar, in the stack's coordinates
    straps     net -> strap Box (met1)
    shapes     (layer, Box) painted in the stack's cell
    """
    boxes = [(layer, b) for layer, b in shapes if layer in _CONDUCTORS + ("via1",)]
    first_terminal = len(boxes)
    boxes += [(layer, b) for _, _, layer, b in terminals]
    parent = list(range(len(boxes)))

    def root(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(i: int, j: int) -> None:
        parent[root(i)] = root(j)

    for i, (la, a) in enumerate(boxes):
        for j in range(i):
            lb, b = boxes[j]
            if la == lb and la in _CONDUCTORS and _touch(a, b):
                join(i, j)
            elif "via1" in (la, lb) and la != lb and _overlap(a, b):
                join(i, j)
    strap_of = {}
    for net, s in straps.items():
        k = next((i for i, (layer, b) in enumerate(boxes) if layer == "metal1" and b == s), None)
        if k is None:
            return [f"net {net}: no strap drawn"]
        strap_of[net] = root(k)
    faults = []
    nets = sorted(strap_of)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            if strap_of[a] == strap_of[b]:
                faults.append(f"nets {a} and {b} are joined")
    for k, (net, what, _, _) in enumerate(terminals):
        if net not in strap_of:
            faults.append(f"{what}: net {net} has no strap")
        elif root(first_terminal + k) != strap_of[net]:
            faults.append(f"{what} does not reach the strap of {net}")
    return faults
