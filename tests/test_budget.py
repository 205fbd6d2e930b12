"""Front-end budget

Hand figures come from a three-corner base written here, each computed again with the formulas of
the durloom design note, section 3.
"""

from __future__ import annotations

import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import RESULT_REL
from durloom.study import budget as b
from durloom.study.limits import budget_limits

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff" / "frontend.limits.toml"
F_UGF = budget_limits(SPEC)["ugf"]
A = b.Assumptions(f_ugf=F_UGF)
DENS = {"low": 1.78e-15, "nom": 2.0e-15, "high": 2.23e-15}
UNITS = {
    "rp": {"device": "iso_pw", "w": 2.65, "l": 34.18, "count": 2},
    "rn": {"device": "xhigh_po", "w": 1.41, "l": 30.13, "count": 2},
    "dac_unit": {"device": "xhigh_po", "w": 1.41, "l": 30.13, "count": 20},
}


def _base(swap: bool = False):
    hot = b.CornerValues("ff_125", 125.0, 1.8, "low", 120e3, 80e3, 80e3, 0.12e-3)
    cold = b.CornerValues("ss_125", 125.0, 1.8, "high", 180e3, 100e3, 125e3, 0.18e-3)
    nom = b.CornerValues("tt_27", 27.0, 1.8, "nom", 100e3, 90e3, 110e3, 0.13e-3)
    rows = [hot, cold, nom]
    return rows[::-1] if swap else rows


def test_row_by_hand():
    k, window = 2.0, 0.45
    row = b.budget_row(k, window, _base(), 27e-6, UNITS, DENS, A)
    step = 1.8 / (8 * 80e3 * k)                       # ff_125: the smallest RDAC
    assert row.step == pytest.approx(step, rel=1e-12) and row.step_corner == "ff_125"
    # Cint from ff_125's step at low density: 1.5 steps over 2 µs within 0.45 V, drawn at nominal.
    c_low = 1.5 * step * 2e-6 / 0.45
    cint = c_low * 2.0 / 1.78
    assert row.cint == pytest.approx(cint, rel=1e-12) and row.cint_corner == "ff_125"
    # UGF at ss_125 (125 °C, high density): the ugf row with 10 % margin, Cint at 2.23 fF/µm².
    gm = 2 * math.pi * 1.1 * F_UGF * cint * 2.23 / 2.0
    assert row.gm == pytest.approx(gm, rel=1e-12) and row.ugf_corner == "ss_125"
    assert row.i_ota == pytest.approx(2 * gm / 31, rel=1e-12)
    assert row.i_total == pytest.approx(27e-6 / 2 + 2 * gm / 31 + 3e-6, rel=1e-12)
    # Resolution: ss_125 has the largest bridge figure.
    assert row.resolution_paper == pytest.approx(0.18e-3 * math.sqrt(2 * 1.3 * 1.33), rel=1e-12)
    rs = 2 / (1 / 180e3 + 1 / 100e3 + 1 / 125e3)
    assert row.ota_share == pytest.approx(1 / (gm * rs), rel=1e-12)
    assert row.resolution_ota == pytest.approx(0.18e-3 * math.sqrt(2 * (1 + 1 / (gm * rs)) * 1.33), rel=1e-12)
    # The offset at the largest Rs: ss_125's 42.5 kΩ against tt_27's 33.1 kΩ and ff_125's 30 kΩ at k = 1.
    assert row.rs_corner == "ss_125" and row.rs == pytest.approx(rs, rel=1e-12)
    assert row.offset_per_fc == pytest.approx(2 * 500e3 * 1e-15 * rs, rel=1e-12)
    assert row.area_cap == pytest.approx(2 * cint / 2.0e-15 * 1.3, rel=1e-12)


def test_row_figures_against_a_factor_of_two():
    """Sense: a larger k halves the step and Cint, a wider window shrinks Cint."""
    one = b.budget_row(1.0, 0.45, _base(), 27e-6, UNITS, DENS, A)
    two = b.budget_row(2.0, 0.45, _base(), 27e-6, UNITS, DENS, A)
    wide = b.budget_row(1.0, 0.9, _base(), 27e-6, UNITS, DENS, A)
    assert two.step == pytest.approx(one.step / 2) and two.cint == pytest.approx(one.cint / 2)
    assert wide.cint == pytest.approx(one.cint / 2)
    assert two.resolution_paper == pytest.approx(one.resolution_paper * math.sqrt(2))
    assert two.area_res == pytest.approx(2 * one.area_res)


def test_resistor_area_by_hand():
    # iso_pw: pitch 2.65 + 1.4, drawn length 34.18 + 2 end (end 0.79); xhigh_po_1p41: pitch
    # 1.41 + 0.48, drawn length 30.13 - 0.16 + 2 end (end 2.16); copies 2, 2, 2 x 10.
    end_iso = 0.265 + 0.2 + 0.53 / 2 + 0.06
    end_po = 1.985 + 0.19 / 2 + 0.08
    iso = 2 * 2 * (2.65 + 1.4) * (34.18 + 2 * end_iso)
    po = (2 * 2 + 20 * 20) * (1.41 + 0.48) * (30.13 - 0.16 + 2 * end_po)
    assert b.resistor_area(UNITS, 1.0, 1.0) == pytest.approx(iso + po, rel=1e-12)
    assert b.resistor_area(UNITS, 3.0, 1.2) == pytest.approx(3.6 * (iso + po), rel=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_corners_in_both_orders(swap):
    row = b.budget_row(1.0, 0.45, _base(swap), 27e-6, UNITS, DENS, A)
    assert row.step_corner == "ff_125" and row.cint_corner == "ff_125"
    assert row.resolution_paper_corner == "ss_125" and row.ugf_corner == "ss_125"
    assert row.rs_corner == "ss_125"


@pytest.mark.parametrize("swap", [False, True])
def test_the_offset_corner_moves_just_past_the_largest_rs(swap):
    """tt_27's Rp raised until its Rs is a hair above ss_125's (42.45 kΩ at k = 1): tt_27 wins, a
    hair below it does not, in either order of the corners."""
    base = _base()
    rs_ss = 1 / (1 / 180e3 + 1 / 100e3 + 1 / 125e3)

    def rp_for(target):
        return 1 / (1 / target - 1 / 90e3 - 1 / 110e3)

    for factor, corner in ((1 + 1e-9, "tt_27"), (1 - 1e-9, "ss_125")):
        rows = base[:2] + [replace(base[2], rp=rp_for(rs_ss * factor))]
        row = b.budget_row(1.0, 0.45, rows[::-1] if swap else rows, 27e-6, UNITS, DENS, A)
        assert row.rs_corner == corner
        assert row.offset_per_fc == pytest.approx(2 * 500e3 * 1e-15 * rs_ss, rel=1e-6)


def test_the_ugf_has_no_default():
    with pytest.raises(TypeError, match="f_ugf"):
        b.Assumptions()


def test_cint_corner_follows_the_density():
    """A corner with a smaller step but a much lower MIM density sets Cint."""
    base = _base()
    low = replace(base[2], corner="xx", cap="low", rdac=82e3)
    dens = {"low": 1.0e-15, "nom": 2.0e-15, "high": 2.23e-15}
    base = [replace(base[0], cap="nom"), base[1], base[2], low]
    row = b.budget_row(1.0, 0.45, base, 27e-6, UNITS, dens, A)
    assert row.step_corner == "ff_125" and row.cint_corner == "xx"


LIMITS = budget_limits(SPEC)


def test_choice_just_past_the_margin():
    choice = b.choose_k(_base(), 27e-6, UNITS, DENS, LIMITS, A)
    assert choice.met and choice.margins[choice.tightest] >= 0.10
    # the same base with a resolution limit that leaves the best k just under 10 % margin
    worst = max(max(c.resolution_paper, c.resolution_ota) for c in [choice.row])
    tight = {**LIMITS, "resolution": worst / 0.9 * 0.999}
    other = b.choose_k(_base(), 27e-6, UNITS, DENS, tight, A, k_min=choice.k, k_max=choice.k)
    assert not other.met and other.tightest == "resolution"
    edge = {**LIMITS, "resolution": worst / 0.9 * 1.001}
    assert b.choose_k(_base(), 27e-6, UNITS, DENS, edge, A, k_min=choice.k, k_max=choice.k).met


def test_choice_is_the_largest_tightest_margin():
    choice = b.choose_k(_base(), 27e-6, UNITS, DENS, LIMITS, A)
    best = max(m for _, m in choice.grid)
    assert min(choice.margins[n] for n in b.FREE) == pytest.approx(best)
    below = b.choose_k(_base(), 27e-6, UNITS, DENS, LIMITS, A, k_max=round(choice.k - 0.1, 6))
    above = b.choose_k(_base(), 27e-6, UNITS, DENS, LIMITS, A, k_min=round(choice.k + 0.1, 6))
    assert min(below.margins[n] for n in b.FREE) <= best and min(above.margins[n] for n in b.FREE) <= best


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf"), "2", True])
def test_bad_numbers_fail(bad):
    with pytest.raises(b.BudgetError):
        b.budget_row(bad, 0.45, _base(), 27e-6, UNITS, DENS, A)
    with pytest.raises(b.BudgetError):
        b.budget_row(1.0, bad, _base(), 27e-6, UNITS, DENS, A)


def test_missing_inputs_fail():
    with pytest.raises(b.BudgetError):
        b.budget_row(1.0, 0.45, [], 27e-6, UNITS, DENS, A)
    with pytest.raises(b.BudgetError, match="tt_27"):
        b.budget_row(1.0, 0.45, _base()[:2], 27e-6, UNITS, DENS, A)
    with pytest.raises(b.BudgetError, match="dac_unit"):
        b.budget_row(1.0, 0.45, _base(), 27e-6, {"rp": UNITS["rp"], "rn": UNITS["rn"]}, DENS, A)
    with pytest.raises(b.BudgetError, match="cap"):
        b.budget_row(1.0, 0.45, [replace(_base()[0], cap="mid")] + _base()[1:], 27e-6, UNITS, DENS, A)
    with pytest.raises(b.BudgetError):
        b.budget_row(1.0, 0.45, [replace(_base()[0], rdac=float("nan"))] + _base()[1:], 27e-6, UNITS, DENS, A)
    with pytest.raises(b.BudgetError, match="area"):
        b.margins(b.budget_row(1.0, 0.45, _base(), 27e-6, UNITS, DENS, A), {"resolution": 1, "supply_current": 1}, A)


def _kit_copy(tmp_path: Path, kit_root: Path) -> Path:
    folder = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for which in b.CAP_SECTIONS:
        name = f"parameters_cap_{which}.spice"
        shutil.copy(kit_root / "sky130A" / "libs.tech" / "combined" / "continuous" / name, folder / name)
    return folder


def test_mim_densities_from_the_kit(kit_root):
    dens = b.mim_densities(kit_root)
    assert dens == pytest.approx({"low": 1.78e-15, "nom": 2.0e-15, "high": 2.23e-15}, rel=1e-9)


def test_mim_densities_refuse_a_changed_kit(tmp_path, kit_root):
    folder = _kit_copy(tmp_path, kit_root)
    high = folder / "parameters_cap_high.spice"
    text = high.read_text()
    high.write_text(text.replace(".param sw_cap_mim_ca", ".param sw_cap_mim_ca_x"))
    with pytest.raises(b.BudgetError, match="sw_cap_mim_ca"):
        b.mim_densities(tmp_path / "pdk")
    high.write_text(text + "\n" + [ln for ln in text.splitlines() if "sw_cap_mim_ca" in ln][0] + "\n")
    with pytest.raises(b.BudgetError, match="2 lines"):
        b.mim_densities(tmp_path / "pdk")
    high.unlink()
    with pytest.raises(b.BudgetError, match="not found"):
        b.mim_densities(tmp_path / "pdk")
    with pytest.raises(b.BudgetError, match="not found"):
        b.mim_densities(tmp_path / "pdk", kit="nokit")


def test_corner_caps_from_the_specification(tmp_path):
    from durloom.study.limits import spec_corners
    caps = {c.name: c.cap for c in spec_corners(Path(__file__).resolve().parents[1] / "signoff" / "frontend.limits.toml")}
    assert caps["ss_125"] == "high" and caps["ff_125"] == "low" and caps["tt_27"] == "nom"
    bad = tmp_path / "bad.toml"
    bad.write_text('[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 27\nvdd = 1.8\ncap = "mid"\n')
    with pytest.raises(ValueError, match="mid"):
        spec_corners(bad)
    bad.write_text("[[corner]\n")
    with pytest.raises(ValueError):
        spec_corners(bad)
    with pytest.raises(ValueError, match="not found"):
        spec_corners(tmp_path / "none.toml")


def test_one_row_of_the_committed_table_by_hand():
    """reports/frontend_budget.json, k = 2, ±0.45 V: every figure again from its base corners, by
    hand (the design note's formulas written out here, not durloom.study.budget's code)."""
    import json
    data = json.loads((ROOT / "reports" / "frontend_budget.json").read_text())
    row = next(r for r in data["table"] if r["k"] == 2.0 and r["window"] == 0.45)
    corners = {c["corner"]: c for c in data["base"]["corners"]}
    ff, ss = corners["ff_125"], corners["ss_125"]
    dens = data["densities_f_per_um2"]
    # the largest step is ff 125 °C's (the lowest RDAC), which is also cap low
    step = 1.8 / (8 * ff["rdac"] * 2)
    assert row["step_corner"] == "ff_125" and row["step"] == pytest.approx(step, rel=1e-9)
    cint = 1.5 * step * 2e-6 / 0.45 * 2.0 / 1.78
    assert row["cint"] == pytest.approx(cint, rel=1e-6)
    gm = 2 * math.pi * F_UGF * 1.1 * cint * 2.23 / 2.0
    assert row["ugf_corner"] == "ss_125" and row["gm"] == pytest.approx(gm, rel=1e-6)
    assert row["i_ota"] == pytest.approx(2 * gm / 31, rel=1e-6)
    assert row["i_total"] == pytest.approx(data["base"]["current_tt27"] / 2 + 2 * gm / 31 + 3e-6, rel=1e-6)
    assert row["resolution_paper"] == pytest.approx(ss["resolution_bridge"] * math.sqrt(2 * 1.3 * 1.33), rel=1e-9)
    rs = {name: 2 / (1 / c["rp"] + 1 / c["rn"] + 1 / c["rdac"]) for name, c in corners.items()}
    worst = max(rs, key=rs.get)
    assert worst == "ss_m55" and row["rs_corner"] == worst
    assert row["offset_per_fc"] == pytest.approx(2 * 500e3 * 1e-15 * rs[worst], rel=1e-9)
    assert rs[worst] > 1.1 * rs["tt_27"]
    assert dens == pytest.approx({"low": 1.78e-15, "nom": 2.0e-15, "high": 2.23e-15}, rel=1e-9)


def test_the_budgets_base_is_the_studys_base_design():
    """The budget's base corners are the study's base design (reports/resistor_study.json), and its
    resistors-only resolution times the paper's factors (30 % OTA noise, sinc2 1.33) is the study's
    resolution. Equation (7) itself is checked by hand in tests/test_bridge_equations.py."""
    import json
    data = json.loads((ROOT / "reports" / "frontend_budget.json").read_text())
    study = json.loads((ROOT / "reports" / "resistor_study.json").read_text())
    ss = next(c for c in data["base"]["corners"] if c["corner"] == "ss_125")
    fig = next(f for f in study["base"]["figures"]["sim"] if f["corner"] == "ss_125")
    assert ss["rp"] == pytest.approx(fig["rp"], rel=RESULT_REL)
    assert ss["rdac"] == pytest.approx(fig["rdac"], rel=RESULT_REL)
    assert fig["resolution"] == pytest.approx(ss["resolution_bridge"] * math.sqrt(1.3 * 1.33), rel=1e-9)
