"""Repair files in a deck."""

from __future__ import annotations

import os
import re
from pathlib import Path

from durloom.models.cut import ModelRepairError

__all__ = ["KIT_MODEL_LINE", "KIT_RESISTOR_LINE", "KIT_LIBRARY_LINE", "repair_include", "kit_resistor_lines",
           "leave_out_kit_resistors", "redefinition_reported", "check_position", "check_redefined"]

# A deck line that loads the kit's models: `.lib` (the project's decks) or `.include` of a file
# under libs.tech (the sign-off's header).
KIT_MODEL_LINE = re.compile(r"^\.lib\s|^\.include\s+\"?\S*/libs\.tech/", re.IGNORECASE)
# The lines that load the kit's resistor models: an include of its models_resistors.spice (the
# sign-off's header), or a section of the kit's combined library, which includes it.
KIT_RESISTOR_LINE = re.compile(r"^\.include\s+\"?\S*/libs\.tech/\S*/models_resistors\.spice\"?\s*$", re.IGNORECASE)
KIT_LIBRARY_LINE = re.compile(r"^\.lib\s+\"?\S*/libs\.tech/combined/sky130\.lib\.spice\"?\s", re.IGNORECASE)
LEFT_OUT = "* durloom.models: the kit's resistor models are left out here; the repair file replaces them: "


def repair_include(path: str | os.PathLike) -> str:
    """The deck line that loads a repair file; it must stand before the kit's models (its `.lib`
    line or first model file)."""
    path = Path(path).resolve()
    if not path.is_file():
        raise ModelRepairError(f"repair file {path} not found: write it with diode_rs_repair, "
                               "body_repair or model_repairs first")
    if re.search(r"\s|\"", str(path)):
        raise ModelRepairError(f"repair file path {path} holds a space or a quote, which a deck line cannot carry")
    return f".include {path}"


def kit_resistor_lines(deck: str) -> list[int]:
    """0-based indices of the deck's lines that load the kit's resistor models."""
    return [i for i, line in enumerate(deck.splitlines())
            if KIT_RESISTOR_LINE.match(line.strip()) or KIT_LIBRARY_LINE.match(line.strip())]


def leave_out_kit_resistors(text: str, error: type[ModelRepairError] = ModelRepairError) -> str:
    """`text` (a model header such as the sign-off's) with its one line that includes the kit's
    models_resistors.spice turned into a comment. It must hold exactly one
    such line, and no section of the kit's combined library (which would bring the file anyway)."""
    lines = text.splitlines()
    libraries = [i for i, line in enumerate(lines) if KIT_LIBRARY_LINE.match(line.strip())]
    if libraries:
        raise error(f"line {libraries[0] + 1} loads a section of the kit's combined library, which brings "
                    "its models_resistors.spice; give the section's lines instead (durloom.models.model_lines)")
    found = [i for i, line in enumerate(lines) if KIT_RESISTOR_LINE.match(line.strip())]
    if len(found) != 1:
        raise error(f"{len(found)} lines include the kit's models_resistors.spice, not one: "
                    "cannot leave the kit's resistor models out")
    lines[found[0]] = LEFT_OUT + lines[found[0]].strip()
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def redefinition_reported(text: str, name: str) -> bool:
    """Whether ngspice's output `text` reports the kit's `name` as an ignored redefinition."""
    # \b after the name: xhigh_po's warning must not be read from xhigh_po_1p41's.
    return bool(re.search(rf"redefinition of \.subckt {re.escape(name)}\b.*ignored", text, re.IGNORECASE))


def check_position(deck: str, include: str, where: str = "the run",
                   error: type[ModelRepairError] = ModelRepairError) -> None:
    """Raise unless the deck holds the include line, loads kit models, and the include stands
    before its first line that loads them."""
    statements = [line.strip() for line in deck.splitlines()]
    if include.strip() not in statements:
        raise error(f"{where}: the deck does not hold the repair's line '{include.strip()}'")
    position = statements.index(include.strip())
    # The kit's models arrive by a `.lib` line (the project's decks) or by `.include` lines of the
    # kit's model files (the sign-off's header); the repair must come before the first of either.
    libs = [i for i, line in enumerate(statements) if KIT_MODEL_LINE.match(line)]
    if not libs:
        raise error(f"{where}: the deck loads no kit models (no .lib line and no .include of "
                    "a file under libs.tech)")
    if position > libs[0]:
        raise error(f"{where}: the repair is not included before the kit's .lib line (or its first "
                    "model file), so ngspice keeps the kit's own subcircuits")


def check_redefined(deck: str, lines, include: str | None, subckts, where: str = "the run",
                    error: type[ModelRepairError] = ModelRepairError) -> None:
    """Raise unless a deck and ngspice's output show a redefining repair of `subckts` in force (or,
    without the repair, the kit's cards: `include` None).

    In force means: the include line stands in the deck before its first line that loads the
    kit's models (check_position), and ngspice reported each of `subckts` as an ignored
    redefinition. ngspice's warning names the subcircuit, not the definition it kept, so the order
    in the deck is what decides; the warning shows that both definitions were read. Without the
    repair, none of the warnings may appear.
    """
    names = tuple(subckts)
    if not names:
        raise error(f"{where}: no repaired subcircuit named to check")
    text = "\n".join(lines)
    found = {name: redefinition_reported(text, name) for name in names}
    if include is None:
        redefined = [name for name, ok in found.items() if ok]
        if redefined:
            raise error(f"{where}: {', '.join(redefined)} redefined although the kit's card was asked for")
        return
    check_position(deck, include, where, error)
    missing = [name for name, ok in found.items() if not ok]
    if missing:
        raise error(f"{where}: ngspice did not report the kit's {', '.join(missing)} as an ignored "
                    "redefinition; the repair may not be in force")
