"""The one registry of cells: every cell that the project lays out, mapped to its generator.

A generator takes the cell's name and its schematic subcircuit and returns a Layout
(durloom.layout.record); the Makefile's cell lists and signoff/frontend.toml's [library] name the
same cells (a test holds the three together).
"""

from __future__ import annotations

from .blocks.bridge import bridge_layout
from .layout.testcells import prim_res_array

__all__ = ["GENERATORS"]

GENERATORS = {
    "prim_res_array_2x4": lambda cell, sub: prim_res_array(cell, sub, "ABBA"),
    "prim_res_array_2x8": lambda cell, sub: prim_res_array(cell, sub, "ABBAABBA"),
    "bridge": bridge_layout,
}
