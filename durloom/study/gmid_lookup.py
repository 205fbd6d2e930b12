"""Lookups in the gm/ID tables."""

from __future__ import annotations

import math
import os
from dataclasses import dataclass

import numpy as np

from durloom.study.gmid import GmidError, Table, read_table, table_path

__all__ = ["OperatingPoint", "Curve", "curve", "gm_id_range", "at_gm_id", "at_id_w", "at_vgs", "load_table"]


@dataclass(frozen=True)
class Curve:
    """One table's curves over VGS at one L, VDS and VSB, per µm of width."""

    table: Table
    l: float
    vds: float
    vsb: float
    vgs: np.ndarray
    id_w: np.ndarray     # A/µm
    gm_w: np.ndarray     # S/µm
    gds_w: np.ndarray    # S/µm
    gmbs_w: np.ndarray   # S/µm
    cgg_w: np.ndarray    # F/µm


@dataclass(frozen=True)
class OperatingPoint:
    device: str
    corner: str
    temp: float          # °C
    l: float             # µm
    vds: float           # V (magnitude)
    vsb: float           # V (magnitude)
    vgs: float           # V (magnitude)
    gm_id: float         # S/A
    id_w: float          # A/µm
    gm_w: float          # S/µm
    gds_w: float         # S/µm
    gmbs_w: float        # S/µm
    cgg_w: float         # F/µm
    gm_gds: float
    ft: float            # Hz, gm / (2π Cgg)


def load_table(tables: str | os.PathLike, device: str, corner: str, temp: float) -> Table:
    """The table of one device, section and temperature under `tables` (e.g. build/gmid), checked
    to be the one asked for."""
    path = table_path(tables, device, corner, temp)
    table = read_table(path)
    if (table.device, table.corner, table.temp) != (device, corner, float(temp)):
        raise GmidError(f"{path} holds {table.device} {table.corner} {table.temp:g} °C, not {device} {corner} {temp:g} °C")
    return table


def _bracket(axis: np.ndarray, value: float, what: str, table: Table) -> tuple[int, float]:
    if not math.isfinite(value) or value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
        raise GmidError(f"{table.device} {table.corner} {table.temp:g} °C: {what} {value:g} V is outside the "
                        f"table's {axis[0]:g} … {axis[-1]:g} V (no extrapolation)")
    if len(axis) == 1:
        return 0, 0.0
    i = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    return i, float(np.clip((value - axis[i]) / (axis[i + 1] - axis[i]), 0.0, 1.0))


def _blend(a: np.ndarray, il: int, ib: int, fb: float, iv: int, fv: float, log: bool) -> np.ndarray:
    def at(b, v):
        x = a[il, b, v]
        return np.log(x) if log else x
    b1 = min(ib + 1, a.shape[1] - 1)
    v1 = min(iv + 1, a.shape[2] - 1)
    out = ((1 - fb) * ((1 - fv) * at(ib, iv) + fv * at(ib, v1))
           + fb * ((1 - fv) * at(b1, iv) + fv * at(b1, v1)))
    return np.exp(out) if log else out


def curve(table: Table, l: float, vds: float, vsb: float = 0.0) -> Curve:
    """The curves over VGS at L (on the grid), VDS and VSB (inside the grid)."""
    matches = [i for i, v in enumerate(table.l) if abs(v - l) < 1e-9]
    if not matches:
        raise GmidError(f"{table.device}: L {l:g} µm is not in the table (L = {', '.join(f'{v:g}' for v in table.l)} µm)")
    il = matches[0]
    iv, fv = _bracket(table.vds, vds, "VDS", table)
    ib, fb = _bracket(table.vsb, vsb, "VSB", table)
    per_w = 1.0 / table.w
    return Curve(table, float(l), float(vds), float(vsb), table.vgs,
                 _blend(table.id, il, ib, fb, iv, fv, True) * per_w,
                 _blend(table.gm, il, ib, fb, iv, fv, True) * per_w,
                 _blend(table.gds, il, ib, fb, iv, fv, True) * per_w,
                 _blend(table.gmbs, il, ib, fb, iv, fv, False) * per_w,
                 _blend(table.cgg, il, ib, fb, iv, fv, False) * per_w)


def _point(c: Curve, k: int, f: float) -> OperatingPoint:
    """The operating point a fraction f of the way from VGS grid point k to k + 1."""
    k1 = min(k + 1, len(c.vgs) - 1)

    def log(a):
        return float(np.exp((1 - f) * np.log(a[k]) + f * np.log(a[k1])))

    def lin(a):
        return float((1 - f) * a[k] + f * a[k1])
    id_w, gm_w, gds_w, cgg_w = log(c.id_w), log(c.gm_w), log(c.gds_w), lin(c.cgg_w)
    t = c.table
    return OperatingPoint(t.device, t.corner, t.temp, c.l, c.vds, c.vsb, lin(c.vgs), gm_w / id_w, id_w, gm_w,
                          gds_w, lin(c.gmbs_w), cgg_w, gm_w / gds_w, gm_w / (2 * math.pi * cgg_w))


def _branch(c: Curve) -> tuple[int, np.ndarray]:
    """The gm/ID curve from its peak to the top of the sweep."""
    g = c.gm_w / c.id_w
    peak = int(np.argmax(g))
    if peak >= len(g) - 1:
        raise GmidError(f"{c.table.device} {c.table.corner} {c.table.temp:g} °C, L {c.l:g} µm, VDS {c.vds:g} V: "
                        "gm/ID peaks at the top of the VGS sweep (garbled table?)")
    return peak, g[peak:]


def gm_id_range(table: Table, l: float, vds: float, vsb: float = 0.0) -> tuple[float, float]:
    """The least and greatest gm/ID (S/A) a lookup accepts at this L, VDS and VSB."""
    _, branch = _branch(curve(table, l, vds, vsb))
    return float(branch[-1]), float(branch[0])


def at_gm_id(table: Table, l: float, vds: float, gm_id: float, vsb: float = 0.0) -> OperatingPoint:
    """The operating point at a gm/ID (S/A). Outside the table's range: GmidError."""
    c = curve(table, l, vds, vsb)
    peak, branch = _branch(c)
    lo, hi = float(branch[-1]), float(branch[0])
    if not math.isfinite(gm_id) or not lo <= gm_id <= hi:
        raise GmidError(f"{table.device} {table.corner} {table.temp:g} °C, L {l:g} µm, VDS {vds:g} V, VSB {vsb:g} V: "
                        f"gm/ID {gm_id:g} S/A is outside the table's {lo:.4g} … {hi:.4g} S/A (no extrapolation)")
    # Deep in weak inversion gm/ID is flat to a few parts per million and a short device may bump
    # upward in moderate inversion: a gm/ID reached at two VGS that far apart is refused, not guessed.
    crossings = [j for j in range(len(branch) - 1)
                 if min(branch[j], branch[j + 1]) <= gm_id <= max(branch[j], branch[j + 1])]
    if c.vgs[peak + crossings[-1] + 1] - c.vgs[peak + crossings[0]] > 2.5 * (c.vgs[1] - c.vgs[0]):
        raise GmidError(f"{table.device} {table.corner} {table.temp:g} °C, L {l:g} µm, VDS {vds:g} V, VSB {vsb:g} V: "
                        f"gm/ID {gm_id:g} S/A is reached at VGS {c.vgs[peak + crossings[0]]:.3f} V and "
                        f"{c.vgs[peak + crossings[-1] + 1]:.3f} V: not a single operating point")
    j = crossings[0]
    step = branch[j] - branch[j + 1]
    f = 0.0 if step == 0 else float(np.clip((branch[j] - gm_id) / step, 0.0, 1.0))
    return _point(c, peak + j, f)


def at_id_w(table: Table, l: float, vds: float, id_w: float, vsb: float = 0.0) -> OperatingPoint:
    """The operating point at a current density ID/W (A/µm). Outside the sweep's currents: GmidError."""
    c = curve(table, l, vds, vsb)
    if np.any(np.diff(c.id_w) <= 0):
        raise GmidError(f"{table.device} {table.corner} {table.temp:g} °C, L {l:g} µm: ID does not rise with VGS")
    lo, hi = float(c.id_w[0]), float(c.id_w[-1])
    if not math.isfinite(id_w) or not lo <= id_w <= hi:
        raise GmidError(f"{table.device} {table.corner} {table.temp:g} °C, L {l:g} µm, VDS {vds:g} V, VSB {vsb:g} V: "
                        f"ID/W {id_w:.4g} A/µm is outside the table's {lo:.4g} … {hi:.4g} A/µm (no extrapolation)")
    logs = np.log(c.id_w)
    k = int(np.clip(np.searchsorted(logs, math.log(id_w), side="right") - 1, 0, len(logs) - 2))
    f = float(np.clip((math.log(id_w) - logs[k]) / (logs[k + 1] - logs[k]), 0.0, 1.0))
    return _point(c, k, f)


def at_vgs(table: Table, l: float, vds: float, vgs: float, vsb: float = 0.0) -> OperatingPoint:
    """The operating point at a VGS (V, magnitude) inside the sweep."""
    c = curve(table, l, vds, vsb)
    k, f = _bracket(c.vgs, vgs, "VGS", table)
    return _point(c, k, f)
