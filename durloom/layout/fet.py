"""Base FET primitive."""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..netlist import Subckt
from .geometry import Box, Pin, box, on_grid, snap, union
from .limits import check_count, check_extent, check_length
from .magic import render
from .record import LayoutError

__all__ = ["FetError", "FetRules", "FetRecord", "DEVICES", "fet_rules", "fet", "fet_from_netlist",
           "SIDES", "TERMINALS"]


class FetError(LayoutError):
    """Parameters that fet cannot draw."""


@dataclass(frozen=True)
class FetRules:
    """What fet needs to know of one kit transistor. Lengths in µm, from the generator's
    defaults and draw procedure."""

    device: str
    polarity: str           # "n" or "p"
    l_min: float            # the generator's lmin
    w_min: float            # the generator's wmin
    gate_to_polycont: float  # gate edge to the poly contact's centre


DEVICES = {
    "sky130_fd_pr__nfet_01v8": FetRules("sky130_fd_pr__nfet_01v8", "n", 0.15, 0.42, 0.275),
    "sky130_fd_pr__nfet_01v8_lvt": FetRules("sky130_fd_pr__nfet_01v8_lvt", "n", 0.15, 0.42, 0.275),
    "sky130_fd_pr__pfet_01v8": FetRules("sky130_fd_pr__pfet_01v8", "p", 0.15, 0.42, 0.32),
    "sky130_fd_pr__pfet_01v8_lvt": FetRules("sky130_fd_pr__pfet_01v8_lvt", "p", 0.35, 0.42, 0.32),
}

SIDES = ("top", "bottom")
TERMINALS = ("gate", "drain", "source", "body")

# The generator's ruleset (sky130A.tcl, sky130::ruleset) as it shapes the terminals.
_CONTACT = 0.17
_DIFF_SURROUND = 0.06
_GATE_TO_DIFFCONT = 0.145
_GATE_EXTENSION = 0.13
_POLY_SURROUND = 0.08
_DIFF_TAP_SPACE = 0.28      # diff_spacing: diffusion to the ring's tap
_DIFF_GATE_SPACE = 0.20     # ring's tap to the gate poly
_SUB_SURROUND = 0.18        # well or p-well beyond the ring's tap
_MIN_ALLC = 0.26            # below this l the generator alternates the gate contacts
_TAP_REACH = 30.0           # the generator warns beyond this extent (its mos_check)
_M1_COLUMN = 0.23           # mcon 0.17 µm plus 0.03 µm each side
_M1_ACROSS = 0.115          # half of the same, across a row of mcon (gate contacts)
_M1_END = 0.06              # met1 beyond an mcon strip at its ends (mcon_draw)

# Straps: via1 is 0.26 µm in Magic (cut and enclosure) and wants 0.03 µm more metal on two
# opposite sides; the stubs and the patches under each via give it that. Bars 0.4 µm wide on a
# 0.8 µm pitch, as res_array's tracks.
VIA = 0.26
VIA_END = 0.03
STUB = 0.26
TRACK = 0.40
PITCH = 0.80
_PROBE = 0.05               # Magic's met1 is read within this margin of its predicted box


@dataclass(frozen=True)
class FetRecord:
    name: str
    device: str
    w: float                # per finger
    l: float
    nf: int
    dummies: int            # dummy fingers at each end
    sides: dict             # terminal -> "top" or "bottom" (gate, drain, source)
    nets: dict              # terminal -> net name
    params: dict            # the generator's parameters, as passed
    bbox: Box
    ring_box: Box           # the device cell's outer edge (the well or p-well)
    centre_y: float         # the fingers' centre line
    pins: tuple             # Pin per terminal: gate, drain, source, body
    columns: tuple          # (net, x) per diffusion column, left to right
    gate_pads: tuple        # met1 over each gate contact, left to right (dummies included)
    ring_m1: tuple          # the ring's met1, left and right
    shapes: tuple           # (layer, Box) painted in the fet's cell
    labels: tuple           # (net, layer, Box) written in the fet's cell
    tcl: str

    @property
    def w_total(self) -> float:
        """W as the schematic writes it: all nf fingers, dummies not counted."""
        return round(self.w * self.nf, 4)

    def pin(self, terminal: str) -> Pin:
        if terminal not in TERMINALS:
            raise KeyError(f"fet {self.name} has no terminal {terminal!r}; terminals: {TERMINALS}")
        return self.pins[TERMINALS.index(terminal)]


def fet_rules(device: str) -> FetRules:
    try:
        return DEVICES[device]
    except (KeyError, TypeError):
        known = ", ".join(sorted(DEVICES))
        raise FetError(f"unknown device {device!r}; fet draws: {known}") from None


def _check_size(device: str, what: str, value, least: float) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise FetError(f"{device}: {what} = {value!r} µm is not a finite positive number")
    if value < least - 1e-9:
        raise FetError(f"{device}: {what} = {value} µm is below the minimum {least} µm")
    check_length(f"{device}: {what}", value, FetError, per_finger=what == "w")
    # Half of w and l must stay on the 5 nm grid, or Magic rounds every edge of the finger.
    if not on_grid(value / 2):
        raise FetError(f"{device}: {what} = {value} µm is not a multiple of 10 nm")


def _whole(what: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise FetError(f"{what} = {value!r}: a whole number, {least} or more")
    check_count(what, value, FetError)
    return value


def fet(
    name: str,
    device: str,
    w: float,
    l: float,
    nf: int = 1,
    dummies: int = 0,
    gate: str = "top",
    drain: str = "top",
    source: str = "bottom",
    nets: dict | None = None,
    labels: bool = True,
) -> FetRecord:
    """Draw one transistor.

    name     Magic cell name of the fet (the generator's cell becomes name_dev).
    device   kit transistor: sky130_fd_pr__nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt.
    w        width of one finger in µm (the schematic's W is nf times this).
    l        gate length in µm.
    nf       fingers.
    dummies  dummy fingers at each end, in the same diffusion.
    gate, drain, source   the side, "top" or "bottom", where that terminal's bar runs.
    nets     terminal -> net name; default gate g, drain d, source s, body b.
    labels   write each net as a port label on its pin (for a top cell).
    """
    rules = fet_rules(device)
    _check_size(device, "l", l, rules.l_min)
    _check_size(device, "w", w, rules.w_min)
    _whole("nf", nf, 1)
    _whole("dummies", dummies, 0)
    sides = {"gate": gate, "drain": drain, "source": source}
    for terminal, side in sides.items():
        if side not in SIDES:
            raise FetError(f"{terminal} = {side!r}: the side is 'top' or 'bottom'")
    if drain == source:
        raise FetError(
            f"drain and source both on the {drain}: their met2 stubs would cross each other's bar; "
            "fet puts them on opposite sides (one side for both needs a third metal, not done)")
    fingers = nf + 2 * dummies
    if fingers > 1 and l < _MIN_ALLC - 1e-9:
        raise FetError(
            f"{device}: l = {l} µm with {fingers} fingers: under {_MIN_ALLC} µm Magic's generator "
            "alternates the gate contacts top and bottom, which fet does not strap; use one "
            f"finger and no dummies, or l >= {_MIN_ALLC} µm")
    # The generator's mos_check: 1 µm of clearance per finger and per row, 30 µm at most.
    if min(w + 2.0, (l + 1.0) * fingers + 1.0) > _TAP_REACH:
        raise FetError(
            f"{device}: w = {w} µm with {fingers} fingers of l = {l} µm reaches more than "
            f"{_TAP_REACH / 2} µm from the ring both ways (the generator's own limit for the "
            "diffusion-to-tap rule); use more, shorter devices")
    if nets is None:
        nets = {"gate": "g", "drain": "d", "source": "s", "body": "b"}
    if set(nets) != set(TERMINALS):
        raise FetError(f"nets names {sorted(nets)}; it must name {list(TERMINALS)}")
    for terminal, net in nets.items():
        if not isinstance(net, str) or not net or any(c.isspace() for c in net):
            raise FetError(f"{terminal}: net name {net!r} is not one word")
    if len(set(nets.values())) != len(TERMINALS):
        raise FetError(f"nets {nets}: each terminal has its own pin; joining two is the parent's "
                       "wiring, not fet's")

    # ---- the generator's geometry (mos_draw, mos_device, guard_ring) ----
    gtp = rules.gate_to_polycont
    top = gate == "top"
    # Finger pitch with shared diffusion (doverlap 1): l plus gate-to-contact twice.
    dx = snap(l + 2 * _GATE_TO_DIFFCONT)
    finger_w = snap(dx + _CONTACT + 2 * _DIFF_SURROUND)            # one finger's box, x
    pad_reach = gtp + _CONTACT / 2 + _POLY_SURROUND                  # contact row's outer poly
    finger_h = snap(w + gtp + _CONTACT / 2 + _POLY_SURROUND + _GATE_EXTENSION)
    core_x = snap((fingers - 1) * dx + finger_w)
    gx = snap(core_x + 2 * (_DIFF_TAP_SPACE + _DIFF_SURROUND) + _CONTACT)
    gy = finger_h + 2 * (_DIFF_GATE_SPACE + _DIFF_SURROUND) + _CONTACT
    # Magic rounds each move to its 5 nm grid, halves away from zero (as snap does): the pfet's
    # ring and centre line fall on half steps.
    hx, hy = snap(gx / 2), snap(gy / 2)
    lean = (pad_reach - _GATE_EXTENSION) / 2                         # finger box off-centre
    yc = -snap(lean) if top else snap(lean)
    edge = _CONTACT / 2 + _SUB_SURROUND                              # ring's contact centre to its outer edge
    ring_box = box(-hx - edge, -hy - edge, hx + edge, hy + edge)

    xs = [snap((k - fingers / 2) * dx) for k in range(fingers + 1)]
    gates = [snap((i - (fingers - 1) / 2) * dx) for i in range(fingers)]
    half_w = snap(w / 2)
    col_lo, col_hi = snap(yc - half_w), snap(yc + half_w)
    pad_y = snap(yc + half_w + gtp) if top else snap(yc - half_w - gtp)
    pad_half = snap(max(l - 2 * _POLY_SURROUND, _CONTACT) / 2 + _M1_END)
    gate_pads = tuple(box(x - pad_half, pad_y - _M1_ACROSS, x + pad_half, pad_y + _M1_ACROSS)
                      for x in gates)
    column_m1 = tuple(box(x - _M1_COLUMN / 2, col_lo, x + _M1_COLUMN / 2, col_hi) for x in xs)
    ring_half = snap(snap((gy - _CONTACT) / 2) + _M1_END)
    ring_m1 = (box(-hx - _M1_ACROSS, -ring_half, -hx + _M1_ACROSS, ring_half),
               box(hx - _M1_ACROSS, -ring_half, hx + _M1_ACROSS, ring_half))

    # ---- nets of the columns ----
    def role(k: int) -> str:
        j = k - dummies
        if j < 0:
            return "source"
        if j > nf:
            j = nf
        return "source" if j % 2 == 0 else "drain"

    column_terms = [role(k) for k in range(fingers + 1)]

    # ---- tracks: the gate's bar nearest the ring on its side, then drain or source ----
    track = {"gate": 0, "drain": int(drain == gate), "source": int(source == gate)}

    def bar(terminal: str) -> Box:
        k = track[terminal]
        if sides[terminal] == "top":
            y0 = ring_box.y1 + k * PITCH
            return box(ring_box.x0, y0, ring_box.x1, y0 + TRACK)
        y1 = ring_box.y0 - k * PITCH
        return box(ring_box.x0, y1 - TRACK, ring_box.x1, y1)

    bars = {t: bar(t) for t in ("gate", "drain", "source")}
    shapes: list = []

    def paint(lay: str, b: Box) -> None:
        shapes.append((lay, b))

    # Gate: one met1 plate from the real fingers' contact row out to the gate bar.
    first, last = gate_pads[dummies], gate_pads[dummies + nf - 1]
    g_bar = bars["gate"]
    if top:
        paint("metal1", box(first.x0, first.y0, last.x1, g_bar.y1))
    else:
        paint("metal1", box(first.x0, g_bar.y0, last.x1, first.y1))
    paint("metal1", g_bar)

    # Diffusion columns: via1 at the end facing the net's side, met2 stub to the bar.
    for x, term in zip(xs, column_terms):
        b = bars[term]
        if sides[term] == "top":
            v1 = snap(col_hi - VIA_END)
            v0 = snap(v1 - VIA)
            paint("metal1", box(x - VIA / 2, v0 - VIA_END, x + VIA / 2, v1 + VIA_END))
            paint("metal2", box(x - STUB / 2, v0 - VIA_END, x + STUB / 2, b.y1))
        else:
            v0 = snap(col_lo + VIA_END)
            v1 = snap(v0 + VIA)
            paint("metal1", box(x - VIA / 2, v0 - VIA_END, x + VIA / 2, v1 + VIA_END))
            paint("metal2", box(x - STUB / 2, b.y0, x + STUB / 2, v1 + VIA_END))
        paint("via1", box(x - VIA / 2, v0, x + VIA / 2, v1))
    paint("metal2", bars["drain"])
    paint("metal2", bars["source"])

    # Dummies: their gate contacts joined along the row and down (or up) the outer column.
    for outer, inner_pad in ((0, dummies - 1), (fingers, fingers - dummies)):
        if not dummies:
            break
        x = xs[outer]
        pad = gate_pads[inner_pad]
        lo, hi = (x - _M1_COLUMN / 2, pad.x1) if outer == 0 else (pad.x0, x + _M1_COLUMN / 2)
        paint("metal1", box(lo, pad.y0, hi, pad.y1))
        # The riser reaches 0.1 µm into the column so that the two are one shape.
        if top:
            paint("metal1", box(x - _M1_COLUMN / 2, col_hi - 0.1, x + _M1_COLUMN / 2, pad.y1))
        else:
            paint("metal1", box(x - _M1_COLUMN / 2, pad.y0, x + _M1_COLUMN / 2, col_lo + 0.1))

    # Body: the ring's met1, painted again in this cell to carry the label.
    for b in ring_m1:
        paint("metal1", b)

    pins = (Pin(nets["gate"], "metal1", bars["gate"]),
            Pin(nets["drain"], "metal2", bars["drain"]),
            Pin(nets["source"], "metal2", bars["source"]),
            Pin(nets["body"], "metal1", ring_m1[0]))
    label_list = tuple((p.name, p.layer, p.box) for p in pins) if labels else ()
    bbox = union([ring_box] + [b for _, b in shapes])
    check_extent(f"fet {name}", bbox.width, bbox.height, FetError)

    params = {
        "w": w, "l": l, "nf": fingers, "m": 1,
        "guard": 1, "full_metal": 1, "glc": 1, "grc": 1, "gtc": 1, "gbc": 1,
        "tbcov": 100, "rlcov": 100,
        "topc": int(top), "botc": int(not top), "poverlap": 0, "doverlap": 1,
        "diffcov": 100, "polycov": 100, "viasrc": 100, "viadrn": 100, "viagate": 100,
        "viagl": 100, "viagr": 100, "viagt": 0, "viagb": 0,
    }
    expect = [(f"column {k} ({term})", b) for k, (term, b) in enumerate(zip(column_terms, column_m1))]
    expect += [(f"gate contact {i}", b) for i, b in enumerate(gate_pads)]
    expect += [("ring, left", ring_m1[0]), ("ring, right", ring_m1[1])]
    tcl = render(
        "fet.tcl.j2", name=name, device=device, params=params, sides=sides, nets=nets, nf=nf,
        dummies=dummies, w=w, l=l, place=box(-hx, -hy, hx, hy), ring_box=ring_box,
        readback={k: params[k] for k in ("w", "l", "nf", "m", "topc", "botc", "guard")},
        expect=expect, probe=_PROBE, shapes=shapes, labels=label_list)
    return FetRecord(
        name=name, device=device, w=w, l=l, nf=nf, dummies=dummies, sides=dict(sides),
        nets=dict(nets), params=params, bbox=bbox, ring_box=ring_box, centre_y=yc, pins=pins,
        columns=tuple((nets[t], x) for t, x in zip(column_terms, xs)), gate_pads=gate_pads,
        ring_m1=ring_m1, shapes=tuple(shapes), labels=label_list, tcl=tcl)


_MOS_PREFIX = "sky130_fd_pr__"


def fet_from_netlist(sub: Subckt, name: str, dummies: int = 0, gate: str = "top",
                     drain: str = "top", source: str = "bottom", labels: bool = True) -> FetRecord:
    """The one transistor of a subcircuit, drawn with the sizes its netlist gives (durloom design
    note, section 5): model, W (all fingers), L, nf; the nets from its four nodes (d g s b)."""
    mos = [d for d in sub.devices if d.model.startswith(_MOS_PREFIX) and "fet" in d.model]
    if len(mos) != 1 or len(sub.devices) != 1:
        found = ", ".join(f"{d.name} ({d.model})" for d in sub.devices) or "none"
        raise FetError(f"{sub.name}: a fet cell holds one kit transistor and nothing else; found {found}")
    dev = mos[0]
    fet_rules(dev.model)
    if len(dev.nodes) != 4:
        raise FetError(f"{sub.name}: {dev.name} has {len(dev.nodes)} nodes; a kit transistor has four (d g s b)")
    if dev.w is None or dev.l is None:
        raise FetError(f"{sub.name}: {dev.name} lacks W or L")
    if dev.m != 1:
        raise FetError(f"{sub.name}: {dev.name} has m={dev.m}; fet draws one device (m = 1)")
    nf = dev.nf or 1
    w = dev.w / nf
    if not on_grid(w / 2):
        raise FetError(f"{sub.name}: {dev.name} W={dev.w} over nf={nf} is {w:g} µm per finger, "
                       "not a multiple of 10 nm")
    drain_net, gate_net, source_net, body_net = dev.nodes
    return fet(name=name, device=dev.model, w=round(w, 4), l=dev.l, nf=nf, dummies=dummies,
               gate=gate, drain=drain, source=source,
               nets={"gate": gate_net, "drain": drain_net, "source": source_net, "body": body_net},
               labels=labels)
