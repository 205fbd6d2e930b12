"""Lay out one cell from its netlist."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..cells import GENERATORS
from ..netlist import NetlistError, read_netlist
from .limits import check_extent
from .magic import MagicError, run_magic
from .record import Layout, LayoutError
from .resarray import ResArrayError

__all__ = ["build_cell", "main"]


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
    check_extent(f"{cell}: the layout", layout.bbox.width, layout.bbox.height, LayoutError)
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
    sys.exit(main())
