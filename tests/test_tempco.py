"""The resistor temperature study: the TC fit against synthetic R(T), one kit resistor against its
model card in ngspice (with the diode rs repair, and screen d on that run), the choice in both
input orders, the model cards read from the kit, the geometry limits, the decks' diode card, the
supply sensitivity against hand figures, the limits and the current budget read from the
specification, the report's words rendered from a synthetic study (the limits it carries, what
the sign-off takes of the repair, no machine path, the one figure of the bodies as the kit writes
them, the provisional k and the units as drawn, the citations) and from the recorded pre-repair
sweeps, the plot's two panels, and the failures that must stop the study
(garbled or truncated output, a missing or garbled row of the specification, a wrong kit, an
unknown device, the command line)."""

import dataclasses
import math
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from conftest import RESULT_REL
from durloom import models, spice
from durloom.study import bridge
from durloom.study.analysis import Study
from durloom.study.cards import CardTc, VoltageTerms, card_tc, repaired_devices, voltage_terms
from durloom.study.conditions import SECTIONS, VDD_STEPS, vdd_tag
from durloom.study.design import Candidate, _design_score, choose, corner_figures, evaluate_design, propose
from durloom.study.devices import DEVICES, UNIT_STEP, check_geometry, on_grid, snap
from durloom.study.fits import Curve, TcFit, fit_tc, ratio_at, reexpand
from durloom.study.limits import (budget_limits, current_budget, offset_limit, resolution_limit, row_corners,
                                  spec_corners, spec_limit, study_limits)
from durloom.study.paths import shown_path
from durloom.study.report import render_report, signoff_repair_text
from durloom.study.screens import screen_d, screens
from durloom.study.supply import arm_slopes, card_arm_slopes, supply_sensitivity
from durloom.study.sweeps import Sweep, run_sweep, sweep_deck
from durloom.study.tempco import run_study

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TEMPS = np.arange(-55.0, 126.0, 10.0)




# --- TC fit -----------------------------------------------------------------------------------

@pytest.mark.parametrize("r0, tc1, tc2", [(40e3, 3.525e-3, 7.3e-6), (89e3, -2.47e-3, 2.7e-6)])
def test_fit_recovers_known_tcs(r0, tc1, tc2):
    r = r0 * (1 + tc1 * (TEMPS - 27) + tc2 * (TEMPS - 27) ** 2)
    fit = fit_tc(TEMPS, r)
    assert fit.r0 == pytest.approx(r0, rel=1e-12)
    assert fit.tc1 == pytest.approx(tc1, rel=1e-9)
    assert fit.tc2 == pytest.approx(tc2, rel=1e-7)
    assert fit.max_residual < 1e-12


def test_fit_with_fixed_seed_noise():
    rng = np.random.default_rng(20261220)
    r = 50e3 * (1 + 1.26e-3 * (TEMPS - 27) + 2.2e-6 * (TEMPS - 27) ** 2)
    r *= 1 + 1e-6 * rng.standard_normal(len(TEMPS))
    fit = fit_tc(TEMPS, r)
    assert fit.tc1 == pytest.approx(1.26e-3, rel=1e-3)
    assert fit.tc2 == pytest.approx(2.2e-6, rel=5e-2)


def test_fit_about_another_reference_matches_reexpansion():
    r = 10e3 * (1 + 1.259e-3 * (TEMPS - 30) + 2.204e-6 * (TEMPS - 30) ** 2)
    fit = fit_tc(TEMPS, r, t0=27.0)
    tc1, tc2 = reexpand(1.259e-3, 2.204e-6, 30.0, 27.0)
    assert fit.tc1 == pytest.approx(tc1, rel=1e-9)
    assert fit.tc2 == pytest.approx(tc2, rel=1e-7)
    # and back again
    assert reexpand(tc1, tc2, 27.0, 30.0) == pytest.approx((1.259e-3, 2.204e-6), rel=1e-12)


@pytest.mark.parametrize("temps, r", [
    ([0.0, 27.0], [1.0, 1.1]),                   # two points
    ([0.0, 27.0, 27.0], [1.0, 1.1, 1.1]),        # two distinct temperatures
    ([0.0, 27.0, 50.0], [1.0, -1.1, 1.2]),       # a negative resistance
    ([0.0, 27.0, 50.0], [1.0, math.nan, 1.2]),   # a garbled value
])
def test_fit_refuses_bad_input(temps, r):
    with pytest.raises(ValueError):
        fit_tc(temps, r)


# --- model cards ------------------------------------------------------------------------------

def test_card_tcs_from_the_kit(kit_root):
    # xhigh_po: tc1 = -1.47e-3 - 5e-7 * rs with rs = 2000, 2300, 1700 ohm/sq in tt, hh, ll; tnom 25
    for section, rs in (("tt", 2000.0), ("hh", 2300.0), ("ll", 1700.0)):
        card = card_tc("xhigh_po", section, kit_root)
        assert card.tc1 == pytest.approx(-1.47e-3 - 5e-7 * rs, rel=1e-12)
        assert card.tc2 == pytest.approx(2.7e-6) and card.tnom == 25
    pd = card_tc("generic_pd", "tt", kit_root)
    assert (pd.tc1, pd.tc2, pd.tnom) == (pytest.approx(1.259e-3), pytest.approx(2.204e-6), 30)
    iso = card_tc("iso_pw", "tt", kit_root)
    assert (iso.tc1, iso.tc2, iso.tnom) == (pytest.approx(3.531e-3), pytest.approx(7.238e-6), 30)
    po = card_tc("generic_po", "tt", kit_root)
    assert po.tnom is None and po.tc1_27 == po.tc1 == pytest.approx(8.916e-4)


def test_card_unknown_device_or_kit_raises(kit_root):
    with pytest.raises(ValueError, match="unknown device"):
        card_tc("res_nonesuch", "tt", kit_root)
    with pytest.raises(spice.SpiceError, match="not found"):
        card_tc("xhigh_po", "tt", kit_root, kit="nokit")


# --- one kit resistor in ngspice against its card -----------------------------------------------

def test_generic_pd_in_ngspice_against_its_card(kit_root, tmp_path):
    # 5 temperatures; ngspice applies the card's tc1 = 1.259e-3 /K (about 27 °C, see the report)
    repair = models.diode_rs_repair(tmp_path / "rep", kit_root)
    sweep = run_sweep("generic_pd", 0.42, 21.0, "tt", tmp_path / "pd", noise=True, root=kit_root,
                             t_step=45.0, repair=repair)
    assert sweep.card == "diode"
    assert sweep.temps == pytest.approx((-55.0, -10.0, 35.0, 80.0, 125.0), rel=RESULT_REL)
    fit = fit_tc(sweep.temps, sweep.r)
    card = card_tc("generic_pd", "tt", kit_root)
    # within 2 %: a factor 2 or a sign error is far outside
    assert fit.tc1 == pytest.approx(card.tc1_27, rel=0.02)
    assert fit.tc2 == pytest.approx(card.tc2_27, rel=0.05)
    # the body's current noise is 4kT/R (hand calculation at 300.15 K)
    r27 = sweep.op["r27_ret"]
    assert sweep.noise == pytest.approx(math.sqrt(4 * bridge.BOLTZMANN * 300.15 / r27), rel=0.02)
    # R by hand: 197 ohm/sq, 21 µm over 0.42 µm less the card's width loss, within 5 %
    assert r27 == pytest.approx(197 * 21 / 0.42, rel=0.05)
    # Screen d with the repaired card: the true copy carries the sense circuit's own current, and
    # every reading agrees within 1e-4.
    op = sweep.op
    for name in ("i_up_sup", "i_up_sense", "i_up_ret"):
        assert op[name] == pytest.approx(op["i_up_ref"], rel=1e-4), name
    assert op["v_up"] / op["i_up_ref"] == pytest.approx(r27, rel=0.01)
    assert screen_d({"tt": sweep})["worst"] < 1e-3
    # the arms at VDD/2 across: generic_pd is linear, so R is the sweep's within 0.1 %
    for v in VDD_STEPS:
        k = vdd_tag(v)
        assert v / 2 / op[f"i_u{k}"] == pytest.approx(r27, rel=1e-3)
        assert v / 2 / op[f"i_l{k}"] == pytest.approx(r27, rel=1e-3)


def test_deck_includes_the_repair_before_the_kit_library():
    lib = ".lib /k/sky130.lib.spice tt"
    include = ".include /r/diode_rs_repair.spice"
    deck = sweep_deck("iso_pw", 2.65, 26.5, lib, False, repair=include).splitlines()
    assert deck.index(include) < deck.index(lib)
    plain = sweep_deck("iso_pw", 2.65, 26.5, lib, False).splitlines()
    assert not any(line.startswith(".include") for line in plain)
    # the true copy: top at 0 V, bottom and well copied from the sense circuit
    assert "eub ub 0 ud su 1" in deck and "eba ba 0 hu su 1" in deck and "vua ua 0 0" in deck
    # a substrate terminal is copied from 0 V, a body-less resistor has none
    assert "eba ba 0 0 su 1" in sweep_deck("xhigh_po", 1.41, 20.0, lib, False)
    assert "eba" not in sweep_deck("generic_po", 0.33, 16.5, lib, False)
    with pytest.raises(ValueError, match="not an .include"):
        sweep_deck("iso_pw", 2.65, 26.5, lib, False, repair=lib)


# --- choice -----------------------------------------------------------------------------------

def _candidates():
    return [Candidate("generic_pd", 0.42, 21.0, 1.259e-3),
            Candidate("xhigh_po", 1.41, 20.0, -2.0e-6),
            Candidate("iso_pw", 2.65, 26.5, 3.525e-3),
            Candidate("xhigh_po", 0.35, 10.0, -1.0e-6),
            Candidate("generic_nd", 0.42, 21.0, 1.422e-3)]


@pytest.mark.parametrize("order", [1, -1])
def test_choose_most_positive_and_most_negative_in_both_orders(order):
    positive, negative = choose(_candidates()[::order])
    assert (positive.device, positive.w) == ("iso_pw", 2.65)
    assert (negative.device, negative.w) == ("xhigh_po", 1.41)


def _pair(tc_narrow: float, narrow_first: bool):
    wide = Candidate("xhigh_po", 1.41, 20.0, -2.462e-3)
    narrow = Candidate("xhigh_po", 0.35, 10.0, tc_narrow)
    pos = Candidate("iso_pw", 2.65, 26.5, 3.525e-3)
    return [pos, narrow, wide] if narrow_first else [pos, wide, narrow]


@pytest.mark.parametrize("narrow_first", [False, True])
def test_choose_a_tie_band_of_one_percent_goes_to_the_width_listed_first(narrow_first):
    # 0.13 % apart, as the repaired xhigh_po's two widths: a tie, the one listed first
    _, negative = choose(_pair(-2.4653e-3, narrow_first))
    assert negative.w == (0.35 if narrow_first else 1.41)
    # the band is 1 % of the extreme TC1: just inside (0.999 %), still a tie
    _, negative = choose(_pair(-2.462e-3 / (1 - 0.00999), narrow_first))
    assert negative.w == (0.35 if narrow_first else 1.41)
    # just past it (1.001 %): the more negative, in either order
    _, negative = choose(_pair(-2.462e-3 / (1 - 0.01001), narrow_first))
    assert negative.w == 0.35


def test_choose_has_no_tie_band_between_devices():
    items = [Candidate("iso_pw", 2.65, 26.5, 3.50e-3), Candidate("generic_pd", 0.42, 21.0, 3.51e-3),
             Candidate("xhigh_po", 1.41, 20.0, -2.4e-3)]
    assert choose(items)[0].device == "generic_pd"
    assert choose(items[::-1])[0].device == "generic_pd"


def test_the_study_lists_xhigh_po_1p41_first():
    from durloom.study.devices import DEVICES
    assert DEVICES["xhigh_po"].rows[0][0] == 1.41 and DEVICES["iso_pw"].rows[0][0] == 2.65


def test_choose_needs_two_different_candidates():
    with pytest.raises(ValueError):
        choose(_candidates()[:1])
    with pytest.raises(ValueError):
        choose([Candidate("a", 1, 1, 1e-3), Candidate("b", 1, 1, 1e-3)])


# --- geometry ---------------------------------------------------------------------------------

@pytest.mark.parametrize("device, w, l", [
    ("iso_pw", 2.64, 26.5), ("iso_pw", 2.65, 26.4), ("generic_nd", 0.41, 21.0),
    ("generic_po", 0.32, 16.5), ("xhigh_po", 0.34, 10.0), ("xhigh_po", 1.0, 10.0),
    ("high_po", 0.35, 0.49),
])
def test_geometry_just_past_a_limit_raises(device, w, l):
    with pytest.raises(ValueError, match="minimum|widths"):
        check_geometry(device, w, l)


def test_geometry_at_the_limit_passes():
    for name, dev in DEVICES.items():
        assert check_geometry(name, dev.wmin, dev.lmin) is dev


def test_unknown_device_raises(tmp_path):
    with pytest.raises(ValueError, match="unknown device"):
        check_geometry("res_nonesuch", 1.0, 10.0)
    with pytest.raises(ValueError, match="unknown device"):
        run_sweep("res_nonesuch", 1.0, 10.0, "tt", tmp_path, repair=None)


def test_below_minimum_width_raises_before_any_run(tmp_path):
    with pytest.raises(ValueError, match="below the minimum"):
        run_sweep("iso_pw", 2.0, 26.5, "tt", tmp_path / "w", repair=None)
    assert not (tmp_path / "w").exists()


# --- output files that must stop the study --------------------------------------------------------

@pytest.mark.parametrize("case", ["tempco_sweep_garbled.txt", "tempco_sweep_truncated.txt"])
def test_garbled_or_truncated_sweep_raises(case):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / case, ("i(vret)", "i(vtop)"), rows=19)


def test_wrong_kit_raises_before_any_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        run_sweep("generic_pd", 0.42, 21.0, "tt", tmp_path / "k", kit="nokit", repair=None)
    with pytest.raises(spice.SpiceError):
        run_sweep("generic_pd", 0.42, 21.0, "tt", tmp_path / "k", root=tmp_path / "nowhere", repair=None)
    with pytest.raises(models.DiodeRepairError, match="not found"):
        run_sweep("generic_pd", 0.42, 21.0, "tt", tmp_path / "k", repair=tmp_path / "no_repair.spice")
    assert not (tmp_path / "k").exists()


# --- corners and the bridge ---------------------------------------------------------------------

def test_spec_corners():
    corners = {c.name: c for c in spec_corners(REPO / "signoff" / "frontend.limits.toml")}
    assert len(corners) == 10
    assert (corners["ss_125"].section, corners["ss_125"].temp) == ("hh", 125.0)
    assert (corners["ff_m55"].section, corners["ff_m55"].temp) == ("ll", -55.0)
    assert (corners["tt_27_1v6"].section, corners["tt_27_1v6"].vdd) == ("tt", 1.6)


def _flat_curve(device, tc1, card_tc1=None):
    fits = {s: TcFit(1.0, tc1, 0.0, 27.0, 0.0) for s in SECTIONS}
    card = {s: CardTc(device, s, card_tc1 or tc1, 0.0, 27.0, card_tc1 or tc1, 0.0, "", "")
            for s in SECTIONS}
    ratio = {s: tuple(1 + tc1 * (TEMPS - 27)) for s in SECTIONS}
    return Curve(device, 1.0, 10.0, 1.0, tuple(TEMPS), ratio, fits, card)


def test_corner_figures_against_hand():
    pos = _flat_curve("iso_pw", 3.5e-3)
    neg = _flat_curve("xhigh_po", 0.0, card_tc1=-2.5e-3)
    f = corner_figures(100e3, 80e3, 120e3, pos, neg, "tt_27", "tt", "tt", 27.0, 1.8)
    # the paper's values at 27 °C: X = 4 * 120k * (1/80k - 1/100k) = 1.2
    assert f.x == pytest.approx(1.2)
    assert f.current == pytest.approx(0.9 * (1 / 100e3 + 1 / 80e3 + 1 / 120e3) + 0.9 / (16 * 120e3))
    assert f.resolution_bridge == pytest.approx(
        bridge.resolution(100e3, 80e3, 120e3, 3.5e-3, 0.0, 1.8, 5e-3, 300.15))
    # at 125 °C with the card's TC the negative resistor falls: Rn = 80k (1 - 2.5e-3 * 98)
    g = corner_figures(100e3, 80e3, 120e3, pos, neg, "tt_125", "tt", "tt", 125.0, 1.8, "card")
    assert g.rn == pytest.approx(80e3 * (1 - 2.5e-3 * 98))
    assert g.rp == pytest.approx(100e3 * (1 + 3.5e-3 * 98), rel=1e-9)
    assert g.tcn == pytest.approx(-2.5e-3 / (1 - 2.5e-3 * 98))


# --- the command line -----------------------------------------------------------------------------

@pytest.mark.parametrize("extra, message", [
    (["--pdk-root", "/nonexistent/pdk"], "PDK_ROOT"),
    (["--kit", "nokit"], "not found"),
    (["--jobs", "5"], "jobs"),
])
def test_cli_fails_with_a_message(tmp_path, kit_root, extra, message):
    args = [sys.executable, "-m", "durloom.study.tempco", "--build", str(tmp_path / "b"),
            "--report", str(tmp_path / "r")]
    if "--pdk-root" not in extra:
        args += ["--pdk-root", str(kit_root)]
    proc = subprocess.run(args + extra, cwd=REPO, capture_output=True, text=True, timeout=120)
    assert proc.returncode != 0
    assert "error" in proc.stderr and message in proc.stderr
    assert not (tmp_path / "r" / "resistor_study.md").exists()


def _curve(device, w, l, r27, tc1, card_tc1, spread):
    """A synthetic curve: R(T) linear with tc1, sections scaled by `spread` (hh up, ll down)."""
    fits = {s: TcFit(1.0, tc1, 0.0, 27.0, 0.0) for s in SECTIONS}
    card = {s: CardTc(device, s, card_tc1, 0.0, 27.0, card_tc1, 0.0, "", "") for s in SECTIONS}
    scale = {"tt": 1.0, "hh": 1 + spread, "ll": 1 - spread}
    ratio = {s: tuple(scale[s] * (1 + tc1 * (TEMPS - 27))) for s in SECTIONS}
    return Curve(device, w, l, r27, tuple(TEMPS), ratio, fits, card)


def test_x_constraint_just_past_the_margin():
    # R flat in T (the fits still give the TCs the resolution needs): X = 4 RDAC (1/80k - 1/100k)
    flat = {s: tuple(np.ones(len(TEMPS))) for s in SECTIONS}
    fits_p = {s: TcFit(1.0, 3.5e-3, 0.0, 27.0, 0.0) for s in SECTIONS}
    fits_n = {s: TcFit(1.0, -1e-3, 0.0, 27.0, 0.0) for s in SECTIONS}
    card = {s: CardTc("x", s, 0.0, 0.0, 27.0, 0.0, 0.0, "", "") for s in SECTIONS}
    pos = Curve("iso_pw", 2.65, 26.5, 1.0, tuple(TEMPS), flat, fits_p, card)
    neg = Curve("xhigh_po", 1.41, 20.0, 1.0, tuple(TEMPS), flat, fits_n, card)
    corners = spec_corners(REPO / "signoff" / "frontend.limits.toml")
    assert _design_score(100e3, 80e3, 299e3, pos, neg, corners, margin=1.0) is not None   # X = 2.99
    assert _design_score(100e3, 80e3, 301e3, pos, neg, corners, margin=1.0) is None       # X = 3.01


def test_proposal_keeps_x_and_current():
    pos = _curve("iso_pw", 2.65, 26.5, 40e3, 3.5e-3, 3.5e-3, 0.27)
    neg = _curve("xhigh_po", 1.41, 20.0, 30e3, 0.0, -2.47e-3, 0.15)
    corners = spec_corners(REPO / "signoff" / "frontend.limits.toml")
    budget = current_budget(REPO / "signoff" / "frontend.limits.toml")
    prop = propose(pos, neg, corners, budget.target)
    figs = evaluate_design(prop.rp, prop.rn, prop.rdac, pos, neg, corners)
    for version in ("sim", "card"):
        assert all(abs(f.x) <= 3.0 + 1e-9 for f in figs[version]), version
    tt27 = next(f for f in figs["sim"] if f.corner == "tt_27")
    assert tt27.current <= budget.budget
    # units: whole series units no shorter than the kit allows, adding up to the values used
    for key, dev in (("rp", "iso_pw"), ("rn", "xhigh_po"), ("dac_unit", "xhigh_po")):
        unit = prop.units[key]
        assert unit["device"] == dev and unit["count"] >= 1 and unit["l"] >= DEVICES[dev].lmin
        assert on_grid(unit["l"], UNIT_STEP) and on_grid(unit["w"], UNIT_STEP)
        assert unit["r_total"] == pytest.approx(unit["count"] * unit["r_unit"])
    assert prop.rdac == pytest.approx(prop.units["dac_unit"]["r_total"] / 8)


@pytest.mark.parametrize("k", [1.0, 2.1, 3.2, 4.7])
def test_scaled_units_keep_an_even_count(k):
    """The bridge interdigitates its arms ABBA...: every scale gives an even count per resistor,
    also where the nearest even count would make a unit shorter than the kit allows (iso_pw's
    26.5 µm: its swept unit is 40 kΩ here, so 2.1 x 100 kΩ is 5.25 units of 40 kΩ, and 6 units
    would each be shorter than the swept one)."""
    from durloom.study.design import scaled
    pos = _curve("iso_pw", 2.65, 26.5, 40e3, 3.5e-3, 3.5e-3, 0.27)
    neg = _curve("xhigh_po", 1.41, 20.0, 30e3, 0.0, -2.47e-3, 0.15)
    corners = spec_corners(REPO / "signoff" / "frontend.limits.toml")
    base = propose(pos, neg, corners, current_budget(REPO / "signoff" / "frontend.limits.toml").target)
    drawn = scaled(base, k, pos, neg, corners)
    for key, dev in (("rp", "iso_pw"), ("rn", "xhigh_po")):
        unit = drawn.units[key]
        assert unit["count"] % 2 == 0 and unit["count"] >= 2, (key, unit["count"])
        assert unit["l"] >= DEVICES[dev].lmin
    assert drawn.rp == pytest.approx(k * base.rp_target, rel=0.02)
    with pytest.raises(ValueError, match="scale"):
        scaled(base, 0.0, pos, neg, corners)


def test_an_even_count_steps_down_by_two():
    from durloom.study.design import _units
    pos = _curve("iso_pw", 2.65, 26.5, 40e3, 3.5e-3, 3.5e-3, 0.27)
    # 5.25 swept units: 6 would be shorter than 26.5 µm, so 4, never 5
    unit = _units(210e3, pos, 26.5, count=6, step=2)
    assert unit["count"] == 4 and unit["l"] >= 26.5
    assert _units(210e3, pos, 26.5, count=6)["count"] == 5


# --- the screens' limits ----------------------------------------------------------------------

def _op(i_true, upper=None, lower_error=0.0):
    """An op record in which every reading of the upper arm is i_true unless `upper` says otherwise."""
    op = {"r27_ret": 0.9 / i_true, "r27_sup": 0.9 / i_true, "i_body": 0.0, "i_up_sup": i_true,
          "i_up_sense": i_true, "i_up_ret": i_true, "i_up_ref": i_true, "v_up": 0.9,
          "i_lo_sup": i_true * (1 + lower_error), "i_lo_ret": i_true}
    for v in VDD_STEPS:
        k = vdd_tag(v)
        op[f"i_u{k}"] = op[f"i_l{k}"] = i_true * v / 1.8
    op.update(upper or {})
    return op


def _sweeps(tc1=1.0e-3, noise_ratio=1.0, current_error=0.0, card="repaired", upper=None, section_error=None):
    """One device's synthetic sweeps in three sections, with chosen errors."""
    temps = tuple(TEMPS)
    r27 = 10e3
    r = tuple(r27 * (1 + tc1 * (TEMPS - 27)))
    i_ret = tuple(0.1 / np.array(r))
    thermal = math.sqrt(4 * bridge.BOLTZMANN * 300.15 / r27)
    i_true = 0.9 / r27
    out = {}
    for s in SECTIONS:
        err = current_error if section_error in (None, s) else 0.0
        i_sup = tuple(np.array(i_ret) * (1 + err))
        op = _op(i_true, {k: v * i_true for k, v in (upper or {}).items()} if section_error in (None, s) else None,
                 err)
        out[s] = Sweep("generic_nd", 0.42, 21.0, s, temps, r, i_ret, i_sup, op,
                              thermal * noise_ratio if s == "tt" else None, (), "", card)
    return out


def _fake(tc1=1.0e-3, card_tc1=1.0e-3, noise_ratio=1.0, current_error=0.0, kit_error=None):
    sweeps = _sweeps(tc1, noise_ratio, current_error)
    kit = _sweeps(tc1, noise_ratio, kit_error, card="kit") if kit_error is not None else None
    fits = {s: fit_tc(sw.temps, sw.r) for s, sw in sweeps.items()}
    card = CardTc("generic_nd", "tt", card_tc1, 0.0, 27.0, card_tc1, 0.0, "", "")
    return screens({"fits": fits}, sweeps, card, kit)


def test_screens_pass_when_all_agree():
    result = _fake()
    assert all(result[k]["pass"] for k in "abcd")
    assert "d_kit" not in result


@pytest.mark.parametrize("card_tc1, ok", [(1.0e-3 / 1.099, True), (1.0e-3 / 1.101, False),
                                          (1.0e-3 / 0.901, True), (1.0e-3 / 0.899, False)])
def test_screen_a_just_inside_and_past_ten_percent(card_tc1, ok):
    # the tolerance is 10 % of the card's TC1
    assert _fake(card_tc1=card_tc1)["a"]["pass"] is ok


def test_screen_a_flat_against_a_negative_card_fails():
    assert _fake(tc1=-2e-6, card_tc1=-2.47e-3)["a"]["pass"] is False


@pytest.mark.parametrize("ratio, ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False),
                                       (0.001, False)])
def test_screen_b_just_inside_and_past_ten_percent(ratio, ok):
    assert _fake(noise_ratio=ratio)["b"]["pass"] is ok


@pytest.mark.parametrize("error, ok", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_screen_d_just_inside_and_past_one_percent(error, ok):
    # the sweep's and the lower arm's supply-side reading off by `error`
    assert _fake(current_error=error)["d"]["pass"] is ok


@pytest.mark.parametrize("reading", ["i_up_sup", "i_up_sense", "i_up_ret"])
@pytest.mark.parametrize("factor, ok", [(1.0099, True), (1.0101, False), (0.9899, False)])
def test_screen_d_each_upper_reading_against_the_true_current(reading, factor, ok):
    result = screen_d(_sweeps(upper={reading: factor}))
    assert result["pass"] is ok
    assert result["worst"] == pytest.approx(abs(factor - 1), rel=1e-6)


@pytest.mark.parametrize("bad, good", [("tt", "hh"), ("hh", "tt")])
def test_screen_d_worst_of_the_sections_in_both_orders(bad, good):
    result = screen_d(_sweeps(current_error=0.02, section_error=bad))
    assert result["pass"] is False and result["worst"] == pytest.approx(0.02, rel=1e-6)
    assert result["by_section"][good]["sweep_supply_vs_return"] == pytest.approx(0.0, abs=RESULT_REL)


def test_screen_d_kit_card_reported_apart_from_the_repaired():
    result = _fake(kit_error=0.3)
    assert result["d"]["pass"] is True
    assert result["d_kit"]["pass"] is False and result["d_kit"]["worst"] == pytest.approx(0.3, rel=1e-6)


def test_screens_refuse_sweeps_of_the_wrong_card():
    kit = _sweeps(card="kit")
    fits = {s: fit_tc(sw.temps, sw.r) for s, sw in kit.items()}
    card = CardTc("generic_nd", "tt", 1e-3, 0.0, 27.0, 1e-3, 0.0, "", "")
    with pytest.raises(ValueError, match="kit diode card"):
        screens({"fits": fits}, kit, card)
    with pytest.raises(ValueError, match="repaired diode card"):
        screens({"fits": fits}, _sweeps(), card, _sweeps())


# --- supply dependence --------------------------------------------------------------------------

def test_voltage_terms_from_the_kit(kit_root):
    terms = voltage_terms(kit_root)
    assert (terms.av, terms.bv) == (pytest.approx(0.0133), pytest.approx(0.0302))


def test_card_arm_slopes_against_hand():
    terms = VoltageTerms(0.0133, 0.0302, "")
    slopes = card_arm_slopes(terms, 1.8)
    # upper: -av/2 / (1 - 0.9 av) + bv/2 / (1 + 0.9 bv); lower: the well term bv / (1 + 1.8 bv)
    assert slopes["upper"] == pytest.approx(-0.00665 / 0.98803 + 0.0151 / 1.02718, rel=1e-9)
    assert slopes["lower"] == pytest.approx(-0.00665 / 0.98803 + 0.0302 / 1.05436, rel=1e-9)
    # with no well term the two arms move alike
    flat = card_arm_slopes(VoltageTerms(0.0133, 0.0, ""), 1.8)
    assert flat["upper"] == pytest.approx(flat["lower"], rel=RESULT_REL) and flat["upper"] < 0


def _row(upper, lower):
    """A row whose arms' R at each VDD is (1 + slope (VDD - 1.8)) of the sweep's."""
    return {"vdd_bias": {f"{v:g}": {"upper": 1 + upper * (v - 1.8), "lower": 1 + lower * (v - 1.8)}
                         for v in VDD_STEPS}}


def test_supply_sensitivity_against_hand():
    pos = _curve("iso_pw", 2.65, 26.5, 40e3, 3.5e-3, 3.5e-3, 0.0)
    neg = _curve("xhigh_po", 1.41, 20.0, 30e3, 0.0, -2.47e-3, 0.0)
    rp, rn, rdac = 100e3, 90e3, 110e3
    # Rp up 1 %/V in both arms, Rn flat: X = 4 RDAC (1/Rn - 1/Rp); dX/dV = 4 RDAC / Rp * 0.01 at 1.8 V
    # (the finite step 1.6 to 2.0 V: 4 RDAC/Rp (1/0.998 - 1/1.002) / 0.4)
    out = supply_sensitivity(rp, rn, rdac, _row(0.01, 0.01), _row(0.0, 0.0), pos, neg)
    dxdv = 4 * rdac / rp * (1 / 0.998 - 1 / 1.002) / 0.4
    dxdt = 4 * rdac / rp * (1 / (1 - 3.5e-3) - 1 / (1 + 3.5e-3)) / 2
    for node in ("sump", "sumn", "bridge"):
        assert out[node]["dx_dv"] == pytest.approx(dxdv, rel=1e-9)
        assert out[node]["dx_dt"] == pytest.approx(dxdt, rel=1e-6)
        assert out[node]["k_per_v"] == pytest.approx(dxdv / dxdt, rel=1e-6)
    # the arms unequal, in both orders: sump takes Rp's upper arm, sumn its lower
    a = supply_sensitivity(rp, rn, rdac, _row(0.02, 0.0), _row(0.0, 0.0), pos, neg)
    b = supply_sensitivity(rp, rn, rdac, _row(0.0, 0.02), _row(0.0, 0.0), pos, neg)
    assert a["sump"]["dx_dv"] == pytest.approx(b["sumn"]["dx_dv"]) and a["sumn"]["dx_dv"] == pytest.approx(0.0)
    assert a["bridge"]["k_per_v"] == pytest.approx(b["bridge"]["k_per_v"])
    # with the card's TC for Rn (and RDAC) the bridge senses more per kelvin, and the same per volt
    c = supply_sensitivity(rp, rn, rdac, _row(0.01, 0.01), _row(0.0, 0.0), pos, neg, "card")

    def x_at(dt):
        fp, fn = 1 + 3.5e-3 * dt, 1 - 2.47e-3 * dt
        return 4 * rdac * fn * (1 / (rn * fn) - 1 / (rp * fp))
    assert c["bridge"]["dx_dt"] == pytest.approx((x_at(1) - x_at(-1)) / 2, rel=1e-6)
    assert c["bridge"]["dx_dv"] == pytest.approx(dxdv, rel=1e-9)
    assert 0 < c["bridge"]["k_per_v"] < out["bridge"]["k_per_v"]


def test_supply_sensitivity_of_a_bridge_that_senses_nothing_raises():
    flat = _curve("iso_pw", 2.65, 26.5, 40e3, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="does not move with temperature"):
        supply_sensitivity(100e3, 90e3, 110e3, _row(0.01, 0.01), _row(0.0, 0.0), flat, flat)


def test_spec_limit_of_supply_sensitivity(tmp_path):
    limit = spec_limit(REPO / "signoff" / "frontend.limits.toml", "supply_sensitivity")
    assert limit == {"min": -20.0, "max": 20.0, "unit": "mK/V"}
    with pytest.raises(ValueError, match="not one"):
        spec_limit(REPO / "signoff" / "frontend.limits.toml", "no_such_row")
    bad = tmp_path / "spec.toml"
    bad.write_text('[[spec]]\nname = "supply_sensitivity"\nmin = -20\nunit = "mK/V"\n')
    with pytest.raises(ValueError, match="no max"):
        spec_limit(bad, "supply_sensitivity")


# --- the 5 nm grid ---------------------------------------------------------------------------------

@pytest.mark.parametrize("value, snapped", [(34.1824, 34.18), (34.1826, 34.185), (30.135, 30.135),
                                            (0.0024, 0.0), (0.0026, 0.005)])
def test_snap_to_the_5nm_grid(value, snapped):
    assert snap(value) == snapped
    assert on_grid(snap(value))


@pytest.mark.parametrize("value, snapped", [(30.135, 30.14), (30.1349, 30.13), (34.18, 34.18)])
def test_snap_units_to_the_10nm_step(value, snapped):
    assert snap(value, UNIT_STEP) == snapped
    assert on_grid(snapped, UNIT_STEP) and not on_grid(30.135, UNIT_STEP)


def test_on_grid_just_off():
    assert on_grid(2.65) and on_grid(1.41)
    assert not on_grid(2.651) and not on_grid(1.4125)


# --- limits and the budget from the specification ---------------------------------------------------

SPEC = REPO / "signoff" / "frontend.limits.toml"


def test_limits_from_the_project_specification():
    assert resolution_limit(SPEC) == {"min": None, "max": 0.5, "unit": "mK"}
    budget = current_budget(SPEC)
    # 45 µA less 16.8 µA for OTA, CMFB and bias (durloom design note, section 3), less 1.2 µA margin
    assert budget.supply_max == pytest.approx(45e-6)
    assert budget.budget == pytest.approx(28.2e-6, rel=1e-12)
    assert budget.target == pytest.approx(27.0e-6, rel=RESULT_REL)      # the sizing's figure of the committed report


def test_budget_follows_the_file():
    budget = current_budget(CASES / "study_spec_supply_40ua.toml")
    assert budget.budget == pytest.approx(23.2e-6, rel=1e-12)
    assert budget.target == pytest.approx(22.0e-6, rel=1e-12)
    assert resolution_limit(CASES / "study_spec_supply_40ua.toml")["max"] == 0.7


def test_budget_just_above_and_at_the_margin():
    assert current_budget(CASES / "study_spec_supply_18p1ua.toml").target == pytest.approx(0.1e-6, rel=1e-6)
    with pytest.raises(ValueError, match="leaves no current"):
        current_budget(CASES / "study_spec_supply_18ua.toml")


@pytest.mark.parametrize("case, read, message", [
    ("study_spec_no_resolution.toml", "resolution", "0 \\[\\[spec\\]\\] rows named 'resolution'"),
    ("study_spec_resolution_max_string.toml", "resolution", "max = '0.5' is not a number"),
    ("study_spec_resolution_twice.toml", "resolution", "2 \\[\\[spec\\]\\] rows"),
    ("study_spec_resolution_zero.toml", "resolution", "not positive"),
    ("study_spec_resolution_in_k.toml", "resolution", "not mK"),
    ("study_spec_garbled.toml", "resolution", "not a TOML file"),
    ("study_spec_supply_no_max.toml", "budget", "has no max"),
    ("study_spec_supply_in_ma.toml", "budget", "not µA"),
    ("study_spec_resolution_max_string.toml", "budget-of-no-row", "0 \\[\\[spec\\]\\] rows named 'supply_sensitivity'"),
    ("study_spec_supply_min_above_max.toml", "budget-of-no-row", "is above max"),
    ("no_such_spec.toml", "resolution", "not found"),
])
def test_missing_or_garbled_row_raises(case, read, message):
    path = CASES / case
    with pytest.raises(ValueError, match=message):
        if read == "resolution":
            resolution_limit(path)
        elif read == "budget":
            current_budget(path)
        else:
            spec_limit(path, "supply_sensitivity")


def _spec_rows() -> dict:
    import tomllib
    return {row["name"]: row for row in tomllib.loads(SPEC.read_text())["spec"]}


def _spec_with(tmp_path, old: str, new: str) -> Path:
    text = SPEC.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


OFFSET_BOUNDS = 'figure = "chop.offset_uv"\nmin = -50\nmax = 50\nunit = "µV"\n\n'


def test_budget_limits_are_the_specifications_rows_in_si():
    rows = _spec_rows()
    limits = budget_limits(SPEC)
    assert limits["ugf"] == pytest.approx(rows["ugf"]["min"] * 1e6, rel=1e-12)
    assert limits["resolution"] == pytest.approx(rows["resolution"]["max"] * 1e-3, rel=1e-12)
    assert limits["supply_current"] == pytest.approx(rows["supply_current"]["max"] * 1e-6, rel=1e-12)
    assert limits["area"] == pytest.approx(rows["area"]["max"] * 1e-6, rel=1e-12)
    assert limits["offset"] == pytest.approx(rows["offset"]["max"] * 1e-6, rel=1e-12)
    assert offset_limit(SPEC, "offset_mc") == pytest.approx(rows["offset_mc"]["max"] * 1e-6, rel=1e-12)


@pytest.mark.parametrize("low, high, allowed", [(-40, 50, 40e-6), (-50, 40, 40e-6), (-50, 49.999, 49.999e-6),
                                                (-49.999, 50, 49.999e-6)])
def test_the_offset_limit_is_the_tighter_bound_in_either_order(tmp_path, low, high, allowed):
    path = _spec_with(tmp_path, OFFSET_BOUNDS, f'figure = "chop.offset_uv"\nmin = {low}\nmax = {high}\nunit = "µV"\n\n')
    assert offset_limit(path) == pytest.approx(allowed, rel=1e-12)
    assert budget_limits(path)["offset"] == pytest.approx(allowed, rel=1e-12)


@pytest.mark.parametrize("new, message", [
    ('figure = "chop.offset_uv"\nmin = 0\nmax = 50\nunit = "µV"\n\n', "does not hold zero"),
    ('figure = "chop.offset_uv"\nmin = -50\nmax = 50\nunit = "mV"\n\n', "not µV"),
    ('figure = "chop.offset_uv"\nmin = -50\nunit = "µV"\n\n', "has no max"),
    ('figure = "chop.offset_uv"\nmin = -50\nmax = "50"\nunit = "µV"\n\n', "is not a number"),
])
def test_a_garbled_offset_row_fails(tmp_path, new, message):
    path = _spec_with(tmp_path, OFFSET_BOUNDS, new)
    with pytest.raises(ValueError, match=message):
        offset_limit(path)
    with pytest.raises(ValueError, match=message):
        budget_limits(path)


@pytest.mark.parametrize("old, new, message", [
    ('name = "ugf"\n', 'name = "ugf_renamed"\n', "0 \\[\\[spec\\]\\] rows named 'ugf'"),
    ('figure = "loop.ugf_mhz"\nmin = 8\n', 'figure = "loop.ugf_mhz"\n', "row ugf has no min"),
    ('min = 8\nunit = "MHz"', 'min = 8\nunit = "kHz"', "not MHz"),
    ('name = "offset"\n', 'name = "offset_renamed"\n', "0 \\[\\[spec\\]\\] rows named 'offset'"),
])
def test_the_budget_limits_have_no_default(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        budget_limits(_spec_with(tmp_path, old, new))


def test_the_corners_of_a_row(tmp_path):
    assert row_corners(SPEC, "offset_mc") == ["tt_27_1v6"]
    assert row_corners(SPEC, "offset") == [c.name for c in spec_corners(SPEC)]
    bad = _spec_with(tmp_path, 'corners = ["tt_27"]\nreason', 'corners = ["tt_99"]\nreason')
    with pytest.raises(ValueError, match="tt_99"):
        row_corners(bad, "supply_current")
    with pytest.raises(ValueError, match="rows named 'no_row'"):
        row_corners(SPEC, "no_row")


def test_study_stops_on_a_bad_specification_before_any_run(tmp_path, kit_root):
    with pytest.raises(ValueError, match="resolution"):
        run_study(tmp_path / "b", tmp_path / "r", 1, kit_root, spec=CASES / "study_spec_no_resolution.toml")
    assert not (tmp_path / "b").exists() and not (tmp_path / "r").exists()


def test_devices_that_hold_the_repaired_diodes(kit_root):
    # generic_pd holds pd2nw, iso_pw pw2dn; the poly resistors and generic_nd (pw2nd) hold neither
    assert repaired_devices(kit_root) == ("generic_pd", "iso_pw")
    with pytest.raises(spice.SpiceError, match="not found"):
        repaired_devices(kit_root, kit="nokit")


def test_shown_path_has_no_machine_path(tmp_path, monkeypatch):
    kit = tmp_path / "pdk"
    lib = kit / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert shown_path(lib, kit) == "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
    assert shown_path(kit, kit) == "$PDK_ROOT"
    monkeypatch.chdir(tmp_path)
    assert shown_path(tmp_path / "build" / "study" / "study.json", kit) == "build/study/study.json"
    assert shown_path("build/study", None) == "build/study"


# --- the report, rendered from a synthetic study -------------------------------------------------

def _synthetic_study(spec, bv=0.0302, repaired=False):
    """A study record of two rows (iso_pw and xhigh_po) with synthetic curves, sweeps and screens,
    limits and budget read from `spec`; no ngspice run. As the kit in ngspice (xhigh_po flat, both
    bodies noiseless, the diode repair only), or `repaired`: as a run with every repair
    (xhigh_po on its card's TC, both bodies thermal, model_repairs.spice)."""
    pos = _curve("iso_pw", 2.65, 26.5, 40e3, 3.5e-3, 3.5e-3, 0.27)
    neg = _curve("xhigh_po", 1.41, 20.0, 30e3, -2.47e-3 if repaired else 0.0, -2.47e-3, 0.15)
    corners = spec_corners(spec)
    budget = current_budget(spec)
    limits = study_limits(spec)
    prop = propose(pos, neg, corners, budget.target)
    terms = VoltageTerms(0.0133, bv, f"models_resistors.spice, subckt iso_pw: av = 0.0133, bv = {bv}")
    slopes = {"iso_pw": _row(0.008, 0.022), "xhigh_po": _row(0.0, 0.0)}
    rows = []
    for curve in (pos, neg):
        card = curve.card["tt"]
        card = CardTc(curve.device, "tt", card.tc1, card.tc2, 27.0, card.tc1_27, card.tc2_27,
                             "kit file, .model x: tc1 = 1", "a note")
        row = {"device": curve.device, "w": curve.w, "l": curve.l, "fits": curve.fits,
               "cards": {s: card for s in SECTIONS},
               "r27": {s: curve.r27_tt * ratio_at(curve, s, 27.0) for s in SECTIONS},
               "bias_upper": 1.0, "bias_lower": 1.0, "vdd_bias": slopes[curve.device]["vdd_bias"],
               "body_current": 0.0, "kit_r_shift": 0.0, "warnings": [],
               "sweeps": {s: Sweep(curve.device, curve.w, curve.l, s, curve.temps,
                                   tuple(curve.r27_tt * np.array(curve.ratio[s])), (), (), {}, None, (), "",
                                   "repaired") for s in SECTIONS}}
        if repaired:
            row["screens"] = _fake(tc1=curve.fits["tt"].tc1, card_tc1=card.tc1_27, kit_error=0.3
                                   if curve.device == "iso_pw" else 0.0)
        else:
            # as the kit in ngspice: iso_pw's body noiseless, xhigh_po flat and noiseless
            row["screens"] = (_fake(tc1=3.5e-3, card_tc1=3.5e-3, noise_ratio=0.001, kit_error=0.3)
                              if curve.device == "iso_pw" else
                              _fake(tc1=-2e-6, card_tc1=-2.47e-3, noise_ratio=0.06, kit_error=0.0))
        rows.append(row)
    supply = {"bridge": supply_sensitivity(prop.rp, prop.rn, prop.rdac, slopes["iso_pw"], slopes["xhigh_po"],
                                                  pos, neg),
              "bridge_card": supply_sensitivity(prop.rp, prop.rn, prop.rdac, slopes["iso_pw"],
                                                       slopes["xhigh_po"], pos, neg, "card"),
              "slopes": {f"{r['device']} w{r['w']:g}": arm_slopes(r) for r in rows},
              "terms": asdict(terms), "card_slopes": card_arm_slopes(terms, 1.8),
              "limit": limits["supply_sensitivity"]}
    study = Study(command="python -m durloom.study.tempco --build build/study --report reports",
                         state="0000000", date="2026-01-01 00:00", ngspice="ngspice-45",
                         library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", rows=rows,
                         positive=asdict(Candidate("iso_pw", 2.65, 26.5, 3.5e-3)),
                         negative=asdict(Candidate("xhigh_po", 1.41, 20.0, neg.fits["tt"].tc1)),
                         proposal=asdict(prop),
                         figures={"target": evaluate_design(prop.rp_target, prop.rn_target, prop.rdac_target,
                                                                   pos, neg, corners),
                                  "units": evaluate_design(prop.rp, prop.rn, prop.rdac, pos, neg, corners)},
                         supply=supply, limits=limits, repaired_devices=("generic_pd", "iso_pw"),
                         repair="build/study/" + (models.MODEL_REPAIRS_FILE if repaired else models.REPAIR_FILE),
                         json_path="build/study/study.json")
    return study, corners


def test_report_carries_the_limits_and_bv_read_from_their_sources():
    spec = CASES / "study_spec_supply_40ua.toml"
    study, corners = _synthetic_study(spec, bv=0.05)
    text = render_report(study, corners)
    assert "limit 0.7 mK" in text and "limit is 0.7 mK" in text
    assert "0.5 mK" not in text
    assert "budget 23.2 µA" in text and "supply_current max 40 µA less 16.8 µA" in text
    assert "durloom design note, section 3" in text and "architecture" not in text
    assert "bv = 0.05 /V, the kit's card) adds 5.00 %/V" in text and "+9.0% here" in text
    assert "3.02" not in text


def test_report_says_what_the_signoff_takes_and_no_history():
    study, corners = _synthetic_study(SPEC)
    text = render_report(study, corners)
    assert "last report" not in text and "are to include" not in text
    assert "sign-off's benches include" not in text
    assert "Only a command bench whose deck includes the repair before the sign-off's model header" in text
    assert "Every later bench that simulates generic_pd, xhigh_po or iso_pw must be one too" in text
    assert "generic_pd and iso_pw hold pw2dn or pd2nw" in text
    assert "xhigh_po's TC and noise and iso_pw's noise disagree with the cards" in text
    assert "bench rule does not list" not in text and "also lists" not in text
    # The list of benches comes from the bench rule alone. A run in which xhigh_po agrees with its
    # card keeps it there and says so.
    for row in study.rows:
        row["screens"] = _fake(kit_error=0.0)
    text = render_report(study, corners)
    assert "Every later bench that simulates generic_pd, xhigh_po or iso_pw must be one too" in text
    assert "The bench rule also lists xhigh_po, which this run finds in agreement" in text
    assert "not repaired yet" not in text
    assert "limit 0.5 mK" in text and "budget 28.2 µA" in text
    # A device that this run finds wrong and the rule does not list is named in bold.
    high_po = {**study.rows[0], "device": "high_po", "w": 1.41,
               "screens": _fake(tc1=1e-3, card_tc1=2e-3, noise_ratio=1.0, kit_error=0.0)}
    text = signoff_repair_text(dataclasses.replace(study, rows=study.rows + [high_po]))
    assert "**This run finds high_po wrong in ngspice, which the bench rule does not list.**" in text


def test_report_holds_no_machine_path():
    study, corners = _synthetic_study(SPEC)
    text = render_report(study, corners)
    assert "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" in text
    assert not re.search(r"(?<![\w$.])/(opt|work|tmp|home|root|usr)/", text)


def test_report_says_whether_the_limit_and_the_budget_are_met():
    # the project's 0.5 mK against a synthetic worst of 0.528 mK; the case's 0.7 mK against 0.365 mK
    study, corners = _synthetic_study(SPEC)
    worst = max(f.resolution for f in study.figures["units"]["sim"] if f.resolution is not None)
    assert 0.5e-3 < worst < 0.7e-3
    text = render_report(study, corners)
    assert "limit is 0.5 mK (the specification): **not met**." in text
    loose, corners_loose = _synthetic_study(CASES / "study_spec_supply_40ua.toml")
    assert "limit is 0.7 mK (the specification): met." in render_report(loose, corners_loose)
    # the budget: 27.27 µA drawn within 28.2 µA; against a budget just under the draw, over it
    i_tt = next(f.current for f in study.figures["units"]["sim"] if f.corner == "tt_27")
    assert "against the budget 28.2 µA, within it" in text
    study.limits["budget"]["budget"] = i_tt * (1 - 1e-6)
    assert "**over it**" in render_report(study, corners)


# --- the report and the plot of a run with every repair, the budget and the as-kit figure ----------

def _repaired_study(kit_root, as_kit=True):
    """The synthetic study as a run with every repair: the front end's budget sized from its base
    design (the provisional k and the units as drawn, durloom.study.analysis) and, with `as_kit`,
    the figure of the bodies as the kit writes them, taken from the synthetic study with xhigh_po
    flat and both bodies noiseless (its base design's worst resolution)."""
    from durloom.study.analysis import Inputs, _size_for_budget, curve_of
    from durloom.study.budget import mim_densities
    from durloom.study.design import Proposal
    from durloom.study.limits import budget_limits
    study, corners = _synthetic_study(SPEC, repaired=True)
    inputs = Inputs(corners=corners, budget=current_budget(SPEC), limits=study.limits,
                    terms=VoltageTerms(0.0133, 0.0302, ""), repaired=("generic_pd", "iso_pw"), cards={},
                    library=study.library, caps={c.name: c.cap for c in spec_corners(SPEC)}, densities=mim_densities(kit_root),
                    budget_limits=budget_limits(SPEC))
    _size_for_budget(study, inputs, curve_of(study.rows[0]), curve_of(study.rows[1]), Proposal(**study.proposal))
    if as_kit:
        flat, _ = _synthetic_study(SPEC)
        worst = max((f for f in flat.figures["units"]["sim"] if f.resolution is not None),
                    key=lambda f: f.resolution)
        tt27 = next(f for f in flat.figures["units"]["sim"] if f.corner == "tt_27")
        study.as_kit = {"devices": {"iso_pw": {"w": 2.65, "tc1": 3.5e-3, "tc2": 0.0, "noise_ratio": 0.001},
                                    "xhigh_po": {"w": 1.41, "tc1": -2e-6, "tc2": 0.0, "noise_ratio": 0.068}},
                        "worst_resolution": worst.resolution, "corner": worst.corner, "current": tt27.current}
    return study, corners


def _summary_line(text: str, start: str) -> str:
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"{len(lines)} lines start with {start!r}"
    return lines[0]


def test_report_keeps_the_one_figure_of_the_bodies_as_the_kit_writes_them(kit_root):
    study, corners = _repaired_study(kit_root)
    text = render_report(study, corners)
    line = _summary_line(text, "- As the kit writes the resistor bodies")
    worst = study.as_kit["worst_resolution"]
    assert 0.5e-3 < worst < 0.7e-3          # the flat synthetic study's own worst corner
    assert f"worst resolution {worst * 1e3:.3f} mK rms at {study.as_kit['corner']}" in line
    assert "xhigh_po w 1.41 µm TC1 -0.002e-3 /K (flat; card -2.470e-3)" in line
    assert "iso_pw w 2.65 µm TC1 +3.500e-3 /K, noise 0.001 of √(4kT/R)" in line
    assert "noise 0.068 of √(4kT/R)" in line
    # The simulated rows are the repaired ones: no body is called noiseless, xhigh_po is not flat.
    assert "Noiseless" not in text and "noiseless bodies" not in text.lower() and "flat in ngspice" not in text
    assert "- Noise (screen b): every body's noise is √(4kT/R) within" in text
    assert "every repair of `durloom.models` in force (`model_repairs.spice` in every deck" in text
    # A run without the runs of the diode repair alone (the recorded pre-repair set) says so.
    study.as_kit = None
    text = render_report(study, corners)
    assert "this run holds no as-kit figure" in _summary_line(text, "- As the kit writes the resistor bodies")


def test_report_names_the_chosen_k_and_the_units_as_drawn(kit_root):
    study, corners = _repaired_study(kit_root)
    assert study.k is not None and study.chosen is not None
    text = render_report(study, corners)
    line = _summary_line(text, "- As drawn at the provisional k")
    assert line.startswith(f"- As drawn at the provisional k = {study.k:g} ")
    assert "`reports/frontend_budget.md`" in line
    units = study.chosen["units"]
    assert all(units[key]["count"] % 2 == 0 for key in ("rp", "rn"))
    for key, name in (("rp", "Rp"), ("rn", "Rn")):
        u = units[key]
        assert f"- {name}: {u['count']} × {u['device']} w {u['w']:.3f} µm, l {u['l']:.3f} µm" in text
    dac = units["dac_unit"]
    assert f"- DAC unit: {dac['count']} × {dac['device']} w {dac['w']:.3f} µm, l {dac['l']:.3f} µm in series" in text
    assert f"### As drawn at the provisional k = {study.k:g}" in text
    # the current at tt 27 °C and what it leaves of the supply_current row (45 µA) for OTA, CMFB and bias
    i_tt = next(f.current for f in study.figures["chosen"]["sim"] if f.corner == "tt_27")
    assert i_tt == pytest.approx(study.figures["units"]["sim"][0].current / study.k, rel=0.05)
    from durloom.study.report import si
    assert f"for OTA, CMFB and bias at tt, 27 °C: **{si(45e-6 - i_tt, 'A')}**" in text
    # the base design stays in the report beside it
    assert "- Base design (k = 1, the least worst-corner resolution at 27 µA)" in text
    # a run whose budget did not run says so plainly
    text = render_report(dataclasses.replace(study, k=None, chosen=None, budget=None,
                                             figures={k: v for k, v in study.figures.items() if k != "chosen"}),
                         corners)
    assert "This run holds no design at a scale k" in text and "### As drawn" not in text


def test_report_cites_the_design_note_and_the_kit_comment():
    for repaired in (False, True):
        study, corners = _synthetic_study(SPEC, repaired=repaired)
        text = render_report(study, corners)
        assert "DR10" not in text and "review" not in text.lower()
        assert "durloom design note, section 4" in text
        # xhigh_po's card TC: fitted on 1.4 kΩ/sq silicon, said where its TC figures are
        assert text.count("fitted on 1.4 kΩ/sq silicon") >= 3
        assert "to be updated with 2 kΩ/sq silicon" in text
        negative = _summary_line(text, "- Positive:")
        assert "1.4 kΩ/sq" in negative
        assert ("screen a agrees" in negative) is repaired


def test_report_from_the_recorded_pre_repair_sweeps_says_what_it_lacks(kit_root):
    # The recorded run of tests/test_study_split.py: the diode repair only, no runs of the diode
    # repair alone beside it, so no as-kit figure; the budget's k and units are there.
    from durloom.study.analysis import analyse, read_inputs
    from test_study_split import load_sweeps
    results, run = load_sweeps()
    study = analyse(results, read_inputs(SPEC, kit_root), command=run["command"], state=run["state"],
                    date=run["date"], ngspice=run["ngspice"], repair=run["repair"])
    study.json_path = "build/study/study.json"
    assert study.as_kit is None and study.k is not None
    text = render_report(study)
    assert "this run holds no as-kit figure" in text
    assert "- Simulated: the diode repair only (`diode_rs_repair.spice`)" in text
    assert "every repair of `durloom.models` in force" not in text
    assert "worst resolution 0.391 mK rms at ss_125" in _summary_line(text, "- Base design (k = 1")
    assert f"### As drawn at the provisional k = {study.k:g}" in text


def _lines_at(ax, y):
    return [line for line in ax.get_lines()
            if len(set(line.get_ydata())) == 1 and math.isclose(line.get_ydata()[0], y, rel_tol=RESULT_REL)]


def test_plot_shows_the_pair_and_the_balancing_point_of_the_design_as_drawn(kit_root, tmp_path):
    from durloom.study.design import DAC_UNITS
    from durloom.study.plot import plot_figure, write_plot, x_curves
    study, corners = _repaired_study(kit_root)
    fig = plot_figure(study)
    left, right = fig.axes
    labels = [line.get_label() for line in left.get_lines()]
    assert "iso_pw w=2.65 µm (chosen)" in labels and "xhigh_po w=1.41 µm (chosen)" in labels
    assert "xhigh_po by its model card (tt)" in labels
    widths = {line.get_label(): line.get_linewidth() for line in left.get_lines()}
    assert min(w for name, w in widths.items() if "(chosen)" in name) > \
        max(w for name, w in widths.items() if "(chosen)" not in name)
    # right: X(T) in tt, hh and ll, the ten corners, the DAC's range and the design limit
    assert [line.get_label() for line in right.get_lines()][:3] == [f"{s} (both resistors)" for s in SECTIONS]
    points = right.collections[0].get_offsets()
    figs = study.figures["chosen"]["sim"]
    assert len(points) == len(corners) == 10
    assert sorted(map(tuple, np.asarray(points))) == [pytest.approx(point, rel=RESULT_REL)
                                                      for point in sorted((f.temp, f.x) for f in figs)]
    limit = DAC_UNITS / 2 - study.chosen["margin"]
    for y in (DAC_UNITS / 2, -DAC_UNITS / 2, limit, -limit):
        assert len(_lines_at(right, y)) == 1, y
    # each corner lies on its section's curve (the corners' X from the design's own figures)
    for f in figs:
        assert x_curves(study, [f.temp])[f.section_p][0] == pytest.approx(f.x, abs=1e-6), f.corner
    title = fig._suptitle.get_text()
    assert study.date in title and study.state in title and "every model repair in force" in title
    import matplotlib.pyplot as plt
    plt.close(fig)
    # a run with the diode repair only says so instead
    flat, _ = _synthetic_study(SPEC)
    fig = plot_figure(flat)
    assert "the diode repair only" in fig._suptitle.get_text() and "base design, k = 1" in fig.axes[1].get_title()
    plt.close(fig)
    write_plot(study, tmp_path / "resistor_study.png")
    assert (tmp_path / "resistor_study.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
