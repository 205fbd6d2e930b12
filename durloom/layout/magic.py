"""Magic script rendering and batch runs."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2

__all__ = ["MagicError", "render", "run_magic", "MagicRun", "magic_rcfile"]

TEMPLATES = Path(__file__).with_name("templates")

_ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


class MagicError(RuntimeError):
    """Magic failed, complained, or left an output missing."""


def render(template: str, **context) -> str:
    try:
        return _ENV.get_template(template).render(**context)
    except jinja2.TemplateError as err:
        raise MagicError(f"template {template}: {err}") from None


def magic_rcfile() -> Path:
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"kit's magicrc not found at {rc} (is PDK_ROOT set?)")
    return rc


# Lines Magic prints on every clean run that match the error pattern below.
_HARMLESS = [
    re.compile(r"^The following types are not handled by extraction"),
    re.compile(r"^\s*ubm\s*$"),
    re.compile(r"^Magic error: writing out-of-date timestamp"),
    re.compile(r"^WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9"),
]
_SUSPECT = re.compile(
    r"error|couldn't|could not|can't|cannot|unrecognized|unknown|not found|must be at least|"
    r"illegal|invalid|bad |no such|warning",
    re.IGNORECASE)


@dataclass(frozen=True)
class MagicRun:
    cell: str
    run_dir: Path
    script: Path
    log: Path
    mag: Path
    gds: Path
    seconds: float


def run_magic(cell: str, body: str, cells: list, build: Path, timeout_s: float = 600) -> MagicRun:
    """Run `body` (Magic Tcl that draws `cells`, the top cell last) and write the views.

    The time-out only stops a hung Magic; it is not a limit on the design.
    """
    # absolute(), not resolve(): a build folder that is a link must be written through the link.
    build = Path(build).absolute()
    run_dir = build / "cells" / cell
    mag_dir = build / "mag"
    gds_dir = build / "gds"
    for folder in (run_dir, mag_dir, gds_dir):
        folder.mkdir(parents=True, exist_ok=True)
    if not cells or cells[-1] != cell:
        raise MagicError(f"{cell}: the list of cells to save must end with the top cell")
    mag = mag_dir / f"{cell}.mag"
    gds = gds_dir / f"{cell}.gds"
    stale = [mag_dir / f"{c}.mag" for c in cells] + [gds]
    for path in stale:
        if path.exists():
            path.unlink()
    script = run_dir / f"{cell}.tcl"
    script.write_text(render("cell.tcl.j2", cell=cell, body=body, cells=cells,
                             mag_dir=str(mag_dir), gds=str(gds)))
    log = run_dir / "magic.log"
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), script.name]
    start = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True,
                              timeout=timeout_s, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MagicError(f"{cell}: Magic did not finish in {timeout_s} s; log in {run_dir}") from None
    seconds = time.monotonic() - start
    log.write_text(f"$ {' '.join(cmd)}\n# exit {proc.returncode}\n--- stdout\n{proc.stdout}"
                   f"--- stderr\n{proc.stderr}")
    complaints = []
    for line in (proc.stdout + "\n" + proc.stderr).splitlines():
        if _SUSPECT.search(line) and not any(p.search(line) for p in _HARMLESS):
            complaints.append(line.strip())
    if proc.returncode != 0:
        detail = "; ".join(complaints[-5:]) or proc.stderr.strip()[-500:]
        raise MagicError(f"{cell}: Magic exited {proc.returncode}: {detail} (log: {log})")
    if complaints:
        raise MagicError(f"{cell}: Magic complained: " + "; ".join(complaints[:8]) + f" (log: {log})")
    missing = [str(p) for p in [mag_dir / f"{c}.mag" for c in cells] + [gds] if not p.is_file()]
    if missing:
        raise MagicError(f"{cell}: Magic wrote no {', '.join(missing)} (log: {log})")
    return MagicRun(cell=cell, run_dir=run_dir, script=script, log=log, mag=mag, gds=gds,
                    seconds=seconds)
