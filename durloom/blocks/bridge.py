"""Bridge block."""

from __future__ import annotations

from dataclasses import dataclass

from ..layout.array_netlist import array_from_netlist
from ..layout.geometry import Pin, box, snap, union
from ..layout.limits import check_extent
from ..layout.magic import render
from ..layout.record import Layout, LayoutError
from ..layout.resarray import TRACK, two_label_row
from ..netlist import Subckt, find_resistor

__all__ = ["bridge_layout", "PORTS", "TRACK_ORDER", "ARRAY_GAP"]

PORTS = ("vdd", "vss", "sump", "sumn")
TRACK_ORDER = ("vdd", "sump", "sumn", "vss")
# Rp's n-well ring to Rn's p+ ring and p-well: room for the well rules with margin.
ARRAY_GAP = 3.0


@dataclass(frozen=True)
class Instance:
    cell: str
    x: float
    y: float


def bridge_layout(cell: str, sub: Subckt) -> Layout:
    missing = [p for p in PORTS if p not in sub.ports]
    if missing:
        raise LayoutError(f"{cell}: the schematic lacks ports {missing}")
    # Label A is arm p's resistor, B arm n's.
    rp_nets = {"A": ("vdd", "sump"), "B": ("sumn", "vss")}
    rn_nets = {"A": ("sump", "vss"), "B": ("vdd", "sumn")}
    arrays = []
    for role, nets in (("rp", rp_nets), ("rn", rn_nets)):
        counts = {len(find_resistor(sub, a, b).units) for a, b in nets.values()}
        if len(counts) != 1:
            raise LayoutError(f"{cell}: the two arms' {role} differ in unit count {sorted(counts)}")
        pattern = two_label_row(counts.pop())
        arrays.append(array_from_netlist(sub, f"{cell}_{role}", pattern, dummies=1, nets=nets,
                                         labels=False, bottom_order=TRACK_ORDER))
    rp, rn = arrays
    if rp.ring_net != "vdd":
        raise LayoutError(f"{cell}: Rp's body (deep n-well) is on {rp.ring_net}; it must be vdd")
    if rn.ring_net != "vss":
        raise LayoutError(f"{cell}: Rn's body (substrate) is on {rn.ring_net}; it must be vss")

    # Rp at the origin; Rn to its right, moved so that its bottom tracks meet Rp's.
    dx = snap(rp.bbox.x1 - rn.bbox.x0 + ARRAY_GAP)
    dy = snap(rp.pin("vdd").box.y0 - rn.pin("vdd").box.y0)
    for net in TRACK_ORDER:
        if abs(rp.pin(net).box.y0 - (rn.pin(net).box.y0 + dy)) > 1e-6:
            raise LayoutError(f"{cell}: track {net} of Rp and Rn do not line up")
    instances = [Instance(rp.name, 0.0, 0.0), Instance(rn.name, dx, dy)]

    shapes = []
    pins = []
    for net in PORTS:
        left = rp.pin(net).box
        right = rn.pin(net).box.moved(dx, dy)
        # The join overlaps both tracks by a track width, so it is drawn metal over each.
        join = box(left.x1 - TRACK, left.y0, right.x0 + TRACK, left.y1)
        shapes.append(("metal2", join))
        pins.append(Pin(net, "metal2", join))
    labels = [(pin.name, pin.layer, pin.box) for pin in pins]
    bbox = union([rp.bbox, rn.bbox.moved(dx, dy)] + [b for _, b in shapes])
    check_extent(cell, bbox.width, bbox.height, LayoutError)

    top = render("block.tcl.j2", name=cell, about="Rp array left, Rn array right",
                 instances=instances, shapes=shapes, labels=labels)
    tcl = rp.tcl + rn.tcl + top
    cells = (f"{rp.name}_dev", rp.name, f"{rn.name}_dev", rn.name, cell)
    return Layout(cell=cell, tcl=tcl, cells=cells, bbox=bbox, pins=tuple(pins),
                  parts=((rp, 0.0, 0.0), (rn, dx, dy)))
