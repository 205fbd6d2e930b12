"""Tap guard ring primitive."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .geometry import Box, Pin, box, on_grid, snap, union
from .limits import check_extent, check_length
from .magic import render
from .record import LayoutError

__all__ = ["GuardRingError", "GuardRing", "guard_ring", "KINDS", "TAP_MIN", "PITCH_MIN",
           "WELL_OVER_TAP", "METAL_MIN"]

KINDS = {
    # kind: (tap layer, contact layer, well layer or None), Magic's names
    "ptap": ("psd", "psc", None),
    "ntap": ("nsd", "nsc", "nwell"),
}
CONTACT = 0.17          # licon.1, and mcon.1
TAP_MIN = 0.17          # licon.1 with no enclosure across the ring; li.1
PITCH_MIN = 0.36        # mcon.1 + mcon.2 (licon.1 + licon.2 is 0.34 µm)
METAL_MIN = 0.23        # mcon plus 0.03 µm of met1 on each side (met1.4)
WELL_OVER_TAP = 0.18    # diff/tap.10


class GuardRingError(LayoutError):
    """Parameters that guard_ring cannot draw."""


@dataclass(frozen=True)
class GuardRing:
    name: str
    kind: str
    net: str
    box: Box            # the box enclosed: the tap's inner edge
    width: float        # tap width
    pitch: float        # contact pitch
    tap_outer: Box      # the tap's outer edge
    inner: Box          # innermost edge of any ring shape (met1 stands inside a narrow tap)
    bbox: Box           # everything, the n-well included
    pins: tuple         # one Pin: the ring's left met1
    contacts: tuple     # Box per licon (each with an mcon on it), on the tap's centre line
    shapes: tuple       # (Magic layer, Box), in painting order
    tcl: str

    def pin(self, net: str | None = None) -> Pin:
        if net not in (None, self.net):
            raise KeyError(f"guard ring {self.name} carries net {self.net!r}, not {net!r}")
        return self.pins[0]


def _number(what: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GuardRingError(f"{what} = {value!r} µm is not a finite number")
    return float(value)


def _run(lo: float, hi: float, pitch: float) -> list:
    """Centres from lo to hi at the pitch, the run centred; one contact where hi == lo."""
    n = math.floor((hi - lo) / pitch + 1e-9) + 1
    start = lo + math.floor(((hi - lo) - (n - 1) * pitch) / 2 / 0.005 + 1e-9) * 0.005
    return [snap(start + k * pitch) for k in range(n)]


def guard_ring(
    name: str,
    kind: str,
    box: Box,
    width: float = 0.30,
    contact_pitch: float = 0.50,
    net: str = "b",
    label: bool = False,
) -> GuardRing:
    """Draw a closed tap ring whose inner edge is `box`, in a Magic cell of its own.

    name           Magic cell name of the ring
    kind           "ptap" (p+ tap on the substrate) or "ntap" (n+ tap in an n-well that covers
                   the box and the ring)
    box            the region enclosed, µm; the tap's inner edge
    width          tap width, µm (0.17 µm at least)
    contact_pitch  licon (and mcon) pitch along the ring, µm (0.36 µm at least)
    net            the ring's net
    label          write the net as a port label on the ring's left met1 (for a top cell)
    """
    if kind not in KINDS:
        raise GuardRingError(f"kind = {kind!r}: a guard ring is 'ptap' or 'ntap'")
    if not isinstance(net, str) or not net or any(c.isspace() for c in net):
        raise GuardRingError(f"net name {net!r} is not one word")
    if not isinstance(box, Box):
        raise GuardRingError(f"box = {box!r} is not a Box")
    corners = [_number("box corner", v) for v in (box.x0, box.y0, box.x1, box.y1)]
    if box.x1 <= box.x0 or box.y1 <= box.y0:
        raise GuardRingError(f"box ({box.x0}, {box.y0}) - ({box.x1}, {box.y1}) µm is empty or "
                             "negative; the corners are lower left, then upper right")
    if not all(on_grid(v) for v in corners):
        raise GuardRingError(f"box ({box.x0}, {box.y0}) - ({box.x1}, {box.y1}) µm is off the 5 nm grid")
    check_length(f"guard ring {name}: box width", box.width, GuardRingError)
    check_length(f"guard ring {name}: box height", box.height, GuardRingError)
    width = _number("width", width)
    pitch = _number("contact_pitch", contact_pitch)
    check_length("width", width, GuardRingError)
    check_length("contact_pitch", pitch, GuardRingError)
    if width < TAP_MIN - 1e-9:
        raise GuardRingError(f"width = {width} µm is below the kit's {TAP_MIN} µm for a contacted "
                             "tap (licon.1)")
    if not on_grid(width / 2):
        raise GuardRingError(f"width = {width} µm is not a multiple of 10 nm (the centre line "
                             "would fall off the grid)")
    if pitch < PITCH_MIN - 1e-9:
        raise GuardRingError(f"contact_pitch = {pitch} µm is below {PITCH_MIN} µm (mcon 0.17 µm "
                             "and 0.19 µm apart, mcon.2, over each licon)")
    if not on_grid(pitch):
        raise GuardRingError(f"contact_pitch = {pitch} µm is off the 5 nm grid")

    tap_layer, cont_layer, well_layer = KINDS[kind]
    half = snap(width / 2)
    m_half = snap(max(width, METAL_MIN) / 2)

    # Check the drawn extent before any contact is placed
    reach = max(width + (WELL_OVER_TAP if well_layer else 0.0), half + m_half)
    extent = box.grown(reach)
    check_extent(f"guard ring {name}", extent.width, extent.height, GuardRingError)

    outer = box.grown(width)
    centre = box.grown(half)            # the tap's centre line
    # Each side's run stays a pitch from the corners' centre points.
    xs = (snap(centre.x0 + pitch), snap(centre.x1 - pitch))
    ys = (snap(centre.y0 + pitch), snap(centre.y1 - pitch))
    if xs[1] < xs[0] - 1e-9 or ys[1] < ys[0] - 1e-9:
        raise GuardRingError(
            f"box {box.width} x {box.height} µm is too small for a contact on each side at a "
            f"pitch of {pitch} µm clear of the corners; each side needs {snap(2 * pitch - width)} µm")
    c = CONTACT / 2
    contacts = []
    for y in (centre.y0, centre.y1):
        contacts += [Box(snap(x - c), snap(y - c), snap(x + c), snap(y + c)) for x in _run(*xs, pitch)]
    for x in (centre.x0, centre.x1):
        contacts += [Box(snap(x - c), snap(y - c), snap(x + c), snap(y + c)) for y in _run(*ys, pitch)]

    def strips(o: Box, i: Box) -> list:
        # Bottom and top full width, left and right between them: four boxes that close the ring.
        return [Box(o.x0, o.y0, o.x1, i.y0), Box(o.x0, i.y1, o.x1, o.y1),
                Box(o.x0, i.y0, i.x0, i.y1), Box(i.x1, i.y0, o.x1, i.y1)]

    m_outer, m_inner = centre.grown(m_half), centre.grown(-m_half)
    shapes = []
    if well_layer:
        shapes.append((well_layer, outer.grown(WELL_OVER_TAP)))
    shapes += [(tap_layer, b) for b in strips(outer, box)]
    shapes += [("locali", b) for b in strips(outer, box)]
    shapes += [(cont_layer, b) for b in contacts]
    shapes += [("mcon", b) for b in contacts]
    met1 = strips(m_outer, m_inner)
    shapes += [("metal1", b) for b in met1]
    left = met1[2]
    pin = Pin(net, "metal1", left)
    labels = [(net, "metal1", left)] if label else []
    bbox = union(b for _, b in shapes)
    inner = Box(max(box.x0, m_inner.x0), max(box.y0, m_inner.y0),
                min(box.x1, m_inner.x1), min(box.y1, m_inner.y1))
    tcl = render("block.tcl.j2", name=name,
                 about=f"{kind} guard ring, width {width} um, contacts every {pitch} um, net {net}",
                 instances=[], shapes=shapes, labels=labels)
    return GuardRing(name=name, kind=kind, net=net, box=box, width=width, pitch=pitch,
                     tap_outer=outer, inner=inner, bbox=bbox, pins=(pin,),
                     contacts=tuple(contacts), shapes=tuple(shapes), tcl=tcl)
