"""Guard-ring rule for differential pairs."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as kdb
except ImportError as err:  # the rule cannot run: exit 2, never a pass
    kdb = None
    _NO_KLAYOUT = f"the klayout Python module cannot be imported ({err})"

__all__ = ["LAYERS", "PAIR_SUFFIX", "RuleError", "RingMiss", "RingCheck", "check_guard_rings",
           "miss_line", "main"]

# (layer, datatype) in sky130A's GDS.
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
PAIR_SUFFIX = "_pair"
# A GDSII stream opens with its HEADER record: length 6, record type 0x00, data type 0x02.
GDS_HEADER = b"\x00\x06\x00\x02"

# What each kind of device needs: (ring kind, its implant layer); the other kind is a miss.
RING_FOR = {"nfet": ("p-tap", "psdm"), "pfet": ("n-tap", "nsdm")}


class RuleError(RuntimeError):
    """The rule cannot run on this input: never a pass."""


@dataclass(frozen=True)
class RingMiss:
    gds: str
    top: str
    pair: str
    x_um: float        # the pair instance's origin in the top cell
    y_um: float
    kind: str          # "open", "wrong kind" or "no gate"
    detail: str


@dataclass(frozen=True)
class RingCheck:
    gds: str
    tops: tuple[str, ...]
    pairs: int                      # pair instances checked
    misses: tuple[RingMiss, ...]


def miss_line(miss: RingMiss) -> str:
    where = f"pair {miss.pair} in {miss.top} at ({miss.x_um:.3f}, {miss.y_um:.3f})"
    if miss.kind == "open":
        head = f"guard ring missing or open around {where}"
    elif miss.kind == "wrong kind":
        head = f"guard ring of the wrong kind around {where}"
    else:
        head = f"{where} has no gate (poly over diff)"
    return f"{miss.gds}: {head}: {miss.detail}"


def _read(gds: Path) -> "kdb.Layout":
    if kdb is None:
        raise RuleError(_NO_KLAYOUT)
    try:
        with gds.open("rb") as f:
            head = f.read(len(GDS_HEADER))
    except OSError as err:
        raise RuleError(f"cannot read GDS {gds}: {err.strerror or err}") from None
    # KLayout reads several formats; anything but a GDSII stream is not a built layout.
    if head != GDS_HEADER:
        raise RuleError(f"cannot read GDS {gds}: not a GDSII stream (no HEADER record)")
    layout = kdb.Layout()
    # The reader's warnings go to stdout, which carries only misses and the count; an error that
    # stops the read is still reported, as one line.
    options = kdb.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(gds), options)
    except RuntimeError as err:
        raise RuleError(f"cannot read GDS {gds}: {str(err).splitlines()[0]}") from None
    if not layout.top_cells():
        raise RuleError(f"cannot read GDS {gds}: it holds no cell")
    return layout


def _flat(layout: "kdb.Layout", cell: "kdb.Cell", name: str) -> "kdb.Region":
    """Every shape of one layer at and below a cell, in that cell's coordinates."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.begin_shapes(cell, index))


def _pair_instances(layout: "kdb.Layout", top: "kdb.Cell") -> list[tuple["kdb.Cell", "kdb.ICplxTrans"]]:
    """Each placed pair cell below the top (each member of an array), with its transformation
    into the top; the top itself when it is a pair."""
    found = []
    if top.name.endswith(PAIR_SUFFIX):
        found.append((top, kdb.ICplxTrans()))
    it = kdb.RecursiveInstanceIterator(layout, top)
    while not it.at_end():
        cell = it.inst_cell()
        if cell.name.endswith(PAIR_SUFFIX):
            found.append((cell, it.trans() * it.inst_trans()))
        it.next()
    return found


def _rings(tap: "kdb.Region", implant: "kdb.Region") -> list[tuple["kdb.Box", "kdb.Region"]]:
    """The closed rings of one kind: (bounding box, the region its holes bound) for each merged
    tap polygon with a hole. min_coherence keeps polygons that meet at a corner apart."""
    rings = []
    for polygon in (tap & implant).merged(True, 0).each():
        if polygon.holes() == 0:
            continue
        holes = kdb.Region()
        for i in range(polygon.holes()):
            holes.insert(kdb.Polygon(list(polygon.each_point_hole(i))))
        rings.append((polygon.bbox(), holes))
    return rings


def _held(gates: "kdb.Region", rings: list) -> bool:
    """One ring whose holes contain every gate."""
    box = gates.bbox()
    return any(ring_box.contains(box.p1) and ring_box.contains(box.p2) and (gates - holes).is_empty()
               for ring_box, holes in rings)


def _outside(gates: "kdb.Region", rings: list) -> int:
    """How many gates lie, even in part, outside every ring's holes."""
    inside = kdb.Region()
    for _, holes in rings:
        inside += holes
    return sum(1 for gate in gates.each() if not (kdb.Region(gate) - inside).is_empty())


def _check_pair(layout: "kdb.Layout", top: "kdb.Cell", pair: "kdb.Cell", trans: "kdb.ICplxTrans",
                gds: str, regions: dict) -> list[RingMiss]:
    """The misses of one placed pair, against its top's nwell and closed rings (`regions`)."""
    dbu = layout.dbu
    x_um, y_um = trans.disp.x * dbu, trans.disp.y * dbu
    gates = (_flat(layout, pair, "poly") & _flat(layout, pair, "diff")).transformed(trans)
    if gates.is_empty():
        return [RingMiss(gds, top.name, pair.name, x_um, y_um, "no gate",
                         "a pair cell without devices cannot be checked")]
    nwell, rings = regions["nwell"], regions["rings"]
    groups = {"pfet": gates.overlapping(nwell), "nfet": gates.not_overlapping(nwell)}
    misses = []
    for device, group in groups.items():
        if group.is_empty():
            continue
        need, _ = RING_FOR[device]
        other = next(kind for kind, _ in RING_FOR.values() if kind != need)
        n = group.count()
        if _held(group, rings[need]):
            continue
        if _held(group, rings[other]):
            misses.append(RingMiss(gds, top.name, pair.name, x_um, y_um, "wrong kind",
                                   f"its {n} {device} gates lie in a closed {other} ring; "
                                   f"{device}s need {need}"))
            continue
        out = _outside(group, rings[need])
        if out:
            detail = f"{out} of {n} {device} gates outside every closed {need} ring"
        else:
            detail = f"the {n} {device} gates lie in separate {need} rings, none holds them all"
        misses.append(RingMiss(gds, top.name, pair.name, x_um, y_um, "open", detail))
    return misses


def check_guard_rings(gds: str | Path) -> RingCheck:
    """Every placed pair of one GDS against its guard ring. Raises RuleError when the GDS is
    missing or cannot be read."""
    path = Path(gds)
    layout = _read(path)
    pairs, misses = 0, []
    for top in layout.top_cells():
        found = _pair_instances(layout, top)
        if not found:
            continue
        tap = _flat(layout, top, "tap")
        regions = {
            "nwell": _flat(layout, top, "nwell"),
            "rings": {kind: _rings(tap, _flat(layout, top, implant)) for kind, implant in RING_FOR.values()},
        }
        for pair, trans in found:
            pairs += 1
            misses += _check_pair(layout, top, pair, trans, str(gds), regions)
    return RingCheck(str(gds), tuple(c.name for c in layout.top_cells()), pairs, tuple(misses))


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args or any(a.startswith("-") for a in args):
        print("usage: python -m durloom.rules.guard_ring LAYOUT.gds ...", file=sys.stderr)
        return 2
    if kdb is None:
        print(f"durloom.rules.guard_ring: {_NO_KLAYOUT}", file=sys.stderr)
        return 2
    unread, checks = [], []
    for gds in args:
        try:
            checks.append(check_guard_rings(gds))
        except RuleError as err:
            unread.append(str(err))
    for check in checks:
        for miss in check.misses:
            print(miss_line(miss))
    for line in unread:
        print(f"durloom.rules.guard_ring: {line}", file=sys.stderr)
    if unread:
        return 2
    if any(check.misses for check in checks):
        return 1
    pairs = sum(check.pairs for check in checks)
    print(f"durloom.rules.guard_ring: {len(checks)} layouts, {pairs} pair instances, "
          f"each inside a closed tap ring of its kind")
    return 0


if __name__ == "__main__":
    sys.exit(main())
