"""Supply dependence of the bridge."""

from __future__ import annotations

import math

from durloom.study import bridge
from durloom.study.cards import VoltageTerms
from durloom.study.conditions import T0, V_HIGH, VDD_STEPS
from durloom.study.design import DAC_UNITS
from durloom.study.fits import Curve, ratio_at

__all__ = ["card_arm_slopes", "supply_sensitivity", "arm_slopes"]


def card_arm_slopes(terms: VoltageTerms, vdd: float) -> dict:
    """d ln R / d VDD of each arm by the card's formula, the deep n-well at VDD, the summing node at VDD/2.

    Upper arm: VDD/2 across, the well VDD/2 above the lower terminal; lower arm: VDD/2 across, the
    well VDD above it.
    """
    across = -terms.av / 2 / (1 - terms.av * vdd / 2)
    return {"upper": across + terms.bv / 2 / (1 + terms.bv * vdd / 2),
            "lower": across + terms.bv / (1 + terms.bv * vdd)}


def supply_sensitivity(rp: float, rn: float, rdac: float, row_p: dict, row_n: dict,
                       pos: Curve, neg: Curve, neg_version: str = "sim") -> dict:
    """The balance point's move per volt of VDD from 1.6 to 2.0 V, in kelvin per volt (tt, 27 °C).

    Each resistor takes R at its arm's simulated bias at each VDD (row["vdd_bias"], relative to
    the sweep's R at 27 °C): sump has Rp on top and Rn below, sumn the reverse. A DAC unit sits
    between VDD or VSS and a summing node, so RDAC takes the mean of Rn's upper and lower factors.
    dX/dT comes from the sweep's R(T) at the same bias, with the negative resistor's TC simulated
    (neg_version "sim", version i) or its card's ("card", version ii). The bridge's figure is the
    mean of the two nodes, which the differential integrator balances together.
    """
    lo_v, hi_v = f"{VDD_STEPS[0]:g}", f"{VDD_STEPS[-1]:g}"
    mid = f"{V_HIGH:g}"

    def x_nodes(v: str, fp: float = 1.0, fn: float = 1.0) -> dict:
        bp, bn = row_p["vdd_bias"][v], row_n["vdd_bias"][v]
        fdac = (bn["upper"] + bn["lower"]) / 2 * fn
        return {"sump": bridge.x_ratio(rp * bp["upper"] * fp, rn * bn["lower"] * fn, rdac * fdac, units=DAC_UNITS),
                "sumn": bridge.x_ratio(rp * bp["lower"] * fp, rn * bn["upper"] * fn, rdac * fdac, units=DAC_UNITS)}

    x_lo, x_hi, x_mid = x_nodes(lo_v), x_nodes(hi_v), x_nodes(mid)
    step = VDD_STEPS[-1] - VDD_STEPS[0]
    dt = 1.0
    x_cold = x_nodes(mid, ratio_at(pos, "tt", T0 - dt) / ratio_at(pos, "tt", T0),
                     ratio_at(neg, "tt", T0 - dt, neg_version) / ratio_at(neg, "tt", T0, neg_version))
    x_warm = x_nodes(mid, ratio_at(pos, "tt", T0 + dt) / ratio_at(pos, "tt", T0),
                     ratio_at(neg, "tt", T0 + dt, neg_version) / ratio_at(neg, "tt", T0, neg_version))
    out = {}
    for node in ("sump", "sumn"):
        dxdv = (x_hi[node] - x_lo[node]) / step
        dxdt = (x_warm[node] - x_cold[node]) / (2 * dt)
        if dxdt == 0:
            raise ValueError(f"supply_sensitivity: X at {node} does not move with temperature")
        out[node] = {"x": x_mid[node], "dx_dv": dxdv, "dx_dt": dxdt, "k_per_v": dxdv / dxdt}
    dxdv = (out["sump"]["dx_dv"] + out["sumn"]["dx_dv"]) / 2
    dxdt = (out["sump"]["dx_dt"] + out["sumn"]["dx_dt"]) / 2
    out["bridge"] = {"x": (out["sump"]["x"] + out["sumn"]["x"]) / 2, "dx_dv": dxdv, "dx_dt": dxdt,
                     "k_per_v": dxdv / dxdt}
    return out


def arm_slopes(row: dict) -> dict:
    """d ln R / d VDD of each arm from the simulated biases at 1.6 and 2.0 V (tt, 27 °C)."""
    lo, hi = row["vdd_bias"][f"{VDD_STEPS[0]:g}"], row["vdd_bias"][f"{VDD_STEPS[-1]:g}"]
    step = VDD_STEPS[-1] - VDD_STEPS[0]
    return {arm: math.log(hi[arm] / lo[arm]) / step for arm in ("upper", "lower")}
