"""The bridge transfer bench (`bridge_rdac`, benches/tb_bridge_rdac.spice) on the extracted
bridge_rdac against the paper's equation (2) with the resistor study's fitted TCs.

At tt 27 °C the bench gives X and the resistances at its operating point (Rp, Rn and RDAC: the
bridge's arms at VDD/2, which the study's 0.1 V sweep does not see). Equation (2) with those
resistances agrees with the bench at 27 °C whatever the TCs. At -55 °C and 125 °C each resistance
is carried by the study's fitted TC1 and TC2 (tt, about 27 °C; reports/resistor_study.json, "fits"),
and X by equation (2) must agree with the bench's within 1 % at each. The comparison function is
tested on its own with values written here: a swapped sign of a TC, a factor of 2 in RDAC, and
the two resistors exchanged all miss by far more than 1 %.
"""

from __future__ import annotations

import json
import subprocess
from pathlib import Path

import pytest

from durloom import spice
from durloom.study import bridge

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("x", "xn", "code", "step_ua", "supply_ua", "rp_kohm", "rn_kohm", "rdac_kohm", "kcl_residual_na")
CORNERS = {"tt_27": 27.0, "tt_m55": -55.0, "tt_125": 125.0}


def x_by_equation_2(r27: dict, fits: dict, temp: float) -> float:
    """X = -4 RDAC (1/Rp - 1/Rn) at `temp` (°C): each resistance at 27 °C carried by its fitted TCs.

    r27: rp, rn, rdac in ohms at 27 °C. fits: "positive" and "negative", each {"tc1", "tc2", "t0"}
    (RDAC is of the negative type)."""
    for key in ("rp", "rn", "rdac"):
        if key not in r27:
            raise ValueError(f"no {key} at 27 °C")
    pos, neg = fits["positive"], fits["negative"]
    for fit in (pos, neg):
        if fit["t0"] != 27.0:
            raise ValueError(f"a fit about {fit['t0']} °C, not 27 °C")
    dt = temp - 27.0
    rp = bridge.resistance(r27["rp"], pos["tc1"], pos["tc2"], dt)
    rn = bridge.resistance(r27["rn"], neg["tc1"], neg["tc2"], dt)
    rdac = bridge.resistance(r27["rdac"], neg["tc1"], neg["tc2"], dt)
    return bridge.x_ratio(rp, rn, rdac, units=8)


def _fits() -> dict:
    study = json.loads((ROOT / "reports" / "resistor_study.json").read_text())
    fits = study.get("fits")
    assert fits and "tt" in fits["positive"] and "tt" in fits["negative"], "the study's summary holds no fits"
    return {role: fits[role]["tt"] for role in ("positive", "negative")}


@pytest.fixture(scope="module")
def transfer() -> dict:
    """The sign-off's bridge_rdac bench at three tt corners (`signoff sim`, a few seconds each)."""
    out = {}
    for corner in CORNERS:
        done = subprocess.run(["signoff", "sim", "signoff/frontend.toml", "bridge_rdac", "--corner", corner],
                              cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert done.returncode == 0, done.stdout + done.stderr
        run = ROOT / "build" / "signoff" / "frontend.sim.bridge_rdac" / "spec" / "bridge_rdac" / corner
        out[corner] = spice.read_values(run / "figures.txt", FIGURES)
    return out


def test_the_bench_follows_equation_2_at_a_cold_and_a_hot_corner(transfer):
    fits = _fits()
    at27 = transfer["tt_27"]
    r27 = {"rp": at27["rp_kohm"] * 1e3, "rn": at27["rn_kohm"] * 1e3, "rdac": at27["rdac_kohm"] * 1e3}
    # at 27 °C equation (2) with the bench's own resistances is the bench's X
    assert x_by_equation_2(r27, fits, 27.0) == pytest.approx(at27["x"], rel=1e-3)
    for corner in ("tt_m55", "tt_125"):
        want = x_by_equation_2(r27, fits, CORNERS[corner])
        assert transfer[corner]["x"] == pytest.approx(want, rel=0.01), corner


def test_the_bench_keeps_kcl_and_the_two_sides_balance_alike(transfer):
    for corner, figs in transfer.items():
        assert abs(figs["kcl_residual_na"]) < 1.0, corner
        # the two arms are mirror images: side n balances at about -X (iso_pw's voltage terms part them)
        assert figs["xn"] == pytest.approx(-figs["x"], abs=0.25), corner
        assert figs["code"] == pytest.approx(int(2 * (figs["x"] + 4)) / 2), corner


R27 = {"rp": 320e3, "rn": 285e3, "rdac": 368e3}
FITS = {"positive": {"tc1": 3.52e-3, "tc2": 7.3e-6, "t0": 27.0},
        "negative": {"tc1": -2.46e-3, "tc2": 2.6e-6, "t0": 27.0}}


def test_equation_2_by_hand():
    # 125 °C: Rp 320k (1 + 0.34496 + 0.070109), Rn and RDAC (1 - 0.24108 + 0.024970)
    rp = 320e3 * (1 + 3.52e-3 * 98 + 7.3e-6 * 98 ** 2)
    fn = 1 - 2.46e-3 * 98 + 2.6e-6 * 98 ** 2
    want = -4 * 368e3 * fn * (1 / rp - 1 / (285e3 * fn))
    assert x_by_equation_2(R27, FITS, 125.0) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("change", ["tc_sign", "rdac_double", "swapped"])
def test_equation_2_misses_a_wrong_input_by_far_more_than_1_percent(change):
    good = x_by_equation_2(R27, FITS, 125.0)
    if change == "tc_sign":
        bad = x_by_equation_2(R27, {**FITS, "negative": {**FITS["negative"], "tc1": 2.46e-3}}, 125.0)
    elif change == "rdac_double":
        bad = x_by_equation_2({**R27, "rdac": 2 * R27["rdac"]}, FITS, 125.0)
    else:
        bad = x_by_equation_2({**R27, "rp": R27["rn"], "rn": R27["rp"]}, FITS, 125.0)
    assert abs(bad - good) > 0.05 * abs(good)


def test_equation_2_refuses_a_missing_value_or_another_reference():
    with pytest.raises(ValueError, match="rdac"):
        x_by_equation_2({"rp": 1e5, "rn": 1e5}, FITS, 27.0)
    with pytest.raises(ValueError, match="25"):
        x_by_equation_2(R27, {**FITS, "positive": {**FITS["positive"], "t0": 25.0}}, 27.0)


def test_the_rdac_bench_copies_the_schematics_switch_sizes():
    """tb_rdac.spice measures the switch on a copy of its two transistors: the copy's model, W and L
    are the rdac schematic's (durloom.blocks.rdac_schematic)."""
    import re
    from durloom.blocks.rdac_schematic import SWITCH_N, SWITCH_P
    deck = (ROOT / "benches" / "tb_rdac.spice").read_text()
    found = {m.group(1): (float(m.group(2)), float(m.group(3)), int(m.group(4)))
             for m in re.finditer(r"^x\w+ \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+) W=(\S+) L=(\S+) nf=(\d+)$", deck, re.M)}
    assert found == {spec["model"]: (spec["W"], spec["L"], spec["nf"]) for spec in (SWITCH_P, SWITCH_N)}
    net = (ROOT / "build" / "netlist" / "bridge_rdac.spice").read_text()
    for spec in (SWITCH_P, SWITCH_N):
        assert re.search(rf"sky130_fd_pr__{spec['model']} L={spec['L']:g} W={spec['W']:g} nf={spec['nf']}", net)
