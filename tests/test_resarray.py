"""res_array: the pattern, its wiring, its refusals, and the sizes drawn from the netlist.

Two tests run Magic (about a second each): one draws small arrays of three device families
and holds Magic's pads and rings to the record, one checks that a Magic failure is an error.
"""

import re
from pathlib import Path

import pytest

from conftest import RESULT_REL
from durloom.layout.array_netlist import array_from_netlist
from durloom.layout.build import build_cell
from durloom.layout.record import LayoutError
from durloom.layout.geometry import GRID
from durloom.layout.magic import MagicError, run_magic
from durloom.layout.resarray import (ResArrayError, centroid_offsets, res_array,
                                     two_label_row)
from durloom.netlist import read_netlist

CASES = Path(__file__).parent / "cases"
XHIGH = "sky130_fd_pr__res_xhigh_po_1p41"
ISO = "sky130_fd_pr__res_iso_pw"


def _array(**kw):
    args = dict(name="t", device=XHIGH, w=None, l=10, pattern="ABBA", dummies=1,
                connect={"A": "series", "B": "parallel"})
    args.update(kw)
    return res_array(**args)


# ---- the pattern ------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, dummies, device, w", [
    ("ABBA", 1, XHIGH, None), ("ABBAABBA", 1, ISO, 2.65), ("ABBA", 2, ISO, 3.0),
    ("ABBAABBA", 0, XHIGH, None),
])
def test_centroids_sit_on_the_centre_and_dummies_at_both_ends(pattern, dummies, device, w):
    rec = _array(pattern=pattern, dummies=dummies, device=device, w=w,
                 connect={"A": "series", "B": "series"}, l=30)
    labels = [c for c, _ in rec.units]
    assert labels[:dummies] == ["D"] * dummies and labels[len(labels) - dummies:] == ["D"] * dummies
    assert "".join(labels[dummies:len(labels) - dummies]) == pattern
    centre = (rec.units[0][1] + rec.units[-1][1]) / 2
    assert abs(centre) < GRID
    for label in set(pattern):
        xs = [x for c, x in rec.units if c == label]
        assert abs(sum(xs) / len(xs) - centre) < GRID, label
    # Equal pitch everywhere: every unit's neighbours are the same device at the same distance.
    xs = [x for _, x in rec.units]
    steps = {round(b - a, 4) for a, b in zip(xs, xs[1:])}
    assert steps == {rec.pitch}


@pytest.mark.parametrize("pattern", ["ABBA", "ABBAABBA", two_label_row(6), "AABBBBAA", "ABCCBA"])
def test_every_active_unit_has_a_unit_on_both_sides_and_its_mirror_has_its_label(pattern):
    rec = _array(pattern=pattern, connect=dict.fromkeys(set(pattern), "series"))
    row = [c for c, _ in rec.units]
    assert rec.pattern == pattern and "".join(row) == "D" + pattern + "D"
    n = len(row)
    for i, (c, x) in enumerate(rec.units):
        if c == "D":
            continue
        assert 0 < i < n - 1, (pattern, i)
        twin, twin_x = rec.units[n - 1 - i]
        assert twin == c and abs(twin_x + x) < GRID, (pattern, i)
    # Across the labels the neighbours balance: as many A-B as B-A sides.
    sides = list(zip(row, row[1:]))
    assert sides.count(("A", "B")) == sides.count(("B", "A"))


def test_centroid_offsets_find_an_asymmetric_row():
    assert centroid_offsets("ABBA") == pytest.approx({"A": 0.0, "B": 0.0}, abs=RESULT_REL)
    assert centroid_offsets("ABAB") == pytest.approx({"A": -0.5, "B": 0.5}, abs=RESULT_REL)
    assert centroid_offsets("BABA") == pytest.approx({"A": 0.5, "B": -0.5}, abs=RESULT_REL)


def test_two_label_rows():
    assert two_label_row(2) == "ABBA"
    assert two_label_row(4) == "ABBAABBA"
    for bad in (0, 1, 3):
        with pytest.raises(ResArrayError, match="even"):
            two_label_row(bad)


# ---- wiring -----------------------------------------------------------------------------

def _walk(terminals, start):
    """Follow units end to end from net `start`; return the nets passed, in order."""
    nets, left = [start], list(terminals)
    while True:
        step = [t for t in left if nets[-1] in t]
        if not step:
            return nets
        left.remove(step[0])
        a, b = step[0]
        nets.append(b if a == nets[-1] else a)


def test_series_label_is_one_chain_and_parallel_label_shares_both_nets():
    rec = _array(pattern="ABBAABBA", connect={"A": "series", "B": "parallel"})
    units = dict(enumerate(rec.units))
    a_terms = [rec.terminals[i] for i, (c, _) in units.items() if c == "A"]
    b_terms = [rec.terminals[i] for i, (c, _) in units.items() if c == "B"]
    path = _walk(a_terms, "a0")
    assert path[0] == "a0" and path[-1] == "a1" and len(path) == 5
    assert len(set(path)) == 5  # no net twice: a plain chain
    assert set(b_terms) == {("b1", "b0")}
    for i, (c, _) in units.items():
        if c == "D":
            assert rec.terminals[i] == ("vss", "vss")


def test_every_terminal_has_a_via_on_its_track_and_every_port_a_bottom_pin():
    rec = _array(pattern="ABBA", connect={"A": "series", "B": "parallel"})
    vias = {(round((b.x0 + b.x1) / 2, 3), round((b.y0 + b.y1) / 2, 3))
            for layer, b in rec.shapes if layer == "via1"}
    for (c, x), (top, bottom) in zip(rec.units, rec.terminals):
        if c == "D":
            continue
        assert (round(x, 3), round(rec.tracks[("top", top)], 3)) in vias
        assert (round(x, 3), round(rec.tracks[("bottom", bottom)], 3)) in vias
    assert {p.name for p in rec.pins} == {"a0", "a1", "b0", "b1", "vss"}
    for pin in rec.pins:
        assert pin.layer == "metal2"
        assert pin.box.y1 < rec.ring_box.y0  # below the ring
        assert pin.box.x0 == rec.bbox.x0 and pin.box.x1 == rec.bbox.x1
    # B's top end (b1) lands on top and is brought down by a riser left of the ring.
    assert ("top", "b1") in rec.tracks and ("bottom", "b1") in rec.tracks
    assert {net for net, _, _ in rec.labels} == {"a0", "a1", "b0", "b1", "vss"}


def test_bottom_order_sets_the_tracks_from_the_ring_outwards():
    rec = _array(bottom_order=("vss", "b1", "a0"))
    ys = {net: y for (side, net), y in rec.tracks.items() if side == "bottom"}
    assert ys["vss"] > ys["b1"] > ys["a0"] > ys["a1"] > ys["b0"]
    with pytest.raises(ResArrayError, match="does not have"):
        _array(bottom_order=("vdd",))


# ---- refusals: a case just past each limit, and the limit itself --------------------------

def test_limits_themselves_are_drawn():
    _array(device=ISO, w=2.65, l=26.5, connect={"A": "series", "B": "series"})
    _array(device=XHIGH, w=1.41, l=0.5, connect={"A": "series", "B": "series"})
    _array(dummies=0)


@pytest.mark.parametrize("kw, phrase", [
    (dict(device="sky130_fd_pr__res_generic_m1"), "unknown device"),
    (dict(device="sky130_fd_pr__res_xhigh_po"), "unknown device"),
    (dict(device=ISO, w=2.64, l=26.5), "w = 2.64 µm is below the minimum 2.65"),
    (dict(device=ISO, w=2.65, l=26.49), "l = 26.49 µm is below the minimum 26.5"),
    (dict(device=XHIGH, l=0.49), "below the minimum 0.5"),
    (dict(device=XHIGH, w=1.0), "1.41 µm wide by its name"),
    (dict(device=ISO, w=None, l=30), "no width"),
    (dict(l=float("inf")), "l = inf µm is not a finite positive number"),
    (dict(l=float("nan")), "l = nan µm is not a finite positive number"),
    (dict(device=ISO, w=float("inf"), l=30), "w = inf µm is not a finite positive number"),
    (dict(l=0), "l = 0 µm is not a finite positive number"),
    (dict(pattern=""), "empty pattern"),
    (dict(pattern="ABBAB"), "unequal counts"),
    (dict(pattern="AABBB"), "unequal counts"),
    (dict(pattern="ABAB"), "centroid"),
    # Centroids on the centre, mirror images not: refused, in both orders.
    (dict(pattern="ABBABAAB"),
     "pattern 'ABBABAAB' is not mirror-symmetric: unit 1 is A but its mirror image about the "
     "row's centre, unit 8, is B"),
    (dict(pattern="BAABABBA"),
     "pattern 'BAABABBA' is not mirror-symmetric: unit 1 is B but its mirror image about the "
     "row's centre, unit 8, is A"),
    (dict(pattern="ADDA", connect={"A": "series", "D": "series"}), "dummies"),
    (dict(pattern="abba"), "capital"),
    (dict(dummies=-1), "dummies = -1"),
    (dict(dummies=1.5), "dummies = 1.5"),
    (dict(l=10.005), "multiple of 10 nm"),
    (dict(connect={"A": "series"}), "connect names labels"),
    (dict(connect={"A": "series", "B": "twisted"}), "not 'series' or 'parallel'"),
    (dict(nets={"A": ("x", "x"), "B": ("b0", "b1")}), "two different end nets"),
    (dict(nets={"A": ("a0", "b_1"), "B": ("b0", "b1")}), "clash"),
])
def test_bad_parameters_are_refused(kw, phrase):
    with pytest.raises(ResArrayError, match=re.escape(phrase)):
        _array(**kw)


# ---- size limits ----------------------------------------------------------------------------

@pytest.mark.parametrize("kw, phrase", [
    (dict(l=1e300), f"{XHIGH}: l = 1e+300 µm is above the 1000 µm that any length"),
    (dict(l=1000.01), f"{XHIGH}: l = 1000.01 µm is above the 1000 µm"),
    (dict(device=ISO, w=1000.01, l=30), f"{ISO}: w = 1000.01 µm is above the 1000 µm"),
    (dict(spacing=1000.01), "spacing = 1000.01 µm is above the 1000 µm"),
    (dict(pattern="ABBA" * 249, dummies=3, connect={"A": "parallel", "B": "parallel"}),
     "units with dummies = 1002 is above the 1000 that any count"),
    (dict(dummies=10 ** 12), "units with dummies = 2000000000004 is above the 1000"),
])
def test_sizes_past_the_limits_are_refused(kw, phrase):
    with pytest.raises(ResArrayError, match=re.escape(phrase)):
        _array(**kw)


def test_arrays_at_the_limits_are_drawn_and_one_step_taller_is_refused():
    rec = _array(device="sky130_fd_pr__res_xhigh_po_0p35", pattern="ABBA" * 249, dummies=2,
                 connect={"A": "parallel", "B": "parallel"})
    assert len(rec.units) == 1000
    margin = _array(l=10).bbox.height - 10
    tallest = round(1000.0 - margin, 2)
    assert _array(l=tallest).bbox.height == 1000.0
    with pytest.raises(ResArrayError, match=re.escape("res_array t is 13.52 x 1000.01 µm, above the "
                                                      "1000 µm that any side")):
        _array(l=round(tallest + 0.01, 2))


# ---- sizes come from the netlist --------------------------------------------------------

def _gencell_line(tcl, name):
    return next(line for line in tcl.splitlines() if line.startswith("magic::gencell") and name in line)


def test_the_generator_draws_the_sizes_the_netlist_gives():
    base = read_netlist(CASES / "resarray_2x4_l12.spice").subckt("prim_res_array_2x4")
    rec = array_from_netlist(base, "prim_res_array_2x4", "ABBA", 1,
                             {"A": ("a0", "a1"), "B": ("b0", "b1")}, labels=True)
    line = _gencell_line(rec.tcl, "prim_res_array_2x4_units")
    assert f"sky130::{XHIGH} " in line
    assert " w 1.41 l 12.5 nx 6 " in line
    assert rec.connect == {"A": "series", "B": "parallel"}
    wide = read_netlist(CASES / "resarray_2x8_w3.spice").subckt("prim_res_array_2x8")
    rec = array_from_netlist(wide, "prim_res_array_2x8", "ABBAABBA", 1,
                             {"A": ("a0", "a1"), "B": ("b0", "b1")}, labels=True)
    assert " w 3.05 l 26.5 nx 10 " in _gencell_line(rec.tcl, "prim_res_array_2x8_units")
    assert rec.ring_net == "vdd"
    assert rec.connect == {"A": "parallel", "B": "series"}


def test_a_unit_count_the_pattern_does_not_hold_is_refused():
    sub = read_netlist(CASES / "resarray_2x4_three_b.spice").subckt("prim_res_array_2x4")
    with pytest.raises(LayoutError, match="3 units"):
        array_from_netlist(sub, "x", "ABBA", 1, {"A": ("a0", "a1"), "B": ("b0", "b1")}, True)


# ---- Magic ------------------------------------------------------------------------------

def _mag_rects(path, layer):
    rects, current = [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<<"):
            current = line.strip("<> ")
        elif line.startswith("rect ") and current == layer:
            x0, y0, x1, y1 = (int(v) * 0.005 for v in line.split()[1:5])
            rects.append((x0, y0, x1, y1))
    return rects


def _covered(pad, rects):
    """The pad's centre and corners lie in the union of the rects (Magic splits its paint)."""
    points = [((pad.x0 + pad.x1) / 2, (pad.y0 + pad.y1) / 2), (pad.x0 + 0.001, pad.y0 + 0.001),
              (pad.x1 - 0.001, pad.y1 - 0.001), (pad.x0 + 0.001, pad.y1 - 0.001)]
    return all(any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects) for x, y in points)


def test_magic_draws_what_the_record_says(tmp_path):
    """Three families in one Magic run: Magic's device cells must sit where the record puts
    them (the Tcl stops on a bounding box that differs) and carry met1 over every pad."""
    arrays = [
        res_array("geo_x035", "sky130_fd_pr__res_xhigh_po_0p35", None, 3.0, "ABBA", 1,
                  {"A": "series", "B": "parallel"}),
        res_array("geo_h573", "sky130_fd_pr__res_high_po_5p73", None, 2.0, "ABBA", 1,
                  {"A": "parallel", "B": "series"}),
        res_array("geo_iso3", ISO, 3.0, 27.0, "ABBA", 1, {"A": "series", "B": "series"},
                  ring_net="vdd"),
    ]
    body = "".join(a.tcl for a in arrays)
    cells = [c for a in arrays for c in (f"{a.name}_dev", a.name)]
    run = run_magic("geo_iso3", body, cells, tmp_path)
    assert run.gds.stat().st_size > 0
    for a in arrays:
        dev = tmp_path / "mag" / f"{a.name}_dev.mag"
        # Magic keeps met1 under an mcon in the contact's own layer (viali).
        m1 = _mag_rects(dev, "metal1") + _mag_rects(dev, "viali")
        # The device cell's own metal: Magic writes the .mag in its 5 nm internal unit.
        assert "magscale 1 2" in dev.read_text()
        for top, bottom in a.pads:
            assert _covered(top, m1), (a.name, top)
            assert _covered(bottom, m1), (a.name, bottom)


def test_a_magic_error_is_a_failure(tmp_path):
    with pytest.raises(MagicError, match="exited 1|complained"):
        run_magic("broken", "durloom_new_cell broken\nbox values 0 0 1um 1um\npaint metal9\n",
                  ["broken"], tmp_path)
    with pytest.raises(MagicError, match="exited 1"):
        run_magic("broken2", "durloom_new_cell broken2\nerror {stop here}\n", ["broken2"], tmp_path)
    with pytest.raises(MagicError, match="end with the top cell"):
        run_magic("x", "", [], tmp_path)


def test_a_prim_cell_builds_from_its_netlist(tmp_path):
    layout = build_cell("prim_res_array_2x4", CASES / "resarray_2x4_l12.spice", tmp_path)
    assert (tmp_path / "gds" / "prim_res_array_2x4.gds").stat().st_size > 0
    assert (tmp_path / "mag" / "prim_res_array_2x4.mag").is_file()
    assert {p.name for p in layout.pins} == {"a0", "a1", "b0", "b1", "vss"}


# ---- the grid and boxes under the primitive ---------------------------------------------

def test_snap_keeps_mirrored_coordinates_mirrored():
    from durloom.layout.geometry import snap, snap_up
    assert snap(0.0025) == 0.005 and snap(-0.0025) == -0.005
    assert snap(1.2349) == 1.235 and snap(-1.2349) == -1.235
    assert snap(0.0024) == 0.0
    assert snap_up(0.2301) == 0.235 and snap_up(0.23) == 0.23


def test_boxes_in_either_corner_order_and_unions_in_either_order():
    from durloom.layout.geometry import box, union
    assert box(1, 2, 0, 0) == box(0, 0, 1, 2)
    a, b = box(0, 0, 1, 1), box(-2, 0.5, 0.5, 3)
    assert union([a, b]) == union([b, a]) == box(-2, 0, 1, 3)
    with pytest.raises(ValueError, match="empty box"):
        box(0, 0, 0, 1)
    with pytest.raises(ValueError):
        union([])
