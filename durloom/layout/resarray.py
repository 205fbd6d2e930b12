"""Resistor array primitive."""

from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass

from .geometry import Box, Pin, box, on_grid, snap, union
from .limits import check_count, check_extent, check_length
from .magic import render

__all__ = ["ResArrayError", "DeviceRules", "device_rules", "ArrayRecord", "Track", "res_array",
           "centroid_offsets", "two_label_row", "pack_rows", "DEVICES", "ROW_SPACE"]


class ResArrayError(ValueError):
    """Parameters that res_array cannot draw."""


@dataclass(frozen=True)
class DeviceRules:
    """What the array needs to know of one kit resistor. Lengths in µm."""

    device: str
    family: str             # "poly" or "pwell"
    w_fixed: float | None   # the width the device name fixes (xhigh_po_1p41), else None
    w_min: float
    l_min: float
    l_drawn_delta: float    # drawn body = l + delta (Magic adds it back on extraction)
    end: float              # contact head beyond each body end
    spacing: float          # body to body (the kit generator's res_spacing)
    ring_x: float           # body edge to the ring's contact centre, sideways
    ring_y: float           # head end to the ring's contact centre, lengthways
    ring_outer: float       # ring contact centre to the cell's outer edge (well or pwell)
    end_surround: float     # end material beyond the end contact, sideways
    res_to_endcont: float   # body end to the centre line of the end contact
    well_res_overlap: float  # extra inset of the end contact (well resistors)
    ring_kind: str          # "ptap" on the substrate, "ntap" on deep n-well


# Restate the generator's unit geometry (sky130A.tcl, res_draw and guard_ring). The rendered Tcl
# checks Magic's result against it and stops on a difference, so a kit update cannot move the wiring.
_CONTACT = 0.17
_POLY_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def _poly(device: str, w: float) -> DeviceRules:
    return DeviceRules(
        device=device, family="poly", w_fixed=w, w_min=w, l_min=0.50, l_drawn_delta=-0.16,
        end=1.985 + 0.19 / 2 + 0.08, spacing=0.48, ring_x=0.48 + _CONTACT / 2,
        ring_y=0.48 + _CONTACT / 2, ring_outer=_CONTACT / 2 + 0.18, end_surround=0.08,
        res_to_endcont=1.985, well_res_overlap=0.0, ring_kind="ptap")


DEVICES = {}
for _suffix, _w in _POLY_WIDTHS.items():
    for _kind in ("xhigh_po", "high_po"):
        _name = f"sky130_fd_pr__res_{_kind}_{_suffix}"
        DEVICES[_name] = _poly(_name, _w)
DEVICES["sky130_fd_pr__res_iso_pw"] = DeviceRules(
    device="sky130_fd_pr__res_iso_pw", family="pwell", w_fixed=None, w_min=2.65, l_min=26.5,
    l_drawn_delta=0.0, end=0.265 + 0.2 + 0.53 / 2 + 0.06, spacing=1.4,
    ring_x=0.63 + _CONTACT / 2, ring_y=0.63 + _CONTACT / 2, ring_outer=_CONTACT / 2 + 0.63,
    end_surround=0.06, res_to_endcont=0.265, well_res_overlap=0.2, ring_kind="ntap")


def device_rules(device: str) -> DeviceRules:
    try:
        return DEVICES[device]
    except KeyError:
        known = ", ".join(sorted(DEVICES))
        raise ResArrayError(f"unknown device {device!r}; res_array draws: {known}") from None


# Wiring: met1 stubs and met2 tracks, 0.4 µm wide on a 0.8 µm pitch, well above the kit's
# minimum widths and spaces (0.14 µm), so that a via1 (0.26 µm in Magic, cut and enclosure)
# sits inside both with room for the 0.085 µm end-of-line enclosure.
STUB = 0.40
TRACK = 0.40
PITCH = 0.80
VIA = 0.26
GAP = 0.60        # outer edge of the ring cell to the first track's edge
RING_M1 = 0.23    # the ring's own met1 (viagl/viagr), 0.17 µm mcon plus 0.03 µm each side
# Two inner nets on one row keep as much met2 between their ends as two neighbouring rows keep
# between their sides: 0.4 µm, against the kit's met2 spacing of 0.14 µm (met2.2).
ROW_SPACE = round(PITCH - TRACK, 4)


@dataclass(frozen=True)
class Track:
    """The met2 of one net on one side of the row."""

    side: str         # "top" or "bottom"
    net: str
    row: int          # 0 is the row nearest the ring
    y: float          # centre line, µm
    x0: float         # left end of its met2, µm
    x1: float         # right end of its met2, µm
    port: bool        # a port net's track spans the whole cell; an inner net's only its stubs


@dataclass(frozen=True)
class ArrayRecord:
    name: str
    device: str
    w: float
    l: float
    pattern: str
    dummies: int
    connect: dict
    nets: dict            # label -> (end a, end b)
    ring_net: str
    bbox: Box
    ring_box: Box         # the device cell's outer edge
    pins: tuple           # Pin per port net on its bottom track
    units: tuple          # (label or "D", x centre) per unit, left to right
    pads: tuple           # (top pad Box, bottom pad Box) per unit
    terminals: tuple      # (top net, bottom net) per unit
    tracks: dict          # ("top" or "bottom", net) -> track centre y
    track_rows: dict      # ("top" or "bottom", net) -> Track: its row, y and met2 span
    shapes: tuple         # (layer, Box) painted in the array cell
    labels: tuple         # (net, layer, Box) written in the array cell
    tcl: str
    pitch: float
    spacing: float

    def pin(self, net: str) -> Pin:
        for pin in self.pins:
            if pin.name == net:
                return pin
        raise KeyError(f"array {self.name} has no pin {net}")

    def row_count(self, side: str) -> int:
        """Track rows on one side ("top" or "bottom")."""
        if side not in ("top", "bottom"):
            raise ValueError(f"side {side!r} is not 'top' or 'bottom'")
        return len({t.row for t in self.track_rows.values() if t.side == side})


def centroid_offsets(pattern: str) -> dict:
    """Each label's centroid minus the row's centre, in unit pitches."""
    centre = (len(pattern) - 1) / 2
    offsets = {}
    for label in sorted(set(pattern)):
        positions = [i for i, c in enumerate(pattern) if c == label]
        offsets[label] = sum(positions) / len(positions) - centre
    return offsets


def two_label_row(per_label: int, labels: str = "AB") -> str:
    """The 1-D common-centroid row of two labels with per_label units each: ABBA repeated.

    An odd count has no such row (the centroids cannot both sit on the centre), so it is
    refused rather than drawn with a gradient error."""
    if len(labels) != 2 or labels[0] == labels[1]:
        raise ResArrayError(f"two different labels needed, got {labels!r}")
    if per_label < 2 or per_label % 2:
        raise ResArrayError(
            f"{per_label} units per label: a 1-D common-centroid row of two labels needs an "
            "even number of units of each")
    a, b = labels
    return (a + b + b + a) * (per_label // 2)


def pack_rows(spans: dict, space: float = ROW_SPACE) -> dict:
    """Rows for nets that share a side: net -> row, 0 the row nearest the ring.

    spans  net -> (x0, x1), the met2 that the net needs on its row, in µm.
    space  least met2 space between two nets' ends on one row, in µm.

    The nets are taken by left end (then right end, then name, so that the order given does not
    matter), each onto the lowest row whose nets all end at least `space` before its left end.
    For spans on a line this first fit is optimal: a net opens row r only where r nets already
    cross its left end within `space`, so the rows never outnumber the nets that one x meets."""
    if isinstance(space, bool) or not isinstance(space, (int, float)) or not math.isfinite(space) \
            or space < 0:
        raise ResArrayError(f"row space = {space!r} µm is not a finite number of 0 or more")
    checked = {}
    for net, span in spans.items():
        try:
            x0, x1 = span
        except (TypeError, ValueError):
            raise ResArrayError(f"net {net}: span {span!r} is not a pair (x0, x1) in µm") from None
        for v in (x0, x1):
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ResArrayError(f"net {net}: span {span!r} is not a pair of finite numbers")
        if x1 <= x0:
            raise ResArrayError(f"net {net}: span ({x0}, {x1}) ends where it begins or before")
        checked[net] = (x0, x1)
    ends: list = []           # per row: the right end of its last net
    rows = {}
    for net, (x0, x1) in sorted(checked.items(), key=lambda item: (item[1], item[0])):
        # A row's nets were all taken before this one, so its last right end is its rightmost.
        row = next((r for r, end in enumerate(ends) if x0 - end >= space - 1e-9), len(ends))
        if row == len(ends):
            ends.append(x1)
        else:
            ends[row] = x1
        rows[net] = row
    return rows


def _pad(rules: DeviceRules, w: float) -> tuple:
    """The met1 pad over one end contact: half width, and its span from the body end.

    The kit generator puts an mcon strip of the end contact's width (w less the surrounds)
    and of height res_to_endcont (at least 0.17 µm), and met1 over it that reaches 0.06 µm
    past the strip along its longer side and 0.03 µm across it."""
    via = 0.17
    strip_w = max(w - 2 * rules.end_surround - 2 * rules.well_res_overlap, via)
    strip_h = max(rules.res_to_endcont, via)
    y0 = rules.res_to_endcont - (strip_h - via / 2)
    y1 = rules.res_to_endcont + via / 2
    along_x, along_y = (0.03, 0.06) if strip_w < strip_h else (0.06, 0.03)
    return snap(strip_w / 2 + along_x), (snap(y0 - along_y), snap(y1 + along_y))


def _check_pattern(pattern: str) -> None:
    if not pattern:
        raise ResArrayError("empty pattern: an array needs at least one unit")
    if not all(c.isalpha() and c.isupper() for c in pattern):
        raise ResArrayError(f"pattern {pattern!r}: labels are capital letters (D marks dummies "
                            "and is not a label)")
    if "D" in pattern:
        raise ResArrayError(f"pattern {pattern!r}: D is kept for dummies; use other letters")
    counts = Counter(pattern)
    if len(set(counts.values())) > 1:
        listed = ", ".join(f"{k}: {v}" for k, v in sorted(counts.items()))
        raise ResArrayError(
            f"pattern {pattern!r} has unequal counts ({listed}); matched labels need equal "
            "numbers of units")
    for label, offset in centroid_offsets(pattern).items():
        if abs(offset) > 1e-9:
            raise ResArrayError(
                f"pattern {pattern!r}: label {label}'s centroid lies {offset:+.2f} units from "
                "the centre, so a linear gradient would part the labels; use a symmetric "
                "pattern such as ABBA")
    # Equal centroids cancel only the linear term of a gradient across the row. A row that is
    # its own mirror image cancels every odd term within each label, and gives each unit's
    # surroundings (neighbours, the dummies, the ring's sides) to its mirror twin. ABBABAAB has
    # its centroids on the centre and is still refused.
    mirror = pattern[::-1]
    if mirror != pattern:
        i = next(k for k, (c, d) in enumerate(zip(pattern, mirror)) if c != d)
        raise ResArrayError(
            f"pattern {pattern!r} is not mirror-symmetric: unit {i + 1} is {pattern[i]} but its "
            f"mirror image about the row's centre, unit {len(pattern) - i}, is {mirror[i]}; "
            "use a pattern that reads the same from both ends, such as ABBA or ABBAABBA")


def res_array(
    name: str,
    device: str,
    w: float,
    l: float,
    pattern: str,
    dummies: int,
    connect: dict,
    nets: dict | None = None,
    ring_net: str = "vss",
    spacing: float | None = None,
    bottom_order: tuple = (),
    labels: bool = True,
) -> ArrayRecord:
    """Draw a resistor array.

    name     Magic cell name of the array (the device cell becomes name_dev).
    device   kit resistor, e.g. sky130_fd_pr__res_xhigh_po_1p41 or sky130_fd_pr__res_iso_pw.
    w, l     unit width and length in µm, as the schematic gives them (l as extracted).
    pattern  one letter per unit, left to right, the same read from either end, e.g. "ABBA";
             dummies are added outside it.
    dummies  dummy units at each end.
    connect  label -> "series" or "parallel".
    nets     label -> (end a, end b); default (a0, a1) for label A and so on.
    ring_net net of the guard ring, the units' body terminal and every dummy.
    spacing  body to body in µm; default the kit generator's.
    bottom_order  port nets of the bottom tracks from the ring outwards; the other ports follow
             by name, then the packed rows of the inner nets.
    labels   write each port net as a label on its bottom track (for a top cell).
    """
    rules = device_rules(device)
    if w is None:
        if rules.w_fixed is None:
            raise ResArrayError(f"{device}: no width given")
        w = rules.w_fixed
    for value, what in ((w, "w"), (l, "l")):
        # An infinite or NaN size passes every comparison below and then breaks the grid's
        # arithmetic: refuse it here, by name.
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ResArrayError(f"{device}: {what} = {value!r} µm is not a finite positive number")
    if rules.w_fixed is not None and abs(w - rules.w_fixed) > 1e-6:
        raise ResArrayError(f"{device} is {rules.w_fixed} µm wide by its name; w = {w} µm")
    if w < rules.w_min - 1e-9:
        raise ResArrayError(f"{device}: w = {w} µm is below the minimum {rules.w_min} µm")
    if l < rules.l_min - 1e-9:
        raise ResArrayError(f"{device}: l = {l} µm is below the minimum {rules.l_min} µm")
    check_length(f"{device}: w", w, ResArrayError)
    check_length(f"{device}: l", l, ResArrayError)
    for value, what in ((w, "w"), (l, "l")):
        # The row is centred on the origin: half of every size must stay on the 5 nm grid.
        if not on_grid(value / 2):
            raise ResArrayError(f"{what} = {value} µm is not a multiple of 10 nm")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ResArrayError(f"dummies = {dummies!r}: a whole number of units, 0 or more")
    _check_pattern(pattern)
    check_count("units with dummies", len(pattern) + 2 * dummies, ResArrayError)
    spacing = rules.spacing if spacing is None else spacing
    if spacing <= 0 or not on_grid(spacing / 2):
        raise ResArrayError(f"spacing = {spacing} µm: positive and a multiple of 10 nm")
    check_length("spacing", spacing, ResArrayError)
    label_set = sorted(set(pattern))
    if set(connect) != set(label_set):
        raise ResArrayError(f"connect names labels {sorted(connect)}, the pattern has {label_set}")
    for label, how in connect.items():
        if how not in ("series", "parallel"):
            raise ResArrayError(f"label {label}: connect {how!r} is not 'series' or 'parallel'")
    if nets is None:
        nets = {label: (f"{label.lower()}0", f"{label.lower()}1") for label in label_set}
    if set(nets) != set(label_set):
        raise ResArrayError(f"nets names labels {sorted(nets)}, the pattern has {label_set}")
    for label, ends in nets.items():
        if len(ends) != 2 or ends[0] == ends[1]:
            raise ResArrayError(f"label {label}: needs two different end nets, got {ends}")

    row = "D" * dummies + pattern + "D" * dummies
    n = len(row)
    pitch = snap(w + spacing)
    if pitch - STUB < 0.3:
        raise ResArrayError(f"pitch {pitch} µm leaves no room between {STUB} µm stubs")
    core_x = snap((n - 1) * pitch + w)
    body = snap(l + rules.l_drawn_delta)
    core_y = snap(body + 2 * rules.end)
    gx = snap(core_x + 2 * rules.ring_x)       # ring contact centre to centre
    gy = snap(core_y + 2 * rules.ring_y)
    ring_box = box(-gx / 2 - rules.ring_outer, -gy / 2 - rules.ring_outer,
                   gx / 2 + rules.ring_outer, gy / 2 + rules.ring_outer)
    xs = [snap(-core_x / 2 + w / 2 + i * pitch) for i in range(n)]
    pad_x, pad_y = _pad(rules, w)
    pads = []
    for x in xs:
        top = box(x - pad_x, body / 2 + pad_y[0], x + pad_x, body / 2 + pad_y[1])
        bot = box(x - pad_x, -body / 2 - pad_y[1], x + pad_x, -body / 2 - pad_y[0])
        pads.append((top, bot))

    # Terminals of each net, by side. A series chain walks its units left to right and turns
    # at alternate ends; its first end is net a at the bottom.
    top_terms: dict = {}
    bot_terms: dict = {}

    def attach(side: dict, net: str, unit: int) -> None:
        side.setdefault(net, []).append(unit)

    for label in label_set:
        units = [i for i, c in enumerate(row) if c == label]
        a, b = nets[label]
        if connect[label] == "parallel":
            for i in units:
                attach(bot_terms, a, i)
                attach(top_terms, b, i)
            continue
        attach(bot_terms, a, units[0])
        for k in range(len(units) - 1):
            side = top_terms if k % 2 == 0 else bot_terms
            inner = f"{label.lower()}_{k + 1}"
            attach(side, inner, units[k])
            attach(side, inner, units[k + 1])
        last_side = top_terms if len(units) % 2 == 1 else bot_terms
        attach(last_side, b, units[-1])

    terminals = [[ring_net, ring_net] if c == "D" else [None, None] for c in row]
    for net, units in top_terms.items():
        for i in units:
            terminals[i][0] = net
    for net, units in bot_terms.items():
        for i in units:
            terminals[i][1] = net
    terminals = [tuple(t) for t in terminals]

    port_nets = {ring_net}
    for label in label_set:
        port_nets.update(nets[label])
    clash = port_nets & {f"{c.lower()}_{k}" for c in label_set for k in range(1, n)}
    if clash:
        raise ResArrayError(f"net names {sorted(clash)} clash with the array's inner nets")

    # Bottom: every port net from the ring outwards, then the packed rows of the inner nets
    # that land below. Top: the packed rows of the inner nets that land on top, then the label
    # ends that land there, each brought down by a riser.
    inner_nets = (set(top_terms) | set(bot_terms)) - port_nets
    inner_named = [net for net in bottom_order if net in inner_nets]
    if inner_named:
        raise ResArrayError(f"bottom_order names inner nets {inner_named}: they are packed into "
                            "rows, not ordered; name port nets only")
    unknown = [net for net in bottom_order if net not in port_nets]
    if unknown:
        raise ResArrayError(f"bottom_order names nets the array does not have: {unknown}")
    bottom_ports = list(dict.fromkeys(bottom_order)) + sorted(port_nets - set(bottom_order))
    risers = sorted(net for net in top_terms if net in port_nets)

    def spans(terms: dict) -> dict:
        return {net: (snap(min(xs[i] for i in units) - TRACK / 2),
                      snap(max(xs[i] for i in units) + TRACK / 2))
                for net, units in terms.items() if net in inner_nets}

    top_span, bot_span = spans(top_terms), spans(bot_terms)
    top_packed, bot_packed = pack_rows(top_span), pack_rows(bot_span)
    n_top_inner = max(top_packed.values(), default=-1) + 1
    top_row = {**top_packed, **{net: n_top_inner + k for k, net in enumerate(risers)}}
    bot_row = {**{net: k for k, net in enumerate(bottom_ports)},
               **{net: len(bottom_ports) + r for net, r in bot_packed.items()}}

    shapes: list = []

    def paint(layer: str, b: Box) -> None:
        shapes.append((layer, b))

    def via(x: float, y: float) -> None:
        paint("via1", box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))

    top_y = {net: snap(ring_box.y1 + GAP + TRACK / 2 + k * PITCH) for net, k in top_row.items()}
    bot_y = {net: snap(ring_box.y0 - GAP - TRACK / 2 - k * PITCH) for net, k in bot_row.items()}
    riser_x = {net: snap(ring_box.x0 - GAP - STUB / 2 - k * PITCH) for k, net in enumerate(risers)}
    x_left = snap(min([ring_box.x0] + [x - STUB / 2 for x in riser_x.values()]))
    x_right = ring_box.x1

    track_rows = {}
    for side, rows, ys, span in (("top", top_row, top_y, top_span),
                                 ("bottom", bot_row, bot_y, bot_span)):
        for net, k in rows.items():
            x0, x1 = span.get(net, (x_left, x_right))
            track_rows[(side, net)] = Track(side=side, net=net, row=k, y=ys[net], x0=x0, x1=x1,
                                            port=net in port_nets)
            paint("metal2", box(x0, ys[net] - TRACK / 2, x1, ys[net] + TRACK / 2))

    half = STUB / 2
    for net, units in top_terms.items():
        for i in units:
            y0 = pads[i][0].cy
            paint("metal1", box(xs[i] - half, y0, xs[i] + half, top_y[net] + TRACK / 2))
            via(xs[i], top_y[net])
    for net, units in bot_terms.items():
        for i in units:
            y0 = pads[i][1].cy
            paint("metal1", box(xs[i] - half, bot_y[net] - TRACK / 2, xs[i] + half, y0))
            via(xs[i], bot_y[net])
    for net, x in riser_x.items():
        paint("metal1", box(x - half, bot_y[net] - TRACK / 2, x + half, top_y[net] + TRACK / 2))
        via(x, top_y[net])
        via(x, bot_y[net])

    # The ring's met1 (its left and right sides) down to the ring net's bottom track.
    ring_y_top = snap((gy - _CONTACT) / 2 + 0.06)
    for x in (-gx / 2, gx / 2):
        x = snap(x)
        paint("metal1", box(x - half, bot_y[ring_net] - TRACK / 2, x + half, -ring_y_top + 0.5))
        via(x, bot_y[ring_net])
    # Dummies: one met1 strap from pad to pad over the body, and a bar to the ring's side.
    for i, c in enumerate(row):
        if c != "D":
            continue
        paint("metal1", box(xs[i] - half, pads[i][1].cy, xs[i] + half, pads[i][0].cy))
        side = -gx / 2 if xs[i] < 0 else gx / 2
        paint("metal1", box(min(xs[i], side) - half, -half, max(xs[i], side) + half, half))

    pins = tuple(Pin(net, "metal2", box(x_left, bot_y[net] - TRACK / 2, x_right, bot_y[net] + TRACK / 2))
                 for net in bottom_ports)
    label_list = tuple((pin.name, pin.layer, pin.box) for pin in pins) if labels else ()
    bbox = union([ring_box] + [b for _, b in shapes])
    check_extent(f"res_array {name}", bbox.width, bbox.height, ResArrayError)

    params = {"w": w, "l": l, "nx": n, "m": 1, "guard": 1, "res_spacing": spacing,
              "viagl": 100, "viagr": 100, "viagt": 0, "viagb": 0}
    tcl = render(
        "res_array.tcl.j2",
        name=name, device=device, params=params, pattern=pattern, row=row, dummies=dummies,
        ring_net=ring_net, place=box(-gx / 2, -gy / 2, gx / 2, gy / 2), ring_box=ring_box,
        shapes=shapes, labels=label_list, connect=connect, nets=nets)
    return ArrayRecord(
        name=name, device=device, w=w, l=l, pattern=pattern, dummies=dummies,
        connect=dict(connect), nets=dict(nets), ring_net=ring_net, bbox=bbox, ring_box=ring_box,
        pins=pins, units=tuple(zip(row, xs)), pads=tuple(pads), terminals=tuple(terminals),
        tracks={**{("top", k): v for k, v in top_y.items()},
                **{("bottom", k): v for k, v in bot_y.items()}},
        track_rows=track_rows, shapes=tuple(shapes),
        labels=label_list, tcl=tcl, pitch=pitch, spacing=spacing)
