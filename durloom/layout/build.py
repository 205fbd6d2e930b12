"""Lay out one cell from its schematic's netlist.

    python -m durloom.layout.build CELL --netlist build/netlist/CELL.spice --build build

Each cell maps to its generator here. The generator reads every device size from the netlist
(architecture, section 5) and chooses only the placement (pattern, dummies, wiring); LVS then
holds layout and schematic together. Exit 1 with a message on any failure.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ..netlist import NetlistError, Subckt, find_resistor, read_netlist
from .geometry import Box
from .magic import MagicError, run_magic
from .resarray import ArrayRecord, ResArrayError, res_array

__all__ = ["Layout", "GENERATORS", "prim_res_array", "build_cell", "main"]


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


def array_from_netlist(sub: Subckt, name: str, pattern: str, dummies: int, nets: dict,
                       labels: bool, bottom_order: tuple = ()) -> ArrayRecord:
    """A res_array whose labels are resistors of the schematic: label -> (net a, net b).
    Device, W, L, the number of units and series/parallel all come from the netlist."""
    found = {label: find_resistor(sub, a, b) for label, (a, b) in nets.items()}
    first = next(iter(found.values()))
    for label, res in found.items():
        if (res.model, res.w, res.l, res.body) != (first.model, first.w, first.l, first.body):
            raise LayoutError(
                f"{sub.name}: the resistors of one array must share device, W, L and body net; "
                f"{res.a}-{res.b} is {res.model} W={res.w} L={res.l} body {res.body}, "
                f"{first.a}-{first.b} is {first.model} W={first.w} L={first.l} body {first.body}")
        count = pattern.count(label)
        if len(res.units) != count:
            raise LayoutError(
                f"{sub.name}: the resistor {res.a}-{res.b} has {len(res.units)} units in the "
                f"schematic; the pattern {pattern} places {count} of label {label}")
    return res_array(
        name=name, device=first.model, w=first.w, l=first.l, pattern=pattern, dummies=dummies,
        connect={label: res.connect if len(res.units) > 1 else "series"
                 for label, res in found.items()},
        nets={label: (res.a, res.b) for label, res in found.items()},
        ring_net=first.body, bottom_order=bottom_order, labels=labels)


def prim_res_array(cell: str, sub: Subckt, pattern: str) -> Layout:
    """Test cell of the primitive: labels A and B between ports a0-a1 and b0-b1."""
    rec = array_from_netlist(sub, cell, pattern, dummies=1,
                             nets={"A": ("a0", "a1"), "B": ("b0", "b1")}, labels=True)
    return Layout(cell=cell, tcl=rec.tcl, cells=(f"{cell}_dev", cell), bbox=rec.bbox,
                  pins=rec.pins, parts=((rec, 0.0, 0.0),))


def _bridge(cell: str, sub: Subckt) -> Layout:
    from ..blocks.bridge import bridge_layout  # blocks import layout, not the other way round

    return bridge_layout(cell, sub)


GENERATORS = {
    "prim_res_array_2x4": lambda cell, sub: prim_res_array(cell, sub, "ABBA"),
    "prim_res_array_2x8": lambda cell, sub: prim_res_array(cell, sub, "ABBAABBA"),
    "bridge": _bridge,
}


def build_cell(cell: str, netlist: Path, build: Path) -> Layout:
    if cell not in GENERATORS:
        raise LayoutError(f"no layout generator for cell {cell!r}; known: {', '.join(GENERATORS)}")
    sub = read_netlist(netlist).subckt(cell)
    layout = GENERATORS[cell](cell, sub)
    ports = set(sub.ports)
    pinned = {pin.name for pin in layout.pins}
    if pinned != ports:
        raise LayoutError(f"{cell}: the layout labels {sorted(pinned)}, the schematic's ports "
                          f"are {sorted(ports)}")
    run_magic(cell, layout.tcl, list(layout.cells), build)
    return layout


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m durloom.layout.build", description=__doc__.split("\n\n")[0])
    parser.add_argument("cell")
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--build", default=Path("build"), type=Path)
    args = parser.parse_args(argv)
    try:
        layout = build_cell(args.cell, args.netlist, args.build)
    except (NetlistError, ResArrayError, LayoutError, MagicError, OSError) as err:
        print(f"durloom.layout.build: {args.cell}: {err}", file=sys.stderr)
        return 1
    b = layout.bbox
    print(f"{args.cell}: {b.width:.3f} x {b.height:.3f} um, "
          f"ports {' '.join(p.name for p in layout.pins)}; wrote {args.build}/gds/{args.cell}.gds")
    return 0


if __name__ == "__main__":
    # Run the imported module's main, not this __main__ copy, so that errors raised by the
    # blocks (which import durloom.layout.build) are the classes caught above.
    from durloom.layout.build import main as _main

    sys.exit(_main())
