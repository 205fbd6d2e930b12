"""Plate coupling of a MIM unit's extraction."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from durloom.netlist import NetlistError, logical_lines, parse_value

__all__ = ["CouplingError", "DEVICE", "plate_coupling", "main"]

DEVICE = "sky130_fd_pr__cap_mim_m3_1"


class CouplingError(ValueError):
    """An extracted netlist whose unit or capacitors cannot be read."""


def _subckt_lines(text: str, cell: str) -> list[str]:
    lines, inside, found = [], False, False
    try:
        for _, line in logical_lines(text, cell):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                if found:
                    raise CouplingError(f"subcircuit {cell} is defined twice")
                inside = found = True
            elif inside and head == ".ends":
                inside = False
            elif inside:
                lines.append(line)
    except NetlistError as err:
        raise CouplingError(str(err)) from None
    if not found:
        raise CouplingError(f"no subcircuit {cell}")
    if inside:
        raise CouplingError(f"subcircuit {cell} has no .ends")
    return lines


def plate_coupling(text: str, cell: str) -> float:
    """Farads of the extraction's own capacitors between the plates of the cell's one unit."""
    lines = _subckt_lines(text, cell)
    units = [line.split() for line in lines
             if line[0] in "Xx" and any(w.lower() == DEVICE for w in line.split()[1:])]
    if len(units) != 1:
        raise CouplingError(f"{cell}: {len(units)} {DEVICE} devices; one unit expected")
    words = units[0]
    model_at = [w.lower() for w in words].index(DEVICE)
    if model_at != 3:
        raise CouplingError(f"{cell}: garbled device line {' '.join(words)!r}")
    plates = {words[1], words[2]}
    if len(plates) != 2:
        raise CouplingError(f"{cell}: the unit's plates are shorted ({words[1]})")
    total = 0.0
    for line in lines:
        if line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise CouplingError(f"{cell}: garbled capacitor line {line!r}")
        if {fields[1], fields[2]} != plates:
            continue
        try:
            value = parse_value(fields[3])
        except NetlistError as err:
            raise CouplingError(f"{cell}: {fields[0]}: {err}") from None
        if value < 0:
            raise CouplingError(f"{cell}: {fields[0]} is negative ({fields[3]})")
        total += value
    return total


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m durloom.bench.mimcap_coupling",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path,
                        help="extracted netlist (default: cells.spice of the sign-off's run folder)")
    args = parser.parse_args(argv)

    # Find the netlist that the run simulated
    netlist = args.netlist
    if netlist is None:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("mimcap_coupling: no --netlist and no SIGNOFF_DIR", file=sys.stderr)
            return 1
        netlist = Path(run_dir) / "cells.spice"

    # Sum the capacitors between the plates
    try:
        farads = plate_coupling(netlist.read_text(), args.cell)
    except (OSError, CouplingError) as err:
        print(f"mimcap_coupling: {netlist}: {err}", file=sys.stderr)
        return 1
    print(f"coupling_ff = {farads * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
