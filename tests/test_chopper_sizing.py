"""Chopper sizing: the hand charge against a transient of one switch (within the note's factor,
same sign), the offset formula against the budget's 107 µV per fC, the source resistance from
the budget, and inputs that are missing or garbled. Three ngspice decks, about 30 s."""

import json
import math
import re
from pathlib import Path

import pytest

from durloom.study.chopper_sizing import (CHOSEN, F_CHOP, FACTOR, C_HOLD, Condition, charge_deck,
                                          conditions, cox, hand_charge, kit_tox,
                                          offset_from_mismatch, ron_deck, run)
from durloom.study.budget import source_resistance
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
    assert rs["tt_27"] == pytest.approx(budget["choice"]["row"]["rs"], rel=1e-9)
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
    # V_os = 2 f_chop Δq Rs: 1 fC at 107.5 kΩ is 107.5 µV (reports/frontend_budget.md).
    assert 2 * F_CHOP * 1e-15 * 107.5e3 == pytest.approx(107.5e-6)
    w, l, tox = 4.0, 0.15, 4.148e-9
    m = offset_from_mismatch(w, l, tox, 0.2, 107.5e3)
    assert m["vos_3s"] == pytest.approx(2 * F_CHOP * m["dq_3s"] * 107.5e3)
    # σ(ΔVt) of two 0.6 µm² devices at 5 mV·µm is 9.13 mV.
    assert m["sigma_dvt"] == pytest.approx(math.sqrt(2) * 5e-3 / math.sqrt(0.6), rel=1e-6)
    # Four times the area halves the σ of ΔVt.
    assert offset_from_mismatch(2 * w, 2 * l, tox, 0.2, 1e5)["sigma_dvt"] == \
        pytest.approx(m["sigma_dvt"] / 2, rel=1e-6)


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
    assert re.search(r"^Run: `python -m durloom\.study\.chopper_sizing .*`; commit \w+; \d{4}-",
                     text, re.M)
    assert "/home/" not in text and "/tmp/" not in text and "/opt/" not in text
    assert f"factor {FACTOR:g}" in text and "±50 µV" in text
