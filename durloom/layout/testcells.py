"""Test cells of the primitives: each primitive drawn alone at a size, with its own DRC and LVS
items in the sign-off (durloom design note, section 6)."""

from __future__ import annotations

from ..netlist import Subckt
from .array_netlist import array_from_netlist
from .fet import fet_from_netlist
from .record import Layout

__all__ = ["prim_res_array", "prim_res_array_rdac", "prim_fet"]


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
