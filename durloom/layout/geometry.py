"""Boxes, pins and the mask grid."""

from __future__ import annotations

import math
from dataclasses import dataclass

GRID = 0.005  # µm

__all__ = ["GRID", "snap", "snap_up", "Box", "Pin", "box", "union", "on_grid"]


def snap(x: float) -> float:
    """Nearest grid point (half away from zero, so that mirrored shapes stay mirrored)."""
    steps = abs(x) / GRID
    n = math.floor(steps + 0.5 + 1e-9)
    return math.copysign(round(n * GRID, 4), x) if n else 0.0


def snap_up(x: float) -> float:
    """Smallest grid point not below x: for sizes that must not shrink under a rule."""
    return round(math.ceil(x / GRID - 1e-9) * GRID, 4)


def on_grid(x: float) -> bool:
    return abs(x / GRID - round(x / GRID)) < 1e-6


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, 4)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, 4)

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def grown(self, d: float) -> "Box":
        return Box(snap(self.x0 - d), snap(self.y0 - d), snap(self.x1 + d), snap(self.y1 + d))

    def magic(self) -> str:
        """The four values for Magic's `box values`, in µm."""
        return " ".join(f"{v:.3f}um" for v in (self.x0, self.y0, self.x1, self.y1))


def box(x0: float, y0: float, x1: float, y1: float) -> Box:
    """A snapped box with its corners in order; an empty box is a caller's error."""
    xa, xb = sorted((snap(x0), snap(x1)))
    ya, yb = sorted((snap(y0), snap(y1)))
    if xa == xb or ya == yb:
        raise ValueError(f"empty box ({x0}, {y0}) - ({x1}, {y1})")
    return Box(xa, ya, xb, yb)


def union(boxes) -> Box:
    boxes = list(boxes)
    if not boxes:
        raise ValueError("union of no boxes")
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


@dataclass(frozen=True)
class Pin:
    """A terminal that a level above may connect to: net name, Magic layer name and box."""

    name: str
    layer: str
    box: Box

    def moved(self, dx: float, dy: float) -> "Pin":
        return Pin(self.name, self.layer, self.box.moved(dx, dy))
