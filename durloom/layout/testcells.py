"""Test cells of the primitives: each primitive drawn alone at a size, with its own DRC and LVS
items in the sign-off (durloom design note, section 6)."""

from __future__ import annotations

from ..netlist import Subckt
from .array_netlist import array_from_netlist
from .record import Layout

__all__ = ["prim_res_array"]


def prim_res_array(cell: str, sub: Subckt, pattern: str) -> Layout:
    """res_array test cell: labels A and B between ports a0-a1 and b0-b1."""
    rec = array_from_netlist(sub, cell, pattern, dummies=1,
                             nets={"A": ("a0", "a1"), "B": ("b0", "b1")}, labels=True)
    return Layout(cell=cell, tcl=rec.tcl, cells=(f"{cell}_dev", cell), bbox=rec.bbox,
                  pins=rec.pins, parts=((rec, 0.0, 0.0),))
