"""Common-centroid MIM capacitor array."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .geometry import Box, Pin, snap, union
from .guard_ring import guard_ring
from .limits import check_count, check_extent
from .magic import render
from .record import Layout, LayoutError

__all__ = ["MimcapError", "DEVICE", "kit_limits", "UnitPlace", "MimcapRecord", "mimcap_array",
           "parse_pattern", "centroids", "default_pattern", "unit_geometry", "check_unit",
           "mimcap_from_netlist",
           "hand_capacitance", "mimcap_unit", "unit_from_netlist"]

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
_KIT_TCL = "libs.tech/magic/sky130A.tcl"


class MimcapError(LayoutError):
    """Parameters that mimcap_array cannot draw."""


def kit_limits(root: str | os.PathLike | None = None, kit: str = "sky130A") -> dict:
    """wmin, lmin, wmax, lmax (µm) of cap_mim_m3_1 from the generator's defaults procedure.

    The generator clamps a size outside these with a message and draws another size; the array
    refuses instead, so the limits are read from the generator itself."""
    value = root if root is not None else os.environ.get("PDK_ROOT")
    if not value:
        raise MimcapError("PDK_ROOT is not set: the generator's size limits cannot be read")
    path = Path(value) / kit / _KIT_TCL
    try:
        text = path.read_text()
    except OSError as err:
        raise MimcapError(f"cannot read the kit's Magic generators: {err}") from None
    m = re.search(r"proc sky130::" + DEVICE + r"_defaults \{\} \{\s*return \{(.*?)\}\s*\}",
                  text, re.S)
    if not m:
        raise MimcapError(f"{path}: no procedure {DEVICE}_defaults: the kit has changed")
    words = m.group(1).replace("\\\n", " ").split()
    if len(words) % 2:
        raise MimcapError(f"{path}: {DEVICE}_defaults is not a list of key value pairs")
    pairs = dict(zip(words[::2], words[1::2]))
    out = {}
    for key in ("wmin", "lmin", "wmax", "lmax"):
        try:
            out[key] = float(pairs[key])
        except (KeyError, ValueError):
            raise MimcapError(f"{path}: {DEVICE}_defaults gives no number for {key}") from None
        if not math.isfinite(out[key]) or out[key] <= 0:
            raise MimcapError(f"{path}: {DEVICE}_defaults gives {key} = {pairs[key]}")
    return out


# The generator's cap_mim_m3_1 parameters (sky130::sky130_fd_pr__cap_mim_m3_1_draw), µm.
_BOT_SURROUND = 0.2    # met3 beyond the capacitor
_END_SPACING = 1.2     # capacitor edge (plus bot_surround) to the bottom contact's centre
_CONTACT = 0.32        # via3 of the bottom contact
_END_SURROUND = 0.1    # met3 beyond that via3
_CAP_SURROUND = 0.2    # capacitor beyond its contact (mimcc)
_TOP_SURROUND = 0.005  # top met4 beyond the contact
_METAL_SURROUND = 0.08  # met4 over the bottom contact's via3, each side

# Wiring of the array (met4 tracks, met5 stubs and spines, via4), with room over the kit's
# rules: met5 1.6 µm wide and 1.6 µm apart, met4 0.3 µm apart. Magic's via4 is the cut (0.8 µm)
# with its met4 border (0.19 µm) on each side: Magic writes no cut into a smaller via4 area, and
# its DRC sees nothing wrong with that, so the area is the whole 1.18 µm.
VIA4 = 1.18
M4_PAD = 1.20          # met4 square or track width under a via4
M5 = 1.60              # met5 width of stubs and spines
M5_SPACE = 1.60
TRACK_PITCH = 1.60
CHANNEL_CLEAR = 0.60   # unit met3 edge to the first track's edge, last track to the next row
COLUMN_GAP = 1.20      # between units' outer shapes, as the generator spaces an array
RING_CLEAR = 1.00      # array shapes to the tap ring's inner edge
TRACKS = ("a_top", "b_top", "a_bot", "b_bot")


@dataclass(frozen=True)
class UnitGeometry:
    """One unit in its device cell's own coordinates (the generator centres the device box)."""

    w: float
    l: float
    half_w: float      # half the device box: met3 reaches ±half_w
    half_h: float
    cap: Box           # the capacitor (mimcap)
    cap_contact: Box   # the capacitor contact (mimcc) under the top plate's met4
    top: Box           # the top plate's met4
    contact: Box       # the bottom contact's met4 strip
    via_y: float       # both via4 centres
    top_via_x: float
    bot_via_x: float
    pad: Box           # met4 that widens the bottom contact for its via4
    right: float       # rightmost shape of the unit (met3, pad, met5 stub)
    left: float


def unit_geometry(w: float, l: float) -> UnitGeometry:
    half_w = snap((w + 2 * _BOT_SURROUND + _END_SPACING + _CONTACT / 2 + _END_SURROUND) / 2)
    half_h = snap(l / 2 + _BOT_SURROUND)
    cx0 = snap(-half_w + _BOT_SURROUND)
    cap = Box(cx0, snap(-l / 2), snap(cx0 + w), snap(l / 2))
    inset = _CAP_SURROUND - _TOP_SURROUND
    top = Box(snap(cap.x0 + inset), snap(cap.y0 + inset), snap(cap.x1 - inset), snap(cap.y1 - inset))
    ccx = snap(cap.x1 + _BOT_SURROUND + _END_SPACING)
    cl_half = (l + 2 * _BOT_SURROUND - 2 * _END_SURROUND - _METAL_SURROUND) / 2
    contact = Box(snap(ccx - _CONTACT / 2 - _METAL_SURROUND), snap(-cl_half - _METAL_SURROUND),
                  snap(ccx + _CONTACT / 2 + _METAL_SURROUND), snap(cl_half + _METAL_SURROUND))
    enclose = (M4_PAD - VIA4) / 2 + VIA4 / 2
    via_y = snap(top.y1 - enclose)
    # The top plate's via as far right as the met5 stubs' spacing allows, never off the plate.
    top_via_x = snap(max(ccx - VIA4 / 2 - M5 - M5_SPACE + M5 / 2 - 0.2, top.x0 + enclose))
    if top_via_x + enclose > top.x1:
        top_via_x = snap(top.x1 - enclose)
    bot_via_x = snap(max(ccx + 0.2, top_via_x + M5 + M5_SPACE))
    pad = Box(contact.x0, snap(via_y - M4_PAD / 2), snap(bot_via_x + M4_PAD / 2),
              snap(via_y + M4_PAD / 2))
    right = max(half_w, pad.x1, bot_via_x + M5 / 2)
    left = min(-half_w, top_via_x - M5 / 2)
    return UnitGeometry(w=w, l=l, half_w=half_w, half_h=half_h, cap=cap,
                        cap_contact=cap.grown(-_CAP_SURROUND), top=top,
                        contact=contact, via_y=via_y, top_via_x=top_via_x, bot_via_x=bot_via_x,
                        pad=pad, right=snap(right), left=snap(left))


def parse_pattern(pattern: str, rows: int, columns: int) -> tuple:
    """The pattern's rows, bottom row first: "ABBA/BAAB" is two rows, "ABBA" the lower."""
    if not isinstance(pattern, str) or not pattern:
        raise MimcapError("empty pattern: the array needs at least one unit of A and one of B")
    for name, v in (("rows", rows), ("columns", columns)):
        if isinstance(v, bool) or not isinstance(v, int) or v < 1:
            raise MimcapError(f"{name} = {v!r}: an empty grid (a whole number of 1 or more needed)")
        check_count(name, v, MimcapError)
    lines = tuple(pattern.split("/"))
    if len(lines) != rows or any(len(r) != columns for r in lines):
        raise MimcapError(f"pattern {pattern!r} is not {rows} rows of {columns} units")
    bad = sorted(set(pattern.replace("/", "")) - {"A", "B"})
    if bad:
        raise MimcapError(f"pattern {pattern!r} holds {''.join(bad)}: only A and B are placed "
                          "(the dummy ring is added around the grid)")
    na, nb = pattern.count("A"), pattern.count("B")
    if na != nb or na == 0:
        raise MimcapError(f"pattern {pattern!r} has {na} units of A and {nb} of B: two equal "
                          "capacitors need equal counts")
    return lines


def centroids(lines: tuple) -> dict:
    """Each label's centroid (column, row) in unit pitches, from the grid's centre."""
    rows, cols = len(lines), len(lines[0])
    out = {}
    for label in ("A", "B"):
        at = [(c, r) for r, line in enumerate(lines) for c, ch in enumerate(line) if ch == label]
        out[label] = (sum(c for c, _ in at) / len(at) - (cols - 1) / 2,
                      sum(r for _, r in at) / len(at) - (rows - 1) / 2)
    return out


def default_pattern(rows: int, columns: int) -> str:
    """ABBA/BAAB… where the columns divide by four, else a checkerboard of an even row count."""
    if columns % 2 or columns < 2 or rows < 1 or (columns % 4 and rows % 2):
        raise MimcapError(f"no default common-centroid pattern for {rows} x {columns}")
    check_count("rows", rows, MimcapError)
    check_count("columns", columns, MimcapError)

    # A mirrored row of 4n+2 columns holds unequal counts, so those grids alternate A and B.
    if columns % 4:
        return "/".join("".join("AB"[(r + c) % 2] for c in range(columns)) for r in range(rows))
    row = "".join("AB"[((c if c < columns // 2 else columns - 1 - c)) % 2]
                  for c in range(columns))
    other = row.translate(str.maketrans("AB", "BA"))
    return "/".join(row if r % 2 == 0 else other for r in range(rows))


@dataclass(frozen=True)
class UnitPlace:
    label: str         # "A", "B" or "D" (dummy)
    row: int           # 0 is the bottom dummy row
    column: int        # 0 is the left dummy column
    x: float           # device cell origin (the generator's box centre), µm
    y: float
    cap: Box           # the capacitor as placed


@dataclass(frozen=True)
class MimcapRecord:
    name: str
    w: float
    l: float
    rows: int
    columns: int
    pattern: str
    pitch: tuple       # (x, y) µm
    units: tuple       # UnitPlace per unit, dummies included, row by row from the bottom
    centroids: dict    # label -> (x, y) of the placed capacitors' centres, µm
    bbox: Box
    pins: tuple
    tcl: str

    def layout(self) -> Layout:
        return Layout(cell=self.name, tcl=self.tcl,
                      cells=(f"{self.name}_unit", f"{self.name}_ring", self.name),
                      bbox=self.bbox, pins=self.pins)


def check_unit(w: float, l: float, kit_root: str | os.PathLike | None = None) -> None:
    """Refuse a unit that the kit's generator would clamp, or one off the grid."""
    for what, v in (("w", w), ("l", l)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise MimcapError(f"unit {what} = {v!r} µm is not a finite number")
    limits = kit_limits(kit_root)
    if w < limits["wmin"] or l < limits["lmin"]:
        raise MimcapError(f"unit {w} x {l} µm is below the kit generator's minimum "
                          f"{limits['wmin']} x {limits['lmin']} µm (wmin, lmin)")
    if w > limits["wmax"] or l > limits["lmax"]:
        raise MimcapError(f"unit {w} x {l} µm is above the kit generator's maximum "
                          f"{limits['wmax']} x {limits['lmax']} µm (wmax, lmax)")
    if snap(w) != w or snap(l) != l:
        raise MimcapError(f"unit {w} x {l} µm is off the 5 nm grid")


def mimcap_array(name: str, w: float, l: float, rows: int, columns: int,
                 pattern: str | None = None, kit_root: str | os.PathLike | None = None) -> MimcapRecord:
    """Units of w × l µm in rows × columns (dummies not counted), placed as the pattern says."""
    check_unit(w, l, kit_root)
    if pattern is None:
        pattern = default_pattern(rows, columns)
    lines = parse_pattern(pattern, rows, columns)
    cen = centroids(lines)
    if any(abs(cen["A"][i] - cen["B"][i]) > 1e-9 for i in (0, 1)):
        raise MimcapError(f"pattern {pattern!r}: the centroids of A {cen['A']} and B {cen['B']} "
                          "(unit pitches from the centre) do not coincide")
    g = unit_geometry(w, l)
    px = snap(g.right - g.left + COLUMN_GAP)
    channel = 2 * CHANNEL_CLEAR + (len(TRACKS) - 1) * TRACK_PITCH + M4_PAD
    py = snap(2 * g.half_h + channel)
    check_extent(f"mimcap_array {name}: the units with their dummy ring",
                 (columns + 1) * px + g.right - g.left, (rows + 1) * py + 2 * g.half_h, MimcapError)
    grid = ["D" * (columns + 2)] + ["D" + line + "D" for line in lines] + ["D" * (columns + 2)]
    units = []
    for r, line in enumerate(grid):
        for c, label in enumerate(line):
            x, y = snap(c * px), snap(r * py)
            units.append(UnitPlace(label, r, c, x, y, g.cap.moved(x, y)))
    xs = [u.x for u in units]
    x_lo, x_hi = snap(min(xs) + g.left), snap(max(xs) + g.right)
    shapes, vias = [], []
    # Tracks span the active columns' outer shapes; spines stand beyond the dummy columns.
    act = [u for u in units if u.label != "D"]
    t_lo = snap(min(u.x for u in act) + g.left)
    t_hi = snap(max(u.x for u in act) + g.right)
    spine_x = {
        "a_top": snap(x_lo - M5_SPACE - M5 / 2), "a_bot": snap(x_lo - 2 * M5_SPACE - 1.5 * M5),
        "b_top": snap(x_hi + M5_SPACE + M5 / 2), "b_bot": snap(x_hi + 2 * M5_SPACE + 1.5 * M5)}
    track_y = {}
    for r in range(1, rows + 1):
        base = r * py + g.half_h + CHANNEL_CLEAR + M4_PAD / 2
        for k, net in enumerate(TRACKS):
            y = snap(base + k * TRACK_PITCH)
            track_y[(r, net)] = y
            x0 = spine_x[net] - M4_PAD / 2 if net.startswith("a") else t_lo
            x1 = t_hi if net.startswith("a") else spine_x[net] + M4_PAD / 2
            shapes.append(("metal4", Box(snap(x0), snap(y - M4_PAD / 2), snap(x1),
                                         snap(y + M4_PAD / 2))))
            vias.append(Box(snap(spine_x[net] - VIA4 / 2), snap(y - VIA4 / 2),
                            snap(spine_x[net] + VIA4 / 2), snap(y + VIA4 / 2)))
    for u in units:
        pad = g.pad.moved(u.x, u.y)
        if u.label == "D":
            # Both plates on one met4 shape: the dummy is a shorted device that LVS drops.
            shapes.append(("metal4", Box(snap(u.x + g.top_via_x - M4_PAD / 2), pad.y0, pad.x1,
                                         pad.y1)))
            continue
        shapes.append(("metal4", pad))
        y_end = snap(track_y[(u.row, TRACKS[-1])] + M4_PAD / 2 + 0.2)
        for plate, vx in (("top", g.top_via_x), ("bot", g.bot_via_x)):
            x = snap(u.x + vx)
            shapes.append(("metal5", Box(snap(x - M5 / 2), snap(u.y + g.via_y - M5 / 2), snap(x + M5 / 2),
                                         y_end)))
            vias.append(Box(snap(x - VIA4 / 2), snap(u.y + g.via_y - VIA4 / 2), snap(x + VIA4 / 2),
                            snap(u.y + g.via_y + VIA4 / 2)))
            net = f"{u.label.lower()}_{plate}"
            ty = track_y[(u.row, net)]
            vias.append(Box(snap(x - VIA4 / 2), snap(ty - VIA4 / 2), snap(x + VIA4 / 2),
                            snap(ty + VIA4 / 2)))
    pins = []
    for net, x in spine_x.items():
        ys = [track_y[(r, net)] for r in range(1, rows + 1)]
        # met5 stands 0.21 µm beyond the end vias' met4 border (met5.3 asks 0.31 µm over the cut).
        spine = Box(snap(x - M5 / 2), snap(min(ys) - M5 / 2), snap(x + M5 / 2),
                    snap(max(ys) + M5 / 2))
        shapes.append(("metal5", spine))
        pins.append(Pin(net, "metal5", spine))
    ys = [u.y for u in units]
    core = Box(snap(spine_x["a_bot"] - M5 / 2), snap(min(ys) - g.half_h),
               snap(spine_x["b_bot"] + M5 / 2), snap(max(ys) + g.half_h))
    ring = guard_ring(f"{name}_ring", "ptap", core.grown(RING_CLEAR), width=0.5,
                      contact_pitch=0.6, net="vss")
    pins.append(ring.pin())
    cen_um = {}
    for label in ("A", "B"):
        mine = [u.cap for u in units if u.label == label]
        cen_um[label] = (sum(b.cx for b in mine) / len(mine), sum(b.cy for b in mine) / len(mine))
    body = render("mimcap_array.tcl.j2", name=name, device=DEVICE, w=w, l=l, pattern=pattern,
                  device_box=Box(-g.half_w, -g.half_h, g.half_w, g.half_h),
                  units=units, shapes=shapes, vias=vias,
                  labels=[(p.name, p.layer, p.box) for p in pins if p.name != "vss"],
                  ring=ring.name, ring_pin=ring.pin())
    return MimcapRecord(name=name, w=w, l=l, rows=rows, columns=columns, pattern=pattern,
                        pitch=(px, py), units=tuple(units), centroids=cen_um,
                        bbox=union([ring.bbox, core]), pins=tuple(pins), tcl=ring.tcl + body)


def mimcap_from_netlist(sub, cell: str, pattern: str, kit_root=None) -> MimcapRecord:
    """The test cell's two capacitors from its schematic: ports a_top a_bot b_top b_bot vss,
    one cap_mim_m3_1 instance per capacitor, its MF the number of units."""
    caps = [d for d in sub.devices if d.model.lower() == DEVICE]
    others = [d.name for d in sub.devices if d.model.lower() != DEVICE]
    if others:
        raise MimcapError(f"{cell}: devices other than {DEVICE} in the schematic: {others}")
    found = {}
    for label in ("a", "b"):
        want = (f"{label}_top", f"{label}_bot")
        mine = [d for d in caps if tuple(d.nodes) == want]
        if len(mine) != 1:
            raise MimcapError(f"{cell}: capacitor {label.upper()} must be one {DEVICE} from "
                              f"{want[0]} (c0) to {want[1]} (c1); found {len(mine)}")
        found[label] = mine[0]
    if len(caps) != 2:
        raise MimcapError(f"{cell}: {len(caps)} capacitors in the schematic; the array holds two")
    a, b = found["a"], found["b"]
    if (a.w, a.l, a.m) != (b.w, b.l, b.m) or a.w is None or a.l is None:
        raise MimcapError(f"{cell}: A is W={a.w} L={a.l} MF={a.m}, B is W={b.w} L={b.l} "
                          f"MF={b.m}: the two capacitors must be equal units")
    lines = pattern.split("/")
    if pattern.count("A") != a.m:
        raise MimcapError(f"{cell}: the schematic's MF is {a.m}; the pattern {pattern} places "
                          f"{pattern.count('A')} units of each")
    return mimcap_array(cell, w=a.w, l=a.l, rows=len(lines), columns=len(lines[0]),
                        pattern=pattern, kit_root=kit_root)


def hand_capacitance(w: float, l: float, units: int, ca: float, dw: float) -> float:
    """The card's area term for `units` units in parallel: units·ca·(w+dw)(l+dw), F.

    ca in F/µm², w, l, dw in µm (the card writes dw in metres and multiplies by 1e6)."""
    for what, v in (("w", w), ("l", l), ("ca", ca), ("dw", dw)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise MimcapError(f"{what} = {v!r} is not a finite number")
    if w <= 0 or l <= 0 or ca <= 0 or units < 1:
        raise MimcapError(f"no capacitor of w={w}, l={l}, ca={ca}, {units} units")
    return units * ca * (w + dw) * (l + dw)


# A probe's met4 tab: a capacitor contact of 0.6 µm plus met4's 5 nm surround, reaching 1 µm
# beyond the bottom plate so that its label lies over no met3.
TAB = 0.61
TAB_ONTO_CONTACT = 0.605
TAB_REACH = 1.00


def mimcap_unit(name: str, w: float, l: float, probe_contact: Box | None = None,
                kit_root: str | os.PathLike | None = None) -> Layout:
    """One unit as the array draws it, with ports top (its met4 over the top plate) and bot (the
    met4 strip of its bottom contact).

    With probe_contact (a box in the unit's coordinates) the cell is a probe of the extraction,
    not a cell to use. The generator's met4 over the top plate is erased, the capacitor contact
    is drawn again as that box only, and top leaves on a met4 tab over the box's left end."""
    check_unit(w, l, kit_root)
    g = unit_geometry(w, l)
    device_box = Box(-g.half_w, -g.half_h, g.half_w, g.half_h)
    top = Pin("top", "metal4", g.top)
    if probe_contact is not None:
        inside = g.cap_contact
        if not (inside.x0 <= probe_contact.x0 < probe_contact.x1 <= inside.x1
                and inside.y0 <= probe_contact.y0 < probe_contact.y1 <= inside.y1):
            raise MimcapError(f"{name}: the probe's contact {probe_contact} is not within the "
                              f"capacitor contact's place {inside}")
        top = Pin("top", "metal4", Box(snap(-g.half_w - TAB_REACH), snap(probe_contact.cy - TAB / 2),
                                       snap(probe_contact.x0 + TAB_ONTO_CONTACT),
                                       snap(probe_contact.cy + TAB / 2)))
    pins = (top, Pin("bot", "metal4", g.contact))
    tcl = render("mimcap_unit.tcl.j2", name=name, device=DEVICE, w=w, l=l, device_box=device_box,
                 erase=g.top if probe_contact is not None else None, contact=probe_contact,
                 shapes=[(p.layer, p.box) for p in pins],
                 labels=[(p.name, p.layer, p.box) for p in pins])
    return Layout(cell=name, tcl=tcl, cells=(f"{name}_unit", name),
                  bbox=union([device_box] + [p.box for p in pins]), pins=pins)


def unit_from_netlist(sub, cell: str, probe_contact: Box | None = None, kit_root=None) -> Layout:
    """The one-unit test cell from its schematic: ports top and bot, one cap_mim_m3_1 of MF 1."""
    caps = [d for d in sub.devices if d.model.lower() == DEVICE]
    others = [d.name for d in sub.devices if d.model.lower() != DEVICE]
    if others or len(caps) != 1:
        raise MimcapError(f"{cell}: the schematic must hold exactly one {DEVICE} and nothing else; "
                          f"found {len(caps)} capacitors and {others or 'no other devices'}")
    cap = caps[0]
    if tuple(cap.nodes) != ("top", "bot"):
        raise MimcapError(f"{cell}: the unit must run from top (c0) to bot (c1); the schematic "
                          f"has {' '.join(cap.nodes)}")
    if cap.m != 1 or cap.w is None or cap.l is None:
        raise MimcapError(f"{cell}: one unit of given W and L needed; the schematic has W={cap.w} "
                          f"L={cap.l} MF={cap.m}")
    return mimcap_unit(cell, cap.w, cap.l, probe_contact=probe_contact, kit_root=kit_root)
