"""Bridge and RDAC block."""

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass

from ..layout.array_netlist import array_from_netlist
from ..layout.geometry import Box, Pin, box, snap, union
from ..layout.limits import check_extent
from ..layout.magic import render
from ..layout.record import Layout, LayoutError
from ..layout.resarray import ArrayRecord
from ..netlist import NetlistError, Subckt, find_resistor
from .bridge import Instance, bridge_layout
from .switch_row import SwitchRow, find_inverters, switch_row

__all__ = ["bridge_rdac_layout", "draw_bridge_rdac", "rdac_plan", "BridgeRdac", "RdacPlan", "Unit",
           "Riser", "SUMS", "TRACK_ORDER"]

SUMS = {"p": "sump", "n": "sumn"}
RAILS = ("vdd", "vss")
# D marks the array's dummies.
LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"
# Summing nodes nearest the ring, then vss between them and the switching nodes' tracks.
TRACK_ORDER = ("sump", "sumn", "vss")
BAND_GAP = 2.0      # the bridge's top to the RDAC's lowest track
ROW_GAP = 4.0       # the bridge's right edge to the first gate strip
VDD_LINK = 1.5      # the bridge's right edge to the vdd link's centre line
LINK_X = 1.0        # the bridge's left edge to the first met3 riser's centre line
LINK_PITCH = 0.8
RISER = 0.40        # met3 (met3.1: 0.30 µm)
VIA2 = 0.28         # via2 as Magic draws it (cut and enclosure)
VIA2_END = 0.06     # met3 beyond a via2 (met3.4: 0.025 µm)
TRACK = 0.40


@dataclass(frozen=True)
class Unit:
    label: str      # letter in the array's pattern
    a: str          # end nets, from the switch node towards the summing node
    b: str
    side: str       # "p" or "n"
    kind: str       # "dac", "half_a" or "half_b"
    segments: int


@dataclass(frozen=True)
class RdacPlan:
    segments: int        # of one DAC unit
    units: tuple         # Unit, in the order of the pattern's first half
    pattern: str
    inverters: tuple     # Inverter, in the switch row's order


@dataclass(frozen=True)
class Riser:
    net: str
    x: float
    y0: float            # via2 centre on the lower met2
    y1: float            # via2 centre on the upper met2 (a track of the RDAC array)
    metal: Box           # the met3

    def vias(self) -> tuple:
        h = VIA2 / 2
        return tuple(box(self.x - h, y - h, self.x + h, y + h) for y in (self.y0, self.y1))


@dataclass(frozen=True)
class BridgeRdac:
    layout: Layout
    plan: RdacPlan
    array: ArrayRecord
    array_at: tuple      # (dx, dy)
    bridge: Layout
    bridge_at: tuple
    row: SwitchRow
    risers: tuple        # Riser
    shapes: tuple        # (layer, Box) painted in the top cell


def _natural(name: str) -> tuple:
    return tuple(int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name))


def rdac_plan(rdac: Subckt) -> RdacPlan:
    """The RDAC's units and switches as the netlist connects them."""
    inverters = find_inverters(rdac)
    gates = {inv.gate for inv in inverters}
    switches = [inv for inv in inverters if inv.out not in gates]
    drivers = [inv for inv in inverters if inv.out in gates]
    chains = []
    for inv in switches:
        found = []
        for side, total in SUMS.items():
            try:
                found.append((side, find_resistor(rdac, inv.out, total)))
            except NetlistError:
                continue
        if len(found) != 1:
            raise LayoutError(f"{rdac.name}: switch node {inv.out} reaches {len(found)} summing nodes "
                              "through a chain of resistors; a unit joins one")
        chains.append((inv, *found[0]))
    lengths = Counter(len(res.units) for _, _, res in chains)
    if not lengths:
        raise LayoutError(f"{rdac.name}: no switch drives a resistor")
    # The DAC units are the many; a half unit is two of them in series.
    unit = max(lengths, key=lambda n: (lengths[n], -n))
    odd = [f"{res.a}-{res.b} has {len(res.units)}" for _, _, res in chains
           if len(res.units) not in (unit, 2 * unit)]
    if odd:
        raise LayoutError(
            f"{rdac.name}: a DAC unit is {unit} segments and a half unit {2 * unit}, in series from "
            f"the switch node to the summing node; {', '.join(odd)}")
    if unit % 2:
        raise LayoutError(f"{rdac.name}: a DAC unit of {unit} segments cannot lie in two mirrored "
                          "chunks; the array needs an even count")
    dac = {side: sorted((c for c in chains if c[1] == side and len(c[2].units) == unit),
                        key=lambda c: _natural(c[0].gate)) for side in SUMS}
    half = {side: [c for c in chains if c[1] == side and len(c[2].units) == 2 * unit] for side in SUMS}
    counts = {side: (len(dac[side]), len(half[side])) for side in SUMS}
    if len(set(counts.values())) != 1 or counts["p"][1] != 1:
        raise LayoutError(f"{rdac.name}: (DAC units, half units) per side {counts}; both sides need "
                          "the same DAC units and one half unit each")

    order = []
    for p, n in zip(dac["p"], dac["n"]):
        order += [(p, "dac", p[0].out, p[2].b), (n, "dac", n[0].out, n[2].b)]
    mids = {}
    for side in SUMS:
        inv, _, res = half[side][0]
        node = inv.out
        for dev in res.units[:unit]:
            node = dev.nodes[0] if dev.nodes[1] == node else dev.nodes[1]
        mids[side] = node
    for kind in ("half_a", "half_b"):
        for side in SUMS:
            c = half[side][0]
            ends = (c[0].out, mids[side]) if kind == "half_a" else (mids[side], c[2].b)
            order.append((c, kind, *ends))
    if len(order) > len(LETTERS):
        raise LayoutError(f"{rdac.name}: {len(order)} labels; the array names at most {len(LETTERS)}")
    units = tuple(Unit(label=LETTERS[k], a=a, b=b, side=c[1], kind=kind, segments=unit)
                  for k, (c, kind, a, b) in enumerate(order))
    first = "".join(u.label * (unit // 2) for u in units)
    row = ([c[0] for c in dac["p"]] + [half["p"][0][0]] + drivers + [half["n"][0][0]]
           + [c[0] for c in dac["n"]])
    return RdacPlan(segments=unit, units=units, pattern=first + first[::-1], inverters=tuple(row))


def _child(top: Subckt, name: str) -> Subckt:
    """The child subcircuit `name`, instantiated once with each port on the top net of its name."""
    sub = top.children.get(name)
    uses = [d for d in top.devices if d.model.lower() == name]
    if sub is None or len(uses) != 1:
        raise LayoutError(f"{top.name}: needs one instance of {name}; found {len(uses)}")
    moved = {p: n for p, n in zip(sub.ports, uses[0].nodes) if p != n}
    if moved:
        raise LayoutError(f"{top.name}: {uses[0].name} ties {name}'s ports {moved} to other nets; "
                          "this generator joins the parts' ports by name")
    return sub


def _riser(net: str, x: float, y0: float, y1: float) -> Riser:
    h = VIA2 / 2 + VIA2_END
    x, y0, y1 = snap(x), snap(y0), snap(y1)
    return Riser(net=net, x=x, y0=y0, y1=y1, metal=box(x - RISER / 2, y0 - h, x + RISER / 2, y1 + h))


def draw_bridge_rdac(cell: str, sub: Subckt) -> BridgeRdac:
    missing = [p for p in (*RAILS, *SUMS.values()) if p not in sub.ports]
    if missing:
        raise LayoutError(f"{cell}: the schematic lacks ports {missing}")
    bridge_sub, rdac_sub = _child(sub, "bridge"), _child(sub, "rdac")
    plan = rdac_plan(rdac_sub)
    array = array_from_netlist(rdac_sub, f"{cell}_rdac", plan.pattern, dummies=1,
                               nets={u.label: (u.a, u.b) for u in plan.units}, labels=False,
                               bottom_order=TRACK_ORDER)
    if array.ring_net != "vss":
        raise LayoutError(f"{cell}: the RDAC's xhigh_po sit on {array.ring_net}; their substrate "
                          "terminal must be vss")
    bridge = bridge_layout(f"{cell}_bridge", bridge_sub)

    # The bridge's left edge under the array's; the bridge keeps its own origin's height.
    bx, by = snap(array.bbox.x0 - bridge.bbox.x0), 0.0
    bpin = {p.name: p.box.moved(bx, by) for p in bridge.pins}
    b_box = bridge.bbox.moved(bx, by)
    vss_track = bpin["vss"]
    bottom = snap(min(b_box.y0, vss_track.y0 - 1.0))
    ports = set(sub.ports)
    row = switch_row(cell, plan.inverters, ports, x0=snap(b_box.x1 + ROW_GAP), vss_y=vss_track.cy,
                     bottom_y=bottom)
    band_top = max(b_box.y1, row.bbox.y1)
    ax, ay = 0.0, snap(band_top + BAND_GAP - array.bbox.y0)
    a_box = array.bbox.moved(ax, ay)

    def track_y(net: str) -> float:
        return snap(array.tracks[("bottom", net)] + ay)

    shapes: list = []
    risers = []
    for inv, c in zip(row.inverters, row.centres):
        if inv.out in row.outputs:
            risers.append(_riser(inv.out, c, row.outputs[inv.out].cy, track_y(inv.out)))
    for k, net in enumerate((*SUMS.values(), "vss")):
        x = snap(b_box.x0 + LINK_X + k * LINK_PITCH)
        risers.append(_riser(net, x, bpin[net].cy, track_y(net)))
    for r in risers:
        track = array.track_rows[("bottom", r.net)]
        if not track.x0 + ax + VIA2 / 2 <= r.x <= track.x1 + ax - VIA2 / 2:
            raise LayoutError(f"{cell}: the riser of {r.net} at x = {r.x} µm misses its track "
                              f"({track.x0 + ax} to {track.x1 + ax} µm): the switch row or the "
                              "bridge is wider than the RDAC array")
        shapes.append(("metal3", r.metal))
        shapes += [("via2", v) for v in r.vias()]
    shapes += list(row.shapes)

    # vss: the bridge's track runs on into the row's rail. vdd: the bridge's track runs right,
    # then up beside the row to the vdd rail, clear of the vss rail below it.
    vss_link = box(b_box.x1 - TRACK, vss_track.y0, row.vss_rail.x0 + TRACK, vss_track.y1)
    vdd_track = bpin["vdd"]
    xv = snap(b_box.x1 + VDD_LINK)
    vdd_link = box(xv - TRACK / 2, vdd_track.y0, xv + TRACK / 2, row.vdd_rail.y1)
    shapes += [("metal2", vss_link), ("metal2", vdd_link),
               ("metal2", box(b_box.x1 - TRACK, vdd_track.y0, xv + TRACK / 2, vdd_track.y1)),
               ("metal2", box(xv - TRACK / 2, row.vdd_rail.y0, row.vdd_rail.x0 + TRACK,
                              row.vdd_rail.y1))]

    pins = [Pin("vdd", "metal2", vdd_link), Pin("vss", "metal2", vss_link)]
    pins += [Pin(r.net, "metal3", r.metal) for r in risers if r.net in SUMS.values()]
    pins += [Pin(net, "metal1", b) for net, b in sorted(row.gates.items(), key=lambda i: _natural(i[0]))]
    shapes += [(p.layer, p.box) for p in pins]
    labels = [(p.name, p.layer, p.box) for p in pins]

    instances = [Instance(array.name, ax, ay), Instance(bridge.cell, bx, by)]
    instances += [Instance(rec.name, c, y) for c in row.centres
                  for rec, y in ((row.nfet, row.n_y), (row.pfet, row.p_y))]
    top = render("block.tcl.j2", name=cell,
                 about="RDAC array above; bridge and switch row below it, side by side",
                 instances=instances, shapes=shapes, labels=labels)
    tcl = array.tcl + bridge.tcl + row.nfet.tcl + row.pfet.tcl + top
    cells = (f"{array.name}_dev", array.name, *bridge.cells, f"{row.nfet.name}_dev", row.nfet.name,
             f"{row.pfet.name}_dev", row.pfet.name, cell)
    bbox = union([a_box, b_box, row.bbox] + [b for _, b in shapes])
    check_extent(cell, bbox.width, bbox.height, LayoutError)
    parts = ((array, ax, ay), (bridge, bx, by),
             *((rec, c, y) for c in row.centres for rec, y in ((row.nfet, row.n_y), (row.pfet, row.p_y))))
    layout = Layout(cell=cell, tcl=tcl, cells=cells, bbox=bbox, pins=tuple(pins), parts=parts)
    return BridgeRdac(layout=layout, plan=plan, array=array, array_at=(ax, ay), bridge=bridge,
                      bridge_at=(bx, by), row=row, risers=tuple(risers), shapes=tuple(shapes))


def bridge_rdac_layout(cell: str, sub: Subckt) -> Layout:
    return draw_bridge_rdac(cell, sub).layout
