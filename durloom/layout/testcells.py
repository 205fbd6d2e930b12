"""Test cells of the primitives."""

from __future__ import annotations

from ..netlist import Subckt
from .array_netlist import array_from_netlist
from .chopper4 import chopper4_from_netlist
from .diffpair_cc import diffpair_from_netlist
from .fet import fet_from_netlist, fet_rules
from .geometry import Box, snap, union
from .guard_ring import guard_ring
from .magic import render
from .mimcap_array import mimcap_from_netlist, unit_from_netlist
from .mirror_cascode import mirror_from_netlist
from .record import Layout, LayoutError
from .unit_rows import Placed

__all__ = ["prim_res_array", "prim_res_array_rdac", "prim_fet", "prim_guard_ring",
           "prim_diffpair_cc", "prim_mirror_cascode", "prim_chopper4", "prim_mimcap_array",
           "prim_mimcap_unit"]


def prim_res_array(cell: str, sub: Subckt, pattern: str) -> Layout:
    """res_array test cell: labels A and B between ports a0-a1 and b0-b1."""
    rec = array_from_netlist(sub, cell, pattern, dummies=1,
                             nets={"A": ("a0", "a1"), "B": ("b0", "b1")}, labels=True)
    return Layout(cell=cell, tcl=rec.tcl, cells=(f"{cell}_dev", cell), bbox=rec.bbox,
                  pins=rec.pins, parts=((rec, 0.0, 0.0),))


def prim_res_array_rdac(cell: str, sub: Subckt, pattern: str) -> Layout:
    """res_array test cell as an RDAC lays it out: every label of the pattern a series chain
    between its own ports, x0 to x1 for label X, so that its inner nets share packed rows."""
    labels = sorted(set(pattern))
    rec = array_from_netlist(sub, cell, pattern, dummies=1,
                             nets={c: (f"{c.lower()}0", f"{c.lower()}1") for c in labels},
                             labels=True)
    return Layout(cell=cell, tcl=rec.tcl, cells=(f"{cell}_dev", cell), bbox=rec.bbox,
                  pins=rec.pins, parts=((rec, 0.0, 0.0),))


def prim_fet(cell: str, sub: Subckt, gate: str, drain: str, source: str, dummies: int) -> Layout:
    """fet test cell: the schematic's one transistor between ports d, g, s and b."""
    rec = fet_from_netlist(sub, cell, dummies=dummies, gate=gate, drain=drain, source=source,
                           labels=True)
    return Layout(cell=cell, tcl=rec.tcl, cells=(f"{cell}_dev", cell), bbox=rec.bbox,
                  pins=rec.pins, parts=((rec, 0.0, 0.0),))


# The fet inside a ring test cell keeps this much room to the ring's innermost edge: more than
# tap to tap (0.27 µm, diff/tap.3) beyond the fet's own ring, and met1 to met1 (0.14 µm).
RING_CLEAR = 0.30


def prim_guard_ring(cell: str, sub: Subckt, kind: str, size: tuple, width: float,
                    pitch: float) -> Layout:
    """guard_ring test cell: a ring around a box of size (x, y) µm with the schematic's one
    transistor at its centre, whose body is the ring's net b.

    The sign-off's LVS refuses a schematic with no device, so the ring holds one: an nfet on the
    substrate in a ptap ring, a pfet in the n-well of an ntap ring. The fet brings its own ring
    (fet draws none without), on the same body net; only the guard ring's met1 is labelled b, so
    LVS finds b on the body only through the guard ring's contacts and the substrate or well."""
    rec = fet_from_netlist(sub, f"{cell}_fet", dummies=0, gate="top", drain="top",
                           source="bottom", labels=False)
    if rec.nets["body"] != "b":
        raise LayoutError(f"{cell}: the transistor's body is {rec.nets['body']!r}; in a guard "
                          "ring's test cell it is the ring's net b")
    polarity = "n" if kind == "ptap" else "p"
    if fet_rules(rec.device).polarity != polarity:
        raise LayoutError(f"{cell}: a {kind} ring holds a {polarity}fet (its body is what the ring "
                          f"taps); the schematic has {rec.device}")
    ring = guard_ring(f"{cell}_ring", kind, Box(0.0, 0.0, *size), width=width,
                      contact_pitch=pitch, net="b")
    dx = snap(ring.box.cx - rec.bbox.cx)
    dy = snap(ring.box.cy - rec.bbox.cy)
    placed = rec.bbox.moved(dx, dy)
    room = ring.inner.grown(-RING_CLEAR)
    if not (room.x0 <= placed.x0 and placed.x1 <= room.x1 and room.y0 <= placed.y0
            and placed.y1 <= room.y1):
        raise LayoutError(f"{cell}: the transistor ({rec.bbox.width} x {rec.bbox.height} µm) does "
                          f"not fit {RING_CLEAR} µm inside the ring's {ring.inner.width} x "
                          f"{ring.inner.height} µm")
    pins = [p.moved(dx, dy) for p in rec.pins if p.name != "b"] + [ring.pin()]
    shapes = [(p.layer, p.box) for p in pins]
    labels = [(p.name, p.layer, p.box) for p in pins]
    top = render("block.tcl.j2", name=cell, about=f"{kind} guard ring around one {rec.device}",
                 instances=[Placed(rec.name, dx, dy), Placed(ring.name, 0.0, 0.0)],
                 shapes=shapes, labels=labels)
    return Layout(cell=cell, tcl=rec.tcl + ring.tcl + top,
                  cells=(f"{rec.name}_dev", rec.name, ring.name, cell),
                  bbox=union([ring.bbox, placed]), pins=tuple(pins),
                  parts=((rec, dx, dy), (ring, 0.0, 0.0)))


def prim_diffpair_cc(cell: str, sub: Subckt, pattern: str, ring: bool = True) -> Layout:
    """diffpair_cc test cell: the schematic's two transistors between ports ga, gb, da, db, s
    and b, one dummy unit at each end of every row."""
    return diffpair_from_netlist(sub, cell, pattern, dummies=1, ring=ring).layout()


def prim_mirror_cascode(cell: str, sub: Subckt) -> Layout:
    """mirror_cascode test cell: the schematic's four transistors between ports iin, iout, s
    and b, the default pattern for the schematic's ratio, one dummy unit at each end of a row."""
    return mirror_from_netlist(sub, cell, dummies=1).layout()


def prim_mimcap_array(cell: str, sub: Subckt, pattern: str) -> Layout:
    """mimcap_array test cell: the schematic's two capacitors between ports a_top-a_bot and
    b_top-b_bot, a ring of dummy units, a p+ tap ring on vss."""
    return mimcap_from_netlist(sub, cell, pattern).layout()


def prim_mimcap_unit(cell: str, sub: Subckt) -> Layout:
    """One bare mimcap_array unit between ports top and bot, with its met4 over the top plate."""
    return unit_from_netlist(sub, cell)


def prim_chopper4(cell: str, sub: Subckt) -> Layout:
    """chopper4 test cell: the schematic's four switches between ports a, b, c, d on clocks phi1
    and phi2, bodies on vss, in the pattern 1243."""
    return chopper4_from_netlist(sub, cell).layout()
