"""chopper4: the clocks' wiring computed from the record (length and crossings equal for phi1
and phi2), the pattern's mirror, refusals, the wiring traced on its boxes, the sizes from the
netlist, and one build in Magic (about two seconds)."""

import dataclasses
import re
from pathlib import Path

import pytest

from durloom.layout.build import build_cell
from durloom.layout.chopper4 import (PATTERN, PORTS, SWITCHES, ChopperError, chopper4,
                                     chopper4_from_netlist, clock_wiring, parse_pattern,
                                     trace_faults)
from durloom.layout.fet import FetError
from durloom.layout.geometry import box
from durloom.netlist import read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ("prim_chopper4_n_w1_l0p15", "prim_chopper4_n_lvt_w4_l0p15")


def _chop(**kw):
    args = dict(name="ch", device="nfet_01v8", w=1.0, l=0.15)
    args.update(kw)
    return chopper4(**args)


# ---- symmetry, from the record ----------------------------------------------------------------

@pytest.mark.parametrize("kw", [
    dict(), dict(device="nfet_01v8_lvt", w=4.0), dict(w=2.5, l=0.5), dict(w=8.0, l=1.0, nf=2),
    dict(pattern="3421"),
])
def test_clock_wiring_is_equal_in_length_and_crossings(kw):
    rec = _chop(**kw)
    wiring = clock_wiring(rec)
    (len1, cross1), (len2, cross2) = wiring["phi1"], wiring["phi2"]
    assert len1 == pytest.approx(len2, abs=1e-3)
    assert cross1 == cross2
    # Each clock passes its own two units' drain bars and one c and one d riser: both signals of
    # the output side alike, none of the input side.
    assert cross1 == {"a": 0, "b": 0, "c": 2, "d": 2}
    assert len1 > 0


def test_unequal_clock_wiring_is_seen():
    """The check is not blind: phi2's gate risers one pitch longer (as under a stacked track),
    or one more signal riser under phi1's track, makes the two clocks differ."""
    rec = _chop()
    longer = tuple((n, layer, box(b.x0, b.y0, b.x1, b.y1 + 0.8))
                   if (n == "phi2" and layer == "metal1") else (n, layer, b)
                   for n, layer, b in rec.wires)
    w = clock_wiring(dataclasses.replace(rec, wires=longer))
    assert w["phi2"][0] == pytest.approx(w["phi1"][0] + 2 * 0.8, abs=1e-3)
    t = rec.tracks["phi1"]
    extra = rec.wires + (("a", "metal1", box(t.cx, t.y0 - 1.0, t.cx + 0.26, t.y1 + 1.0)),)
    w = clock_wiring(dataclasses.replace(rec, wires=extra))
    assert w["phi1"][1]["a"] == 1 and w["phi2"][1]["a"] == 0


def test_units_are_one_cell_on_one_pitch_and_the_clock_tracks_share_a_height():
    rec = _chop()
    steps = {round(b - a, 4) for a, b in zip(rec.xs, rec.xs[1:])}
    assert len(steps) == 1
    assert sum(rec.xs) == pytest.approx(0.0, abs=1e-9)
    p1, p2 = rec.tracks["phi1"], rec.tracks["phi2"]
    assert (p1.y0, p1.y1) == (p2.y0, p2.y1)
    assert p1.x1 < p2.x0
    assert p1.width == p2.width
    # The phi2 half is the phi1 half moved by two pitches.
    assert p2.x0 - p1.x0 == pytest.approx(2 * (rec.xs[1] - rec.xs[0]), abs=1e-3)


def test_each_switch_joins_its_own_ports():
    rec = _chop()
    by_unit = {}
    for net, layer, b in rec.bars:
        k = min(range(4), key=lambda i: abs(rec.xs[i] - b.cx))
        by_unit.setdefault(k, set()).add(net)
    assert [frozenset(by_unit[k]) for k in range(4)] == \
        [frozenset(SWITCHES[s]) for s in PATTERN]


def test_pins_are_the_ports_on_metal_of_the_top_cell():
    rec = _chop()
    assert tuple(p.name for p in rec.pins) == PORTS
    assert rec.cells[-1] == "ch"
    for p in rec.pins:
        assert re.search(rf"box values {re.escape(p.box.magic())}\npaint {p.layer}\n", rec.tcl)
        assert f"label {p.name} c {p.layer}" in rec.tcl


# ---- refusals ---------------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, phrase", [
    ("1234", "its mirror with phi1 and phi2, c and d swapped reads '2143'"),
    ("1423", "each clock's two units stand side by side"),
    ("124", "the switches 1 2 3 4, each once"),
    ("12433", "the switches 1 2 3 4, each once"),
    ("ABBA", "the switches 1 2 3 4, each once"),
    (None, "the switches 1 2 3 4, each once"),
])
def test_patterns_that_draw_the_phases_unalike_are_refused(pattern, phrase):
    with pytest.raises(ChopperError, match=re.escape(phrase)):
        parse_pattern(pattern)


def test_the_mirrored_patterns_are_taken():
    assert parse_pattern("1243") == "1243"
    assert parse_pattern("3421") == "3421"


@pytest.mark.parametrize("kw, error, phrase", [
    (dict(device="pfet_01v8"), ChopperError, "draws nfet switches"),
    (dict(device="nfet_g5v0d10v5"), FetError, "unknown device"),
    (dict(l=0.145), FetError, "l = 0.145 µm is below the minimum 0.15 µm"),
    (dict(w=0.41), FetError, "w = 0.41 µm is below the minimum 0.42 µm"),
    (dict(w=1.005), FetError, "not a multiple of 10 nm"),
    (dict(w=-1.0), FetError, "not a finite positive number"),
    (dict(nf=2), FetError, "alternates the gate contacts"),
    (dict(nf=0), FetError, "nf = 0"),
    (dict(nets={"a": "x"}), ChopperError, "it must name"),
    (dict(nets=dict(zip(PORTS, ["a", "a", "c", "d", "p1", "p2", "vss"]))), ChopperError,
     "terminals are 7 nets"),
])
def test_bad_parameters_are_refused(kw, error, phrase):
    with pytest.raises(error, match=re.escape(phrase)):
        _chop(**kw)


def test_the_widest_chopper_within_the_side_limit_is_drawn_and_one_finger_more_is_refused():
    assert _chop(w=2.0, l=0.26, nf=450).bbox.width == 997.88
    with pytest.raises(ChopperError, match=re.escape("chopper4 ch is 1000.08 x 9.39 µm, above the "
                                                     "1000 µm that any side")):
        _chop(w=2.0, l=0.26, nf=451)
    with pytest.raises(FetError, match=re.escape("w = 1000.01 µm per finger is above the 1000 µm")):
        _chop(w=1000.01)


def test_a_bar_off_its_track_is_traced():
    rec = _chop()
    net, layer, b = rec.bars[1]
    bars = (rec.bars[0], (net, layer, b.moved(0.0, 5.0))) + rec.bars[2:]
    assert any("does not reach its track" in f for f in trace_faults(rec.wires, bars, rec.tracks))
    short = rec.wires + (("c", "metal1", box(rec.tracks["c"].cx, rec.tracks["c"].y0,
                                              rec.tracks["c"].cx + 0.26, rec.tracks["d"].y1)),
                         ("c", "via1", box(rec.tracks["c"].cx, rec.tracks["d"].y0 + 0.07,
                                           rec.tracks["c"].cx + 0.26, rec.tracks["d"].y1 - 0.07)),
                         ("c", "via1", box(rec.tracks["c"].cx, rec.tracks["c"].y0 + 0.07,
                                           rec.tracks["c"].cx + 0.26, rec.tracks["c"].y1 - 0.07)))
    assert "nets c and d are joined" in trace_faults(short, rec.bars, rec.tracks)
    assert trace_faults(rec.wires, rec.bars, rec.tracks) == []


# ---- from the netlist -------------------------------------------------------------------------

@pytest.mark.parametrize("cell, device, w", [
    (CELLS[0], "sky130_fd_pr__nfet_01v8", 1.0),
    (CELLS[1], "sky130_fd_pr__nfet_01v8_lvt", 4.0),
])
def test_test_cells_take_the_schematics_sizes(cell, device, w):
    sub = read_netlist(ROOT / "build" / "netlist" / f"{cell}.spice").subckt(cell)
    rec = chopper4_from_netlist(sub, cell)
    assert (rec.device, rec.w, rec.l, rec.nf) == (device, w, 0.15, 1)
    assert {p.name for p in rec.pins} == set(sub.ports)


@pytest.mark.parametrize("case, phrase", [
    ("chopper_crossed", "XM3 has nodes d g s b = c phi2 a vss"),
    ("chopper_unequal_w", "the switches differ"),
    ("chopper_three", "holds four kit transistors and nothing else"),
    ("chopper_twice", "XM1 and XM2 are the same switch"),
    ("chopper_body_vdd", "XM4 has nodes d g s b = c phi2 b vdd"),
])
def test_garbled_netlists_are_refused(case, phrase):
    sub = read_netlist(CASES / f"{case}.spice").subckt(case)
    with pytest.raises(ChopperError, match=re.escape(phrase)):
        chopper4_from_netlist(sub, case)


def test_a_test_cell_builds_in_magic(tmp_path):
    cell = CELLS[0]
    layout = build_cell(cell, ROOT / "build" / "netlist" / f"{cell}.spice", tmp_path)
    assert (tmp_path / "gds" / f"{cell}.gds").stat().st_size > 0
    assert layout.bbox.width == pytest.approx(9.64, abs=0.01)
