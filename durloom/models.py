"""Repairs of the kit's model text that the project's decks load before the kit's library.

The diode rs repair. The kit's parasitic junctions pw2dn (isolated p-well to deep n-well: iso_pw,
the 16 V drain-extended FETs) and pd2nw (p+ diffusion to n-well: generic_pd) carry
`rs = {900*1e-12}` in their `.model diodeint` (libs.tech/combined/continuous/models_diodes.spice).
ngspice 45 divides that series resistance by the instance area, which the kit passes in µm² as a
plain number: about 1e-11 ohm for a resistor unit, a conductance near 1e11 S beside 100 kohm
resistors. The solution then breaks Kirchhoff's current law by microamperes at every terminal away
from 0 V, with SPARSE and with KLU (design review, "Met on the way: iso_pw breaks Kirchhoff's
current law"). A series resistance of 1e-11 ohm in a reverse-biased junction has no physical effect,
so the repair sets it to 0 and leaves every other line of the two subcircuits as the kit wrote it.

ngspice keeps the first definition of a subcircuit and ignores a later one with a warning
("redefinition of .subckt ..., ignored"). The repair file therefore takes effect only when it is
included before the kit's `.lib` line; `repair_include` gives that line. The file is generated at
run time from the kit under $PDK_ROOT and is never committed: no kit text is kept in the repository.

The cut is strict. A missing kit file, a missing or doubled subcircuit, or an rs line that is not
exactly the expected one, exactly once, raises DiodeRepairError: a changed kit must be looked at
again, not repaired blindly.
"""

from __future__ import annotations

import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from durloom import spice

__all__ = [
    "DiodeRepairError",
    "KIT_DIODE_FILE",
    "NEEDS_REPAIR",
    "REPAIRED_SUBCKTS",
    "RS_KIT",
    "RS_REPAIRED",
    "REPAIR_FILE",
    "DiodeCut",
    "kit_diode_file",
    "cut_subckt",
    "diode_rs_repair",
    "repair_include",
    "check_repair_taken",
]

KIT_DIODE_FILE = Path("libs.tech") / "combined" / "continuous" / "models_diodes.spice"
# The kit devices whose simulation needs the project's repairs, by model name: iso_pw and
# generic_pd hold the repaired diodes; xhigh_po's body has no TC and no noise in ngspice (its
# repair comes with the study's next issue, durloom design note, section 4). A bench on a cell
# that holds one of them runs through durloom.bench.repaired.
NEEDS_REPAIR = re.compile(r"^sky130_fd_pr__res_(iso_pw|xhigh_po\w*|generic_pd\w*)$", re.IGNORECASE)
REPAIRED_SUBCKTS = ("sky130_fd_pr__model__parasitic__diode_pw2dn",
                    "sky130_fd_pr__model__parasitic__diode_pd2nw")
RS_KIT = "+ rs = {900*1e-12}"
RS_REPAIRED = "+ rs = 0"
REPAIR_FILE = "diode_rs_repair.spice"

# Any statement line that sets rs (not trs, not a comment): the kit's rs line must be the only one.
_RS_ASSIGN = re.compile(r"(?<![\w.])rs\s*=", re.IGNORECASE)
# A deck line that loads the kit's models: `.lib` (the project's decks) or `.include` of a file
# under libs.tech (the sign-off's header).
_KIT_MODEL_LINE = re.compile(r"^\.lib\s|^\.include\s+\"?\S*/libs\.tech/", re.IGNORECASE)


class DiodeRepairError(spice.SpiceError):
    """The kit's diode text is not the one the repair was made for, or cannot be read."""


@dataclass(frozen=True)
class DiodeCut:
    """One subcircuit cut out of the kit file: its lines as written, and where the rs line sits."""

    name: str
    first_line: int          # 1-based line number of `.subckt` in the kit file
    lines: tuple[str, ...]   # `.subckt` to `.ends`, as in the kit file
    rs_index: int            # index into lines of the rs line


def kit_diode_file(root: str | os.PathLike | None = None, kit: str = "sky130A") -> Path:
    """The kit's models_diodes.spice: under `root`, else $PDK_ROOT. Missing is an error."""
    value = root if root is not None else os.environ.get("PDK_ROOT")
    if value is None or str(value).strip() == "":
        raise DiodeRepairError("PDK_ROOT is not set: the kit's diode models cannot be found")
    if not kit or "/" in kit or kit in (".", ".."):
        raise DiodeRepairError(f"kit name {kit!r} is not a folder name")
    path = Path(value) / kit / KIT_DIODE_FILE
    if not path.is_file():
        raise DiodeRepairError(f"kit diode models {path} not found (PDK_ROOT {value}, kit {kit})")
    return path


def cut_subckt(lines: list[str], name: str, source: str = "the kit file") -> DiodeCut:
    """The subcircuit `name` from `.subckt` to its `.ends`, checked for exactly one rs line."""
    start = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}(\s|$)", re.IGNORECASE)
    starts = [i for i, line in enumerate(lines) if start.match(line)]
    if not starts:
        raise DiodeRepairError(f"{source}: no subcircuit {name}")
    if len(starts) > 1:
        raise DiodeRepairError(f"{source}: subcircuit {name} is defined {len(starts)} times "
                               f"(lines {', '.join(str(i + 1) for i in starts)})")
    first = starts[0]
    end = None
    for i in range(first + 1, len(lines)):
        head = lines[i].split()
        if not head:
            continue
        word = head[0].lower()
        if word == ".subckt":
            raise DiodeRepairError(f"{source}: subcircuit {name} (line {first + 1}) has no .ends "
                                   f"before the next .subckt (line {i + 1})")
        if word == ".ends":
            if len(head) > 1 and head[1].lower() != name.lower():
                raise DiodeRepairError(f"{source}: subcircuit {name} (line {first + 1}) ends with "
                                       f"'{lines[i].strip()}' (line {i + 1})")
            end = i
            break
    if end is None:
        raise DiodeRepairError(f"{source}: subcircuit {name} (line {first + 1}) has no .ends")
    block = lines[first:end + 1]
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
    return DiodeCut(name=name, first_line=first + 1, lines=tuple(block), rs_index=index)


def diode_rs_repair(folder: str | os.PathLike, root: str | os.PathLike | None = None,
                    kit: str = "sky130A") -> Path:
    """Write `<folder>/diode_rs_repair.spice` from the kit's own diode models; return its path.

    The two subcircuits as the kit writes them, with only their rs line set to 0, below a header
    that says what changed, why, from which file, and that the file must come before the kit's
    `.lib` line in a deck.
    """
    source = kit_diode_file(root, kit)
    raw = source.read_bytes()
    text = raw.decode("utf-8", errors="replace")
    lines = text.splitlines()
    cuts = [cut_subckt(lines, name, str(source)) for name in REPAIRED_SUBCKTS]
    digest = hashlib.sha256(raw).hexdigest()
    out = [
        "* diode_rs_repair.spice: generated by durloom.models (diode_rs_repair); do not edit, do not commit.",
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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / REPAIR_FILE
    path.write_text("\n".join(out))
    return path


def repair_include(path: str | os.PathLike) -> str:
    """The deck line that loads the repair file; it must stand before the kit's `.lib` line."""
    path = Path(path).resolve()
    if not path.is_file():
        raise DiodeRepairError(f"repair file {path} not found: write it with diode_rs_repair first")
    if re.search(r"\s|\"", str(path)):
        raise DiodeRepairError(f"repair file path {path} holds a space or a quote, which a deck line cannot carry")
    return f".include {path}"


def check_repair_taken(deck: str, lines, include: str | None, where: str = "the run") -> None:
    """Raise unless a deck and ngspice's output show the repair in force (or, without it, the kit's card).

    In force means: the include line stands in the deck before its first `.lib` line, and ngspice
    reported both kit subcircuits as ignored redefinitions. ngspice's warning names the subcircuit,
    not the definition it kept, so the order in the deck is what decides; the warning shows that
    both definitions were read. Without the repair, neither warning may appear.
    """
    text = "\n".join(lines)
    found = {name: bool(re.search(rf"redefinition of \.subckt {re.escape(name)}\b.*ignored", text,
                                  re.IGNORECASE))
             for name in REPAIRED_SUBCKTS}
    statements = [line.strip() for line in deck.splitlines()]
    # The kit's models arrive by a `.lib` line (the project's decks) or by `.include` lines of the
    # kit's model files (the sign-off's header); the repair must come before the first of either.
    libs = [i for i, line in enumerate(statements) if _KIT_MODEL_LINE.match(line)]
    if include is None:
        if any(found.values()):
            raise DiodeRepairError(f"{where}: a diode subcircuit was redefined although the kit's card was asked for")
        return
    if include.strip() not in statements:
        raise DiodeRepairError(f"{where}: the deck does not hold the repair's line '{include.strip()}'")
    position = statements.index(include.strip())
    if not libs:
        raise DiodeRepairError(f"{where}: the deck loads no kit models (no .lib line and no .include of "
                               "a file under libs.tech)")
    if position > libs[0]:
        raise DiodeRepairError(f"{where}: the repair is not included before the kit's .lib line, so ngspice "
                               "keeps the kit's diode card")
    if not all(found.values()):
        missing = [name for name, ok in found.items() if not ok]
        raise DiodeRepairError(f"{where}: ngspice did not report the kit's {', '.join(missing)} as an ignored "
                               "redefinition; the repair may not be in force")
