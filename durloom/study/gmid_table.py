"""gm/ID table records and files."""

from __future__ import annotations

import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

__all__ = ["GmidError", "GmidDevice", "DEVICES", "CORNERS", "TEMPS", "W_FINGER", "QUANTITIES", "FORMAT", "Table",
           "table_json", "read_table", "table_from", "fet_device", "temp_tag", "run_name", "table_path"]

W_FINGER = 5.0                # µm, the tables' finger width
CORNERS = ("tt", "ss", "ff")
TEMPS = (-55.0, 27.0, 125.0)
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg")
FORMAT = 1                    # table.json's layout; a reader refuses any other


class GmidError(ValueError):
    """A table that is missing, garbled or asked for what it does not hold."""


@dataclass(frozen=True)
class GmidDevice:
    name: str          # short name, e.g. nfet_01v8
    subckt: str        # the kit's subcircuit
    polarity: str      # "n" or "p"
    l_min: float       # µm, the kit's least drawn L


DEVICES = {d.name: d for d in (
    GmidDevice("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 0.15),
    GmidDevice("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", 0.15),
    GmidDevice("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 0.15),
    GmidDevice("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 0.35),
)}


def fet_device(device: str) -> GmidDevice:
    """The record of a device the tables hold; another name is an error."""
    if device not in DEVICES:
        raise GmidError(f"device {device!r} is not one of {sorted(DEVICES)}")
    return DEVICES[device]


def temp_tag(temp: float) -> str:
    """-55 -> 'm55', 27 -> '27', as the specification names its corners."""
    if not math.isfinite(temp) or temp != round(temp):
        raise GmidError(f"temperature {temp!r} is not a whole number of degrees")
    return f"m{-int(temp)}" if temp < 0 else f"{int(temp)}"


def run_name(device: str, corner: str, temp: float) -> str:
    return f"{device}_{corner}_{temp_tag(temp)}"


def table_path(tables: str | os.PathLike, device: str, corner: str, temp: float) -> Path:
    return Path(tables) / run_name(device, corner, temp) / "table.json"


@dataclass(frozen=True)
class Table:
    """One device, section and temperature. Arrays are indexed [L, VSB, VDS, VGS]; SI units
    (A, S, F) for a finger of width w (µm); voltages are magnitudes."""

    device: str
    corner: str
    temp: float
    w: float
    l: tuple[float, ...]
    vsb: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    gmbs: np.ndarray
    cgg: np.ndarray
    source: dict          # generated_by, command, state, date, models, ngspice, read


def _rounded(a: np.ndarray):
    return json.loads(json.dumps(np.vectorize(lambda v: float(f"{v:.6e}"))(a).tolist()))


def table_json(table: Table) -> dict:
    out = {"format": FORMAT, **table.source, "device": table.device, "corner": table.corner, "temp": table.temp,
           "w": table.w, "nf": 1, "units": "A, S, F per finger of width w (um); voltages in V, magnitudes",
           "axes": "[l][vsb][vds][vgs]", "l": list(table.l), "vsb": table.vsb.tolist(),
           "vds": table.vds.tolist(), "vgs": table.vgs.tolist()}
    for q in QUANTITIES:
        out[q] = _rounded(getattr(table, q))
    return out


def _axis(data: dict, key: str, where: Path, least: int) -> np.ndarray:
    value = data.get(key)
    if not isinstance(value, list) or len(value) < least or not all(
            isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value):
        raise GmidError(f"{where}: axis {key!r} is not a list of at least {least} finite numbers")
    a = np.asarray(value, dtype=float)
    if np.any(np.diff(a) <= 0):
        raise GmidError(f"{where}: axis {key!r} is not strictly increasing")
    return a


def table_from(data: dict, where: Path) -> Table:
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise GmidError(f"{where}: not a gm/ID table of format {FORMAT}")
    device, corner, temp, w = data.get("device"), data.get("corner"), data.get("temp"), data.get("w")
    if device not in DEVICES or corner not in CORNERS:
        raise GmidError(f"{where}: device {device!r} or corner {corner!r} is not one of the tables'")
    if not isinstance(temp, (int, float)) or not math.isfinite(temp) or not isinstance(w, (int, float)) or not w > 0:
        raise GmidError(f"{where}: temperature {temp!r} or width {w!r} is not a number")
    l = _axis(data, "l", where, 1)
    vsb = _axis(data, "vsb", where, 1)
    vds = _axis(data, "vds", where, 2)
    vgs = _axis(data, "vgs", where, 3)
    if vsb[0] < 0 or vds[0] <= 0 or vgs[0] < 0:
        raise GmidError(f"{where}: an axis starts below its range (VSB >= 0, VDS > 0, VGS >= 0)")
    shape = (len(l), len(vsb), len(vds), len(vgs))
    arrays = {}
    for q in QUANTITIES:
        try:
            a = np.asarray(data.get(q))
        except (TypeError, ValueError):
            raise GmidError(f"{where}: {q} is not an array of numbers") from None
        # Numbers only: a value written as text or true/false would otherwise be read as one.
        if a.dtype.kind not in "fi":
            raise GmidError(f"{where}: {q} is not an array of numbers only (shape {a.shape}, kind {a.dtype.kind!r})")
        a = a.astype(float)
        if a.shape != shape:
            raise GmidError(f"{where}: {q} has shape {a.shape}, the axes ask for {shape}")
        if not np.all(np.isfinite(a)):
            raise GmidError(f"{where}: {q} holds a value that is not a finite number")
        arrays[q] = a
    for q in ("id", "gm", "gds", "cgg"):
        if np.any(arrays[q] <= 0):
            raise GmidError(f"{where}: {q} is not positive everywhere (garbled, or a sign flipped)")
    source = {k: data[k] for k in ("generated_by", "command", "state", "date", "models", "ngspice", "read", "run")
              if k in data}
    return Table(device, corner, float(temp), float(w), tuple(float(v) for v in l), vsb, vds, vgs,
                 source=source, **arrays)


def read_table(path: str | os.PathLike) -> Table:
    """Read and check one table.json. A missing file, text that is not JSON, a wrong shape, an axis
    out of order or a value that is not a finite positive number is a GmidError."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"gm/ID table {path} not found (make gmid writes the tables)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise GmidError(f"{path}: not a JSON file: {exc}") from None
    return table_from(data, path)
