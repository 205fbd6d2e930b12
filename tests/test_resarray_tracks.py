"""res_array's met2 tracks: port nets on full-width tracks, inner nets packed into shared rows.

One test runs Magic (about a second): the RDAC test cell from its netlist.
"""

import itertools
import math
import random
import re
from pathlib import Path

import pytest

from durloom.cells import GENERATORS
from durloom.layout.build import build_cell
from durloom.layout.record import LayoutError
from durloom.layout.resarray import (PITCH, ROW_SPACE, TRACK, VIA, ResArrayError, pack_rows,
                                     res_array)
from durloom.netlist import read_netlist

CASES = Path(__file__).parent / "cases"
XHIGH = "sky130_fd_pr__res_xhigh_po_1p41"
RDAC_CELL = "prim_res_array_rdac_4x4"
RDAC_PATTERN = "AABBCCEEEECCBBAA"
KIT_MET2_SPACE = 0.14  # met2.2


def mirrored_chunks(labels: str, per_label: int) -> str:
    """S + reverse(S): each label's units in two mirrored chunks of per_label / 2."""
    half = "".join(c * (per_label // 2) for c in labels)
    return half + half[::-1]


def rdac_labels(count: int) -> str:
    """The first `count` capital letters but D, which marks dummies."""
    return "ABCEFGHIJKLMNOPQRSTUVWXYZ"[:count]


# ---- the packing alone ------------------------------------------------------------------

def _assert_packed(spans, rows, space):
    assert set(rows) == set(spans)
    for a, b in itertools.combinations(spans, 2):
        if rows[a] != rows[b]:
            continue
        (a0, a1), (b0, b1) = sorted((spans[a], spans[b]))
        assert b0 - a1 >= space - 1e-9, (a, b, rows[a])


def _crossing(spans, space):
    """The most spans that one x meets, each grown by `space` to its right: no packing can use
    fewer rows."""
    points = sorted({x0 for x0, _ in spans.values()})
    return max(sum(1 for x0, x1 in spans.values() if x0 <= p < x1 + space - 1e-9) for p in points)


def test_a_long_net_and_short_nets_share_rows_in_either_order_given():
    spans = {"long": (0.0, 100.0), "s1": (1.0, 3.0), "s2": (5.0, 7.0), "s3": (101.0, 103.0),
             "s4": (-10.0, -5.0)}
    for order in (list(spans), list(reversed(spans))):
        rows = pack_rows({net: spans[net] for net in order})
        assert rows == {"s4": 0, "long": 0, "s3": 0, "s1": 1, "s2": 1}
        _assert_packed(spans, rows, ROW_SPACE)


def test_the_row_space_is_kept_end_to_end_and_one_grid_step_less_opens_a_row():
    assert ROW_SPACE == round(PITCH - TRACK, 4) == 0.4 and ROW_SPACE > KIT_MET2_SPACE
    at_limit = {"a": (0.0, 1.0), "b": (1.0 + ROW_SPACE, 2.0)}
    assert pack_rows(at_limit) == {"a": 0, "b": 0}
    past = {"a": (0.0, 1.0), "b": (1.0 + ROW_SPACE - 0.005, 2.0)}
    assert pack_rows(past) == {"a": 0, "b": 1}


def test_random_spans_are_packed_into_as_few_rows_as_any_x_needs_and_in_any_order():
    rng = random.Random(20240611)
    for trial in range(200):
        spans = {}
        for k in range(rng.randint(1, 25)):
            x0 = round(rng.uniform(-50, 50), 3)
            spans[f"n{k}"] = (x0, round(x0 + rng.uniform(0.1, 40), 3))
        rows = pack_rows(spans)
        _assert_packed(spans, rows, ROW_SPACE)
        assert max(rows.values()) + 1 == _crossing(spans, ROW_SPACE), trial
        shuffled = list(spans.items())
        rng.shuffle(shuffled)
        assert pack_rows(dict(shuffled)) == rows


def test_no_nets_take_no_rows():
    assert pack_rows({}) == {}


@pytest.mark.parametrize("spans, space, phrase", [
    ({"a": (2.0, 1.0)}, ROW_SPACE, "net a: span (2.0, 1.0) ends where it begins or before"),
    ({"a": (1.0, 1.0)}, ROW_SPACE, "ends where it begins"),
    ({"a": (0.0, math.nan)}, ROW_SPACE, "not a pair of finite numbers"),
    ({"a": (0.0, math.inf)}, ROW_SPACE, "not a pair of finite numbers"),
    ({"a": ("0", 1.0)}, ROW_SPACE, "not a pair of finite numbers"),
    ({"a": (0.0, 1.0, 2.0)}, ROW_SPACE, "is not a pair (x0, x1)"),
    ({"a": None}, ROW_SPACE, "is not a pair (x0, x1)"),
    ({"a": (0.0, 1.0)}, -0.005, "row space = -0.005 µm"),
    ({"a": (0.0, 1.0)}, math.nan, "row space = nan µm"),
])
def test_garbled_spans_are_refused(spans, space, phrase):
    with pytest.raises(ResArrayError, match=re.escape(phrase)):
        pack_rows(spans, space)


# ---- the packing in the array -----------------------------------------------------------

def _series(pattern, l=10.0, **kw):
    return res_array("t", XHIGH, None, l, pattern, 1, dict.fromkeys(set(pattern), "series"), **kw)


def _assert_tracks_clear(rec):
    """Every two met2 tracks on one side are apart by the row pitch or, on one row, by the row
    space end to end; every via sits inside its own net's met2 with the track's margin."""
    tracks = list(rec.track_rows.values())
    for a, b in itertools.combinations(tracks, 2):
        if a.side != b.side:
            continue
        if a.row != b.row:
            assert abs(a.y - b.y) >= PITCH - 1e-9, (a, b)
            continue
        assert a.y == b.y and not a.port and not b.port, (a, b)
        left, right = sorted((a, b), key=lambda t: t.x0)
        assert right.x0 - left.x1 >= ROW_SPACE - 1e-9, (a, b)
    met2 = {(round(b.y0, 4), round(b.y1, 4), round(b.x0, 4), round(b.x1, 4))
            for layer, b in rec.shapes if layer == "metal2"}
    for t in tracks:
        assert (round(t.y - TRACK / 2, 4), round(t.y + TRACK / 2, 4), round(t.x0, 4),
                round(t.x1, 4)) in met2, t
        assert rec.tracks[(t.side, t.net)] == t.y
    for (c, x), (top, bottom) in zip(rec.units, rec.terminals):
        if c == "D":
            continue
        for side, net in (("top", top), ("bottom", bottom)):
            t = rec.track_rows[(side, net)]
            assert t.x0 + (TRACK - VIA) / 2 - 1e-9 <= x - VIA / 2
            assert x + VIA / 2 <= t.x1 - (TRACK - VIA) / 2 + 1e-9


def test_the_rdac_row_of_twenty_labels_by_eight_units_takes_few_rows():
    labels = rdac_labels(20)
    pattern = mirrored_chunks(labels, 8)
    assert pattern == pattern[::-1] and "D" not in pattern and len(pattern) == 160
    rec = _series(pattern, l=248.0)
    inner = [t for t in rec.track_rows.values() if not t.port]
    ports = [t for t in rec.track_rows.values() if t.port]
    assert len(inner) == 20 * 7
    top, bottom = rec.row_count("top"), rec.row_count("bottom")
    packed = len({t.row for t in inner if t.side == "bottom"})
    print(f"\nRDAC 20 labels x 8 units, S + reverse(S), xhigh_po_1p41 l 248 um: {top} row on top, "
          f"{bottom} below ({len(ports)} port tracks, {packed} packed rows for "
          f"{sum(1 for t in inner if t.side == 'bottom')} inner nets); array "
          f"{rec.bbox.width:.2f} x {rec.bbox.height:.2f} um")
    # The short nets on top never overlap: one row. Below, every label's long net crosses the
    # centre, so 20 rows is the least any packing can do; the short nets ride along.
    assert top == 1
    assert packed == 20
    assert bottom == len(ports) + 20 == 41 + 20
    _assert_tracks_clear(rec)


def test_nested_nets_cannot_share_a_row_and_still_draw():
    # A, B and C each two units in series, nested about the centre: their inner nets (all on
    # top) cross one another at the centre, one row each.
    rec = _series("ABCCBA")
    inner = {t.net: t for t in rec.track_rows.values() if not t.port}
    assert set(inner) == {"a_1", "b_1", "c_1"}
    assert {t.side for t in inner.values()} == {"top"}
    assert sorted(t.row for t in inner.values()) == [0, 1, 2]
    assert inner["a_1"].row == 0 and inner["c_1"].row == 2  # by left end
    _assert_tracks_clear(rec)


def test_every_earlier_array_keeps_clear_tracks():
    from durloom.layout.resarray import two_label_row
    for pattern, connect in (("ABBA", {"A": "series", "B": "parallel"}),
                             ("ABBAABBA", {"A": "parallel", "B": "series"}),
                             (two_label_row(8), {"A": "series", "B": "series"})):
        rec = res_array("t", XHIGH, None, 10.0, pattern, 1, connect)
        _assert_tracks_clear(rec)


def test_port_nets_keep_full_width_tracks_and_risers_stay_outside_the_packed_rows():
    rec = res_array("t", XHIGH, None, 10.0, "ABBAABBA", 1, {"A": "series", "B": "parallel"})
    for (side, net), t in rec.track_rows.items():
        if t.port:
            assert (t.x0, t.x1) == (rec.bbox.x0, rec.bbox.x1), t
        else:
            assert rec.ring_box.x0 < t.x0 < t.x1 < rec.ring_box.x1, t
    # b1 lands on top: its track lies beyond the packed rows there.
    inner_top = [t.row for t in rec.track_rows.values() if t.side == "top" and not t.port]
    assert rec.track_rows[("top", "b1")].row > max(inner_top)
    # Below, the ports sit nearest the ring, the packed rows outside them.
    bottom = [t for t in rec.track_rows.values() if t.side == "bottom"]
    assert max(t.row for t in bottom if t.port) < min(t.row for t in bottom if not t.port)


def test_bottom_order_names_ports_only():
    with pytest.raises(ResArrayError, match=re.escape("bottom_order names inner nets ['a_2']")):
        _series("ABBAABBA", bottom_order=("a0", "a_2"))
    with pytest.raises(ResArrayError, match=re.escape("bottom_order names inner nets ['a_1']")):
        _series("ABBAABBA", bottom_order=("a_1",))  # an inner net that lands on top
    rec = _series("ABBAABBA", bottom_order=("b1", "a0"))
    rows = {net: t.row for (side, net), t in rec.track_rows.items() if side == "bottom"}
    assert rows["b1"] == 0 and rows["a0"] == 1


def test_row_count_names_a_side():
    rec = _series("ABBA")  # a_1 over units 1-4, b_1 nested inside it over units 2-3
    assert rec.row_count("top") == 2 and rec.row_count("bottom") == 5
    with pytest.raises(ValueError, match="side 'left'"):
        rec.row_count("left")


# ---- the RDAC test cell -----------------------------------------------------------------

from test_resarray import _walk  # noqa: E402  (the one chain walker of the array tests)


def _rdac_cell(case="resarray_rdac_4x4.spice"):
    sub = read_netlist(CASES / case).subckt(RDAC_CELL)
    return GENERATORS[RDAC_CELL](RDAC_CELL, sub)


def test_the_rdac_test_cell_records_each_nets_row():
    layout = _rdac_cell()
    (rec, _, _), = layout.parts
    assert "".join(c for c, _ in rec.units) == "D" + RDAC_PATTERN + "D"
    assert rec.connect == dict.fromkeys("ABCE", "series")
    assert {p.name for p in rec.pins} == {"a0", "a1", "b0", "b1", "c0", "c1", "e0", "e1", "vss"}
    for label in "abce":
        units = [i for i, (c, _) in enumerate(rec.units) if c == label.upper()]
        path = _walk([rec.terminals[i] for i in units], f"{label}0")
        assert path == [f"{label}0", f"{label}_1", f"{label}_2", f"{label}_3", f"{label}1"]
        # Short nets on top between neighbours; the long net below from chunk to chunk.
        for net, side, ends in ((f"{label}_1", "top", units[:2]), (f"{label}_2", "bottom", units[1:3]),
                                (f"{label}_3", "top", units[2:])):
            t = rec.track_rows[(side, net)]
            xs = [rec.units[i][1] for i in ends]
            assert (t.x0, t.x1) == (round(min(xs) - TRACK / 2, 3), round(max(xs) + TRACK / 2, 3))
    top = {net: t.row for (side, net), t in rec.track_rows.items() if side == "top"}
    assert set(top.values()) == {0} and len(top) == 8
    bottom = {net: t.row for (side, net), t in rec.track_rows.items() if side == "bottom"}
    # Nine ports from the ring outwards, then the four long nets, nested: the outermost label's
    # net starts first and takes the first free row.
    assert sorted(bottom[n] for n in ("a0", "a1", "b0", "b1", "c0", "c1", "e0", "e1", "vss")) \
        == list(range(9))
    assert [bottom[n] for n in ("a_2", "b_2", "c_2", "e_2")] == [9, 10, 11, 12]
    assert rec.row_count("top") == 1 and rec.row_count("bottom") == 13
    _assert_tracks_clear(rec)


def test_an_rdac_chain_a_unit_short_is_refused():
    with pytest.raises(LayoutError, match="has 3 units in the schematic; the pattern "
                                          "AABBCCEEEECCBBAA places 4 of label E"):
        _rdac_cell("resarray_rdac_4x4_e_three.spice")


def test_the_rdac_test_cell_builds_from_its_netlist(tmp_path):
    layout = build_cell(RDAC_CELL, CASES / "resarray_rdac_4x4.spice", tmp_path)
    assert (tmp_path / "gds" / f"{RDAC_CELL}.gds").stat().st_size > 0
    assert {p.name for p in layout.pins} == {"a0", "a1", "b0", "b1", "c0", "c1", "e0", "e1",
                                             "vss"}
