"""OTA sizing

The committed record is held to a direct `op` of the sized devices and to a direct simulation of the
two branches. The pickers, their limits and the hand formulas are held by small cases.
"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from durloom import spice
from durloom.study import ota_sizing as sz
from durloom.study import ota_sizing_gain as gn
from durloom.study.gmid import W_FINGER, fet_instance
from durloom.study.ota_sizing_report import render, saturated

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "reports" / "ota_sizing.json"
REPORT = ROOT / "reports" / "ota_sizing.md"
BUDGET = ROOT / "reports" / "frontend_budget.json"
SPEC = ROOT / "signoff" / "frontend.limits.toml"
BRIDGE = ROOT / "reports" / "bridge_rdac.json"
BRIDGE_REPORT = ROOT / "reports" / "bridge_rdac.md"


@pytest.fixture(scope="module")
def record() -> dict:
    return json.loads(RECORD.read_text())


# --- the report and its record ----------------------------------------------------------------------

def test_the_report_is_its_record_rendered(record):
    assert REPORT.read_text() == render(record)
    assert record["generated_by"].startswith("durloom.study.ota_sizing")
    assert record["command"].startswith("python -m durloom.study.ota_sizing --tables build/gmid --report reports")


def test_the_record_uses_the_pair_dr4_names(record):
    assert record["pair"]["n"]["device"] == "nfet_01v8" and record["pair"]["p"]["device"] == "pfet_01v8_lvt"
    names = [p["corner"] for p in record["points"]]
    assert names == [c.name for c in sz.read_spec_corners(SPEC)] and names[-1] == "ss_m55_1v6"


def test_the_figures_add_up_by_hand(record):
    c = record["currents"]
    assert c["total"] == pytest.approx(c["bridge_dac"] + c["ota"] + c["cmfb_bias"], rel=1e-12)
    assert c["ota"] == pytest.approx(2 * record["pair"]["i_side"], rel=1e-12)
    b = record["budget"]
    for p in record["points"]:
        assert p["ugf"] == pytest.approx(p["gm"] / (2 * math.pi * p["c_load"]), rel=1e-9)
        assert p["vds_tail_n"] == pytest.approx(p["vdd"] / 2 - p["vgs_n"], abs=1e-12)
        assert p["vsd_tail_p"] == pytest.approx(p["vdd"] / 2 - p["vsg_p"], abs=1e-12)
    least = min((p for p in record["points"] if p["corner"] != "ss_m55_1v6"), key=lambda p: p["ugf"])
    assert least["ugf"] == pytest.approx(b["f_target"], rel=2e-3) and record["worst_ugf"]["corner"] == least["corner"]


def test_the_ugf_formula_against_the_budget_by_hand():
    # 2π · 8.8 MHz · 7.746 pF = 428.3 µS: the budget's own gm, so a factor 2π or 2 shows.
    assert sz.ugf(428.3e-6, 7.746e-12) == pytest.approx(8.8e6, rel=1e-3)


def test_the_cascode_formula_by_hand():
    # r_in 100 kΩ, cascode gm 100 µS, gds 1 µS: 0.1 MΩ + 1 MΩ + 100 µS · 1 MΩ · 0.1 MΩ (10 MΩ) = 11.1 MΩ;
    # gmbs adds to gm: 20 µS more gives 13.1 MΩ.
    assert gn._r_out(1e5, 1e-4, 0.0, 1e-6) == pytest.approx(1.11e7, rel=1e-12)
    assert gn._r_out(1e5, 1e-4, 2e-5, 1e-6) == pytest.approx(1.31e7, rel=1e-12)


def test_the_gain_need_at_ff_125_by_hand():
    budget = sz.read_budget(BUDGET)
    data = json.loads(BUDGET.read_text())
    c = next(x for x in data["base"]["corners"] if x["corner"] == "ff_125")
    k = data["choice"]["k"]
    rs = k / (1 / c["rp"] + 1 / c["rn"] + 1 / c["rdac"])
    step = c["vdd"] / (8 * c["rdac"] * k)
    corner = next(x for x in sz.read_spec_corners(SPEC) if x.name == "ff_125")
    assert gn.need_per_volt(budget, corner) == pytest.approx(1 / (0.01 * rs * step), rel=1e-12)
    assert 550 < gn.need_per_volt(budget, corner) * 0.45 < 650      # about 55 dB for ±0.45 V
    stretch = next(x for x in sz.read_spec_corners(SPEC) if x.name == "ss_m55_1v6")
    ss = next(x for x in sz.read_spec_corners(SPEC) if x.name == "ss_m55")
    assert gn.need_per_volt(budget, stretch) == pytest.approx(gn.need_per_volt(budget, ss) * 1.8 / 1.6, rel=1e-12)


# --- direct simulations of the sized devices -------------------------------------------------------

def _pair_deck(point: dict, pairs: list[tuple[str, dict, dict]], process: str, temp: float) -> tuple[str, list[str]]:
    """Each pair's NMOS and PMOS at the point's VGS, VDS and VSB (magnitudes; the PMOS body above
    its source by VSB, as its n-well on VDD puts it)."""
    lines = ["* sized pair at its bias", spice.lib_statement(process), f".options temp={temp:g}"]
    names = []
    for tag, n, p in pairs:
        lines += [f"vgn{tag} gn{tag} 0 {point[tag]['vgs_n']:.9g}", f"vdn{tag} dn{tag} 0 {point[tag]['vds_n']:.9g}",
                  f"vbn{tag} bn{tag} 0 {-point[tag]['vsb_n']:.9g}",
                  fet_instance(f"xn{tag}", "nfet_01v8", f"dn{tag}", f"gn{tag}", "0", f"bn{tag}",
                               n["nf"] * W_FINGER, n["l"], n["nf"]),
                  f"vgp{tag} gp{tag} 0 {-point[tag]['vsg_p']:.9g}", f"vdp{tag} dp{tag} 0 {-point[tag]['vsd_p']:.9g}",
                  f"vbp{tag} bp{tag} 0 {point[tag]['vsb_p']:.9g}",
                  fet_instance(f"xp{tag}", "pfet_01v8_lvt", f"dp{tag}", f"gp{tag}", "0", f"bp{tag}",
                               p["nf"] * W_FINGER, p["l"], p["nf"])]
        for side, dev in (("n", "nfet_01v8"), ("p", "pfet_01v8_lvt")):
            for q in ("gm", "id"):
                names.append(f"{q}_{side}{tag}")
                lines.append(f"* let {q}_{side}{tag} = @m.x{side}{tag}.msky130_fd_pr__{dev}[{q}]")
    lets = [line[2:] for line in lines if line.startswith("* let ")]
    lines = [line for line in lines if not line.startswith("* let ")]
    lines += [".control", "set numdgt=10", "op", *lets, "print " + " ".join(names) + " > op.txt", ".endc", ".end", ""]
    return "\n".join(lines), names


@pytest.fixture(scope="module")
def pair_op(record, tmp_path_factory):
    corner = record["worst_ugf"]["corner"]
    process = {"tt": "tt", "ss": "ss", "ff": "ff"}[corner.split("_")[0]]
    temp = next(c.temp for c in sz.read_spec_corners(SPEC) if c.name == corner)
    sized = next(p for p in record["points"] if p["corner"] == corner)
    quarter = next(p for p in record["quarter_w"]["points"] if p["corner"] == corner)
    q = record["quarter_w"]
    pairs = [("s", record["pair"]["n"], record["pair"]["p"]),
             ("q", {"nf": q["n_nf"], "l": record["pair"]["n"]["l"]}, {"nf": q["p_nf"], "l": record["pair"]["p"]["l"]})]
    deck, names = _pair_deck({"s": sized, "q": quarter}, pairs, process, temp)
    folder = tmp_path_factory.mktemp("ota_pair")
    spice.run_deck(deck, folder, "pair")
    return sized, quarter, spice.read_values(folder / "op.txt", names)


def test_the_sized_pair_draws_the_sized_current_and_gives_its_gm_in_a_direct_op(record, pair_op):
    sized, _, op = pair_op
    i_side = record["pair"]["i_side"]
    assert op["id_ns"] == pytest.approx(i_side, rel=0.05) and op["id_ps"] == pytest.approx(i_side, rel=0.05)
    assert op["gm_ns"] == pytest.approx(sized["gm_n"], rel=0.05)
    assert op["gm_ps"] == pytest.approx(sized["gm_p"], rel=0.05)


def test_the_quarter_w_prediction_holds_in_a_direct_op(record, pair_op):
    _, quarter, op = pair_op
    i_side = record["pair"]["i_side"]
    assert op["id_nq"] == pytest.approx(i_side, rel=0.05) and op["id_pq"] == pytest.approx(i_side, rel=0.05)
    assert op["gm_nq"] + op["gm_pq"] == pytest.approx(quarter["gm"], rel=0.05)
    # The sense of the fault: the same current at a quarter of the width gives less gm.
    assert op["gm_nq"] + op["gm_pq"] < 0.9 * (op["gm_ns"] + op["gm_ps"])


@pytest.fixture(scope="module")
def branch_sim(record, tmp_path_factory):
    """Both branches at the record's tt 27 °C bias (inputs' sources and cascode gates from ideal sources,
    the output from a source), output stepped ±10 mV: the output resistance of each."""
    b = record["branch_tt27"]
    vcm, d = b["vdd"] / 2, 0.01
    lines = ["* branches at their bias", spice.lib_statement(b["process"]), f".options temp={b['temp']:g}",
             f"vsn sn 0 {vcm - b['vgs_n']:.9g}", f"vg g 0 {vcm:.9g}", f"vbcn bcn 0 {b['x_n'] + b['vgs_cn']:.9g}",
             "von outn 0 0", f"vdd vdd 0 {b['vdd']:g}", f"vsp sp 0 {vcm + b['vsg_p']:.9g}",
             f"vbcp bcp 0 {b['x_p'] - b['vsg_cp']:.9g}", "vop outp 0 0",
             fet_instance("xn", "nfet_01v8", "xn", "g", "sn", "0", b["n"]["nf"] * W_FINGER, b["n"]["l"], b["n"]["nf"]),
             fet_instance("xcn", "nfet_01v8", "outn", "bcn", "xn", "0", b["cn"]["nf"] * W_FINGER, b["cn"]["l"],
                          b["cn"]["nf"]),
             fet_instance("xp", "pfet_01v8_lvt", "xp", "g", "sp", "vdd", b["p"]["nf"] * W_FINGER, b["p"]["l"],
                          b["p"]["nf"]),
             fet_instance("xcp", "pfet_01v8_lvt", "outp", "bcp", "xp", "xp", b["cp"]["nf"] * W_FINGER, b["cp"]["l"],
                          b["cp"]["nf"]),
             ".control", "set numdgt=10"]
    for k, v in (("lo", b["v_out"] - d), ("hi", b["v_out"] + d)):
        lines += [f"alter von dc={v:.9g}", f"alter vop dc={v:.9g}", "op",
                  f"let in_{k} = i(von)", f"let ip_{k} = i(vop)", f"let xn_{k} = v(xn)",
                  f"print in_{k} ip_{k} xn_{k} > {k}.txt"]
    lines += [".endc", ".end", ""]
    folder = tmp_path_factory.mktemp("ota_branch")
    spice.run_deck("\n".join(lines), folder, "branch")
    lo = spice.read_values(folder / "lo.txt", ("in_lo", "ip_lo", "xn_lo"))
    hi = spice.read_values(folder / "hi.txt", ("in_hi", "ip_hi", "xn_hi"))
    return b, lo, hi, 2 * d


def test_the_branch_resistances_agree_with_a_direct_simulation(branch_sim):
    b, lo, hi, dv = branch_sim
    # The current flows out of the output source into the NMOS branch and into it from the PMOS branch.
    assert -lo["in_lo"] == pytest.approx(b["i_side"], rel=0.05) and lo["ip_lo"] == pytest.approx(b["i_side"], rel=0.05)
    assert lo["xn_lo"] == pytest.approx(b["x_n"], abs=0.01)
    r_n = dv / abs(hi["in_hi"] - lo["in_lo"])
    r_p = dv / abs(hi["ip_hi"] - lo["ip_lo"])
    assert r_n == pytest.approx(b["r_n"], rel=0.2)
    assert r_p == pytest.approx(b["r_p"], rel=0.2)


# --- pickers and the limits they enforce ------------------------------------------------------------

def _corner(name: str, stretch: bool = False) -> sz.OtaCorner:
    return sz.OtaCorner(name, "tt", 27.0, 1.8, "nom", stretch)


def _point(name: str, ugf: float, stretch: bool = False) -> sz.PairPoint:
    return sz.PairPoint(_corner(name, stretch), None, None, 1e-4, 0.0, 1e-12, ugf, 0.3, 0.3)


def test_the_least_ugf_is_picked_in_either_order_and_the_stretch_corner_is_left_out():
    a, b, s = _point("a", 9e6), _point("b", 8.5e6), _point("s", 1e6, stretch=True)
    assert sz.worst_ugf([a, b, s]).corner.name == "b"
    assert sz.worst_ugf([s, b, a]).corner.name == "b"
    with pytest.raises(ValueError, match="no point"):
        sz.worst_ugf([s])


def _cand(room: float, i_ota: float, tag: str = "") -> sz.Candidate:
    return sz.Candidate(1.0, 1.0, 15.0, 10.0, sz.Pair(1.0, 1.0, 4, 4, i_ota / 2), i_ota, room, tag)


def test_the_candidate_with_most_room_within_the_current_wins_in_either_order():
    a, b = _cand(0.20, 28e-6, "a"), _cand(0.15, 20e-6, "b")
    assert sz.best_candidate([a, b], 29e-6).note == "a" and sz.best_candidate([b, a], 29e-6).note == "a"
    # Equal room: the smaller current, in either order.
    c, d = _cand(0.2, 28e-6, "c"), _cand(0.2, 25e-6, "d")
    assert sz.best_candidate([c, d], 29e-6).note == "d" and sz.best_candidate([d, c], 29e-6).note == "d"


def test_a_candidate_just_past_the_current_is_left_out_and_one_just_inside_is_kept():
    a, b = _cand(0.20, 29.0001e-6, "a"), _cand(0.10, 20e-6, "b")
    assert sz.best_candidate([a, b], 29e-6).note == "b"
    assert sz.best_candidate([a, b], 29.0002e-6).note == "a"
    failed = sz.Candidate(1.0, 1.0, 15.0, 10.0, None, math.inf, -math.inf, "no table")
    with pytest.raises(ValueError, match="no candidate"):
        sz.best_candidate([failed, _cand(0.3, 40e-6)], 29e-6)


def test_the_longest_cascode_within_the_ft_rule_is_chosen_in_either_order():
    f = 8.8e6
    fts = {("n", 1.0): 150e6, ("n", 2.0): 50e6, ("n", 4.0): 13e6, ("p", 1.0): 68e6, ("p", 2.0): 16e6}
    assert gn.choose_cascode_l(fts, f) == (2.0, 1.0)
    assert gn.choose_cascode_l(dict(reversed(list(fts.items()))), f) == (2.0, 1.0)
    # Just past the rule (fT a hair under 4 × UGF) is out, at the rule is in.
    edge = {("n", 1.0): 150e6, ("n", 2.0): gn.FT_FACTOR * f * (1 - 1e-9), ("p", 1.0): gn.FT_FACTOR * f}
    assert gn.choose_cascode_l(edge, f) == (1.0, 1.0)
    with pytest.raises(ValueError, match="no p-cascode"):
        gn.choose_cascode_l({("n", 1.0): 1e9, ("p", 1.0): 1e6}, f)


def _curve(gain: list[float], lo: float = 0.5, step: float = 0.1) -> gn.GainCurve:
    return gn.GainCurve(sz.OtaCorner("c", "tt", 27.0, 1.8, "nom", False), lo + step * np.arange(len(gain)),
                        np.array(gain, dtype=float))


def test_the_window_ends_where_the_gain_falls_just_below_the_need():
    c = _curve([100, 900, 1000, 1000, 1000, 900, 100])         # 0.5 … 1.1 V, centre 0.8 V
    assert gn.window_at(c, 0.8, 900) == pytest.approx(0.2)
    assert gn.window_at(c, 0.8, 900.001) == pytest.approx(0.1)
    assert gn.window_at(c, 0.8, 1000.001) == 0.0
    assert gn.window_at(c, 1.3, 1) == 0.0                       # outside the scan


def test_the_usable_window_meets_the_need_that_grows_with_the_swing():
    v = np.arange(0.4, 1.4001, 0.005)
    flat = gn.GainCurve(sz.OtaCorner("c", "tt", 27.0, 1.8, "nom", False), v,
                        np.where(np.abs(v - 0.9) <= 0.2 + 1e-9, 1000.0, 0.0))
    assert gn.usable_window(flat, 0.9, 1000 / 0.1025) == pytest.approx(0.1)  # gain-bound: 1000 ≥ k δ
    assert gn.usable_window(flat, 0.9, 1.0) == pytest.approx(0.2)            # swing-bound
    assert gn.usable_window(flat, 0.9, 1e6) == 0.0


def test_the_widest_window_goes_to_the_level_nearest_vdd_half_on_a_tie():
    c = _curve([1000] * 9, lo=0.5)                                # flat 0.5 … 1.3 V: centre 0.9 V widest
    centre, window = gn.best_centre(c, 1.0)
    assert centre == pytest.approx(0.9) and window == pytest.approx(0.4)
    lopsided = _curve([1000] * 5 + [0] * 4, lo=0.5)               # 0.5 … 0.9 V usable
    assert gn.best_centre(lopsided, 1.0)[0] == pytest.approx(0.7)


def test_a_tail_just_below_its_vstar_is_not_saturated():
    assert saturated(0.1, 0.1) and not saturated(0.1 - 1e-9, 0.1)


def test_the_record_flags_the_stretch_corner_s_tails(record):
    flags = {p["corner"]: p["tails_saturated"] for p in record["points"]}
    tails = record["tails"]
    for p in record["points"]:
        expect = (p["vds_tail_n"] >= tails["n"]["corners"][p["corner"]]["vstar"]
                  and p["vsd_tail_p"] >= tails["p"]["corners"][p["corner"]]["vstar"])
        assert flags[p["corner"]] == expect


def test_quarter_w_needs_whole_fingers():
    assert sz.quarter_w(sz.Pair(0.5, 1.0, 8, 24, 1e-5)).nf_p == 6
    with pytest.raises(ValueError, match="multiples of 4"):
        sz.quarter_w(sz.Pair(0.5, 1.0, 8, 22, 1e-5))
    assert sz.fingers(5.0 * 4) == 4 and sz.fingers(5.0 * 4 + 1e-6) == 8 and sz.fingers(0.1) == 4


@pytest.mark.parametrize("change, match", [
    (lambda d: d["choice"]["row"].pop("cint"), "no choice.row.cint"),
    (lambda d: d["choice"]["row"].update(cint="6.9e-12"), "not a positive number"),
    (lambda d: d["choice"]["row"].update(gm=-1.0), "not a positive number"),
    (lambda d: d["base"].update(corners=[]), "no base corners"),
])
def test_a_missing_or_garbled_budget_fails(tmp_path, change, match):
    data = json.loads(BUDGET.read_text())
    sz.read_budget(BUDGET)
    change(data)
    path = tmp_path / "budget.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=match):
        sz.read_budget(path)
    with pytest.raises(ValueError, match="not found"):
        sz.read_budget(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text(BUDGET.read_text()[:200])
    with pytest.raises(ValueError, match="not a JSON file"):
        sz.read_budget(tmp_path / "cut.json")


def test_a_corner_the_budget_does_not_hold_is_refused():
    budget = sz.read_budget(BUDGET)
    with pytest.raises(ValueError, match="no Rs and DAC step at fs_27"):
        gn.need_per_volt(budget, sz.OtaCorner("fs_27", "fs", 27.0, 1.8, "nom", False))


def test_the_missing_tables_fail_before_any_sizing(tmp_path):
    from durloom.study.gmid import GmidError
    with pytest.raises(GmidError, match="not found"):
        sz.load_tables(tmp_path, corners=sz.read_spec_corners(SPEC))


def test_tables_without_their_run_index_are_refused(tmp_path):
    from durloom.study.ota_sizing_report import size_ota
    with pytest.raises(ValueError, match="index.json not found"):
        size_ota(str(tmp_path), str(BUDGET), str(SPEC), str(BRIDGE))
    (tmp_path / "index.json").write_text(json.dumps({"runs": [], "grids": {}}))
    with pytest.raises(ValueError, match="no grid of nfet_01v8"):
        size_ota(str(tmp_path), str(BUDGET), str(SPEC), str(BRIDGE))


# --- the bridge and DAC current from the sign-off -------------------------------------------------

def test_the_record_takes_the_signoffs_bridge_current_and_names_its_run(record):
    signoff = sz.read_signoff_current(BRIDGE, SPEC)
    study = sz.read_budget(BUDGET).bridge_dac
    assert record["currents"]["bridge_dac"] == pytest.approx(signoff.current, rel=1e-12)
    assert abs(signoff.current - study) > 1e-3 * study
    b = record["budget"]
    assert b["remainder"] == pytest.approx(b["supply_max"] - signoff.current, rel=1e-12)
    assert b["i_ota_max"] == pytest.approx((1 - sz.SUPPLY_MARGIN) * b["supply_max"] - signoff.current - b["cmfb_bias"],
                                           rel=1e-12)
    assert f"commit {signoff.state}" in record["bridge_dac"]["run"] and signoff.state in REPORT.read_text()
    assert "reports/bridge_rdac.json" in REPORT.read_text()


def test_the_committed_figures_are_the_committed_reports():
    row = next(line for line in BRIDGE_REPORT.read_text().splitlines() if line.startswith("| tt_27 |"))
    signoff = sz.read_signoff_current(BRIDGE, SPEC)
    assert signoff.current == pytest.approx(float(row.split("|")[6]) * 1e-6, rel=5e-4)
    assert signoff.corner == "tt_27" and signoff.command.startswith("python -m durloom.bench.transfer_report")
    assert f"commit {signoff.state};" in BRIDGE_REPORT.read_text()


def _figures(supply_tt27: float) -> dict:
    from durloom.bench.transfer_report import RDAC, TRANSFER
    from durloom.study.limits import spec_corners
    figs = {}
    for i, c in enumerate(spec_corners(SPEC)):
        f = {name: 1.0 + 0.1 * i for name in TRANSFER + RDAC}
        f["supply_ua"] = supply_tt27 if c.name == "tt_27" else 7.0 + i
        figs[c.name] = f
    return figs


def _written(tmp_path: Path, supply_tt27: float) -> Path:
    from durloom.bench.transfer_report import record
    path = tmp_path / "bridge_rdac.json"
    path.write_text(json.dumps(record(_figures(supply_tt27), "python -m durloom.bench.transfer_report --out x.md",
                                      "abc1234", "2026-01-02 03:04")))
    return path


def test_figures_written_by_the_transfer_report_read_back(tmp_path):
    signoff = sz.read_signoff_current(_written(tmp_path, 9.125), SPEC)
    assert signoff.current == pytest.approx(9.125e-6, rel=1e-12)
    assert (signoff.state, signoff.date) == ("abc1234", "2026-01-02 03:04")


@pytest.mark.parametrize("change, match", [
    ("absent", "not found"),
    ("not_json", "not a JSON file"),
    ("other_writer", "not written by durloom.bench.transfer_report"),
    ("no_state", "no state of the run"),
    ("no_corner", "no figures at tt_27"),
    ("text", "is not a positive number"),
    ("negative", "is not a positive number"),
    ("nan", "is not a positive number"),
])
def test_missing_or_garbled_bridge_figures_fail(tmp_path, change, match):
    path = _written(tmp_path, 8.563)
    data = json.loads(path.read_text())
    edits = {
        "other_writer": lambda d: d.update(generated_by="durloom.study.tempco"),
        "no_state": lambda d: d.pop("state"),
        "no_corner": lambda d: d["corners"].pop("tt_27"),
        "text": lambda d: d["corners"]["tt_27"].update(supply_ua="8.563"),
        "negative": lambda d: d["corners"]["tt_27"].update(supply_ua=-8.563),
        "nan": lambda d: d["corners"]["tt_27"].update(supply_ua=float("nan")),
    }
    if change == "absent":
        path.unlink()
    elif change == "not_json":
        path.write_text("| tt_27 | 8.563 |\n")
    else:
        edits[change](data)
        path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=match):
        sz.read_signoff_current(path, SPEC)
    with pytest.raises(ValueError, match=match):
        size_ota_with(tmp_path, path)


def size_ota_with(tmp_path: Path, bridge: Path) -> None:
    """The sizing stops on the bridge report before it reads any table."""
    from durloom.study.ota_sizing_report import size_ota
    tables = tmp_path / "tables"
    tables.mkdir(exist_ok=True)
    (tables / "index.json").write_text(json.dumps({"runs": [], "grids": {"nfet_01v8": {"l": [], "vsb": [], "vds": [],
                                                                                    "vgs": []}}}))
    size_ota(str(tables), str(BUDGET), str(SPEC), str(bridge))


def test_a_supply_row_at_two_corners_is_refused(tmp_path):
    text = SPEC.read_text()
    old = 'corners = ["tt_27"]\nreason = "the specification states this row at 1.8 V, tt, 27 degC only"'
    assert text.count(old) == 1
    spec = tmp_path / "spec.toml"
    spec.write_text(text.replace(old, 'corners = ["tt_27", "ss_27"]'))
    with pytest.raises(ValueError, match="not at one corner"):
        sz.read_signoff_current(BRIDGE, spec)
