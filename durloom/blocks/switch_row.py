"""RDAC switch row."""

from __future__ import annotations

from dataclasses import dataclass

from ..layout.fet import FetRecord, fet_from_netlist
from ..layout.geometry import Box, box, snap, union
from ..layout.limits import check_count
from ..layout.record import LayoutError
from ..netlist import Device, Subckt

__all__ = ["Inverter", "SwitchRow", "find_inverters", "switch_row", "STRIP", "NWELL_SPACE"]

STRIP = 0.40          # gate strip, met1
STRIP_GAP = 0.40      # strip to the ring's outer edge
NWELL_SPACE = 1.40    # ring to ring: the n-wells stay apart by more than nwell.2a's 1.27 µm
VIA = 0.26            # via1 as Magic draws it (cut and enclosure)
VIA_END = 0.03        # metal beyond a via1 on two opposite sides


@dataclass(frozen=True)
class Inverter:
    gate: str
    out: str
    pfet: Device
    nfet: Device


@dataclass(frozen=True)
class SwitchRow:
    inverters: tuple       # Inverter, left to right
    centres: tuple         # x of each inverter's ring centre
    pfet: FetRecord        # the one pfet cell, placed at (centre, p_y)
    nfet: FetRecord        # the one nfet cell, placed at (centre, n_y)
    n_y: float
    p_y: float
    shapes: tuple          # (layer, Box) painted in the parent
    outputs: dict          # switch node -> its output bar (met2), where a riser lands
    gates: dict            # gate port -> the end of its strip at the bottom edge (met1)
    vdd_rail: Box          # met2
    vss_rail: Box          # met2
    bbox: Box


_MOS = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")


def find_inverters(sub: Subckt, vdd: str = "vdd", vss: str = "vss") -> tuple:
    """Every transistor of `sub` paired into CMOS inverters: an nfet and a pfet on one gate and
    one drain, the nfet's source and body on vss, the pfet's on vdd. In netlist order."""
    mos = [d for d in sub.devices if d.model.startswith(_MOS)]
    pairs = []
    taken = set()
    for n in (d for d in mos if d.model.startswith(_MOS[0])):
        drain, gate, source, body = n.nodes
        if (source, body) != (vss, vss):
            raise LayoutError(f"{sub.name}: {n.name} has source {source} and body {body}; a switch's "
                              f"nfet sits on {vss}")
        mates = [p for p in mos if p.model.startswith(_MOS[1]) and p.nodes[:2] == (drain, gate)]
        if len(mates) != 1:
            raise LayoutError(f"{sub.name}: {n.name} (drain {drain}, gate {gate}) has {len(mates)} "
                              "pfets on the same drain and gate; a switch is one inverter")
        p = mates[0]
        if p.nodes[2:] != (vdd, vdd):
            raise LayoutError(f"{sub.name}: {p.name} has source {p.nodes[2]} and body {p.nodes[3]}; "
                              f"a switch's pfet sits on {vdd}")
        pairs.append(Inverter(gate=gate, out=drain, pfet=p, nfet=n))
        taken.update((n.name, p.name))
    loose = [d.name for d in mos if d.name not in taken]
    if loose:
        raise LayoutError(f"{sub.name}: transistors {loose} belong to no inverter")
    return tuple(pairs)


def _one_cell(name: str, devices, gate: str, drain: str, source: str) -> FetRecord:
    """One fet cell for all devices of a polarity: the row has one height."""
    sizes = {(d.model, d.w, d.l, d.nf or 1, d.m) for d in devices}
    if len(sizes) != 1:
        raise LayoutError(f"{name}: the switches' transistors differ in size {sorted(sizes)}; the row "
                          "draws one size of each polarity")
    dev = devices[0]
    # Generic nets: the cell is shared, and its parent does the wiring.
    nodes = ("d", "g", "s", "b")
    one = Subckt(name, (), (Device(dev.name, dev.model, nodes, dev.w, dev.l, dev.m, dev.nf),))
    return fet_from_netlist(one, name, dummies=0, gate=gate, drain=drain, source=source,
                            labels=False)


def switch_row(name: str, inverters: tuple, ports: set, x0: float, vss_y: float,
               bottom_y: float) -> SwitchRow:
    """Place the inverters left to right.

    name      prefix of the two fet cells (name_mp, name_mn)
    ports     the gate nets that are ports: their strips reach the bottom edge
    x0        left edge of the first gate strip, µm
    vss_y     centre line of the vss rail, µm
    bottom_y  the row's bottom edge, where the gate ports end, µm (below the vss rail)
    """
    if not inverters:
        raise LayoutError(f"{name}: no switches to place")
    check_count(f"{name}: switches", len(inverters), LayoutError)
    nfet = _one_cell(f"{name}_mn", [i.nfet for i in inverters], gate="bottom", drain="top",
                     source="bottom")
    pfet = _one_cell(f"{name}_mp", [i.pfet for i in inverters], gate="bottom", drain="bottom",
                     source="top")
    n_y = snap(vss_y - nfet.pin("source").box.cy)
    # The pfet's drain bar lies on the nfet's: one output bar per inverter.
    p_y = snap(n_y + nfet.pin("drain").box.y0 - pfet.pin("drain").box.y0)
    lowest = snap(n_y + nfet.pin("source").box.y0 - STRIP)
    if bottom_y > lowest + 1e-9:
        raise LayoutError(f"{name}: bottom edge {bottom_y} µm is not below the vss rail; a gate "
                          f"port's strip needs {STRIP} µm under it, down to {lowest} µm")
    ring_x0 = min(nfet.ring_box.x0, pfet.ring_box.x0)
    ring_x1 = max(nfet.ring_box.x1, pfet.ring_box.x1)
    pitch = snap(ring_x1 - ring_x0 + NWELL_SPACE)
    first = snap(x0 + STRIP + STRIP_GAP - ring_x0)
    centres = tuple(snap(first + k * pitch) for k in range(len(inverters)))

    def at(rec: FetRecord, terminal: str, c: float) -> Box:
        return rec.pin(terminal).box.moved(c, n_y if rec is nfet else p_y)

    shapes: list = []

    def paint(layer: str, b: Box) -> None:
        shapes.append((layer, b))

    gates_at = [i.gate for i in inverters]
    outs = {i.out for i in inverters}
    undriven = sorted(set(gates_at) - set(ports) - outs)
    if undriven:
        raise LayoutError(f"{name}: gates {undriven} are neither ports nor a switch's output")
    for net in set(gates_at):
        runs = [k for k, g in enumerate(gates_at) if g == net]
        if runs[-1] - runs[0] != len(runs) - 1:
            raise LayoutError(f"{name}: gate {net} drives inverters that are not neighbours")
    # Each strip's x span, left of its inverter's ring.
    strip_of = [(snap(c + ring_x0 - STRIP_GAP - STRIP), snap(c + ring_x0 - STRIP_GAP)) for c in centres]
    gates: dict = {}
    outputs: dict = {}
    for k, (inv, c) in enumerate(zip(inverters, centres)):
        sx0, sx1 = strip_of[k]
        pg, ng = at(pfet, "gate", c), at(nfet, "gate", c)
        for g in (pg, ng):
            paint("metal1", box(sx0, g.y0, g.x0, g.y1))
        shares_right = k + 1 < len(inverters) and gates_at[k + 1] == inv.gate
        if shares_right:
            # Neighbours on one gate: this nfet's gate bar runs on to the right one's strip.
            paint("metal1", box(ng.x1, ng.y0, strip_of[k + 1][1], ng.y1))
        to_edge = inv.gate in ports and not shares_right
        paint("metal1", box(sx0, bottom_y if to_edge else ng.y0, sx1, pg.y1))
        if to_edge:
            gates[inv.gate] = box(sx0, bottom_y, sx1, bottom_y + STRIP)

        bar = at(nfet, "drain", c)
        if inv.out in gates_at:
            j = gates_at.index(inv.out)
            if j != k + 1:
                raise LayoutError(f"{name}: {inv.out} drives an inverter that is not its right "
                                  "neighbour; the row joins an output only to the next strip")
            tx0, tx1 = strip_of[j]
            tx = (tx0 + tx1) / 2
            paint("metal2", box(bar.x1, bar.y0, tx1, bar.y1))
            paint("via1", box(tx - VIA / 2, bar.cy - VIA / 2, tx + VIA / 2, bar.cy + VIA / 2))
        else:
            outputs[inv.out] = bar

        # Bodies: the ring's left met1 through a via1 and met2 to its own rail.
        for rec, fy, rail in ((nfet, n_y, at(nfet, "source", c)), (pfet, p_y, at(pfet, "source", c))):
            ring = rec.ring_m1[0].moved(c, fy)
            x = snap(ring.cx)
            down = rec is nfet
            y0 = ring.y0 if down else snap(ring.y1 - VIA - 2 * VIA_END)
            patch = box(x - VIA / 2, y0, x + VIA / 2, y0 + VIA + 2 * VIA_END)
            paint("metal1", patch)
            paint("via1", box(patch.x0, patch.y0 + VIA_END, patch.x1, patch.y1 - VIA_END))
            paint("metal2", box(patch.x0, rail.y0 if down else patch.y0, patch.x1,
                                patch.y1 if down else rail.y1))

    last = centres[-1]
    vss0, vss1 = at(nfet, "source", centres[0]), at(nfet, "source", last)
    vdd0, vdd1 = at(pfet, "source", centres[0]), at(pfet, "source", last)
    vss_rail = box(vss0.x0, vss0.y0, vss1.x1, vss0.y1)
    vdd_rail = box(vdd0.x0, vdd0.y0, vdd1.x1, vdd0.y1)
    paint("metal2", vss_rail)
    paint("metal2", vdd_rail)
    missing = sorted(set(ports) & set(gates_at) - set(gates))
    if missing:
        raise LayoutError(f"{name}: gate ports {missing} reach no strip")
    bbox = union([b for _, b in shapes] + [pfet.bbox.moved(c, p_y) for c in centres]
                 + [nfet.bbox.moved(c, n_y) for c in centres])
    return SwitchRow(inverters=tuple(inverters), centres=centres, pfet=pfet, nfet=nfet, n_y=n_y,
                     p_y=p_y, shapes=tuple(shapes), outputs=outputs, gates=gates,
                     vdd_rail=vdd_rail, vss_rail=vss_rail, bbox=bbox)
