"""Chopper switch sizing

Three ngspice decks of one switch and a Monte Carlo deck of 400 devices, about 45 s.
"""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import RESULT_REL
from durloom.study.chopper_mismatch import (kit_vt_matching, monte_carlo_vt, offset_from_mismatch,
                                            worst_offset)
from durloom.study.chopper_sizing import (CHOSEN, F_CHOP, FACTOR, C_HOLD, OFFSET_ROW, Condition, charge_deck,
                                          conditions, cox, hand_charge, kit_tox, ron_deck, run)
from durloom.study.budget import source_resistance
from durloom.study.limits import offset_limit
from durloom.spice import read_values, run_deck

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
BUDGET = ROOT / "reports" / "frontend_budget.json"
SPEC = ROOT / "signoff" / "frontend.limits.toml"


def test_conditions_are_the_specifications_ten_and_two_at_1v6():
    conds = conditions(SPEC)
    assert len(conds) == 12
    assert conds[-2:] == [Condition("ss_m55_1v6", "ss", -55.0, 1.6, "ss_m55"),
                          Condition("ff_125_1v6", "ff", 125.0, 1.6, "ff_125")]
    assert {c.process for c in conds} == {"tt", "ss", "ff"}


def test_source_resistance_is_the_budgets():
    budget = json.loads(BUDGET.read_text())
    k, rs = source_resistance(budget)
    row = budget["choice"]["row"]
    assert rs[row["rs_corner"]] == pytest.approx(row["rs"], rel=1e-9)
    assert row["rs"] == pytest.approx(max(rs.values()), rel=RESULT_REL)
    assert rs["tt_27"] == pytest.approx(107.5e3, rel=0.01)
    assert k == budget["choice"]["k"]


@pytest.mark.parametrize("change", ["no_k", "no_corners", "zero_rp", "garbled"])
def test_a_garbled_budget_fails(change):
    budget = json.loads(BUDGET.read_text())
    if change == "no_k":
        del budget["choice"]["k"]
    elif change == "no_corners":
        del budget["base"]["corners"]
    elif change == "zero_rp":
        budget["base"]["corners"][0]["rp"] = 0.0
    else:
        budget["choice"]["k"] = "three"
    with pytest.raises(ValueError, match="frontend budget"):
        source_resistance(budget)


def test_missing_inputs_fail(tmp_path):
    bad = tmp_path / "budget.json"
    bad.write_text("{not json")
    with pytest.raises(ValueError, match="frontend budget"):
        run(SPEC, bad, NETLISTS, tmp_path / "b")
    with pytest.raises(ValueError, match="frontend budget"):
        run(SPEC, tmp_path / "absent.json", NETLISTS, tmp_path / "b")
    with pytest.raises(ValueError, match="no netlist of prim_chopper4"):
        run(SPEC, BUDGET, tmp_path, tmp_path / "b")
    with pytest.raises(ValueError, match="no subcircuit"):
        kit_tox("sky130_fd_pr__nfet_99v9")


def test_offset_formula_gives_the_budgets_figure_per_fc():
    # V_os = 2 f_chop Δq Rs: 1 fC at 107.5 kΩ is 107.5 µV.
    assert 2 * F_CHOP * 1e-15 * 107.5e3 == pytest.approx(107.5e-6)
    w, l, c_ox = 4.0, 0.15, cox(4.148e-9)
    a_vt = math.sqrt(2) * 5.456e-3 * 1e-6
    m = offset_from_mismatch(w, l, c_ox, 0.2, 107.5e3, a_vt, F_CHOP)
    assert m["vos_3s"] == pytest.approx(2 * F_CHOP * m["dq_3s"] * 107.5e3, rel=1e-12)
    # σ(ΔVt) of two 0.6 µm² devices at A_Vt 7.716 mV·µm is 9.96 mV; four times the area halves it.
    assert m["sigma_dvt"] == pytest.approx(9.961e-3, rel=1e-3)
    assert offset_from_mismatch(2 * w, 2 * l, c_ox, 0.2, 1e5, a_vt, F_CHOP)["sigma_dvt"] == \
        pytest.approx(m["sigma_dvt"] / 2, rel=1e-12)


def test_the_kits_matching_constant_and_its_pelgrom_form(kit_root):
    m = kit_vt_matching("sky130_fd_pr__nfet_01v8_lvt", kit_root)
    assert m.parameter == "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"
    assert m.per_device == pytest.approx(5.456e-3, rel=1e-12)
    assert m.a_vt == pytest.approx(math.sqrt(2) * 5.456e-9, rel=1e-12)
    assert m.source.startswith("$PDK_ROOT/sky130A/") and "/opt/" not in m.source
    # nfet_01v8's own figure is not nfet_01v8_lvt's, though one name begins the other.
    assert kit_vt_matching("sky130_fd_pr__nfet_01v8", kit_root).per_device == pytest.approx(3.356e-3, rel=1e-12)


def _kit_copy(tmp_path: Path, kit_root: Path) -> Path:
    folder = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for name in ("models_global.spice", "models_fet.spice"):
        shutil.copy(Path(kit_root) / "sky130A" / "libs.tech" / "combined" / "continuous" / name, folder / name)
    return folder


@pytest.mark.parametrize("change, match", [
    ("no_constant", "0 lines set"),
    ("two_constants", "2 lines set"),
    ("no_mult", "does not reduce to a Pelgrom A_Vt"),
    ("no_scale", "scale"),
    ("no_file", "not found"),
])
def test_a_changed_kit_is_refused(tmp_path, kit_root, change, match):
    folder = _kit_copy(tmp_path, kit_root)
    device = "sky130_fd_pr__nfet_01v8_lvt"
    kit_vt_matching(device, tmp_path / "pdk")
    glob, fets = folder / "models_global.spice", folder / "models_fet.spice"
    line = next(x for x in glob.read_text().splitlines() if x.startswith(f"+ sw_mm_vth0_{device} "))
    if change == "no_constant":
        glob.write_text(glob.read_text().replace(line + "\n", ""))
    elif change == "two_constants":
        glob.write_text(glob.read_text().replace(line, line + "\n" + line))
    elif change == "no_mult":
        text = fets.read_text()
        old = f"sw_mm_vth0_{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
        assert text.count(old) == 1
        fets.write_text(text.replace(old, old.replace("/sqrt(l*w*mult)", "/(l*w)")))
    elif change == "no_scale":
        glob.write_text(glob.read_text().replace(".option scale=1.0u", "").replace(".options parser scale=1.0u", ""))
    else:
        fets.unlink()
    with pytest.raises(ValueError, match=match):
        kit_vt_matching(device, tmp_path / "pdk")
    with pytest.raises(ValueError, match="not found"):
        kit_vt_matching(device, tmp_path / "pdk", kit="nokit")


def test_the_kits_monte_carlo_gives_its_constant(tmp_path, kit_root):
    """σ(Vt) of 400 samples of the chosen switch from the kit's own mismatch section against
    sw_mm_vth0 / √(W L). The sample's σ is within 4 % (1σ) of the truth, so 15 % holds it and
    catches a factor √2 either way."""
    m = kit_vt_matching("sky130_fd_pr__nfet_01v8_lvt", kit_root)
    print("chopper: 400 nfet_01v8_lvt samples in the kit's tt_mm section", flush=True)
    mc = monte_carlo_vt(m.device, 4.0, 0.15, tmp_path / "mc")
    hand = m.per_device / math.sqrt(4.0 * 0.15)
    print(f"chopper: sigma(Vt) {mc['sigma'] * 1e3:.3f} mV, by the formula {hand * 1e3:.3f} mV", flush=True)
    assert mc["sigma"] == pytest.approx(hand, rel=0.15)
    for wrong in (math.sqrt(2), 1 / math.sqrt(2)):
        assert mc["sigma"] != pytest.approx(hand * wrong, rel=0.15)
    assert 0.3 < mc["mean"] < 0.9


def test_the_worst_offset_in_either_order():
    a, b = {"vos_3s": 10e-6}, {"vos_3s": 10e-6 * (1 + 1e-9)}
    assert worst_offset({"a": a, "b": b}) == "b" and worst_offset({"b": b, "a": a}) == "b"
    assert worst_offset({"a": b, "b": a}) == "a" and worst_offset({"b": a, "a": b}) == "a"
    with pytest.raises(ValueError, match="no offsets"):
        worst_offset({})


def test_a_specification_without_the_offset_row_stops_the_run(tmp_path):
    text = SPEC.read_text()
    bad = tmp_path / "spec.toml"
    bad.write_text(text.replace(f'name = "{OFFSET_ROW}"', 'name = "offset_renamed"'))
    with pytest.raises(ValueError, match=f"0 \\[\\[spec\\]\\] rows named '{OFFSET_ROW}'"):
        run(bad, BUDGET, NETLISTS, tmp_path / "b")
    assert not (tmp_path / "b").exists()


def test_hand_charge_is_electrons_and_zero_when_off():
    assert cox(4.148e-9) * 1e3 == pytest.approx(8.325, abs=0.01)      # fF/µm²
    q = hand_charge(4.0, 0.15, 4.148e-9, 0.9, 0.7)
    assert q == pytest.approx(-4 * 0.15 * 8.325e-15 * 0.2, rel=1e-3)
    assert hand_charge(4.0, 0.15, 4.148e-9, 0.5, 0.7) == 0.0


def test_hand_charge_stands_within_the_factor_of_the_transient(tmp_path):
    """One switch of the chosen cell at tt 27 °C, 1.8 V: the channel charge by the transient (the
    run with the sides at 0.9 V less the run with them at 1.8 V, overlap alone) against
    W·L·Cox·(VGS − Vt) with the model's Vt. Same sign (electrons), within FACTOR, and a factor
    of 2 wrong either way would leave it."""
    netlists = {c: NETLISTS / f"{c}.spice" for c in ("prim_chopper4_n_w1_l0p15", CHOSEN)}
    cond = Condition("tt_27", "tt", 27.0, 1.8, "tt_27")
    run_deck(ron_deck(cond, netlists), tmp_path / "ron", "ron")
    v = read_values(tmp_path / "ron" / "ron.txt", ["ron0", "vth0", "ron1", "vth1"])
    vth = v["vth1"]
    assert 0.3 < vth < 0.9
    q = {}
    for tag, bias in (("on", 0.9), ("overlap", 1.8)):
        run_deck(charge_deck(CHOSEN, netlists[CHOSEN], 1.8, bias, "q"), tmp_path / tag, "q")
        r = read_values(tmp_path / tag / "q.txt", ["va0", "vc0", "va1", "vc1"])
        q[tag] = C_HOLD * (r["va1"] - r["va0"] + r["vc1"] - r["vc0"])
        # Equal capacitors: the two sides take alike within 10 %.
        assert r["va1"] - r["va0"] == pytest.approx(r["vc1"] - r["vc0"], rel=0.1)
    q_sim = q["on"] - q["overlap"]
    q_hand = hand_charge(4.0, 0.15, kit_tox("sky130_fd_pr__nfet_01v8_lvt"), 0.9, vth)
    assert q_sim < 0 and q_hand < 0
    ratio = q_hand / q_sim
    assert 1 / FACTOR <= ratio <= FACTOR
    assert not 1 / FACTOR <= 2 * ratio <= FACTOR
    assert not 1 / FACTOR <= ratio / 2 <= FACTOR


def test_the_report_names_its_run_and_no_machine_path():
    text = (ROOT / "reports" / "chopper_sizing.md").read_text()
    run_line = r"^Run: `python -m durloom\.study\.chopper_sizing .*`; commit \w+(, uncommitted work tree)?; \d{4}-"
    assert re.search(run_line, text, re.M)
    assert "/home/" not in text and "/tmp/" not in text and "/opt/" not in text
    assert f"factor {FACTOR:g}" in text
    assert f"±{offset_limit(SPEC, OFFSET_ROW) * 1e6:g} µV" in text
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456 mV·µm" in text
