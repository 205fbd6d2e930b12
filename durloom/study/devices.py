"""Resistors the study sweeps."""

from __future__ import annotations

import math
from dataclasses import dataclass

__all__ = ["Device", "DEVICES", "check_geometry", "GRID", "UNIT_STEP", "snap", "on_grid"]


@dataclass(frozen=True)
class Device:
    """A kit resistor: its subcircuit, body terminal and the geometry the kit allows (µm)."""

    name: str
    subckt: str
    body: str                      # "well" (to the highest voltage), "substrate" (0 V) or "none"
    wmin: float
    lmin: float
    fixed_widths: tuple[float, ...] | None
    rows: tuple[tuple[float, float], ...]   # (w, l) studied, the preferred width first (design.choose)
    dl: float                      # effective length offset, µm, for scaling R to another length


# Minimum w and l from the kit's Magic generator defaults (sky130A.tcl, *_defaults: wmin, lmin);
# high_po and xhigh_po come only in the five fixed widths of their generators. Each device studies
# two widths, the minimum and a wider one; the width the design prefers is listed first, and takes
# a tie of TC1 (design.choose). xhigh_po prefers 1.41 µm: at one resistance its body has 16 times
# the area of a 0.35 µm body, so a quarter of the mismatch (the card's mismatch term goes as
# 1/sqrt(w l)), and it is clear of the card's current-crowding term for w < 0.69 µm. The others
# prefer their minimum width.
_POLY_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
DEVICES: dict[str, Device] = {
    d.name: d for d in (
        Device("generic_nd", "sky130_fd_pr__res_generic_nd", "substrate", 0.42, 2.1, None,
               ((0.42, 21.0), (1.0, 50.0)), 0.0),
        Device("generic_pd", "sky130_fd_pr__res_generic_pd", "well", 0.42, 2.1, None,
               ((0.42, 21.0), (1.0, 50.0)), 0.0),
        Device("generic_po", "sky130_fd_pr__res_generic_po", "none", 0.33, 1.65, None,
               ((0.33, 16.5), (1.0, 50.0)), 0.0),
        Device("high_po", "sky130_fd_pr__res_high_po", "substrate", 0.35, 0.5, _POLY_WIDTHS,
               ((0.35, 17.5), (1.41, 70.5)), 0.247),
        Device("xhigh_po", "sky130_fd_pr__res_xhigh_po", "substrate", 0.35, 0.5, _POLY_WIDTHS,
               ((1.41, 20.0), (0.35, 10.0)), -0.0592),
        Device("iso_pw", "sky130_fd_pr__res_iso_pw", "well", 2.65, 26.5, None,
               ((2.65, 26.5), (5.3, 53.0)), 0.52),
    )
}


def check_geometry(device: str, w: float, l: float) -> Device:
    """The device record, after checking that w and l (µm) are ones the kit allows."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    dev = DEVICES[device]
    for label, value in (("w", w), ("l", l)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{device}: {label} = {value!r} µm is not a positive number")
    if w < dev.wmin - 1e-9:
        raise ValueError(f"{device}: w = {w} µm is below the minimum {dev.wmin} µm")
    if l < dev.lmin - 1e-9:
        raise ValueError(f"{device}: l = {l} µm is below the minimum {dev.lmin} µm")
    if dev.fixed_widths is not None and not any(abs(w - fw) < 1e-9 for fw in dev.fixed_widths):
        raise ValueError(f"{device}: w = {w} µm is not one of the kit's widths {dev.fixed_widths}")
    return dev


GRID = 0.005                 # µm, the kit's manufacturing grid (5 nm)
UNIT_STEP = 0.010            # µm: res_array centres each unit, so half of every size stays on GRID


def snap(value: float, step: float = GRID) -> float:
    """value (µm) on a grid of `step`, nearest; exact to the third decimal."""
    return round(round(value / step) * step, 3)


def on_grid(value: float, step: float = GRID) -> bool:
    return abs(value / step - round(value / step)) < 1e-6
