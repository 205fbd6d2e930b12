"""guard_ring: its refusals, a closed ring with contacts where the rules allow them, the test
cells' transistor inside, and Magic's full DRC on the limits and one step past the pitch.

Two tests run Magic (about a second each): one draws rings at the tap's and the pitch's limits
and one with two contacts 5 nm under the pitch, and Magic's full DRC finds nothing in the first
and the mcon spacing in the second; one builds a test cell from its netlist.
"""

import itertools
import re
import subprocess
import time
from pathlib import Path

import pytest

from durloom.layout.build import build_cell
from durloom.layout.geometry import Box
from durloom.layout.guard_ring import (METAL_MIN, PITCH_MIN, TAP_MIN, WELL_OVER_TAP,
                                       GuardRingError, guard_ring)
from durloom.layout.limits import area_max
from durloom.layout.magic import magic_rcfile, render, run_magic
from durloom.layout.record import LayoutError
from durloom.layout.testcells import prim_guard_ring
from durloom.netlist import NetlistError, read_netlist

CASES = Path(__file__).parent / "cases"
CELL_P, CELL_N = "prim_guard_ring_p_5x5", "prim_guard_ring_n_12x8"


def _ring(**kw):
    args = dict(name="r", kind="ptap", box=Box(0.0, 0.0, 5.0, 5.0), width=0.3, contact_pitch=0.5)
    args.update(kw)
    return guard_ring(**args)


# ---- refusals: a case just past each limit, and the limits themselves ----------------------

def test_the_limits_themselves_are_drawn():
    rec = _ring(width=TAP_MIN, contact_pitch=PITCH_MIN)
    assert (rec.width, rec.pitch) == (0.17, 0.36)
    # The smallest box with one contact on each side: the corners' centres two pitches apart.
    side = round(2 * 0.5 - 0.3, 3)
    small = _ring(box=Box(0.0, 0.0, side, side))
    assert len(small.contacts) == 4
    _ring(kind="ntap")


@pytest.mark.parametrize("kw, phrase", [
    (dict(width=0.16), "width = 0.16 µm is below the kit's 0.17 µm for a contacted tap"),
    (dict(width=0.165), "width = 0.165 µm is below"),
    (dict(width=0.175), "width = 0.175 µm is not a multiple of 10 nm"),
    (dict(width=0.0), "width = 0.0 µm is below"),
    (dict(width=-0.3), "width = -0.3 µm is below"),
    (dict(width=float("nan")), "width = nan µm is not a finite number"),
    (dict(width="0.3"), "width = '0.3' µm is not a finite number"),
    (dict(width=True), "width = True µm is not a finite number"),
    (dict(contact_pitch=0.355), "contact_pitch = 0.355 µm is below 0.36 µm"),
    (dict(contact_pitch=0.34), "contact_pitch = 0.34 µm is below 0.36 µm"),
    (dict(contact_pitch=0.3625), "contact_pitch = 0.3625 µm is off the 5 nm grid"),
    (dict(contact_pitch=float("inf")), "contact_pitch = inf µm is not a finite number"),
    (dict(kind="p"), "kind = 'p': a guard ring is 'ptap' or 'ntap'"),
    (dict(kind="nwell"), "kind = 'nwell'"),
    (dict(kind=None), "kind = None"),
    (dict(net=""), "net name '' is not one word"),
    (dict(net="v ss"), "net name 'v ss' is not one word"),
    (dict(box=Box(0.0, 0.0, 0.0, 5.0)), "is empty or negative"),
    (dict(box=Box(0.0, 0.0, 5.0, 0.0)), "is empty or negative"),
    (dict(box=Box(5.0, 0.0, 0.0, 5.0)), "is empty or negative"),
    (dict(box=Box(0.0, 5.0, 5.0, -1.0)), "is empty or negative"),
    (dict(box=Box(0.0, 0.0, 5.0025, 5.0)), "is off the 5 nm grid"),
    (dict(box=Box(0.0, 0.0, float("nan"), 5.0)), "box corner = nan µm is not a finite number"),
    (dict(box=(0.0, 0.0, 5.0, 5.0)), "box = (0.0, 0.0, 5.0, 5.0) is not a Box"),
    (dict(box=None), "box = None is not a Box"),
    # One step under the smallest box that keeps a contact on each side clear of the corners.
    (dict(box=Box(0.0, 0.0, 0.695, 5.0)), "too small for a contact on each side"),
    (dict(box=Box(0.0, 0.0, 5.0, 0.695)), "too small for a contact on each side"),
])
def test_bad_parameters_are_refused(kw, phrase):
    with pytest.raises(GuardRingError, match=re.escape(phrase)):
        _ring(**kw)


# ---- size limits ----------------------------------------------------------------------------

def test_a_10_mm_box_is_refused_at_once():
    start = time.monotonic()
    with pytest.raises(GuardRingError, match=re.escape("guard ring r: box width = 10000 µm is above "
                                                        "the 1000 µm that any length")):
        _ring(box=Box(0.0, 0.0, 10000.0, 10000.0))
    seconds = time.monotonic() - start
    print(f"10 mm box refused in {seconds:.3f} s")
    assert seconds < 1.0


@pytest.mark.parametrize("kind, width, reach", [("ptap", 0.3, 0.3), ("ntap", 0.5, 0.68),
                                                ("ptap", 0.17, 0.2)])
def test_the_extent_checked_is_the_extent_drawn(kind, width, reach):
    # The tap, the met1 over a narrow tap, and the n-well beyond an ntap's tap.
    rec = _ring(kind=kind, width=width, box=Box(0.0, 0.0, 7.0, 3.0))
    assert rec.bbox == Box(-reach, -reach, round(7.0 + reach, 4), round(3.0 + reach, 4))


def test_rings_at_the_side_and_area_limits_are_drawn():
    across = round(area_max() / 1000.0 - 0.6, 2)
    for kind, width, side in (("ptap", 0.3, 999.4), ("ntap", 0.5, 998.64)):
        for box in (Box(0.0, 0.0, side, 10.0), Box(0.0, 0.0, 10.0, side)):
            rec = _ring(kind=kind, width=width, box=box)
            assert max(rec.bbox.width, rec.bbox.height) == 1000.0
    rec = _ring(box=Box(0.0, 0.0, 999.4, across))
    assert rec.bbox.width * rec.bbox.height == pytest.approx(area_max(), rel=1e-12)


@pytest.mark.parametrize("kw, phrase", [
    (dict(box=Box(0.0, 0.0, 999.41, 10.0)), "guard ring r is 1000.01 x 10.6 µm, above the 1000 µm "
                                            "that any side"),
    (dict(box=Box(0.0, 0.0, 10.0, 999.41)), "guard ring r is 10.6 x 1000.01 µm, above"),
    (dict(kind="ntap", width=0.5, box=Box(0.0, 0.0, 998.65, 10.0)), "is 1000.01 x 11.36 µm, above"),
    (dict(box=Box(0.0, 0.0, 1000.005, 10.0)), "guard ring r: box width = 1000.005 µm is above the 1000 µm"),
    (dict(box=Box(0.0, 0.0, 10.0, 1000.005)), "guard ring r: box height = 1000.005 µm is above"),
    (dict(width=1000.01), "width = 1000.01 µm is above the 1000 µm"),
    (dict(contact_pitch=1000.005), "contact_pitch = 1000.005 µm is above the 1000 µm"),
])
def test_sizes_just_past_a_side_are_refused(kw, phrase):
    with pytest.raises(GuardRingError, match=re.escape(phrase)):
        _ring(**kw)


def test_a_ring_just_past_the_area_is_refused_in_both_orders():
    across = round(area_max() / 1000.0 - 0.6 + 0.01, 2)
    for box in (Box(0.0, 0.0, 999.4, across), Box(0.0, 0.0, across, 999.4)):
        with pytest.raises(GuardRingError, match=re.escape(f"µm², above the {area_max():.10g} µm²")):
            _ring(box=box)


def test_a_refusal_is_a_layout_error_that_the_build_reports():
    assert issubclass(GuardRingError, LayoutError)


# ---- the record -----------------------------------------------------------------------------

def _area(b):
    return (b.x1 - b.x0) * (b.y1 - b.y0)


def _inside(inner, outer, margin=0.0):
    return (outer.x0 + margin <= inner.x0 + 1e-9 and inner.x1 <= outer.x1 - margin + 1e-9
            and outer.y0 + margin <= inner.y0 + 1e-9 and inner.y1 <= outer.y1 - margin + 1e-9)


def _overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


@pytest.mark.parametrize("kw", [
    dict(),
    dict(kind="ntap", box=Box(0.0, 0.0, 12.0, 8.0), width=0.5, contact_pitch=0.6),
    dict(width=0.17, contact_pitch=0.36, box=Box(-3.0, -1.5, 2.0, 7.25)),
])
def test_the_tap_closes_around_the_box_without_overlap(kw):
    rec = _ring(**kw)
    layer = "psd" if rec.kind == "ptap" else "nsd"
    taps = [b for lay, b in rec.shapes if lay == layer]
    assert len(taps) == 4
    # Four strips that do not overlap and fill the frame between the box and the outer edge.
    assert not any(_overlap(a, b) for a, b in itertools.combinations(taps, 2))
    frame = _area(rec.tap_outer) - _area(rec.box)
    assert sum(_area(b) for b in taps) == pytest.approx(frame, abs=1e-6)
    assert rec.tap_outer == rec.box.grown(rec.width)
    for b in taps:
        assert _inside(b, rec.tap_outer) and not _overlap(b, rec.box)
    # li covers the same frame; met1 is at least 0.23 µm wide and is closed too.
    assert [b for lay, b in rec.shapes if lay == "locali"] == taps
    met1 = [b for lay, b in rec.shapes if lay == "metal1"]
    assert len(met1) == 4
    assert min(min(b.width, b.height) for b in met1) >= max(rec.width, METAL_MIN) - 1e-9


@pytest.mark.parametrize("kw", [
    dict(),
    dict(width=0.17, contact_pitch=0.36),
    dict(kind="ntap", box=Box(0.0, 0.0, 12.0, 8.0), width=0.5, contact_pitch=0.6),
])
def test_contacts_keep_the_pitch_the_corners_and_the_enclosures(kw):
    rec = _ring(**kw)
    centre = rec.box.grown(rec.width / 2)
    met1 = [b for lay, b in rec.shapes if lay == "metal1"]
    sides = {"bottom": [], "top": [], "left": [], "right": []}
    for c in rec.contacts:
        assert (c.width, c.height) == (0.17, 0.17)
        x, y = round(c.cx, 4), round(c.cy, 4)
        on = [k for k, v in (("bottom", y == round(centre.y0, 4)), ("top", y == round(centre.y1, 4)),
                             ("left", x == round(centre.x0, 4)), ("right", x == round(centre.x1, 4))) if v]
        assert len(on) == 1, (c, on)             # on the centre line, never at a corner
        sides[on[0]].append(x if on[0] in ("bottom", "top") else y)
        # A pitch from the corners' centre points: 0.12 µm of tap along the ring (licon.7).
        assert centre.x0 + rec.pitch - 1e-9 <= x <= centre.x1 - rec.pitch + 1e-9 or on[0] in ("left", "right")
        assert centre.y0 + rec.pitch - 1e-9 <= y <= centre.y1 - rec.pitch + 1e-9 or on[0] in ("bottom", "top")
        # met1 over every mcon with 0.03 µm all round (met1.4).
        assert any(_inside(c, m, 0.03) for m in met1), c
    for side, at in sides.items():
        assert at, f"no contact on the {side}"
        steps = {round(b - a, 4) for a, b in zip(sorted(at), sorted(at)[1:])}
        assert steps <= {rec.pitch}, (side, steps)
    # Any two contacts a pitch apart in x or in y.
    for a, b in itertools.combinations(rec.contacts, 2):
        assert max(abs(a.cx - b.cx), abs(a.cy - b.cy)) >= rec.pitch - 1e-9
    assert [b for lay, b in rec.shapes if lay == "mcon"] == list(rec.contacts)
    cont = "psc" if rec.kind == "ptap" else "nsc"
    assert [b for lay, b in rec.shapes if lay == cont] == list(rec.contacts)


def test_an_ntap_ring_sits_in_a_well_over_box_and_ring_and_a_ptap_ring_in_none():
    n = _ring(kind="ntap")
    wells = [b for lay, b in n.shapes if lay == "nwell"]
    assert wells == [n.tap_outer.grown(WELL_OVER_TAP)] and n.bbox == wells[0]
    assert n.shapes[0][0] == "nwell"             # painted first: the tap goes in over it
    p = _ring()
    assert not [b for lay, b in p.shapes if lay == "nwell"]
    assert not [b for lay, b in p.shapes if lay in ("nsd", "nsc")]


def test_the_pin_is_the_left_met1_and_a_label_only_when_asked():
    rec = _ring(net="vss")
    (pin,) = rec.pins
    assert (pin.name, pin.layer) == ("vss", "metal1") and pin.box.x0 == rec.bbox.x0
    assert pin.box.x1 <= rec.box.x0 and (pin.box.y0, pin.box.y1) == (rec.box.y0, rec.box.y1)
    assert rec.pin() is pin and rec.pin("vss") is pin
    with pytest.raises(KeyError):
        rec.pin("vdd")
    assert "port make" not in rec.tcl
    labelled = _ring(net="vss", label=True)
    assert f"box values {pin.box.magic()}\nlabel vss c metal1\nport make\n" in labelled.tcl


def test_the_inner_edge_counts_met1_that_stands_inside_a_narrow_tap():
    narrow = _ring(width=0.17)
    assert narrow.inner == narrow.box.grown(-0.03)
    wide = _ring(width=0.3)
    assert wide.inner == wide.box


# ---- the test cells ---------------------------------------------------------------------------

def _sub(case, cell=CELL_P):
    return read_netlist(CASES / case).subckt(cell)


def test_the_test_cells_hold_the_schematics_transistor_inside_the_ring():
    for case, cell, kind, size, width, pitch in (
            ("ring_p_5x5.spice", CELL_P, "ptap", (5.0, 5.0), 0.3, 0.5),
            ("ring_n_12x8.spice", CELL_N, "ntap", (12.0, 8.0), 0.5, 0.6)):
        layout = prim_guard_ring(cell, _sub(case, cell), kind, size, width, pitch)
        (fet, dx, dy), (ring, _, _) = layout.parts
        assert ring.kind == kind and ring.net == "b" and ring.name == f"{cell}_ring"
        assert _inside(fet.bbox.moved(dx, dy), ring.inner, 0.3)
        assert {p.name for p in layout.pins} == {"d", "g", "s", "b"}
        assert next(p for p in layout.pins if p.name == "b") == ring.pin()
        assert layout.cells == (f"{cell}_fet_dev", f"{cell}_fet", f"{cell}_ring", cell)


@pytest.mark.parametrize("case, error, phrase", [
    ("ring_pfet_in_ptap.spice", LayoutError, "a ptap ring holds a nfet"),
    ("ring_body_not_b.spice", LayoutError, "the transistor's body is 's'"),
    ("ring_no_device.spice", LayoutError, "holds one kit transistor and nothing else; found none"),
    ("ring_too_big.spice", LayoutError, "does not fit 0.3 µm inside the ring"),
    ("ring_not_there.spice", NetlistError, "netlist not found"),
])
def test_a_test_cell_that_cannot_be_drawn_is_refused(case, error, phrase):
    with pytest.raises(error, match=re.escape(phrase)):
        prim_guard_ring(CELL_P, _sub(case), "ptap", (5.0, 5.0), 0.3, 0.5)


# ---- Magic ------------------------------------------------------------------------------------

def _magic_drc(mag_dir: Path, cells: list) -> dict:
    """Magic's full DRC (as the sign-off runs it) on saved cells: {cell: [why, ...]}."""
    script = mag_dir / "drc.tcl"
    script.write_text(f"cd {mag_dir}\n" + "".join(
        f"load {c}\nselect top cell\ndrc euclidean on\ndrc style drc(full)\ndrc check\n"
        f"drc catchup\nputs \"COUNT {c} [drc listall count total]\"\n"
        f"foreach {{why boxes}} [drc listall why] {{ puts \"WHY {c} $why\" }}\n" for c in cells)
        + "quit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()),
                           str(script)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = {c: [] for c in cells}
    counted = set()
    for line in done.stdout.splitlines():
        parts = line.split(" ", 2)
        if parts[0] == "COUNT" and parts[1] in found:
            counted.add(parts[1])
        elif parts[0] == "WHY" and parts[1] in found:
            found[parts[1]].append(parts[2])
    assert counted == set(cells), done.stdout[-2000:] + done.stderr[-2000:]
    return found


def test_magic_finds_no_error_at_the_limits_and_one_five_nm_past_the_pitch(tmp_path):
    limit_p = _ring(name="lim_p", width=0.17, contact_pitch=0.36, box=Box(0.0, 0.0, 3.0, 2.0))
    limit_n = _ring(name="lim_n", kind="ntap", width=0.17, contact_pitch=0.36,
                    box=Box(0.0, 0.0, 2.0, 3.0))
    # The same ptap ring with one contact moved 5 nm towards its neighbour: 0.355 µm apart.
    moved = limit_p.contacts[1]
    closer = Box(round(moved.x0 - 0.005, 3), moved.y0, round(moved.x1 - 0.005, 3), moved.y1)
    shapes = [(lay, closer if b == moved and lay in ("psc", "mcon") else b) for lay, b in limit_p.shapes]
    past = render("block.tcl.j2", name="past", about="one contact 5 nm close", instances=[],
                  shapes=shapes, labels=[])
    cells = ["lim_p", "lim_n", "past"]
    run_magic("past", limit_p.tcl + limit_n.tcl + past, cells, tmp_path)
    found = _magic_drc(tmp_path / "mag", cells)
    assert found["lim_p"] == [] and found["lim_n"] == []
    assert found["past"] and all("mcon.2" in why or "licon.2" in why for why in found["past"])


def test_a_ring_test_cell_builds_from_its_netlist(tmp_path):
    layout = build_cell(CELL_P, CASES / "ring_p_5x5.spice", tmp_path)
    assert (tmp_path / "gds" / f"{CELL_P}.gds").stat().st_size > 0
    assert layout.bbox.width == pytest.approx(5.6) and layout.bbox.height == pytest.approx(5.6)
