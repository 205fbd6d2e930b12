"""Cascode current mirror primitive."""

from __future__ import annotations

from dataclasses import dataclass

from ..netlist import Subckt
from .fet import FetRecord, fet, fet_rules
from .geometry import Box, Pin
from .limits import check_count
from .magic import render
from .record import Layout, LayoutError
from .unit_rows import Placed, Row, RowStack, check_nets, kit_device, kit_transistors, unit_rows

__all__ = ["MirrorError", "Mirror", "PORTS", "mirror_cascode", "mirror_from_netlist",
           "mirror_pattern", "check_pattern"]

PORTS = ("iin", "iout", "s", "b")
INNER = ("n1", "n2")    # the mirror's drains: the cascodes' sources (default names)


class MirrorError(LayoutError):
    """Parameters that mirror_cascode cannot draw."""


@dataclass(frozen=True)
class Mirror:
    name: str
    device: str
    w: float
    l: float
    nf: int
    cascode_w: float
    cascode_l: float
    cascode_nf: int
    ratio: int
    pattern: str
    dummies: int
    nets: dict          # port or inner net -> net name
    mirror: FetRecord   # the unit of row 0
    cascode: FetRecord  # the unit of row 1
    stack: RowStack
    bbox: Box
    pins: tuple         # Pin per port, in PORTS order
    cells: tuple
    tcl: str

    @property
    def units(self) -> tuple:
        return self.stack.units

    def layout(self) -> Layout:
        return Layout(cell=self.name, tcl=self.tcl, cells=self.cells, bbox=self.bbox,
                      pins=self.pins, parts=((self, 0.0, 0.0),))


def _whole(what: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise MirrorError(f"{what} = {value!r}: a whole number, {least} or more")
    check_count(what, value, MirrorError)
    return value


def mirror_pattern(ratio: int) -> str:
    """The default row: the input's units (A) at the centre, the row the same from either end."""
    _whole("ratio", ratio, 1)
    if ratio % 2 == 0:
        half = "B" * (ratio // 2)
        return half + "A" + half
    left = "B" * (ratio // 2) + "A" + "B" * (ratio - ratio // 2)
    return left + left[::-1]


def check_pattern(pattern: str, ratio: int) -> None:
    """A and B only; B ratio times A; the same from either end (the centroids coincide)."""
    _whole("ratio", ratio, 1)
    if not isinstance(pattern, str) or not pattern or set(pattern) - set("AB"):
        raise MirrorError(f"pattern {pattern!r}: one row of A (input) and B (output) units; the "
                          "generator adds the dummies")
    a, b = pattern.count("A"), pattern.count("B")
    if a == 0 or b != ratio * a:
        raise MirrorError(f"pattern {pattern!r} has {a} A and {b} B; a 1:{ratio} mirror needs "
                          f"{ratio} B for each A")
    if pattern != pattern[::-1]:
        raise MirrorError(f"pattern {pattern!r} does not read the same from either end; the "
                          "input's and the output's centroids coincide only then")


def mirror_cascode(
    name: str,
    device: str,
    w: float,
    l: float,
    ratio: int = 1,
    cascode_w: float | None = None,
    cascode_l: float | None = None,
    nf: int = 1,
    cascode_nf: int | None = None,
    pattern: str | None = None,
    dummies: int = 1,
    nets: dict | None = None,
) -> Mirror:
    """Draw a simple cascode mirror.

    device      nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt, with or without the kit's
                prefix; the cascodes are the same device
    w, l, nf    a mirror unit's finger width, gate length (µm) and fingers
    ratio       output to input, unit for unit (1 for 1:1, 4 for 1:4)
    cascode_w, cascode_l, cascode_nf   a cascode unit's (default: the mirror's)
    pattern     the units of one row, A input and B output (default mirror_pattern(ratio))
    dummies     dummy units at each end of each row, 1 or more
    nets        name -> net for iin, iout, s, b and the inner nets n1, n2 (default: those names)
    """
    device = kit_device(device)
    _whole("ratio", ratio, 1)
    pattern = mirror_pattern(ratio) if pattern is None else pattern
    check_pattern(pattern, ratio)
    _whole("dummies", dummies, 1)
    cascode_w = w if cascode_w is None else cascode_w
    cascode_l = l if cascode_l is None else cascode_l
    cascode_nf = nf if cascode_nf is None else cascode_nf
    names = PORTS + INNER
    nets = check_nets(nets, names, MirrorError)
    pol = fet_rules(device).polarity

    mirror = fet(f"{name}_mirror", device, w, l, nf=nf, labels=False)
    cascode = fet(f"{name}_cascode", device, cascode_w, cascode_l, nf=cascode_nf, labels=False)
    iin, iout, s, n1, n2 = (nets[k] for k in ("iin", "iout", "s", "n1", "n2"))
    dummy = {"gate": s, "drain": s, "source": s}
    labels = "D" * dummies + pattern + "D" * dummies
    rows = [
        Row(unit=mirror, labels=labels, nets={
            "A": {"gate": n1, "drain": n1, "source": s},
            "B": {"gate": n1, "drain": n2, "source": s},
            "D": dummy}),
        Row(unit=cascode, labels=labels, nets={
            "A": {"gate": iin, "drain": iin, "source": n1},
            "B": {"gate": iin, "drain": iout, "source": n2},
            "D": dummy}),
    ]
    stack, below = unit_rows(f"{name}_rows", rows, (s, n1, n2, iin, iout), well=(pol == "p"))
    pins = tuple([Pin(nets[p], "metal1", stack.straps[nets[p]]) for p in ("iin", "iout", "s")]
                 + [Pin(nets["b"], "metal1", stack.body)])
    tcl = stack.tcl + render(
        "block.tcl.j2", name=name, about=f"cascode mirror 1:{ratio}, {device}, pattern {pattern}",
        instances=[Placed(stack.name, 0.0, 0.0)], shapes=[(p.layer, p.box) for p in pins],
        labels=[(p.name, p.layer, p.box) for p in pins])
    return Mirror(name=name, device=device, w=w, l=l, nf=nf, cascode_w=cascode_w,
                  cascode_l=cascode_l, cascode_nf=cascode_nf, ratio=ratio, pattern=pattern,
                  dummies=dummies, nets=nets, mirror=mirror, cascode=cascode, stack=stack,
                  bbox=stack.bbox, pins=pins, cells=tuple(below) + (stack.name, name), tcl=tcl)




def mirror_from_netlist(sub: Subckt, name: str, pattern: str | None = None, dummies: int = 1,
                        nets: dict | None = None) -> Mirror:
    """The mirror of a subcircuit, drawn with the sizes its netlist gives (durloom design note,
    section 5). Its four transistors are found by their wiring: M3 has gate and drain on iin, its
    source is n1; M1 has gate and drain on n1 and source on s; M2 has gate n1, source s and its
    drain n2; M4 has gate iin, drain iout and source n2. All bodies on b. The ratio is M2's W
    over M1's (M4's over M3's the same); each unit is the input's W and nf over its units."""
    ports = dict(zip(PORTS, PORTS)) if nets is None else {k: nets[k] for k in PORTS}
    iin, iout, s, b = (ports[k] for k in PORTS)
    mos = kit_transistors(sub, 4, "a cascode mirror's cell", MirrorError)
    for d in mos:
        if d.nodes[3] != b:
            raise MirrorError(f"{sub.name}: {d.name} has its body on {d.nodes[3]}; the mirror's "
                              f"bodies are on {b}")
        if d.m != 1:
            raise MirrorError(f"{sub.name}: {d.name} has m={d.m}; the units are the pattern's")

    def one(what: str, test):
        found = [d for d in mos if test(*d.nodes[:3])]
        if len(found) != 1:
            raise MirrorError(f"{sub.name}: {len(found)} transistors are {what}; a simple cascode "
                              "mirror has one")
        return found[0]

    m3 = one(f"the input cascode (gate and drain on {iin})", lambda d, g, _s: d == g == iin)
    n1 = m3.nodes[2]
    m1 = one(f"the input mirror (gate and drain on {n1}, source {s})",
             lambda d, g, src: d == g == n1 and src == s)
    m2 = one(f"the output mirror (gate {n1}, source {s}, drain elsewhere)",
             lambda d, g, src: g == n1 and src == s and d != n1)
    n2 = m2.nodes[0]
    m4 = one(f"the output cascode (gate {iin}, drain {iout}, source {n2})",
             lambda d, g, src: g == iin and d == iout and src == n2)
    for x, y in ((m1, m2), (m3, m4), (m1, m3)):
        if x.model != y.model:
            raise MirrorError(f"{sub.name}: {x.name} is {x.model}, {y.name} {y.model}; the mirror "
                              "draws one device")
    for x, y in ((m1, m2), (m3, m4)):
        if x.l != y.l:
            raise MirrorError(f"{sub.name}: {x.name} has L={x.l}, {y.name} L={y.l}; an input and "
                              "its output are equal in L")
    ratio = m2.w / m1.w
    if abs(ratio - round(ratio)) > 1e-6 or round(ratio) < 1:
        raise MirrorError(f"{sub.name}: {m2.name} W={m2.w} over {m1.name} W={m1.w} is {ratio:g}, "
                          "not a whole ratio")
    ratio = round(ratio)
    if abs(m4.w - ratio * m3.w) > 1e-6:
        raise MirrorError(f"{sub.name}: the cascodes {m3.name} W={m3.w} and {m4.name} W={m4.w} are "
                          f"not 1:{ratio} as the mirror is")
    pattern = mirror_pattern(ratio) if pattern is None else pattern
    check_pattern(pattern, ratio)
    k = pattern.count("A")

    def per_unit(dev, units: int) -> tuple:
        nf = dev.nf or 1
        if nf % units:
            raise MirrorError(f"{sub.name}: {dev.name} nf={nf} does not split into {units} units")
        return round(dev.w / nf, 4), nf // units

    w, nf = per_unit(m1, k)
    cw, cnf = per_unit(m3, k)
    if (per_unit(m2, ratio * k) != (w, nf)) or (per_unit(m4, ratio * k) != (cw, cnf)):
        raise MirrorError(f"{sub.name}: the output's units differ from the input's (W, nf per "
                          "unit); a ratio is whole units")
    return mirror_cascode(name, m1.model, w, m1.l, ratio=ratio, cascode_w=cw, cascode_l=m3.l,
                          nf=nf, cascode_nf=cnf, pattern=pattern, dummies=dummies,
                          nets={**ports, "n1": n1, "n2": n2})
