"""The gm/ID tables and their lookups (durloom.study.gmid, durloom.study.gmid_lookup).

The fixture tests/cases/gmid_fixture.json is one table made by the same generator (nfet_01v8, tt,
27 °C, three L). One of its points is held to a hand `op` of the same device at the same bias, and
one interpolated lookup to an `op` at the VGS it returns (a separate small deck, ngspice, seconds).
"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from durloom import spice
from durloom.study import gmid
from durloom.study.gmid import GmidError, Table, fet_instance, read_table
from durloom.study.gmid_lookup import at_gm_id, at_id_w, at_vgs, gm_id_range, load_table

CASES = Path(__file__).resolve().parent / "cases"
FIXTURE = CASES / "gmid_fixture.json"


@pytest.fixture(scope="module")
def table() -> Table:
    return read_table(FIXTURE)


def test_the_fixture_says_it_was_generated_and_by_what(table):
    data = json.loads(FIXTURE.read_text())
    assert "generated" in data["generated_by"] and "durloom.study.gmid" in data["generated_by"]
    assert data["command"].startswith("python -m durloom.study.gmid ") and "--fixture" in data["command"]
    assert data["models"].startswith("$PDK_ROOT/sky130A/") and data["models"].endswith("section tt")
    assert (table.device, table.corner, table.temp, table.w) == ("nfet_01v8", "tt", 27.0, 5.0)
    assert table.id.shape == (len(table.l), len(table.vsb), len(table.vds), len(table.vgs))


def _op_deck(points: list[tuple[str, float, float, float, float]]) -> str:
    """One nfet_01v8 (w 5 µm, nf 1) per point: (name, l, vgs, vds, vsb), each with its own sources."""
    lines = ["* hand op: nfet_01v8 at set VGS, VDS and VSB", spice.lib_statement("tt"), ".options temp=27"]
    lets = []
    for name, l, vgs, vds, vsb in points:
        lines += [f"vg{name} g{name} 0 {vgs:.9g}", f"vd{name} d{name} 0 {vds:.9g}", f"vb{name} b{name} 0 {-vsb:.9g}",
                  fet_instance(f"x{name}", "nfet_01v8", f"d{name}", f"g{name}", "0", f"b{name}", 5.0, l)]
        lets += [f"let {q}_{name} = @m.x{name}.msky130_fd_pr__nfet_01v8[{q}]" for q in ("gm", "id", "gds", "cgg")]
    names = [w.split()[1] for w in lets]
    lines += [".control", "set numdgt=10", "op", *lets, "print " + " ".join(names) + " > op.txt", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def hand_op(table, tmp_path_factory):
    """Two points in one deck: a grid point of the fixture (a: L 0.5 µm, VGS 0.64 V, VDS 1.1 V, VSB 0.2 V,
    no two alike, so a swapped axis shows), and the VGS the lookup returns for
    gm/ID 20 S/A at L 1 µm, VDS 0.6 V (b)."""
    b = at_gm_id(table, 1.0, 0.6, 20.0, 0.0)
    points = [("a", 0.5, 0.64, 1.1, 0.2), ("b", 1.0, b.vgs, 0.6, 0.0)]
    folder = tmp_path_factory.mktemp("gmid_op")
    spice.run_deck(_op_deck(points), folder, "op")
    names = [f"{q}_{n}" for n, *_ in points for q in ("gm", "id", "gds", "cgg")]
    values = spice.read_values(folder / "op.txt", names)
    return b, {n: {q: values[f"{q}_{n}"] for q in ("gm", "id", "gds", "cgg")} for n, *_ in points}


def test_a_table_point_agrees_with_a_hand_op_within_1_percent(table, hand_op):
    _, ops = hand_op
    point = at_vgs(table, 0.5, 1.1, 0.64, 0.2)
    for q, value in (("gm", point.gm_w), ("id", point.id_w), ("gds", point.gds_w), ("cgg", point.cgg_w)):
        assert value * table.w == pytest.approx(ops["a"][q], rel=0.01), q


def test_a_gm_id_lookup_lands_on_its_gm_id_in_a_hand_op(hand_op):
    b, ops = hand_op
    assert ops["b"]["gm"] / ops["b"]["id"] == pytest.approx(20.0, rel=0.01)
    assert ops["b"]["id"] / 5.0 == pytest.approx(b.id_w, rel=0.01)
    assert b.gm_w / b.gds_w == pytest.approx(ops["b"]["gm"] / ops["b"]["gds"], rel=0.02)


def test_gm_is_the_slope_of_ln_id_by_hand(table):
    # A second reading of gm: d ln(ID)/dVGS by central difference over the table's own currents.
    il, ib, iv = table.l.index(0.5), 0, 1
    k = int(np.argmin(np.abs(table.vgs - 0.6)))
    slope = (math.log(table.id[il, ib, iv, k + 1]) - math.log(table.id[il, ib, iv, k - 1])) / (
        table.vgs[k + 1] - table.vgs[k - 1])
    assert table.gm[il, ib, iv, k] / table.id[il, ib, iv, k] == pytest.approx(slope, rel=0.03)


def test_ft_is_gm_over_two_pi_cgg(table):
    p = at_vgs(table, 0.5, 0.6, 0.8, 0.0)
    assert p.ft == pytest.approx(p.gm_w / (2 * math.pi * p.cgg_w), rel=1e-12)
    assert 1e8 < p.ft < 1e11      # a 0.5 µm nfet in moderate inversion: GHz, not Hz or THz


def test_the_gm_id_range_is_accepted_to_its_edges_and_refused_just_past(table):
    lo, hi = gm_id_range(table, 1.0, 0.6)
    assert 0.3 < lo < 3 and 20 < hi < 45      # strong inversion at 1.8 V, and the weak-inversion ceiling
    at_gm_id(table, 1.0, 0.6, hi * (1 - 1e-6))
    at_gm_id(table, 1.0, 0.6, lo * (1 + 1e-6))
    for bad in (hi * (1 + 1e-3), lo * (1 - 1e-3), float("nan")):
        with pytest.raises(GmidError, match="outside the table's|no extrapolation"):
            at_gm_id(table, 1.0, 0.6, bad)


def test_a_higher_gm_id_asks_a_lower_current_density(table):
    # The sense of the lookup: weak inversion is the low-current end.
    assert at_gm_id(table, 1.0, 0.6, 22.0).id_w < at_gm_id(table, 1.0, 0.6, 12.0).id_w
    assert at_gm_id(table, 1.0, 0.6, 22.0).vgs < at_gm_id(table, 1.0, 0.6, 12.0).vgs


def test_id_w_and_gm_id_lookups_meet_at_one_point(table):
    p = at_gm_id(table, 0.5, 0.35, 15.0, 0.1)
    q = at_id_w(table, 0.5, 0.35, p.id_w, 0.1)
    assert q.vgs == pytest.approx(p.vgs, abs=1e-6) and q.gm_id == pytest.approx(15.0, rel=1e-3)


@pytest.mark.parametrize("call, match", [
    (lambda t: at_gm_id(t, 1.0, 0.09, 15.0), "VDS 0.09 V is outside"),
    (lambda t: at_gm_id(t, 1.0, 1.11, 15.0), "VDS 1.11 V is outside"),
    (lambda t: at_gm_id(t, 1.0, 0.6, 15.0, 0.21), "VSB 0.21 V is outside"),
    (lambda t: at_gm_id(t, 1.0, 0.6, 15.0, -0.01), "VSB -0.01 V is outside"),
    (lambda t: at_gm_id(t, 0.7, 0.6, 15.0), "L 0.7 µm is not in the table"),
    (lambda t: at_id_w(t, 1.0, 0.6, 1e-2), "ID/W .* is outside"),
    (lambda t: at_id_w(t, 1.0, 0.6, 1e-30), "ID/W .* is outside"),
    (lambda t: at_vgs(t, 1.0, 0.6, 1.81), "VGS 1.81 V is outside"),
])
def test_a_lookup_outside_the_table_is_refused(table, call, match):
    with pytest.raises(GmidError, match=match):
        call(table)


def _synthetic(g: list[float]) -> Table:
    """A table whose gm/ID over VGS 0 … 1 V (0.1 V steps) is g."""
    n = len(g)
    shape = (1, 1, 2, n)
    id_ = np.broadcast_to(np.logspace(-9, -5, n), shape).copy()
    return Table("nfet_01v8", "tt", 27.0, 5.0, (1.0,), np.array([0.0]), np.array([0.1, 0.6]),
                 np.linspace(0, 1.0, n), id_, id_ * np.array(g), id_ * 0.01, id_ * 0.0, np.full(shape, 1e-15), {})


def test_a_gm_id_reached_at_two_distant_vgs_is_refused_and_one_just_inside_is_not():
    t = _synthetic([30, 29, 28, 20, 22, 18, 10, 8, 6, 4, 2])
    assert at_gm_id(t, 1.0, 0.3, 25.0).vgs == pytest.approx(0.2375, abs=1e-9)
    assert at_gm_id(t, 1.0, 0.3, 19.0).vgs == pytest.approx(0.475, abs=1e-9)
    with pytest.raises(GmidError, match="not a single operating point"):
        at_gm_id(t, 1.0, 0.3, 21.0)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="not found"):
        read_table(tmp_path / "table.json")
    with pytest.raises(GmidError, match="not found"):
        load_table(tmp_path, "nfet_01v8", "tt", 27.0)


@pytest.mark.parametrize("name, match", [
    ("gmid_truncated.json", "not a JSON file"),
    ("gmid_bad_shape.json", "gm has shape"),
    ("gmid_negative_id.json", "id is not positive"),
    ("gmid_axis_order.json", "'vgs' is not strictly increasing"),
    ("gmid_text_number.json", "cgg"),
    ("gmid_other_format.json", "not a gm/ID table of format 1"),
])
def test_a_garbled_table_fails(name, match):
    read_table(CASES / "gmid_tiny.json")          # the valid table the cases are cut from
    with pytest.raises(GmidError, match=match):
        read_table(CASES / name)


def test_a_table_filed_under_another_corner_is_refused(tmp_path):
    folder = tmp_path / gmid.run_name("nfet_01v8", "ss", 27.0)
    folder.mkdir()
    (folder / "table.json").write_text(FIXTURE.read_text())
    with pytest.raises(GmidError, match="holds nfet_01v8 tt 27"):
        load_table(tmp_path, "nfet_01v8", "ss", 27.0)


def test_the_written_table_reads_back(table, tmp_path):
    path = tmp_path / "table.json"
    path.write_text(json.dumps(gmid.table_json(table)))
    again = read_table(path)
    assert np.allclose(again.gm, table.gm, rtol=1e-6) and again.l == table.l


@pytest.mark.parametrize("call, match", [
    (lambda: gmid.gmid_deck("pfet_01v8_lvt", ".lib x tt", 27.0, gmid.Grid((0.34,), (0.0,), (0.1, 1.2, 0.1),
                                                                            (0.0, 1.8, 0.01))), "below the kit's least"),
    (lambda: gmid.gmid_deck("nfet_01v8", ".lib x tt", 27.0, gmid.Grid((0.5,), (0.0,), (0.1, 1.25, 0.1),
                                                                        (0.0, 1.8, 0.01))), "not a whole number"),
    (lambda: gmid.gmid_deck("nfet_01v8", ".lib x tt", 27.0, gmid.Grid((0.5,), (0.0,), (0.0, 1.2, 0.1),
                                                                        (0.0, 1.8, 0.01))), "above 0 V"),
    (lambda: gmid.gmid_deck("nfet_03v3_nvt", ".lib x tt", 27.0, gmid.fixture_grid("nfet_01v8")), "not one of"),
    (lambda: gmid.temp_tag(26.5), "whole number"),
    (lambda: gmid.fet_instance("x", "pfet_01v8_lvt", "d", "g", "s", "b", 5.0, 0.349), "not a drawable"),
])
def test_the_generator_refuses_what_the_kit_or_the_sweep_cannot_do(call, match):
    with pytest.raises(GmidError, match=match):
        call()


def test_a_pfet_deck_sweeps_magnitudes_and_reads_the_inner_device():
    deck = gmid.gmid_deck("pfet_01v8_lvt", ".lib x tt", 125.0, gmid.fixture_grid("pfet_01v8_lvt"))
    assert "egp gp 0 g 0 -1" in deck and "edp dp 0 d 0 -1" in deck
    assert "vb1 b1 0 0.2" in deck                   # a pfet's body sits above its source
    assert "@m.xl0b0.msky130_fd_pr__pfet_01v8_lvt[gm]" in deck and ".options temp=125" in deck
    assert "dc vg 0 1.8 0.02 vd 0.1 1.1 0.5" in deck


def test_the_make_target_runs_the_generator():
    text = (Path(__file__).resolve().parent.parent / "Makefile").read_text()
    assert "\ngmid: " in text and "-m durloom.study.gmid --build build/gmid" in text
