"""Layout record and its error."""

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
