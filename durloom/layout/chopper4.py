"""Four-switch chopper primitive."""

from __future__ import annotations

from dataclasses import dataclass

from ..netlist import Subckt
from .fet import FetRecord, fet, fet_rules
from .geometry import Box, Pin, box, snap, union
from .limits import check_extent
from .magic import render
from .record import Layout, LayoutError
from .unit_rows import CLEAR, GAP, PITCH, Q, RISER, TRACK, VIA_END, Placed, check_nets, \
    kit_device, kit_transistors

__all__ = ["ChopperError", "Chopper4", "PORTS", "SWITCHES", "PATTERN", "chopper4",
           "chopper4_from_netlist", "parse_pattern", "clock_wiring", "trace_faults"]

PORTS = ("a", "b", "c", "d", "phi1", "phi2", "vss")
# switch -> (source net, drain net, gate net), as port names
SWITCHES = {"1": ("a", "c", "phi1"), "2": ("b", "d", "phi1"),
            "3": ("a", "d", "phi2"), "4": ("b", "c", "phi2")}
PATTERN = "1243"
_MIRROR = {"1": "3", "2": "4", "3": "1", "4": "2"}   # phi1 <-> phi2 and c <-> d
TRACK_END = 0.20    # a track runs this far past its outermost riser


class ChopperError(LayoutError):
    """Parameters that chopper4 cannot draw."""


@dataclass(frozen=True)
class Chopper4:
    name: str
    device: str
    w: float            # per finger
    l: float
    nf: int
    pattern: str
    nets: dict          # port -> net name
    unit: FetRecord
    xs: tuple           # the units' centres, left to right
    tracks: dict        # port -> met2 track Box
    wires: tuple        # (port, layer, Box): tracks, risers and vias of the top cell
    bars: tuple         # (port, layer, Box): each unit's gate, drain and source bars, placed
    bbox: Box
    pins: tuple
    cells: tuple
    tcl: str

    def layout(self) -> Layout:
        return Layout(cell=self.name, tcl=self.tcl, cells=self.cells, bbox=self.bbox,
                      pins=self.pins, parts=((self, 0.0, 0.0),))


def parse_pattern(pattern: str) -> str:
    """A row of the four switches, each once, whose mirror (phi1 <-> phi2, c <-> d) is itself,
    and whose clock units stand side by side (so that each clock's track is one stretch)."""
    if not isinstance(pattern, str) or sorted(pattern) != sorted(SWITCHES):
        raise ChopperError(f"pattern {pattern!r}: the switches 1 2 3 4, each once (1 a-c phi1, "
                           "2 b-d phi1, 3 a-d phi2, 4 b-c phi2), e.g. '1243'")
    mirrored = "".join(_MIRROR[s] for s in reversed(pattern))
    if mirrored != pattern:
        raise ChopperError(f"pattern {pattern!r}: its mirror with phi1 and phi2, c and d swapped "
                           f"reads {mirrored!r}; the two phases are drawn alike only when it "
                           "reads the same")
    clocks = [SWITCHES[s][2] for s in pattern]
    if clocks[0] != clocks[1]:
        raise ChopperError(f"pattern {pattern!r}: each clock's two units stand side by side, so "
                           "that the two clock tracks share one height without crossing")
    return pattern


def chopper4(name: str, device: str, w: float, l: float, nf: int = 1, pattern: str = PATTERN,
             nets: dict | None = None) -> Chopper4:
    """Draw the chopper.

    name      the top cell; the unit is <name>_sw
    device    nfet_01v8 or nfet_01v8_lvt (with or without the kit's prefix)
    w, l      one finger's width and the gate length, µm
    nf        fingers per switch
    pattern   the switches left to right (see parse_pattern)
    nets      port -> net name for a b c d phi1 phi2 vss (default: the port names)
    """
    device = kit_device(device)
    if fet_rules(device).polarity != "n":
        raise ChopperError(f"{device}: chopper4 draws nfet switches on the substrate; a pfet "
                           "alone is not a choice here and the transmission gate is not built")
    pattern = parse_pattern(pattern)
    nets = check_nets(nets, PORTS, ChopperError)
    unit = fet(f"{name}_sw", device, w, l, nf=nf, dummies=0, gate="top", drain="top",
               source="bottom", labels=False)
    reach = min(-unit.bbox.x0, unit.bbox.x1)
    if reach < Q + RISER / 2 + 0.05 - 1e-9:
        raise ChopperError(f"{name}: the unit is {unit.bbox.width} µm wide; its risers need "
                           f"{snap(2 * (Q + RISER / 2 + 0.05))} µm")
    pitch = snap(unit.bbox.width + GAP)
    xs = tuple(snap((k - 1.5) * pitch) for k in range(4))
    half = RISER / 2
    gate_x = [snap(x - Q) for x in xs]
    drain_x = [snap(x + Q) for x in xs]

    def level_top(k: int) -> tuple:
        y0 = snap(unit.bbox.y1 + CLEAR + k * PITCH)
        return y0, snap(y0 + TRACK)

    def level_bottom(k: int) -> tuple:
        y1 = snap(unit.bbox.y0 - CLEAR - k * PITCH)
        return snap(y1 - TRACK), y1

    by_net: dict = {}
    for k, s in enumerate(pattern):
        for port in SWITCHES[s]:
            by_net.setdefault(port, []).append(k)
    # Each clock's track spans its own units from gate riser to drain riser, so that one c and
    # one d riser pass under it; both at level 0.
    spans = {}
    for clk in ("phi1", "phi2"):
        ks = by_net[clk]
        spans[clk] = (gate_x[ks[0]], drain_x[ks[-1]], level_top(0))
    for sig, lev in (("c", 1), ("d", 2)):
        ks = by_net[sig]
        spans[sig] = (drain_x[ks[0]], drain_x[ks[-1]], level_top(lev))
    # The input whose units stand inside the other's takes the level nearer the row.
    inner = min(("a", "b"), key=lambda p: by_net[p][-1] - by_net[p][0])
    for sig in ("a", "b"):
        ks = by_net[sig]
        spans[sig] = (xs[ks[0]], xs[ks[-1]], level_bottom(0 if sig == inner else 1))
    tracks = {p: box(x0 - half - TRACK_END, y[0], x1 + half + TRACK_END, y[1])
              for p, (x0, x1, y) in spans.items()}

    wires: list = [(p, "metal2", b) for p, b in tracks.items()]
    bars: list = []

    def via(port: str, x: float, yc: float) -> None:
        wires.append((port, "via1", box(x - half, yc - half, x + half, yc + half)))

    for k, s in enumerate(pattern):
        src, drn, clk = SWITCHES[s]
        x = xs[k]
        g_bar = unit.pin("gate").box.moved(x, 0.0)
        d_bar = unit.pin("drain").box.moved(x, 0.0)
        s_bar = unit.pin("source").box.moved(x, 0.0)
        bars += [(clk, "metal1", g_bar), (drn, "metal2", d_bar), (src, "metal2", s_bar)]
        t = tracks[clk]
        wires.append((clk, "metal1", box(gate_x[k] - half, g_bar.y0, gate_x[k] + half, t.y1)))
        via(clk, gate_x[k], t.cy)
        t = tracks[drn]
        via(drn, drain_x[k], d_bar.cy)
        wires.append((drn, "metal1", box(drain_x[k] - half, d_bar.cy - half - VIA_END,
                                         drain_x[k] + half, t.y1)))
        via(drn, drain_x[k], t.cy)
        t = tracks[src]
        via(src, x, s_bar.cy)
        wires.append((src, "metal1", box(x - half, t.y0, x + half, s_bar.cy + half + VIA_END)))
        via(src, x, t.cy)

    faults = trace_faults(wires, bars, tracks)
    if faults:
        raise ChopperError(f"{name}: " + "; ".join(faults[:6]))

    body = unit.ring_m1[0].moved(xs[0], 0.0)
    pins = tuple([Pin(nets[p], "metal2", tracks[p]) for p in PORTS[:6]]
                 + [Pin(nets["vss"], "metal1", body)])
    shapes = [(layer, b) for _, layer, b in wires] + [("metal1", body)]
    bbox = union([unit.bbox.moved(x, 0.0) for x in xs] + [b for _, b in shapes])
    check_extent(f"chopper4 {name}", bbox.width, bbox.height, ChopperError)
    tcl = unit.tcl + render(
        "block.tcl.j2", name=name,
        about=f"chopper4 {pattern}, {device} W {w} L {l} nf {nf}, pitch {pitch} um",
        instances=[Placed(unit.name, x, 0.0) for x in xs], shapes=shapes,
        labels=[(p.name, p.layer, p.box) for p in pins])
    return Chopper4(name=name, device=device, w=w, l=l, nf=nf, pattern=pattern, nets=nets,
                    unit=unit, xs=xs, tracks=tracks, wires=tuple(wires), bars=tuple(bars),
                    bbox=bbox, pins=pins, cells=(f"{unit.name}_dev", unit.name, name), tcl=tcl)


_METALS = ("metal1", "metal2")


def _touch(a: Box, b: Box) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _overlap(a: Box, b: Box) -> bool:
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def trace_faults(wires, bars, tracks: dict) -> list:
    """The wiring traced on its boxes: every bar reaches its net's track, and no two tracks are
    joined. Metal joins where it touches on one layer, and through a via1 that overlaps both."""
    shapes = [(layer, b) for _, layer, b in wires] + [(layer, b) for _, layer, b in bars]
    parent = list(range(len(shapes)))

    def root(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, (la, a) in enumerate(shapes):
        for j in range(i):
            lb, b = shapes[j]
            if (la == lb and la in _METALS and _touch(a, b)) or \
                    ("via1" in (la, lb) and la != lb and _overlap(a, b)):
                parent[root(i)] = root(j)
    where = {p: root(next(i for i, (layer, b) in enumerate(shapes)
                          if layer == "metal2" and b == t)) for p, t in tracks.items()}
    faults = [f"nets {p} and {q} are joined" for i, p in enumerate(sorted(where))
              for q in sorted(where)[i + 1:] if where[p] == where[q]]
    first = len(wires)
    for k, (net, layer, b) in enumerate(bars):
        if root(first + k) != where.get(net):
            faults.append(f"the {layer} bar of {net} at x {b.cx:.3f} does not reach its track")
    return faults


def clock_wiring(rec: Chopper4) -> dict:
    """{clock: (metal length in µm, crossings with a, b, c, d)} from the record: the length of
    the clock's met1 and met2 in the top cell (track, gate risers, the units' gate bars) along
    each shape's long side; a crossing is one clock shape over or under one signal shape on the
    other metal (the units' bars and the top cell's tracks and risers)."""
    every = list(rec.wires) + list(rec.bars)
    out = {}
    for clk in ("phi1", "phi2"):
        mine = [(layer, b) for net, layer, b in every if net == clk and layer in _METALS]
        length = round(sum(max(b.width, b.height) for _, b in mine), 4)
        crossings = {s: 0 for s in "abcd"}
        for net, layer, b in every:
            if net in crossings and layer in _METALS:
                crossings[net] += sum(1 for lc, c in mine if lc != layer and _overlap(b, c))
        out[clk] = (length, crossings)
    return out


def chopper4_from_netlist(sub: Subckt, name: str, pattern: str = PATTERN) -> Chopper4:
    """The chopper of a subcircuit, drawn with the sizes its netlist gives (durloom design note,
    section 5): four transistors of one model, W, L and nf, each joining its own pair of the
    ports a-c (gate phi1), b-d (phi1), a-d (phi2), b-c (phi2), body vss."""
    mos = kit_transistors(sub, 4, "a chopper's cell", ChopperError)
    found = {}
    for d in mos:
        drain, gate, source, body = d.nodes
        key = next((s for s, (src, drn, clk) in SWITCHES.items()
                    if gate == clk and {drain, source} == {src, drn}), None)
        if key is None or body != "vss":
            raise ChopperError(f"{sub.name}: {d.name} has nodes d g s b = {' '.join(d.nodes)}; "
                               "a switch joins a-c or b-d on phi1, a-d or b-c on phi2, body vss")
        if key in found:
            raise ChopperError(f"{sub.name}: {found[key].name} and {d.name} are the same switch")
        found[key] = d
    sizes = {(d.model, d.w, d.l, d.nf or 1, d.m) for d in mos}
    if len(sizes) != 1:
        raise ChopperError(f"{sub.name}: the switches differ ({sorted(map(str, sizes))}); "
                           "the four are equal")
    model, w, l, nf, m = sizes.pop()
    if m != 1:
        raise ChopperError(f"{sub.name}: m={m}; each switch is one device (m = 1)")
    return chopper4(name, model, round(w / nf, 4), l, nf=nf, pattern=pattern)
