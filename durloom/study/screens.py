"""Screens of the resistor candidates."""

from __future__ import annotations

import math

from scipy.interpolate import CubicSpline

from durloom.study import bridge
from durloom.study.cards import CardTc
from durloom.study.conditions import KELVIN, T0

__all__ = ["screens", "screen_d", "TC_TOLERANCE", "TC_FLOOR", "NOISE_TOLERANCE", "CURRENT_TOLERANCE"]

TC_TOLERANCE = 0.10          # screen a: relative
TC_FLOOR = 5e-5              # screen a: absolute, 1/K
NOISE_TOLERANCE = 0.10       # screen b: relative, on the density
CURRENT_TOLERANCE = 0.01     # screen d
BOLTZMANN = bridge.BOLTZMANN


def rel(a: float, b: float) -> float:
    """|a - b| relative to |b| (infinite for b = 0)."""
    return abs(a - b) / abs(b) if b else math.inf


def screen_d(sweeps: dict) -> dict:
    """Screen d: each reading of one current against the others, within CURRENT_TOLERANCE.

    Upper arm (1.8 V through the sense resistor, 0.9 V below): supply, sense resistor and return
    against the true current, read in a copy of the same terminal voltages with the top at 0 V.
    Lower arm (0.9 V to 0 V) and the sweep (0.1 V to 0 V): supply against return.
    """
    worst_d = {}
    for section, sw in sweeps.items():
        op = sw.op
        true = op["i_up_ref"]
        worst_d[section] = {
            "upper_supply_vs_true": rel(op["i_up_sup"], true),
            "upper_sense_vs_true": rel(op["i_up_sense"], true),
            "upper_return_vs_true": rel(op["i_up_ret"], true),
            "lower_supply_vs_return": rel(op["i_lo_sup"], op["i_lo_ret"]),
            "sweep_supply_vs_return": max(rel(a, b) for a, b in zip(sw.i_supply, sw.i_return)),
        }
    worst_all = max(max(v.values()) for v in worst_d.values())
    ok = worst_all <= CURRENT_TOLERANCE
    first = next(iter(sweeps))
    op, t = sweeps[first].op, worst_d[first]
    upper = max(t["upper_supply_vs_true"], t["upper_sense_vs_true"], t["upper_return_vs_true"])
    return {"pass": bool(ok), "worst": worst_all, "by_section": worst_d,
            "text": ("agrees" if ok else "MISREADS") +
                    f": {first} upper arm supply {_ua(op['i_up_sup'])}, sense {_ua(op['i_up_sense'])}, "
                    f"return {_ua(op['i_up_ret'])}, true {_ua(op['i_up_ref'])} µA ({upper * 100:.2f} %);"
                    f" lower arm supply against return {t['lower_supply_vs_return'] * 100:.2f} %;"
                    f" sweep supply against return {t['sweep_supply_vs_return'] * 100:.2f} %;"
                    f" worst {worst_all * 100:.2f} % ({'/'.join(sweeps)})"}


def _ua(value: float) -> str:
    return f"{value * 1e6:.3f}"


def screens(row: dict, sweeps: dict, card: CardTc, kit_sweeps: dict | None = None) -> dict:
    """Screens a to d of one device and width; sweeps is {section: Sweep} with the repaired card.

    kit_sweeps, the same runs with the kit's diode card as is, adds screen d against that card
    as "d_kit".
    """
    for label, group, card_name in (("sweeps", sweeps, "repaired"), ("kit_sweeps", kit_sweeps or {}, "kit")):
        wrong = [s for s, sw in group.items() if sw.card != card_name]
        if wrong:
            raise ValueError(f"screens: {label} in {wrong} ran with the {group[wrong[0]].card} diode card, "
                             f"not the {card_name} one")
    tt = sweeps["tt"]
    fit = row["fits"]["tt"]
    out = {}
    # (a) TC against the card
    diff = abs(fit.tc1 - card.tc1_27)
    ok = diff <= max(TC_TOLERANCE * abs(card.tc1_27), TC_FLOOR)
    out["a"] = {"pass": bool(ok), "sim_tc1": fit.tc1, "card_tc1_27": card.tc1_27,
                "text": ("agrees" if ok else "DISAGREES") +
                        f": {fit.tc1 * 1e3:+.3f}e-3 against {card.tc1_27 * 1e3:+.3f}e-3 /K"}
    # (b) noise against 4kT/R
    r27 = tt.op["r27_ret"]
    expected = math.sqrt(4 * BOLTZMANN * (T0 + KELVIN) / r27)
    ratio = tt.noise / expected
    ok = abs(ratio - 1) <= NOISE_TOLERANCE
    out["b"] = {"pass": bool(ok), "sim": tt.noise, "expected": expected, "ratio": ratio,
                "text": ("thermal" if ok else "NOISELESS" if ratio < 0.1 else "WRONG") +
                        f": {tt.noise * 1e12:.3f} pA/√Hz against √(4kT/R) {expected * 1e12:.3f} pA/√Hz"
                        f" ({ratio:.3f})"}
    # (c) op converged (the run raises otherwise) and agrees with the sweep at 27 °C
    worst = 0.0
    stepping = []
    for section, sw in sweeps.items():
        r_sweep = float(CubicSpline(sw.temps, sw.r)(T0))
        worst = max(worst, rel(sw.op["r27_ret"], r_sweep))
        stepping += [w for w in sw.warnings if "stepping" in w.lower()]
    ok = worst <= 1e-4
    out["c"] = {"pass": bool(ok), "op_vs_sweep": worst, "stepping": stepping,
                "text": ("converges" if ok else "DISAGREES") +
                        f" in {'/'.join(sweeps)}; op R(27 °C) against the sweep within {worst * 1e6:.1f} ppm"
                        + (f"; {len(stepping)} stepping notes" if stepping else "")}
    # (d) every reading of one current agrees (see screen_d)
    out["d"] = screen_d(sweeps)
    if kit_sweeps is not None:
        out["d_kit"] = screen_d(kit_sweeps)
    return out
