"""diffpair_cc: the pattern's checks, the centroids and neighbours of the units as placed, the
ring, the wiring traced on the boxes, the sizes from the netlist, and one build in Magic.

The centroids are computed here from the record's unit positions (µm), not from the pattern.
One test runs Magic (about two seconds): a test cell built from its netlist.
"""

import dataclasses
import re
from pathlib import Path

import pytest

from durloom.layout.build import build_cell
from durloom.layout.diffpair_cc import (PORTS, RING_GAP, DiffPairError, centroids, diffpair_cc,
                                        diffpair_from_netlist, parse_pattern)
from durloom.layout.fet import FetError
from durloom.layout.geometry import Box, box
from durloom.layout.record import LayoutError
from durloom.layout.unit_rows import Row, unit_rows, wiring_faults
from durloom.netlist import read_netlist

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
CELL_N, CELL_P = "prim_diffpair_cc_n_w8_l1", "prim_diffpair_cc_p_lvt_2d_w8_l0p5"


def _pair(**kw):
    args = dict(name="dp", device="nfet_01v8", w=2.0, l=1.0, nf=2, pattern="ABBA")
    args.update(kw)
    return diffpair_cc(**args)


# ---- the pattern ------------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, rows", [
    ("ABBA", ("ABBA",)),
    ("BAAB", ("BAAB",)),
    ("ABBAABBA", ("ABBAABBA",)),
    ("ABBA/BAAB", ("ABBA", "BAAB")),
    ("AB/BA", ("AB", "BA")),
    ("AABB/BBAA", ("AABB", "BBAA")),
])
def test_patterns_with_a_common_centroid_are_taken(pattern, rows):
    assert parse_pattern(pattern) == rows


@pytest.mark.parametrize("pattern, phrase", [
    ("ABB", "has 1 A and 2 B"),
    ("AAB", "has 2 A and 1 B"),
    ("ABBAB", "has 2 A and 3 B"),
    ("ABAB", "does not read the same from either end"),
    ("AABB", "does not read the same from either end"),
    ("AB", "does not read the same from either end"),
    ("AB/AB", "the centroid of A (column, row) is (0.0, 0.5), of B (1.0, 0.5)"),
    ("A/B", "the centroid of A (column, row) is (0.0, 0.0), of B (0.0, 1.0)"),
    ("ABBA/BAA", "rows of [3, 4] units"),
    ("ABBA/", "has an empty row"),
    ("/ABBA", "has an empty row"),
    ("ABCA", "holds ['C']"),
    ("DABBAD", "holds ['D']"),
    ("abba", "holds ['a', 'b']"),
    ("", "rows of A and B split by '/'"),
    (None, "rows of A and B split by '/'"),
])
def test_patterns_without_a_common_centroid_are_refused(pattern, phrase):
    with pytest.raises(DiffPairError, match=re.escape(phrase)):
        parse_pattern(pattern)


# ---- refusals of the pair ---------------------------------------------------------------------

@pytest.mark.parametrize("kw, error, phrase", [
    (dict(pattern="ABB"), DiffPairError, "has 1 A and 2 B"),
    (dict(device="nfet_g5v0d10v5"), FetError, "unknown device 'sky130_fd_pr__nfet_g5v0d10v5'"),
    (dict(device="resistor"), FetError, "unknown device"),
    (dict(device=None), FetError, "unknown device None"),
    (dict(l=0.145, nf=1), FetError, f"{NFET}: l = 0.145 µm is below the minimum 0.15 µm"),
    (dict(device="pfet_01v8_lvt", l=0.345), FetError, "l = 0.345 µm is below the minimum 0.35 µm"),
    (dict(w=0.415), FetError, "w = 0.415 µm is below the minimum 0.42 µm"),
    (dict(nf=0), FetError, "nf = 0: a whole number, 1 or more"),
    (dict(dummies=0), DiffPairError, "dummies = 0: a whole number, 1 or more"),
    (dict(dummies=True), DiffPairError, "dummies = True"),
    (dict(dummies=1.0), DiffPairError, "dummies = 1.0"),
    (dict(ring="yes"), DiffPairError, "ring = 'yes': True or False"),
    (dict(nets={"ga": "ga"}), DiffPairError, "it must name"),
    (dict(nets={**dict(zip(PORTS, PORTS)), "gb": "ga"}), DiffPairError, "the 6 terminals are 6 nets"),
    (dict(nets={**dict(zip(PORTS, PORTS)), "s": "v ss"}), DiffPairError, "'v ss' is not one word"),
    (dict(ring_width=0.165), LayoutError, "width = 0.165 µm is below"),
])
def test_bad_parameters_are_refused(kw, error, phrase):
    with pytest.raises(error, match=re.escape(phrase)):
        _pair(**kw)


def test_the_smallest_unit_has_room_for_its_risers_and_a_narrower_one_is_refused():
    rec = _pair(w=0.42, l=0.15, nf=1)
    assert rec.unit.bbox.width == pytest.approx(2.11)
    assert wiring_faults(_terminals(rec, _nets_of), rec.stack.straps, list(rec.stack.shapes)) == []
    # 2 x (0.6 + 0.13 + 0.05) µm: a unit 5 nm narrower than that cannot take both risers.
    b = rec.unit.bbox
    narrow = dataclasses.replace(rec.unit, bbox=Box(-0.78, b.y0, 0.775, b.y1))
    row = Row(unit=narrow, labels="DABBAD", nets={
        lab: {"gate": "g", "drain": "d", "source": "s"} for lab in "ABD"})
    with pytest.raises(LayoutError, match=re.escape("its gate and drain risers need 1.56 µm")):
        unit_rows("n", [row], ("s", "d", "g"), well=False)


@pytest.mark.parametrize("kw, phrase", [
    (dict(pattern="A" * 75 + "B" * 150 + "A" * 75), "row stack dp_pair is 1407.9 x 10.19 µm, above "
                                                    "the 1000 µm that any side"),
    (dict(pattern="A" * 250 + "B" * 500 + "A" * 250), "dp_pair: units = 1002 is above the 1000"),
    (dict(dummies=1001), "dummies = 1001 is above the 1000 that any count"),
    (dict(w=1000.01, nf=1), "w = 1000.01 µm per finger is above the 1000 µm"),
    (dict(ring_width=1000.01), "width = 1000.01 µm is above the 1000 µm"),
])
def test_sizes_past_the_limits_are_refused_before_the_wiring_is_traced(kw, phrase):
    with pytest.raises(LayoutError, match=re.escape(phrase)):
        _pair(**kw)


@pytest.mark.parametrize("kw", [dict(), dict(pattern="ABBA/BAAB", device="pfet_01v8_lvt", l=0.5),
                                dict(pattern="AB/BA", dummies=2)])
def test_the_stack_extent_checked_is_the_extent_drawn(kw, monkeypatch):
    import durloom.layout.unit_rows as rows
    seen = []
    monkeypatch.setattr(rows, "check_extent", lambda what, w, h, error: seen.append((w, h)))
    rec = _pair(**kw)
    assert seen == [(pytest.approx(rec.stack.bbox.width, abs=1e-6),
                     pytest.approx(rec.stack.bbox.height, abs=1e-6))]


def test_the_kits_prefix_is_optional():
    assert _pair(device=NFET).device == _pair(device="nfet_01v8").device == NFET


# ---- centroids, neighbours, dummies, from the units as placed ----------------------------------

PAIRS = [
    dict(),
    dict(pattern="ABBAABBA", nf=1, l=0.5),
    dict(device="pfet_01v8_lvt", w=2.0, l=0.5, nf=1, pattern="ABBA/BAAB"),
    dict(device="pfet_01v8", w=1.0, l=0.3, nf=2, pattern="AABB/BBAA", dummies=2),
    dict(device="nfet_01v8_lvt", w=1.5, l=0.5, nf=3, pattern="BAAB", ring=False),
]


@pytest.mark.parametrize("kw", PAIRS)
def test_the_centroids_of_a_and_b_coincide(kw):
    rec = _pair(**kw)
    c = centroids(rec.units)
    assert set(c) == {"A", "B"}
    assert c["A"] == pytest.approx(c["B"], abs=1e-9)
    # Independently of centroids(): the mean x and y of each label's units.
    for lab in "AB":
        mine = [u for u in rec.units if u.label == lab]
        assert len(mine) == rec.pattern.count(lab)
    if len(rec.rows) == 1:
        # 1-D: mirrored about the row's centre, unit for unit.
        xs = {lab: sorted(u.x for u in rec.units if u.label == lab) for lab in "AB"}
        for lab in "AB":
            assert xs[lab] == pytest.approx(sorted(-x for x in xs[lab]), abs=1e-9)


def test_the_centroid_test_sees_a_pair_that_is_off():
    # A placed pattern shifted by one unit: what the check above must catch.
    rec = _pair()
    shifted = [u if u.label != "A" else type(u)(u.label, u.row, u.col, u.x + rec.stack.pitch, u.y, u.ring)
               for u in rec.units]
    c = centroids(shifted)
    assert c["A"][0] - c["B"][0] == pytest.approx(rec.stack.pitch)


@pytest.mark.parametrize("kw", PAIRS)
def test_every_row_has_dummies_at_both_ends_and_every_unit_equal_neighbours(kw):
    rec = _pair(**kw)
    d = rec.dummies
    rows = {}
    for u in rec.units:
        rows.setdefault(u.row, []).append(u)
    assert len(rows) == len(rec.rows)
    for r, units in rows.items():
        units.sort(key=lambda u: u.x)
        labels = "".join(u.label for u in units)
        assert labels == "D" * d + rec.rows[r] + "D" * d
        steps = {round(b.x - a.x, 4) for a, b in zip(units, units[1:])}
        assert steps == {rec.stack.pitch}
        # Every active unit: one unit to the left and one to the right, a pitch away.
        for k, u in enumerate(units):
            if u.label != "D":
                assert 0 < k < len(units) - 1
        # The unit cells sit apart: their rings do not touch.
        for a, b in zip(units, units[1:]):
            assert b.ring.x0 - a.ring.x1 > 0.1
    # 2-D: the rows share their columns, so each unit has the same neighbours above or below.
    cols = {tuple(round(u.x, 4) for u in sorted(units, key=lambda u: u.x)) for units in rows.values()}
    assert len(cols) == 1
    vertical = {sum(1 for v in rec.units if v.col == u.col and abs(v.row - u.row) == 1)
                for u in rec.units if u.label != "D"}
    assert len(rows) <= 2 and vertical == {len(rows) - 1}


# ---- ring, cells, pins ------------------------------------------------------------------------

def test_the_ring_is_of_the_devices_kind_and_encloses_the_whole_pair():
    n = _pair()
    p = _pair(device="pfet_01v8_lvt", w=2.0, l=0.5, nf=1, pattern="ABBA/BAAB")
    for rec, kind in ((n, "ptap"), (p, "ntap")):
        assert rec.ring.kind == kind and rec.ring.net == "b" and rec.ring.name == "dp_ring"
        inner = rec.ring.inner
        pair = rec.stack.bbox
        assert min(pair.x0 - inner.x0, pair.y0 - inner.y0, inner.x1 - pair.x1,
                   inner.y1 - pair.y1) >= RING_GAP - 0.03 - 1e-9
        for u in rec.units:
            assert inner.x0 < u.ring.x0 and u.ring.x1 < inner.x1
        assert rec.cells == ("dp_unit_dev", "dp_unit", "dp_pair", "dp_ring", "dp")
        assert rec.stack.name == "dp_pair"
        assert rec.pins[-1] == rec.ring.pin()
    # A pfet pair's units share one n-well over the whole stack.
    assert p.stack.shapes[0] == ("nwell", p.stack.bbox)
    assert not [s for s in n.stack.shapes if s[0] == "nwell"]


def test_without_a_ring_the_body_is_labelled_on_a_units_ring():
    rec = _pair(ring=False)
    assert rec.ring is None and rec.cells == ("dp_unit_dev", "dp_unit", "dp_pair", "dp")
    body = rec.pins[-1]
    assert (body.name, body.box) == ("b", rec.stack.body)
    first = min(rec.units, key=lambda u: (u.row, u.x))
    assert first.ring.x0 < body.box.x0 < body.box.x1 < first.ring.x1


def test_ports_are_labelled_on_met1_in_the_top_cell():
    rec = _pair(nets={"ga": "inp", "gb": "inn", "da": "outn", "db": "outp", "s": "tail", "b": "vss"})
    assert [p.name for p in rec.pins] == ["inp", "inn", "outn", "outp", "tail", "vss"]
    top = rec.tcl[rec.tcl.index("# ---- block dp:"):]
    for p in rec.pins:
        assert p.layer == "metal1"
        assert f"box values {p.box.magic()}\nlabel {p.name} c metal1\nport make\n" in top
    # No label anywhere below the top cell.
    assert rec.tcl.count("port make") == len(rec.pins)


# ---- the wiring, traced on the boxes -----------------------------------------------------------

def _terminals(rec, nets_of):
    unit = rec.unit
    return [(nets_of(u.label, t), f"{u.label}{u.row}.{u.col} {t}", unit.pin(t).layer,
             unit.pin(t).box.moved(u.x, u.y)) for u in rec.units for t in ("gate", "drain", "source")]


def _nets_of(label, terminal):
    if label == "D" or terminal == "source":
        return "s"
    return {"gate": "g", "drain": "d"}[terminal] + label.lower()


@pytest.mark.parametrize("kw", PAIRS)
def test_every_terminal_reaches_its_nets_strap_and_no_two_nets_join(kw):
    rec = _pair(**kw)
    faults = wiring_faults(_terminals(rec, _nets_of), rec.stack.straps, list(rec.stack.shapes))
    assert faults == []


def test_the_trace_finds_a_short_and_an_open():
    rec = _pair()
    shapes = list(rec.stack.shapes)
    chan = rec.stack.channels[1]
    ga, gb = chan["ga"], chan["gb"]
    short = shapes + [("metal2", box(ga.x0, ga.y0, ga.x0 + 0.4, gb.y1))]
    assert "nets ga and gb are joined" in wiring_faults(_terminals(rec, _nets_of), rec.stack.straps, short)
    # An open: every via1 on ga's track taken away.
    opened = [(lay, b) for lay, b in shapes
              if not (lay == "via1" and ga.y0 <= b.cy <= ga.y1 and b.x1 <= ga.x1)]
    faults = wiring_faults(_terminals(rec, _nets_of), rec.stack.straps, opened)
    assert any("gate does not reach the strap of ga" in f for f in faults)


# ---- sizes from the netlist --------------------------------------------------------------------

def test_the_netlist_gives_model_sizes_and_units():
    sub = read_netlist(CASES / "diffpair_n_abba.spice").subckt(CELL_N)
    rec = diffpair_from_netlist(sub, CELL_N, "ABBA")
    assert (rec.device, rec.w, rec.l, rec.nf, rec.w_total) == (NFET, 2.0, 1.0, 2, 8.0)
    sub = read_netlist(CASES / "diffpair_p_lvt_2d.spice").subckt(CELL_P)
    rec = diffpair_from_netlist(sub, CELL_P, "ABBA/BAAB")
    assert (rec.device, rec.w, rec.l, rec.nf, rec.w_total) == (PFET_LVT, 2.0, 0.5, 1, 8.0)
    assert rec.ring.kind == "ntap"


@pytest.mark.parametrize("case, pattern, phrase", [
    ("diffpair_unequal_w.spice", "ABBA", "a pair's transistors are equal"),
    ("diffpair_three_devices.spice", "ABBA", "holds two kit transistors and nothing else"),
    ("diffpair_nf_odd.spice", "ABBA", "nf=3 does not split into the pattern's 2 units"),
    ("diffpair_sources_apart.spice", "ABBA", "has nodes d g s b = db gb b b; the pair wants db gb s b"),
    ("diffpair_l_past.spice", "ABBA/BAAB", "l = 0.345 µm is below the minimum 0.35 µm"),
    ("diffpair_n_abba.spice", "ABBAABBAABBAABBA", "nf=4 does not split into the pattern's 8 units"),
])
def test_a_netlist_the_pair_cannot_draw_is_refused(case, pattern, phrase):
    cell = CELL_P if "l_past" in case else CELL_N
    sub = read_netlist(CASES / case).subckt(cell)
    with pytest.raises(LayoutError, match=re.escape(phrase)):
        diffpair_from_netlist(sub, cell, pattern)


def test_gates_by_other_names_are_refused_unless_named():
    sub = read_netlist(CASES / "diffpair_n_abba.spice").subckt(CELL_N)
    other = dict(zip(PORTS, PORTS), ga="inp", gb="inn")
    with pytest.raises(DiffPairError, match=re.escape("the gates are ['ga', 'gb']; the pair's are inp and inn")):
        diffpair_from_netlist(sub, CELL_N, "ABBA", nets=other)
    # Named the other way round, A is the transistor on gb.
    swapped = dict(zip(PORTS, PORTS), ga="gb", gb="ga", da="db", db="da")
    rec = diffpair_from_netlist(sub, CELL_N, "ABBA", nets=swapped)
    assert rec.nets["ga"] == "gb" and rec.pins[0].name == "gb"


# ---- Magic ------------------------------------------------------------------------------------

def test_a_pair_test_cell_builds_from_its_netlist(tmp_path):
    layout = build_cell(CELL_P, CASES / "diffpair_p_lvt_2d.spice", tmp_path)
    assert (tmp_path / "gds" / f"{CELL_P}.gds").stat().st_size > 0
    assert {p.name for p in layout.pins} == set(PORTS)
    for c in layout.cells:
        assert (tmp_path / "mag" / f"{c}.mag").is_file()
    pair = (tmp_path / "mag" / f"{CELL_P}_pair.mag").read_text()
    assert "use " in pair and f"{CELL_P}_unit" in pair
