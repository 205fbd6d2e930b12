"""Batch ngspice runs."""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

__all__ = [
    "SpiceError",
    "SpiceRun",
    "SPICEINIT",
    "pdk_root",
    "model_library",
    "lib_statement",
    "run_deck",
    "read_wrdata",
    "read_values",
]

# One thread per run (the workers share the cores); hsa as the kit's own spinit asks, so that
# the kit's models read as written.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# A hang guard only: no result here depends on time. A study deck takes about 8 s.
WATCHDOG_S = 600.0

# Lines that mean ngspice did not do what the deck asked. Warnings (e.g. the kit's diodes'
# "IKR too small", "unrecognized parameter (tref) - ignored") are kept but are not errors.
_ERROR_LINE = re.compile(
    r"\berror\b|\berr:|fatal|aborted|singular matrix|no convergence|timestep too small|"
    r"iteration limit|stepping failed|cannot compute|could not find|not found|no such vector|"
    r"no such plot|unknown subckt|unknown model|simulation interrupted|can't find|"
    r"is not a valid|not converge|not available|checkvalid",
    re.IGNORECASE,
)
_WARNING_LINE = re.compile(r"^\s*warning\b|ignored", re.IGNORECASE)
_SECTION = re.compile(r"^[a-z][a-z0-9_]*$")


class SpiceError(RuntimeError):
    """ngspice failed, or its results are missing, truncated or garbled."""


@dataclass(frozen=True)
class SpiceRun:
    """One finished ngspice run: where it ran and what it said."""

    name: str
    run_dir: Path
    deck: Path
    log: Path
    warnings: tuple[str, ...]


def pdk_root(root: str | os.PathLike | None = None) -> Path:
    """The kit's root folder: the argument, else $PDK_ROOT. Missing or unset is an error."""
    value = root if root is not None else os.environ.get("PDK_ROOT")
    if value is None or str(value).strip() == "":
        raise SpiceError("PDK_ROOT is not set: the kit's model library cannot be found")
    path = Path(value)
    if not path.is_dir():
        raise SpiceError(f"PDK_ROOT {path} is not a folder")
    return path


def model_library(section: str, root: str | os.PathLike | None = None, kit: str = "sky130A") -> Path:
    """The kit's combined model library, checked to exist and to hold `.lib <section>`."""
    if not _SECTION.match(section or ""):
        raise SpiceError(f"model section {section!r} is not a section name")
    path = pdk_root(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"model file {path} not found (PDK_ROOT {pdk_root(root)}, kit {kit})")
    text = path.read_text(errors="replace")
    if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise SpiceError(f"model file {path} has no section {section!r}")
    return path


def lib_statement(section: str, root: str | os.PathLike | None = None, kit: str = "sky130A") -> str:
    """The deck line that loads one section of the kit's combined library."""
    return f".lib {model_library(section, root, kit)} {section}"


def run_deck(deck: str, run_dir: str | os.PathLike, name: str = "deck",
             ngspice: str = "ngspice", watchdog_s: float = WATCHDOG_S) -> SpiceRun:
    """Run one deck in batch in `run_dir` (created; one folder per worker) and check its output.

    The deck's own result files are read afterwards with read_wrdata or read_values. Raises
    SpiceError on a non-zero exit, an error line, a missing executable or a hang.
    """
    if not re.match(r"^[A-Za-z0-9_.-]+$", name):
        raise SpiceError(f"run name {name!r} is not a plain file name")
    folder = Path(run_dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    try:
        proc = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, capture_output=True,
                              text=True, errors="replace", timeout=watchdog_s,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as exc:
        raise SpiceError(f"ngspice executable {ngspice!r} not found") from exc
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"ngspice run {deck_path} did not end within {watchdog_s:.0f} s") from exc
    log_path.write_text(f"# stdout\n{proc.stdout}\n# stderr\n{proc.stderr}\n")
    lines = (proc.stdout + "\n" + proc.stderr).splitlines()
    errors = [line.strip() for line in lines if _ERROR_LINE.search(line)]
    if proc.returncode != 0 or errors:
        shown = "; ".join(dict.fromkeys(errors)) or "no error line"
        raise SpiceError(f"ngspice run {deck_path} failed (exit {proc.returncode}): {shown[:800]}"
                         f" (log: {log_path})")
    warnings = tuple(dict.fromkeys(line.strip() for line in lines if _WARNING_LINE.search(line)))
    return SpiceRun(name=name, run_dir=folder, deck=deck_path, log=log_path, warnings=warnings)


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{where}: {text!r} is not a finite number")
    return value


def read_wrdata(path: str | os.PathLike, names: list[str] | tuple[str, ...], rows: int) -> dict[str, np.ndarray]:
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames.

    The header must name the scale and then exactly `names`; exactly `rows` rows follow, each
    with 1 + len(names) finite numbers. Returns {"scale": ..., name: ...} as float arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"result file {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"result file {path} is empty")
    header = lines[0].split()
    if len(header) != len(names) + 1 or [h.lower() for h in header[1:]] != [n.lower() for n in names]:
        raise SpiceError(f"{path}: header {header} does not name the scale and {list(names)}")
    body = lines[1:]
    if len(body) != rows:
        raise SpiceError(f"{path}: {len(body)} data rows where {rows} were expected (truncated?)")
    data = np.empty((rows, len(names) + 1))
    for i, line in enumerate(body):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise SpiceError(f"{path}, row {i + 1}: {len(fields)} fields where {len(names) + 1} were expected")
        for j, text in enumerate(fields):
            data[i, j] = _number(text, f"{path}, row {i + 1}")
    result = {"scale": data[:, 0]}
    for j, name in enumerate(names):
        result[name] = data[:, j + 1]
    return result


def read_values(path: str | os.PathLike, names: list[str] | tuple[str, ...]) -> dict[str, float]:
    """Read `name = value` lines (ngspice `print a b > file`); each name exactly once, no others."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"result file {path} is missing")
    found: dict[str, float] = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.match(r"^\s*([A-Za-z_][\w.#()]*)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise SpiceError(f"{path}, line {number}: {line.strip()!r} is not 'name = value'")
        key = match.group(1).lower()
        if key in found:
            raise SpiceError(f"{path}, line {number}: {key} given twice")
        found[key] = _number(match.group(2), f"{path}, line {number}")
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SpiceError(f"{path}: no value for {missing} (truncated?)")
    extra = sorted(set(found) - {n.lower() for n in names})
    if extra:
        raise SpiceError(f"{path}: unexpected values {extra}")
    return {n: found[n.lower()] for n in names}
