"""The record that every cell generator returns, and the error it raises.

A generator is a function of the cell's name and its schematic subcircuit (durloom design note,
section 5); it returns a Layout: the Magic Tcl that draws the cell and every cell below it, the
cells to save (the top last), the bounding box and the labelled pins.
"""

from __future__ import annotations

from dataclasses import dataclass

from .geometry import Box

__all__ = ["Layout", "LayoutError"]


@dataclass(frozen=True)
class Layout:
    cell: str
    tcl: str          # Magic Tcl drawing every cell below
    cells: tuple      # cells to save, the top cell last
    bbox: Box
    pins: tuple
    parts: tuple = ()  # records of the primitives placed, with their offsets (record, dx, dy)


class LayoutError(ValueError):
    """The netlist and the generator disagree, or a parameter cannot be drawn."""
