"""Size limits of a front-end cell."""

from __future__ import annotations

import functools
import math
from pathlib import Path

from ..study.limits import spec_limit

__all__ = ["SIDE_MAX", "COUNT_MAX", "SPEC", "area_max", "check_length", "check_count",
           "check_extent"]

# Project's own limits (durloom design note, section 5)
SIDE_MAX = 1000.0       # µm, any length: W or L per finger or unit, a box's side, a cell's side
COUNT_MAX = 1000        # fingers, copies or units of one instance, array or row stack

SPEC = Path(__file__).resolve().parents[2] / "signoff" / "frontend.limits.toml"
_AREA_ROW = "area_drawn"
_SQUARE_MICRONS = ("µm²", "\u03bcm²")
# Sizes are rounded to 0.1 nm, far below the 5 nm grid.
_SLACK = 1e-4


def _um(value: float) -> str:
    return format(round(value, 4), ".10g")


@functools.cache
def area_max(spec: Path = SPEC) -> float:
    """The specification's area_drawn max in µm²: the most that the front end's drawn box, and so
    any device, ring or array inside it, may cover."""
    row = spec_limit(spec, _AREA_ROW, need=("max",))
    if row["unit"] not in _SQUARE_MICRONS:
        raise ValueError(f"{spec}: row {_AREA_ROW} is in {row['unit']!r}, not µm²")
    if not row["max"] > 0:
        raise ValueError(f"{spec}: row {_AREA_ROW}: max {row['max']:g} µm² is not positive")
    return row["max"]


def check_length(what: str, value: float, error: type[Exception], per_finger: bool = False) -> None:
    """Refuse a length above SIDE_MAX; `what` names it, as "w" or "box width"."""
    if value > SIDE_MAX + _SLACK:
        per = " per finger" if per_finger else ""
        raise error(f"{what} = {_um(value)} µm{per} is above the {_um(SIDE_MAX)} µm that any "
                    "length in a cell of this front end may have")


def check_count(what: str, value: int, error: type[Exception]) -> None:
    """Refuse a count above COUNT_MAX."""
    if value > COUNT_MAX:
        raise error(f"{what} = {value} is above the {COUNT_MAX} that any count in a cell of this "
                    "front end may have")


def check_extent(what: str, width: float, height: float, error: type[Exception],
                 spec: Path = SPEC) -> None:
    """Refuse a drawn extent with a side above SIDE_MAX or an area above the specification's
    area_drawn max. A limit that cannot be read is the caller's error too."""
    for value in (width, height):
        if not math.isfinite(value):
            raise error(f"{what} is {width} x {height} µm, not a finite extent")
    if max(width, height) > SIDE_MAX + _SLACK:
        raise error(f"{what} is {_um(width)} x {_um(height)} µm, above the {_um(SIDE_MAX)} µm "
                    "that any side of a cell of this front end may have")
    try:
        limit = area_max(spec)
    except ValueError as err:
        raise error(f"{what}: the area limit cannot be read: {err}") from None
    area = width * height
    if area > limit * (1 + 1e-12) + _SLACK:
        raise error(f"{what} is {_um(width)} x {_um(height)} µm = {_um(area)} µm², above the "
                    f"{_um(limit)} µm² that the whole front end may cover ({_AREA_ROW} max)")
