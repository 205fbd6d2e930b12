"""mimcap_array, its bare unit, and the MIM check against the card."""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from durloom.bench import mimcap_coupling as coupling
from durloom.bench import mimcap_probe as probe
from durloom.bench import mimcap_report as rep
from durloom.layout.geometry import Box
from durloom.layout.mimcap_array import (DEVICE, MimcapError, centroids, default_pattern,
                                         hand_capacitance, kit_limits, mimcap_array, mimcap_unit,
                                         parse_pattern, unit_from_netlist, unit_geometry)
from durloom.layout.record import LayoutError
from durloom.netlist import Device, Subckt

ROOT = Path(__file__).resolve().parents[1]
# Figure lines of one `make mimcap-report` run (tests/cases/mimcap_cases_from_run.py)
CASES = ROOT / "tests" / "cases" / "mimcap_runs"
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
NETLISTS = ROOT / "build" / "netlist"
UNIT_CELL = "prim_mimcap_unit_10x10"


def test_the_test_cells_patterns_have_one_centroid():
    for pattern, rows, cols in (("AB/BA", 2, 2), ("ABBA/BAAB/BAAB/ABBA", 4, 4)):
        cen = centroids(parse_pattern(pattern, rows, cols))
        assert cen["A"] == pytest.approx(cen["B"], abs=1e-12)


def test_placed_centroids_coincide_in_um():
    rec = mimcap_array("t", 10.0, 10.0, 4, 4, "ABBA/BAAB/BAAB/ABBA")
    (ax, ay), (bx, by) = rec.centroids["A"], rec.centroids["B"]
    assert abs(ax - bx) < 1e-9 and abs(ay - by) < 1e-9
    assert sum(u.label == "D" for u in rec.units) == 6 * 6 - 16


def test_unit_just_below_the_generators_minimum_is_refused():
    lim = kit_limits()
    mimcap_array("t", lim["wmin"], lim["lmin"], 2, 2, "AB/BA")
    with pytest.raises(MimcapError, match="below the kit generator's minimum"):
        mimcap_array("t", lim["wmin"] - 0.005, 10.0, 2, 2, "AB/BA")
    with pytest.raises(MimcapError, match="below the kit generator's minimum"):
        mimcap_array("t", 10.0, lim["lmin"] - 0.005, 2, 2, "AB/BA")


def test_unit_just_above_the_generators_maximum_is_refused():
    lim = kit_limits()
    with pytest.raises(MimcapError, match="above"):
        mimcap_array("t", lim["wmax"] + 0.005, 10.0, 2, 2, "AB/BA")


def test_unequal_counts_are_refused():
    with pytest.raises(MimcapError, match="equal counts"):
        parse_pattern("AB/BB", 2, 2)


def test_empty_grid_is_refused():
    with pytest.raises(MimcapError, match="empty"):
        parse_pattern("", 0, 0)
    with pytest.raises(MimcapError, match="empty grid"):
        mimcap_array("t", 10.0, 10.0, 0, 2, "AB")


def test_counts_and_extents_past_the_limits_are_refused():
    with pytest.raises(MimcapError, match=re.escape("rows = 1001 is above the 1000 that any count")):
        mimcap_array("t", 10.0, 10.0, 1001, 4)
    with pytest.raises(MimcapError, match=re.escape("columns = 1001 is above the 1000")):
        parse_pattern("AB", 1, 1001)
    assert mimcap_array("t", 10.0, 10.0, 2, 68).bbox.width == 980.6
    with pytest.raises(MimcapError, match=re.escape("mimcap_array t: the units with their dummy ring "
                                                    "is 1020 x 63.2 µm, above the 1000 µm")):
        mimcap_array("t", 10.0, 10.0, 2, 72)
    with pytest.raises(MimcapError, match=re.escape("is 81.6 x 1084 µm, above the 1000 µm")):
        mimcap_array("t", 10.0, 10.0, 60, 4)
    # The units fit, the spines and the tap ring around them do not.
    with pytest.raises(LayoutError, match=re.escape("guard ring t_ring: box width = 1007.2 µm is "
                                                    "above the 1000 µm")):
        mimcap_array("t", 10.0, 10.0, 2, 70, "AB" * 35 + "/" + "BA" * 35)


@pytest.mark.parametrize("rows, columns", [(1, 4), (2, 2), (2, 6), (4, 4), (4, 6), (3, 8)])
def test_every_default_pattern_has_one_centroid(rows, columns):
    cen = centroids(parse_pattern(default_pattern(rows, columns), rows, columns))
    assert cen["A"] == pytest.approx(cen["B"], abs=1e-12)


@pytest.mark.parametrize("rows, columns", [(1, 2), (3, 6), (2, 3)])
def test_a_grid_with_no_default_pattern_is_refused(rows, columns):
    with pytest.raises(MimcapError, match="no default common-centroid pattern"):
        default_pattern(rows, columns)


def test_centroids_apart_by_one_unit_are_refused():
    # Equal counts, A left of B by one pitch in each row: not common-centroid.
    with pytest.raises(MimcapError, match="do not coincide"):
        mimcap_array("t", 10.0, 10.0, 2, 2, "AB/AB")


def test_hand_capacitance_against_the_cards_numbers():
    # nom: ca 2 fF/µm², dw 0.15 µm (the kit's parameters_cap_nom.spice); 8 units 10 × 10 µm.
    params = rep.card_params()
    ca, dw = params["nom"]
    assert ca == pytest.approx(2.0e-15) and dw == pytest.approx(0.15)
    assert hand_capacitance(10, 10, 8, ca, dw) == pytest.approx(8 * 2e-15 * 10.15 ** 2, rel=1e-12)
    assert params["high"][0] == pytest.approx(2.23e-15) and params["low"][0] == pytest.approx(1.78e-15)


# ---- the bare unit

def unit_subckt(nodes=("top", "bot"), m=1, extra=()) -> Subckt:
    cap = Device("XCU", DEVICE, tuple(nodes), 10.0, 10.0, m, None)
    return Subckt(UNIT_CELL, ("top", "bot"), (cap, *extra))


def test_the_bare_unit_is_drawn_as_the_array_draws_its_unit():
    unit = mimcap_unit("u", 10.0, 10.0)
    array = mimcap_array("u", 10.0, 10.0, 2, 2, "AB/BA")
    gencell = next(line for line in array.tcl.splitlines() if line.startswith("magic::gencell"))
    assert gencell in unit.tcl.splitlines()
    g = unit_geometry(10.0, 10.0)
    assert {p.name: p.box for p in unit.pins} == {"top": g.top, "bot": g.contact}
    assert "erase" not in unit.tcl


@pytest.mark.parametrize("sub, match", [
    (unit_subckt(m=2), "MF=2"),
    (unit_subckt(nodes=("bot", "top")), "from top"),
    (unit_subckt(extra=(Device("XCV", DEVICE, ("top", "bot"), 10.0, 10.0, 1, None),)), "found 2"),
    (unit_subckt(extra=(Device("R1", "ideal_r", ("top", "bot"), None, None, 1, None),)), "R1"),
])
def test_a_schematic_that_is_not_one_unit_is_refused(sub, match):
    with pytest.raises(MimcapError, match=match):
        unit_from_netlist(sub, UNIT_CELL)


def test_a_probe_contact_past_the_capacitor_contact_is_refused():
    place = unit_geometry(10.0, 10.0).cap_contact
    mimcap_unit("p", 10.0, 10.0, probe_contact=place)
    with pytest.raises(MimcapError, match="not within"):
        mimcap_unit("p", 10.0, 10.0, probe_contact=Box(place.x0 - 0.005, -0.3, place.x0 + 0.6, 0.3))


# ---- the extraction's coupling between a unit's plates

NETLIST = """* cell u, extracted
.subckt u top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 bot top 9.48727e-15
Cw1 top bot 1f
Cw2 bot untied_substrate 3.77e-15
.ends u
"""


def test_the_coupling_sums_both_orders_and_leaves_other_nets_out():
    assert coupling.plate_coupling(NETLIST, "u") == pytest.approx(10.48727e-15, rel=1e-12)


@pytest.mark.parametrize("text, match", [
    (NETLIST.replace("u top bot\n", "w top bot\n"), "no subcircuit u"),
    (NETLIST.replace(".ends u\n", ""), "no .ends"),
    (NETLIST.replace("Cw1 top bot 1f", "X1 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10"), "2 sky130"),
    (NETLIST.replace("X0 top bot", "X0 top top"), "shorted"),
    (NETLIST.replace("9.48727e-15", "9.4x"), "not a number"),
    (NETLIST.replace("Cw1 top bot 1f", "Cw1 top bot"), "garbled"),
    (NETLIST.replace("1f", "-1f"), "negative"),
])
def test_a_garbled_extraction_fails(text, match):
    with pytest.raises(coupling.CouplingError, match=match):
        coupling.plate_coupling(text, "u")


def test_the_post_script_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert coupling.main(["u"]) == 1
    assert "no --netlist and no SIGNOFF_DIR" in capsys.readouterr().err


# ---- the benches on the extracted cells

@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory) -> Path:
    """The sign-off's `mimcap` and `mimcap_unit` benches at every corner (`signoff sim`, about
    20 s): the folder of their run folders."""
    out = tmp_path_factory.mktemp("mimcap_sim")
    print("signoff sim: mimcap and mimcap_unit at every corner")
    done = subprocess.run(["signoff", "sim", "signoff/frontend.toml", "mimcap", "mimcap_unit",
                           "-j", "2", "--out", str(out)], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "spec"


@pytest.fixture(scope="module")
def units() -> rep.Units:
    return rep.units_of(NETLISTS)


def test_the_array_and_its_bare_unit_share_one_unit_size(units):
    assert (units.w, units.l, units.count) == (10.0, 10.0, 8)


def test_bench_capacitance_within_5_percent_of_the_hand_figure_at_every_corner(bench_runs, units):
    rows = rep.compare(bench_runs, LIMITS, units)
    assert {r.section for r in rows} == {"low", "nom", "high"}
    bad = [(c, n, round(100 * e, 2)) for c, n, e in rep.outside(rows)]
    assert not bad, f"off the hand figure by more than 5 %: {bad}"


def test_the_bare_units_bench_is_its_card_term_plus_its_coupling(bench_runs, units):
    rows = rep.compare(bench_runs, LIMITS, units)
    assert rep.card_misses(rows) == []
    first = rows[0].coupling_ff
    assert first > 0, "the bare unit's extraction adds nothing between its plates"
    assert all(r.coupling_ff == pytest.approx(first, rel=1e-9) for r in rows)


def test_bench_figures_catch_a_factor_of_two(bench_runs, units):
    for r in rep.compare(bench_runs, LIMITS, units):
        assert 0.8 < r.figures["ca_pf"] / r.hand_pf < 1.25


@pytest.fixture(scope="module")
def probes(tmp_path_factory) -> dict:
    print("mimcap_probe: three probes of the bare unit, extracted by the sign-off")
    return probe.run_probes(NETLISTS / f"{UNIT_CELL}.spice", tmp_path_factory.mktemp("probe"))


def test_the_double_count_follows_the_met4_plane_over_the_plate(probes, bench_runs, units):
    bench = rep.compare(bench_runs, LIMITS, units)[0].coupling_ff
    assert probes["met4"] == pytest.approx(bench, rel=1e-5)
    # Magic reads the capacitor contact as met4: erasing the met4 alone keeps the coupling.
    assert probes["full_contact"] == pytest.approx(probes["met4"], rel=0.05)
    assert probes["small_contact"] < 0.05 * probes["met4"]


def test_a_probe_of_a_schematic_that_is_not_one_unit_fails(tmp_path):
    netlist = tmp_path / f"{UNIT_CELL}.spice"
    text = (NETLISTS / f"{UNIT_CELL}.spice").read_text()
    assert "MF=1 m=1" in text
    netlist.write_text(text.replace("MF=1 m=1", "MF=2 m=2"))
    with pytest.raises(probe.ProbeError, match="MF=2"):
        probe.run_probes(netlist, tmp_path / "probe")
    assert not (tmp_path / "probe" / "gds").exists()


# ---- the check's limit and the reader

def corner(ca_error: float, cb_error: float, name: str = "tt_27") -> rep.CornerFigure:
    row = rep.CornerFigure(name, "nom", rep.Units(10.0, 10.0, 8), unit_card_ff=206.045,
                           coupling_ff=9.487, unit_ff=215.532, figures={})
    parasitics = {name: 0.01 for name in rep.FIGURES}
    return replace(row, figures={**parasitics, "ca_pf": row.hand_pf * (1 + ca_error),
                                 "cb_pf": row.hand_pf * (1 + cb_error)})


@pytest.mark.parametrize("error, out", [(0.0501, True), (0.0499, False), (-0.0499, False),
                                        (-0.0501, True)])
def test_the_5_percent_limit_each_side(error, out):
    assert bool(rep.outside([corner(error, 0.0)])) is out
    assert bool(rep.outside([corner(0.0, error)])) is out


@pytest.mark.parametrize("first, second", [((0.06, 0.0, "ss_27"), (0.0, -0.07, "ff_27")),
                                           ((0.0, -0.07, "ff_27"), (0.06, 0.0, "ss_27"))])
def test_the_report_names_the_worst_miss_in_either_order(first, second):
    text = rep.render([corner(*first), corner(*second)], {f: 1.0 for f in rep.PROBE_FIGURES}, "a run")
    words = " ".join(text.split())
    assert "Not met: 2 capacitors" in words and "the worst CB at ff_27 (-7.00 %)" in words


def test_the_bare_units_bench_just_past_its_card_term_is_reported():
    row = corner(0.0, 0.0)
    assert rep.card_misses([replace(row, unit_ff=215.532 * 1.0009)]) == []
    assert rep.card_misses([replace(row, unit_ff=215.532 * 1.0011)])


def test_the_recorded_run_reads_and_holds(units):
    rows = rep.compare(CASES, LIMITS, units)
    assert len(rows) == 10 and rep.outside(rows) == [] and rep.card_misses(rows) == []
    probe_figures = rep.read_figures(CASES / "probe.log", rep.PROBE_FIGURES, zero_ok=True)
    text = " ".join(rep.render(rows, probe_figures, "a recorded run").split())
    assert "Both capacitors hold within 5 % of the hand figure at every corner" in text


def test_a_missing_corner_fails(tmp_path, units):
    shutil.copytree(CASES, tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs" / "mimcap" / "ff_27")
    with pytest.raises(rep.ReportError, match="cannot read"):
        rep.compare(tmp_path / "runs", LIMITS, units)


def test_a_missing_coupling_fails(tmp_path, units):
    shutil.copytree(CASES, tmp_path / "runs")
    (tmp_path / "runs" / "mimcap_unit" / "ss_125" / "post.log").unlink()
    with pytest.raises(rep.ReportError, match="cannot read .*post.log"):
        rep.compare(tmp_path / "runs", LIMITS, units)


@pytest.mark.parametrize("log, old, new, match", [
    ("mimcap/tt_27/run.log", "ca_pf = 1.74711", "ca_pf = 1.7x", "not a number"),
    ("mimcap_unit/tt_27/post.log", "coupling_ff = 9.48727", "coupling_ff = nan", "not a finite"),
    ("mimcap_unit/tt_27/post.log", "coupling_ff = 9.48727", "coupling_ff = 9.48727\ncoupling_ff = 1", "twice"),
    ("mimcap_unit/tt_27/run.log", "unit_ff = 215.532", "unit_ff = 0", "not a finite positive"),
])
def test_a_garbled_figure_fails(tmp_path, units, log, old, new, match):
    shutil.copytree(CASES, tmp_path / "runs")
    path = tmp_path / "runs" / log
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(rep.ReportError, match=match):
        rep.compare(tmp_path / "runs", LIMITS, units)


def test_a_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(l for l in (CASES / "mimcap" / "tt_27" / "run.log").read_text().splitlines()
                             if not l.startswith("cab_ff")))
    with pytest.raises(rep.ReportError, match="no cab_ff"):
        rep.read_figures(log)


def test_a_unit_of_another_size_fails(tmp_path):
    for cell in (rep.ARRAY_CELL, UNIT_CELL):
        text = (NETLISTS / f"{cell}.spice").read_text()
        if cell == UNIT_CELL:
            text = text.replace("W=10 ", "W=12 ")
        (tmp_path / f"{cell}.spice").write_text(text)
    with pytest.raises(rep.ReportError, match="W=12"):
        rep.units_of(tmp_path)


def test_the_report_without_its_probes_fails(tmp_path, capsys):
    done = rep.main(["--runs", str(CASES), "--probe", str(tmp_path / "none.log"),
                     "--netlists", str(NETLISTS), "--out", str(tmp_path / "r.md")])
    assert done == 1 and "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()
