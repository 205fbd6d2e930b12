"""Diode rs repair."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from durloom.models.cut import DiodeRepairError, cut_block, kit_file, read_kit, write_generated
from durloom.models.deck import check_redefined

__all__ = [
    "DiodeRepairError",
    "KIT_DIODE_FILE",
    "REPAIRED_SUBCKTS",
    "RS_KIT",
    "RS_REPAIRED",
    "REPAIR_FILE",
    "DiodeCut",
    "kit_diode_file",
    "cut_subckt",
    "diode_section",
    "diode_rs_repair",
    "check_repair_taken",
]

KIT_DIODE_FILE = Path("libs.tech") / "combined" / "continuous" / "models_diodes.spice"
REPAIRED_SUBCKTS = ("sky130_fd_pr__model__parasitic__diode_pw2dn",
                    "sky130_fd_pr__model__parasitic__diode_pd2nw")
RS_KIT = "+ rs = {900*1e-12}"
RS_REPAIRED = "+ rs = 0"
REPAIR_FILE = "diode_rs_repair.spice"

# Any statement line that sets rs (not trs, not a comment): the kit's rs line must be the only one.
_RS_ASSIGN = re.compile(r"(?<![\w.])rs\s*=", re.IGNORECASE)


@dataclass(frozen=True)
class DiodeCut:
    """One subcircuit cut out of the kit file: its lines as written, and where the rs line sits."""

    name: str
    first_line: int          # 1-based line number of `.subckt` in the kit file
    lines: tuple[str, ...]   # `.subckt` to `.ends`, as in the kit file
    rs_index: int            # index into lines of the rs line


def kit_diode_file(root: str | os.PathLike | None = None, kit: str = "sky130A") -> Path:
    """The kit's models_diodes.spice: under `root`, else $PDK_ROOT. Missing is an error."""
    return kit_file(KIT_DIODE_FILE, "diode models", root, kit, DiodeRepairError)


def cut_subckt(lines: list[str], name: str, source: str = "the kit file") -> DiodeCut:
    """The subcircuit `name` from `.subckt` to its `.ends`, checked for exactly one rs line."""
    first, block = cut_block(lines, name, source, DiodeRepairError)
    # Comments (whole-line '*' and trailing ';') cannot set rs; every other mention counts.
    setting = [i for i, line in enumerate(block)
               if not line.lstrip().startswith("*") and _RS_ASSIGN.search(line.split(";", 1)[0])]
    if len(setting) != 1:
        where = ", ".join(str(first + i + 1) for i in setting) or "none"
        raise DiodeRepairError(f"{source}: subcircuit {name} sets rs on {len(setting)} lines (lines {where}), "
                               f"not once as '{RS_KIT}': the kit has changed; look at the repair again")
    index = setting[0]
    if block[index].strip() != RS_KIT:
        raise DiodeRepairError(f"{source}, line {first + index + 1}: subcircuit {name} sets "
                               f"'{block[index].strip()}', not '{RS_KIT}': the kit has changed; "
                               "look at the repair again")
    return DiodeCut(name=name, first_line=first + 1, lines=block, rs_index=index)


def diode_section(root: str | os.PathLike | None = None, kit: str = "sky130A") -> list[str]:
    """The diode repair's lines below the file's title: what changed, why, and the two subcircuits."""
    source = kit_diode_file(root, kit)
    digest, lines = read_kit(source)
    cuts = [cut_subckt(lines, name, str(source)) for name in REPAIRED_SUBCKTS]
    out = [
        f"* From the kit file {source}",
        f"* (sha256 {digest}).",
        "* What changed: in the subcircuits " + " and ".join(REPAIRED_SUBCKTS) + ",",
        f"* the line '{RS_KIT}' of their .model diodeint reads '{RS_REPAIRED}'. Every other line is the kit's.",
        "* Why: ngspice 45 divides that rs by the instance area, which the kit gives in um^2 as a plain",
        "* number: about 1e-11 ohm, a conductance near 1e11 S beside 100 kohm resistors. The solution then",
        "* breaks Kirchhoff's current law by microamperes at any terminal away from 0 V (SPARSE and KLU).",
        "* A series resistance of 1e-11 ohm in a reverse-biased junction has no physical effect.",
        "* Use: include this file BEFORE the kit's .lib line. ngspice keeps the first definition of a",
        "* subcircuit and ignores the kit's later one ('redefinition of .subckt ..., ignored').",
        "* The corner parameters the subcircuits name (sw_pw_dnw_cj and others) still come from the kit's",
        "* section, so one file serves every section.",
        "",
    ]
    for cut in cuts:
        out.append(f"* {cut.name}: kit file lines {cut.first_line} to {cut.first_line + len(cut.lines) - 1}; "
                   f"line {cut.first_line + cut.rs_index} changed.")
        block = list(cut.lines)
        block[cut.rs_index] = RS_REPAIRED
        out.extend(block)
        out.append("")
    return out


def diode_rs_repair(folder: str | os.PathLike, root: str | os.PathLike | None = None,
                    kit: str = "sky130A") -> Path:
    """Write `<folder>/diode_rs_repair.spice` from the kit's own diode models; return its path.

    The two subcircuits as the kit writes them, with only their rs line set to 0, below a header
    that says what changed, why, from which file, and that the file must come before the kit's
    `.lib` line in a deck.
    """
    section = diode_section(root, kit)
    title = f"* {REPAIR_FILE}: generated by durloom.models (diode_rs_repair); do not edit, do not commit."
    return write_generated(folder, REPAIR_FILE, [title, *section])


def check_repair_taken(deck: str, lines, include: str | None, where: str = "the run") -> None:
    """Raise unless a deck and ngspice's output show the diode repair in force (or, without it,
    the kit's card): ngspice reported both diode subcircuits as ignored redefinitions, the repair
    included before the kit's first model line (durloom.models.deck.check_redefined)."""
    check_redefined(deck, lines, include, REPAIRED_SUBCKTS, where, DiodeRepairError)
