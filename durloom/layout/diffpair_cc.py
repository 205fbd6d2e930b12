"""Common-centroid differential pair."""

from __future__ import annotations

from dataclasses import dataclass

from ..netlist import Subckt
from .fet import FetRecord, fet, fet_rules
from .geometry import Box, Pin, union
from .guard_ring import GuardRing, guard_ring
from .limits import check_count
from .magic import render
from .record import Layout, LayoutError
from .unit_rows import Placed, Row, RowStack, check_nets, kit_device, kit_transistors, unit_rows

__all__ = ["DiffPairError", "DiffPair", "PORTS", "diffpair_cc", "diffpair_from_netlist",
           "parse_pattern", "centroids", "RING_GAP"]

PORTS = ("ga", "gb", "da", "db", "s", "b")
RING_GAP = 0.50     # the pair's bounding box to the ring's tap (its met1 may stand 0.03 µm in)


class DiffPairError(LayoutError):
    """Parameters that diffpair_cc cannot draw."""


@dataclass(frozen=True)
class DiffPair:
    name: str
    device: str
    w: float            # per finger
    l: float
    nf: int             # fingers per unit
    pattern: str
    rows: tuple         # the pattern's rows, bottom up, without dummies
    dummies: int        # dummy units at each end of every row
    nets: dict          # port -> net name
    unit: FetRecord
    stack: RowStack     # the cell <name>_pair
    ring: GuardRing | None
    bbox: Box
    pins: tuple         # Pin per port, in PORTS order, painted in the top cell
    cells: tuple        # cells to save, the top last
    tcl: str

    @property
    def units(self) -> tuple:
        return self.stack.units

    @property
    def w_total(self) -> float:
        """W of transistor A (or B) as the schematic writes it."""
        return round(self.w * self.nf * sum(r.count("A") for r in self.rows), 4)

    def layout(self) -> Layout:
        return Layout(cell=self.name, tcl=self.tcl, cells=self.cells, bbox=self.bbox,
                      pins=self.pins, parts=((self, 0.0, 0.0),))


def parse_pattern(pattern: str) -> tuple:
    """Rows of a pattern, bottom up, checked: letters A and B only, every row as long, A and B
    equally many; one row reads the same from either end; several rows have the centroids of
    A and B at one point."""
    if not isinstance(pattern, str) or not pattern:
        raise DiffPairError(f"pattern {pattern!r}: rows of A and B split by '/', e.g. 'ABBA' or "
                            "'ABBA/BAAB'")
    rows = tuple(pattern.split("/"))
    bad = sorted(set(pattern) - set("AB/"))
    if bad:
        raise DiffPairError(f"pattern {pattern!r} holds {bad}; a pair's units are A and B (the "
                            "generator adds the dummies)")
    if any(not r for r in rows):
        raise DiffPairError(f"pattern {pattern!r} has an empty row")
    lengths = sorted({len(r) for r in rows})
    if len(lengths) != 1:
        raise DiffPairError(f"pattern {pattern!r}: rows of {lengths} units; every row is as long")
    a, b = pattern.count("A"), pattern.count("B")
    if a != b or a == 0:
        raise DiffPairError(f"pattern {pattern!r} has {a} A and {b} B; a pair needs as many of "
                            "each, at least one")
    if len(rows) == 1:
        if rows[0] != rows[0][::-1]:
            raise DiffPairError(f"pattern {pattern!r} does not read the same from either end; in "
                                "one row the centroids of A and B coincide only then (ABBA)")
    else:
        grid = [(c, r, lab) for r, row in enumerate(rows) for c, lab in enumerate(row)]
        sums = {lab: (sum(c for c, _, x in grid if x == lab), sum(r for _, r, x in grid if x == lab))
                for lab in "AB"}
        if sums["A"] != sums["B"]:
            ca = tuple(v / a for v in sums["A"])
            cb = tuple(v / b for v in sums["B"])
            raise DiffPairError(f"pattern {pattern!r}: the centroid of A (column, row) is {ca}, "
                                f"of B {cb}; they must coincide (ABBA/BAAB)")
    return rows


def centroids(units) -> dict:
    """{label: (x, y)} in µm: the mean position of each label's units, dummies apart."""
    found: dict = {}
    for u in units:
        found.setdefault(u.label, []).append((u.x, u.y))
    return {lab: (sum(x for x, _ in pts) / len(pts), sum(y for _, y in pts) / len(pts))
            for lab, pts in found.items() if lab != "D"}


def diffpair_cc(
    name: str,
    device: str,
    w: float,
    l: float,
    nf: int = 1,
    pattern: str = "ABBA",
    dummies: int = 1,
    ring: bool = True,
    ring_width: float = 0.30,
    ring_pitch: float = 0.50,
    nets: dict | None = None,
) -> DiffPair:
    """Draw a common-centroid pair.

    name        the top cell; the pair is <name>_pair, the ring <name>_ring
    device      nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt (with or without the
                kit's prefix sky130_fd_pr__)
    w, l        one finger's width and the gate length, µm
    nf          fingers per unit; transistor A is nf times the units of A fingers of w
    pattern     rows of A and B, bottom up, split by "/": "ABBA", "ABBAABBA", "ABBA/BAAB"
    dummies     dummy units at each end of every row, 1 or more
    ring        a guard ring around the pair: ptap for nfets, ntap for pfets, on the body net
    ring_width, ring_pitch   the guard ring's tap width and contact pitch, µm
    nets        port -> net name for the ports ga, gb, da, db, s, b (default: the port names)
    """
    device = kit_device(device)
    rows = parse_pattern(pattern)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise DiffPairError(f"dummies = {dummies!r}: a whole number, 1 or more (a row without "
                            "end dummies leaves its end units with one neighbour)")
    check_count("dummies", dummies, DiffPairError)
    if not isinstance(ring, bool):
        raise DiffPairError(f"ring = {ring!r}: True or False")
    nets = check_nets(nets, PORTS, DiffPairError)
    pol = fet_rules(device).polarity

    unit = fet(f"{name}_unit", device, w, l, nf=nf, dummies=0, gate="top", drain="top",
               source="bottom", labels=False)
    s = nets["s"]
    label_nets = {
        "A": {"gate": nets["ga"], "drain": nets["da"], "source": s},
        "B": {"gate": nets["gb"], "drain": nets["db"], "source": s},
        "D": {"gate": s, "drain": s, "source": s},
    }
    stack_rows = [Row(unit=unit, labels="D" * dummies + r + "D" * dummies, nets=label_nets)
                  for r in rows]
    order = (s, nets["da"], nets["db"], nets["ga"], nets["gb"])
    stack, below = unit_rows(f"{name}_pair", stack_rows, order, well=(pol == "p"))

    ring_rec = None
    parts = [stack.bbox]
    if ring:
        ring_rec = guard_ring(f"{name}_ring", "ptap" if pol == "n" else "ntap",
                              stack.bbox.grown(RING_GAP), width=ring_width,
                              contact_pitch=ring_pitch, net=nets["b"])
        parts.append(ring_rec.bbox)
    pins = [Pin(nets[p], "metal1", stack.straps[nets[p]]) for p in PORTS[:5]]
    pins.append(ring_rec.pin() if ring_rec else Pin(nets["b"], "metal1", stack.body))
    instances = [Placed(stack.name, 0.0, 0.0)]
    tcl = stack.tcl
    cells = list(below) + [stack.name]
    if ring_rec:
        instances.append(Placed(ring_rec.name, 0.0, 0.0))
        tcl += ring_rec.tcl
        cells.append(ring_rec.name)
    tcl += render("block.tcl.j2", name=name,
                  about=f"common-centroid pair {pattern}, {device}, ring {ring_rec is not None}",
                  instances=instances, shapes=[(p.layer, p.box) for p in pins],
                  labels=[(p.name, p.layer, p.box) for p in pins])
    cells.append(name)
    return DiffPair(name=name, device=device, w=w, l=l, nf=nf, pattern=pattern, rows=rows,
                    dummies=dummies, nets=nets, unit=unit, stack=stack, ring=ring_rec,
                    bbox=union(parts), pins=tuple(pins), cells=tuple(cells), tcl=tcl)




def diffpair_from_netlist(sub: Subckt, name: str, pattern: str, dummies: int = 1,
                          ring: bool = True, nets: dict | None = None, **ring_args) -> DiffPair:
    """The pair of a subcircuit, drawn with the sizes its netlist gives (durloom design note,
    section 5): two transistors of one model, W, L and nf, on one source and one body; A's gate
    is nets["ga"] (default ga). W over the units of a label is each unit; nf over the units is
    each unit's fingers."""
    nets = dict(zip(PORTS, PORTS)) if nets is None else dict(nets)
    rows = parse_pattern(pattern)
    units = sum(r.count("A") for r in rows)
    mos = kit_transistors(sub, 2, "a pair's cell", DiffPairError)
    by_gate = {d.nodes[1]: d for d in mos}
    if set(by_gate) != {nets["ga"], nets["gb"]}:
        raise DiffPairError(f"{sub.name}: the gates are {sorted(d.nodes[1] for d in mos)}; the "
                            f"pair's are {nets['ga']} and {nets['gb']}")
    a, b = by_gate[nets["ga"]], by_gate[nets["gb"]]
    want = {"A": (nets["da"], nets["ga"], nets["s"], nets["b"]),
            "B": (nets["db"], nets["gb"], nets["s"], nets["b"])}
    for lab, dev in (("A", a), ("B", b)):
        if tuple(dev.nodes) != want[lab]:
            raise DiffPairError(f"{sub.name}: {dev.name} (transistor {lab}) has nodes d g s b = "
                                f"{' '.join(dev.nodes)}; the pair wants {' '.join(want[lab])}")
    if (a.model, a.w, a.l, a.nf or 1, a.m) != (b.model, b.w, b.l, b.nf or 1, b.m):
        raise DiffPairError(f"{sub.name}: {a.name} is {a.model} W={a.w} L={a.l} nf={a.nf} m={a.m}, "
                            f"{b.name} is {b.model} W={b.w} L={b.l} nf={b.nf} m={b.m}; a pair's "
                            "transistors are equal")
    if a.m != 1:
        raise DiffPairError(f"{sub.name}: {a.name} has m={a.m}; the units are the pattern's, m = 1")
    nf = a.nf or 1
    if nf % units:
        raise DiffPairError(f"{sub.name}: nf={nf} does not split into the pattern's {units} units "
                            "of each transistor")
    per_unit = nf // units
    w = round(a.w / nf, 4)
    return diffpair_cc(name, a.model, w, a.l, nf=per_unit, pattern=pattern, dummies=dummies,
                       ring=ring, nets=nets, **ring_args)
