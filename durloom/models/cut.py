"""Strict cut of the kit's model text."""

from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from durloom import spice

__all__ = ["ModelRepairError", "DiodeRepairError", "kit_file", "read_kit", "cut_block",
           "statements", "write_generated"]


class ModelRepairError(spice.SpiceError):
    """The kit's model text is not the one a repair was made for, cannot be read, or a repair is
    not in force in a run."""


# The name the diode repair's callers have always caught: every repair error is one, so a study
# or a bench that catches it also stops on a resistor body repair's error.
DiodeRepairError = ModelRepairError


def kit_file(relative: str | os.PathLike, what: str, root: str | os.PathLike | None = None,
             kit: str = "sky130A", error: type[ModelRepairError] = ModelRepairError) -> Path:
    """`<root>/<kit>/<relative>` (root else $PDK_ROOT), which must exist; `what` names it in errors."""
    value = root if root is not None else os.environ.get("PDK_ROOT")
    if value is None or str(value).strip() == "":
        raise error(f"PDK_ROOT is not set: the kit's {what} cannot be found")
    if not kit or "/" in kit or kit in (".", ".."):
        raise error(f"kit name {kit!r} is not a folder name")
    path = Path(value) / kit / relative
    if not path.is_file():
        raise error(f"kit {what} {path} not found (PDK_ROOT {value}, kit {kit})")
    return path


def read_kit(path: Path) -> tuple[str, list[str]]:
    """(sha256 of the file's bytes, its lines)."""
    raw = path.read_bytes()
    return hashlib.sha256(raw).hexdigest(), raw.decode("utf-8", errors="replace").splitlines()


def cut_block(lines: list[str], name: str, source: str = "the kit file",
              error: type[ModelRepairError] = ModelRepairError) -> tuple[int, tuple[str, ...]]:
    """(0-based index of `.subckt name`, its lines to `.ends`): defined exactly once, and ended."""
    start = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}(\s|$)", re.IGNORECASE)
    starts = [i for i, line in enumerate(lines) if start.match(line)]
    if not starts:
        raise error(f"{source}: no subcircuit {name}")
    if len(starts) > 1:
        raise error(f"{source}: subcircuit {name} is defined {len(starts)} times "
                    f"(lines {', '.join(str(i + 1) for i in starts)})")
    first = starts[0]
    for i in range(first + 1, len(lines)):
        head = lines[i].split()
        if not head:
            continue
        word = head[0].lower()
        if word == ".subckt":
            raise error(f"{source}: subcircuit {name} (line {first + 1}) has no .ends "
                        f"before the next .subckt (line {i + 1})")
        if word == ".ends":
            if len(head) > 1 and head[1].lower() != name.lower():
                raise error(f"{source}: subcircuit {name} (line {first + 1}) ends with "
                            f"'{lines[i].strip()}' (line {i + 1})")
            return first, tuple(lines[first:i + 1])
    raise error(f"{source}: subcircuit {name} (line {first + 1}) has no .ends")


def statements(block: tuple[str, ...] | list[str]) -> list[tuple[int, ...]]:
    """Each statement of a cut as the indices of its lines: a line and its `+` continuations.

    Blank lines and whole-line `*` comments belong to no statement (ngspice drops them before it
    joins continuations), so a continuation may follow one.
    """
    found: list[list[int]] = []
    for i, line in enumerate(block):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            found[-1].append(i)
        else:
            found.append([i])
    return [tuple(indices) for indices in found]


def write_generated(folder: str | os.PathLike, name: str, lines: list[str]) -> Path:
    """Write `<folder>/<name>` (folder made); the caller has checked everything before."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("\n".join(lines))
    return path
