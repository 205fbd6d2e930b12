"""mirror_cascode: the default patterns and their checks, the units as placed (centroids,
dummies, each cascode over its mirror unit), the wiring traced on the boxes, the four
transistors found by their wiring in the netlist, and one build in Magic.

One test runs Magic (about a second): a test cell built from its netlist.
"""

import re
from pathlib import Path

import pytest

from durloom.layout.build import build_cell
from durloom.layout.diffpair_cc import centroids
from durloom.layout.fet import FetError
from durloom.layout.mirror_cascode import (PORTS, MirrorError, check_pattern, mirror_cascode,
                                           mirror_from_netlist, mirror_pattern)
from durloom.layout.record import LayoutError
from durloom.layout.unit_rows import wiring_faults
from durloom.netlist import read_netlist

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
CELL_1, CELL_4 = "prim_mirror_cascode_n_1x1", "prim_mirror_cascode_n_1x4"


def _mirror(**kw):
    args = dict(name="cm", device="nfet_01v8", w=2.0, l=1.0, ratio=1, cascode_l=0.5)
    args.update(kw)
    return mirror_cascode(**args)


# ---- patterns ---------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, pattern", [
    (1, "ABBA"), (2, "BAB"), (3, "BABBBBAB"), (4, "BBABB"), (5, "BBABBBBBBABB"), (8, "BBBBABBBB"),
])
def test_the_default_pattern_has_ratio_b_per_a_and_reads_the_same_from_either_end(ratio, pattern):
    assert mirror_pattern(ratio) == pattern
    check_pattern(pattern, ratio)
    assert pattern.count("B") == ratio * pattern.count("A")


@pytest.mark.parametrize("pattern, ratio, phrase", [
    ("AB", 1, "does not read the same from either end"),
    ("BBBAB", 4, "does not read the same from either end"),
    ("ABBA", 4, "has 2 A and 2 B; a 1:4 mirror needs 4 B for each A"),
    ("BBABB", 2, "has 1 A and 4 B; a 1:2 mirror needs 2 B for each A"),
    ("BBBB", 1, "has 0 A and 4 B"),
    ("ABCA", 1, "one row of A (input) and B (output) units"),
    ("DABBAD", 1, "one row of A (input) and B (output) units"),
    ("ABBA/BAAB", 1, "one row of A (input) and B (output) units"),
    ("", 1, "one row of A (input) and B (output) units"),
    (None, 1, "one row of A (input) and B (output) units"),
    ("ABBA", 0, "ratio = 0: a whole number, 1 or more"),
    ("ABBA", 1.0, "ratio = 1.0: a whole number, 1 or more"),
    ("ABBA", True, "ratio = True: a whole number, 1 or more"),
])
def test_a_pattern_that_does_not_share_the_gradient_is_refused(pattern, ratio, phrase):
    with pytest.raises(MirrorError, match=re.escape(phrase)):
        check_pattern(pattern, ratio)


# ---- refusals of the mirror --------------------------------------------------------------------

@pytest.mark.parametrize("kw, error, phrase", [
    (dict(ratio=0), MirrorError, "ratio = 0: a whole number, 1 or more"),
    (dict(ratio=4, pattern="ABBA"), MirrorError, "a 1:4 mirror needs 4 B for each A"),
    (dict(dummies=0), MirrorError, "dummies = 0: a whole number, 1 or more"),
    (dict(device="nfet_g5v0d10v5"), FetError, "unknown device"),
    (dict(l=0.145), FetError, "l = 0.145 µm is below the minimum 0.15 µm"),
    (dict(cascode_l=0.145), FetError, "l = 0.145 µm is below the minimum 0.15 µm"),
    (dict(device="pfet_01v8_lvt", l=1.0, cascode_l=0.345), FetError, "below the minimum 0.35 µm"),
    (dict(cascode_w=0.415), FetError, "w = 0.415 µm is below the minimum 0.42 µm"),
    (dict(nets={"iin": "iin"}), MirrorError, "it must name"),
    (dict(nets={"iin": "a", "iout": "b", "s": "c", "b": "d", "n1": "e", "n2": "e"}), MirrorError,
     "the 6 terminals are 6 nets"),
])
def test_bad_parameters_are_refused(kw, error, phrase):
    with pytest.raises(error, match=re.escape(phrase)):
        _mirror(**kw)


@pytest.mark.parametrize("kw, phrase", [
    (dict(ratio=1001), "ratio = 1001 is above the 1000 that any count"),
    (dict(dummies=1001), "dummies = 1001 is above the 1000 that any count"),
    (dict(ratio=300), "row stack cm_rows is 1021.68 x 16.78 µm, above the 1000 µm that any side"),
    (dict(cascode_w=1000.01), "w = 1000.01 µm per finger is above the 1000 µm"),
])
def test_sizes_past_the_limits_are_refused(kw, phrase):
    with pytest.raises(LayoutError, match=re.escape(phrase)):
        _mirror(**kw)


# ---- the units as placed ----------------------------------------------------------------------

MIRRORS = [
    dict(),
    dict(ratio=4),
    dict(ratio=3, w=1.0, nf=2, cascode_w=1.0, cascode_nf=2, cascode_l=0.3, dummies=2),
    dict(device="pfet_01v8", ratio=2, l=0.5),
]


@pytest.mark.parametrize("kw", MIRRORS)
def test_input_and_output_share_the_gradient_in_each_row(kw):
    rec = _mirror(**kw)
    for row in (0, 1):
        units = sorted((u for u in rec.units if u.row == row), key=lambda u: u.x)
        labels = "".join(u.label for u in units)
        assert labels == "D" * rec.dummies + rec.pattern + "D" * rec.dummies
        c = centroids(units)
        assert c["A"][0] == pytest.approx(c["B"][0], abs=1e-9)
        assert sum(u.label == "B" for u in units) == rec.ratio * sum(u.label == "A" for u in units)
        assert {round(b.x - a.x, 4) for a, b in zip(units, units[1:])} == {rec.stack.pitch}
    # Each cascode stands over the mirror unit it carries.
    below = {u.col: u for u in rec.units if u.row == 0}
    for u in (u for u in rec.units if u.row == 1):
        assert (below[u.col].label, below[u.col].x) == (u.label, u.x)
        assert u.y > below[u.col].y


def _nets_of(row, label, terminal):
    if label == "D":
        return "s"
    if row == 0:
        return {"gate": "n1", "drain": "n1" if label == "A" else "n2", "source": "s"}[terminal]
    return {"gate": "iin", "drain": "iin" if label == "A" else "iout",
            "source": "n1" if label == "A" else "n2"}[terminal]


def _terminals(rec):
    out = []
    for u in rec.units:
        unit = rec.mirror if u.row == 0 else rec.cascode
        for t in ("gate", "drain", "source"):
            out.append((_nets_of(u.row, u.label, t), f"{u.label}{u.row}.{u.col} {t}",
                        unit.pin(t).layer, unit.pin(t).box.moved(u.x, u.y)))
    return out


@pytest.mark.parametrize("kw", MIRRORS)
def test_the_wiring_is_the_simple_cascode_mirrors(kw):
    rec = _mirror(**kw)
    assert wiring_faults(_terminals(rec), rec.stack.straps, list(rec.stack.shapes)) == []
    # One set of tracks between the rows: the mirror's drains are the cascodes' sources.
    assert set(rec.stack.channels[1]) == {"s", "n1", "n2"}
    assert set(rec.stack.channels[2]) == {"s", "iin", "iout"}
    assert set(rec.stack.channels[0]) == {"s"}


def test_the_trace_finds_the_output_cascode_wired_as_the_input():
    rec = _mirror()
    wrong = [(("iin" if (net == "iout") else net), what, layer, b)
             for net, what, layer, b in _terminals(rec)]
    faults = wiring_faults(wrong, rec.stack.straps, list(rec.stack.shapes))
    assert any("drain does not reach the strap of iin" in f for f in faults)


def test_ports_are_labelled_on_met1_in_the_top_cell_and_the_cells_are_named():
    rec = _mirror()
    assert [p.name for p in rec.pins] == list(PORTS)
    assert all(p.layer == "metal1" for p in rec.pins)
    assert rec.tcl.count("port make") == 4
    assert rec.cells == ("cm_mirror_dev", "cm_mirror", "cm_cascode_dev", "cm_cascode", "cm_rows", "cm")
    # Nothing of the mirror ends in _pair: the pair's ring rule does not take it for a pair.
    assert not any(c.endswith("_pair") for c in rec.cells)


# ---- the netlist ------------------------------------------------------------------------------

def test_the_four_transistors_are_found_by_their_wiring():
    rec = mirror_from_netlist(read_netlist(CASES / "mirror_1x1.spice").subckt(CELL_1), CELL_1)
    assert (rec.device, rec.w, rec.l, rec.nf, rec.ratio, rec.pattern) == (NFET, 2.0, 1.0, 1, 1, "ABBA")
    assert (rec.cascode_w, rec.cascode_l, rec.cascode_nf) == (2.0, 0.5, 1)
    # Devices out of order and the inner nets by other names.
    rec = mirror_from_netlist(read_netlist(CASES / "mirror_1x4.spice").subckt(CELL_4), CELL_4)
    assert (rec.ratio, rec.pattern, rec.w, rec.nf) == (4, "BBABB", 2.0, 1)
    assert (rec.nets["n1"], rec.nets["n2"]) == ("x1", "x2")


@pytest.mark.parametrize("case, cell, phrase", [
    ("mirror_ratio_2p5.spice", CELL_4, "W=5.0 over XM1 W=2.0 is 2.5, not a whole ratio"),
    ("mirror_cascode_ratio_off.spice", CELL_4, "are not 1:4 as the mirror is"),
    ("mirror_body_on_s.spice", CELL_1, "XM1 has its body on s; the mirror's bodies are on b"),
    ("mirror_no_diode.spice", CELL_1, "0 transistors are the input cascode (gate and drain on iin)"),
    ("mirror_nf_odd.spice", CELL_1, "XM1 nf=3 does not split into 2 units"),
    ("mirror_three_devices.spice", CELL_1, "holds four kit transistors and nothing else"),
    ("mirror_models_differ.spice", CELL_1, "XM1 is sky130_fd_pr__nfet_01v8, XM2 sky130_fd_pr__nfet_01v8_lvt"),
])
def test_a_netlist_that_is_not_a_simple_cascode_mirror_is_refused(case, cell, phrase):
    sub = read_netlist(CASES / case).subckt(cell)
    with pytest.raises(LayoutError, match=re.escape(phrase)):
        mirror_from_netlist(sub, cell)


# ---- Magic ------------------------------------------------------------------------------------

def test_a_mirror_test_cell_builds_from_its_netlist(tmp_path):
    layout = build_cell(CELL_4, CASES / "mirror_1x4.spice", tmp_path)
    assert (tmp_path / "gds" / f"{CELL_4}.gds").stat().st_size > 0
    assert {p.name for p in layout.pins} == set(PORTS)
