"""mimcap_array: the pattern's centroids, refused parameters, the card by hand, and the bench's
capacitances against it (durloom design note, section 6)."""

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from durloom.bench import mimcap_report as rep
from durloom.layout.mimcap_array import (MimcapError, centroids, hand_capacitance, kit_limits,
                                         mimcap_array, parse_pattern)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mimcap_runs"   # a recorded run's figure lines, for the reader's own tests
LIMITS = ROOT / "signoff" / "frontend.limits.toml"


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


@pytest.fixture(scope="module")
def bench_runs() -> Path:
    """The sign-off's `mimcap` bench at every corner on the extracted prim_mimcap_array_4x4
    (`signoff sim`, a few seconds): its run folders, one per corner."""
    import subprocess
    done = subprocess.run(["signoff", "sim", "signoff/frontend.toml", "mimcap"], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build" / "signoff" / "frontend.sim.mimcap" / "spec" / "mimcap"


@pytest.mark.miss("durloom:miss:mimcap_c_vs_card")
def test_bench_capacitance_within_5_percent_of_the_card_at_every_corner(bench_runs):
    """Fails as drawn: +5.3 to +6.9 % (reports/mimcap_array.md). Kept in and listed."""
    rows = rep.compare(bench_runs, LIMITS)
    assert {r.section for r in rows} == {"low", "nom", "high"}
    bad = [(r.corner, n, round(100 * r.error(n), 2)) for r in rows for n in ("ca_pf", "cb_pf")
           if abs(r.error(n)) > rep.TOLERANCE]
    assert not bad, f"off the card's area term by more than 5 %: {bad}"


def test_bench_figures_catch_a_factor_of_two(bench_runs):
    rows = rep.compare(bench_runs, LIMITS)
    for r in rows:
        assert 0.8 < r.figures["ca_pf"] / r.hand_pf < 1.25


def test_a_missing_corner_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs" / "ff_27")
    with pytest.raises(rep.ReportError, match="cannot read"):
        rep.compare(tmp_path / "runs", LIMITS)


def test_a_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "tt_27" / "run.log").read_text().replace("ca_pf = 1.74711", "ca_pf = 1.7x"))
    with pytest.raises(rep.ReportError, match="not a number"):
        rep.read_figures(log)


def test_a_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(l for l in (CASES / "tt_27" / "run.log").read_text().splitlines()
                             if not l.startswith("cab_ff")))
    with pytest.raises(rep.ReportError, match="no cab_ff"):
        rep.read_figures(log)
