"""Bridge design from the chosen pair."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from durloom.study import bridge
from durloom.study.conditions import KELVIN, T0, T_START, T_STOP, V_HIGH
from durloom.study.devices import DEVICES, UNIT_STEP, snap
from durloom.study.fits import Curve, ratio_at, tc_at
from durloom.study.limits import Corner

__all__ = ["Candidate", "choose", "total_current", "CornerFigures", "corner_figures", "evaluate_design",
           "Proposal", "propose", "layout_units", "scaled", "DAC_UNITS"]

T_CONV = 5e-3                # s, the specification's conversion time
OTA_NOISE = 0.3              # the paper, section III.B: OTA noise power 30 % of the resistors'
SINC2_BANDWIDTH = 1.33       # the paper, section III.B
DAC_UNITS = 8                # units per side
DAC_SEGMENTS = 8             # series segments of one DAC unit as drawn (two mirrored chunks of 4)
X_MARGIN = 1.0               # units: X within -3..3 leaves n-1 and n+1 inside the DAC


@dataclass(frozen=True)
class Candidate:
    """One device and width with its simulated TC1 (tt, about 27 °C)."""

    device: str
    w: float
    l: float
    tc1: float


TIE_BAND = 0.01   # relative: two widths of one device whose TC1s agree this closely are a tie


def choose(candidates) -> tuple[Candidate, Candidate]:
    """(positive, negative): the most positive and the most negative simulated TC1.

    A candidate of the same device whose TC1 lies within TIE_BAND (1 %) of the extreme one is a
    tie, and a tie goes to the candidate listed first: each device lists the width the design
    prefers first (durloom.study.devices). With xhigh_po's card TC in simulation its two widths
    differ by about 0.1 %, far less than what the width does to matching. Between devices there
    is no band; a difference within 1e-9 /K goes to the one listed first, whatever the order of
    the rest.
    """
    items = list(candidates)
    if len(items) < 2:
        raise ValueError("choose needs at least two candidates")
    for c in items:
        if not math.isfinite(c.tc1):
            raise ValueError(f"{c.device} w={c.w}: TC1 {c.tc1} is not finite")
    positive = _extreme(items, 1.0)
    negative = _extreme(items, -1.0)
    if not positive.tc1 > negative.tc1:
        raise ValueError("no two candidates differ in TC1: nothing to choose")
    return positive, negative


def _extreme(items: list, sign: float) -> Candidate:
    best = items[0]
    for c in items[1:]:
        if sign * c.tc1 > sign * best.tc1 + 1e-9:
            best = c
    return next(c for c in items
                if c.device == best.device and abs(c.tc1 - best.tc1) <= TIE_BAND * abs(best.tc1))


def total_current(rp: float, rn: float, rdac: float, vdd: float) -> float:
    """Bridge and DAC current with the ½-LSB unit (twice a unit's resistance, one side at VDD)."""
    return bridge.supply_current(rp, rn, rdac, vdd) + vdd / 2 / (2 * DAC_UNITS * rdac)


@dataclass(frozen=True)
class CornerFigures:
    corner: str
    version: str
    section_p: str
    section_n: str
    temp: float
    vdd: float
    rp: float
    rn: float
    rdac: float
    tcp: float
    tcn: float
    x: float
    resolution_bridge: float | None     # K rms
    resolution: float | None            # K rms, with the OTA and sinc2 factors
    current: float                      # A at 1.8 V, with the ½-LSB unit
    note: str = ""


def corner_figures(rp0: float, rn0: float, rdac0: float, pos: Curve, neg: Curve, name: str,
                   section_p: str, section_n: str, temp: float, vdd: float,
                   neg_version: str = "sim") -> CornerFigures:
    """The paper's figures at one corner; rp0, rn0, rdac0 are the values at tt, 27 °C."""
    rp = rp0 * ratio_at(pos, section_p, temp)
    rn = rn0 * ratio_at(neg, section_n, temp, neg_version)
    rdac = rdac0 * ratio_at(neg, section_n, temp, neg_version)
    tcp = tc_at(pos, section_p, temp)
    tcn = tc_at(neg, section_n, temp, neg_version)
    x = bridge.x_ratio(rp, rn, rdac, units=DAC_UNITS)
    note = ""
    try:
        res_b = bridge.resolution(rp, rn, rdac, tcp, tcn, vdd, T_CONV, temp + KELVIN)
        res = bridge.resolution(rp, rn, rdac, tcp, tcn, vdd, T_CONV, temp + KELVIN,
                                ota_noise=OTA_NOISE, bandwidth=SINC2_BANDWIDTH)
    except ValueError as exc:
        res_b = res = None
        note = str(exc)
    return CornerFigures(name, "card" if neg_version == "card" else "sim", section_p, section_n, temp,
                         vdd, rp, rn, rdac, tcp, tcn, x, res_b, res,
                         total_current(rp, rn, rdac, V_HIGH), note)


def evaluate_design(rp0, rn0, rdac0, pos: Curve, neg: Curve, corners: list[Corner]) -> dict:
    """Versions (i) sim, (ii) card TC for the negative resistor, (iii) independent spread."""
    sim = [corner_figures(rp0, rn0, rdac0, pos, neg, c.name, c.section, c.section, c.temp, c.vdd)
           for c in corners]
    card = [corner_figures(rp0, rn0, rdac0, pos, neg, c.name, c.section, c.section, c.temp, c.vdd, "card")
            for c in corners]
    split = []
    for sp, sn in (("hh", "ll"), ("ll", "hh")):
        for temp in (T_START, T0, T_STOP):
            for version in ("sim", "card"):
                split.append(corner_figures(rp0, rn0, rdac0, pos, neg, f"p{sp}_n{sn}_{temp:g}",
                                            sp, sn, temp, V_HIGH, version))
    return {"sim": sim, "card": card, "split": split}


def _design_score(rp0, rn0, rdac0, pos, neg, corners, margin):
    """Worst resolution (version i, with factors), or None where a constraint fails."""
    limit = DAC_UNITS / 2 - margin
    worst = 0.0
    for c in corners:
        for version in ("sim", "card"):
            rp = rp0 * ratio_at(pos, c.section, c.temp)
            rn = rn0 * ratio_at(neg, c.section, c.temp, version)
            rdac = rdac0 * ratio_at(neg, c.section, c.temp, version)
            if abs(bridge.x_ratio(rp, rn, rdac, units=DAC_UNITS)) > limit:
                return None
            if version == "sim":
                try:
                    res = bridge.resolution(rp, rn, rdac, tc_at(pos, c.section, c.temp), tc_at(neg, c.section, c.temp),
                                            c.vdd, T_CONV, c.temp + KELVIN, OTA_NOISE, SINC2_BANDWIDTH)
                except ValueError:
                    return None
                worst = max(worst, res)
    return worst


def _scale_for_current(a: float, b: float, target: float) -> float:
    """Rp(tt, 27 °C) that draws `target` (A) at 1.8 V for Rn = a Rp and RDAC = b Rn."""
    return V_HIGH / 2 * (1 + 1 / a + 1 / (a * b) + 1 / (2 * DAC_UNITS * a * b)) / target


@dataclass(frozen=True)
class Proposal:
    margin: float
    rp_target: float
    rn_target: float
    rdac_target: float
    worst_resolution_target: float
    units: dict          # layout: Rp, Rn, DAC unit as series units
    rp: float            # the values the units give (tt, 27 °C, sweep bias)
    rn: float
    rdac: float


def _units(total: float, curve: Curve, lmin: float, count: int | None = None, step: int = 1) -> dict:
    """`total` ohms as series units of the curve's width; each unit's l scaled from the swept one.
    Where a unit would be shorter than lmin the count falls by `step` (2 keeps an even count even)."""
    dev = DEVICES[curve.device]
    per_um = curve.r27_tt / (curve.l + dev.dl)            # ohm per µm of effective length
    if count is None:
        # units near the swept geometry, none shorter than the kit allows
        count = max(1, min(round(total / curve.r27_tt), int(total // (per_um * (lmin + dev.dl)))))

    def length(n: int) -> float:
        return snap(total / n / per_um - dev.dl, UNIT_STEP)

    while count > step and length(count) < lmin:
        count -= step
    l_unit = length(count)
    if l_unit < lmin:
        raise ValueError(f"{curve.device}: {total:.0f} ohm needs l = {l_unit} µm < {lmin} µm")
    r_unit = per_um * (l_unit + dev.dl)
    return {"device": curve.device, "w": curve.w, "l": l_unit, "count": count, "r_unit": r_unit,
            "r_total": count * r_unit}


def propose(pos: Curve, neg: Curve, corners: list[Corner], target: float) -> Proposal:
    """Search Rn/Rp and RDAC/Rn on a grid, Rp drawing `target` amperes at 1.8 V, tt, 27 °C (the
    CurrentBudget's target), then units for layout."""
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise ValueError(f"current target {target!r} A is not a positive number")
    best = None
    for margin in (X_MARGIN, 0.5, 0.0):
        a_grid = np.geomspace(0.25, 4.0, 73)
        b_grid = np.geomspace(0.25, 8.0, 73)
        for refine in range(3):
            found = None
            for a in a_grid:
                for b in b_grid:
                    rp0 = _scale_for_current(a, b, target)
                    score = _design_score(rp0, a * rp0, a * b * rp0, pos, neg, corners, margin)
                    if score is not None and (found is None or score < found[0]):
                        found = (score, a, b)
            if found is None:
                break
            _, a0, b0 = found
            step_a = (a_grid[1] / a_grid[0]) if len(a_grid) > 1 else 1.01
            step_b = (b_grid[1] / b_grid[0]) if len(b_grid) > 1 else 1.01
            a_grid = np.geomspace(a0 / step_a, a0 * step_a, 21)
            b_grid = np.geomspace(b0 / step_b, b0 * step_b, 21)
            best = found
        if best is not None:
            break
    if best is None:
        raise ValueError("no bridge keeps X within -4..4 at every corner in versions (i) and (ii)")
    score, a, b = best
    rp0 = _scale_for_current(a, b, target)
    rn0, rdac0 = a * rp0, a * b * rp0
    return layout_units(rp0, rn0, rdac0, pos, neg, corners, margin, score)


def _even_count(total: float, curve: Curve) -> int:
    """The even number of units nearest to total / (the swept unit's R), at least 2: the bridge
    interdigitates the two arms' units ABBA..., which needs an even count of each."""
    return max(2, 2 * round(total / curve.r27_tt / 2))


def layout_units(rp0: float, rn0: float, rdac0: float, pos: Curve, neg: Curve, corners: list[Corner],
                 margin: float, score: float | None, even: bool = False) -> Proposal:
    """Series units for layout of Rp, Rn and the DAC unit (8 RDAC) for the values rp0, rn0, rdac0 at
    tt, 27 °C. Rp's count is the one nearest the swept geometry (even: the nearest even count), Rn
    takes the same count. The DAC unit is whole units of Rn's geometry, or, as drawn (even),
    DAC_SEGMENTS segments of Rn's width."""
    dev_p, dev_n = DEVICES[pos.device], DEVICES[neg.device]
    step = 2 if even else 1
    up = _units(rp0, pos, dev_p.lmin, count=_even_count(rp0, pos) if even else None, step=step)
    un = _units(rn0, neg, dev_n.lmin, count=up["count"], step=step)
    if even:
        # As drawn: the DAC unit (8 RDAC) in DAC_SEGMENTS series units of Rn's width, each as long
        # as it needs to be. 82 units of Rn's own length would be 1640 units in the RDAC; the
        # longer segments carry fewer heads (0.04 % of a segment against 0.4 % of Rn's unit), which
        # the study's R per µm (the swept unit's, heads included) does not separate.
        seg = _units(DAC_UNITS * rdac0, neg, dev_n.lmin, count=DAC_SEGMENTS)
        dac_unit = {"device": neg.device, "w": neg.w, "l": seg["l"], "count": seg["count"],
                    "r_unit": seg["r_unit"], "r_total": seg["r_total"]}
        return Proposal(margin=margin, rp_target=rp0, rn_target=rn0, rdac_target=rdac0,
                        worst_resolution_target=score, units={"rp": up, "rn": un, "dac_unit": dac_unit},
                        rp=up["r_total"], rn=un["r_total"], rdac=dac_unit["r_total"] / DAC_UNITS)
    # The DAC unit (8 RDAC) in series units of the same geometry as Rn's, so that RDAC/Rn is a
    # ratio of whole units of one resistor; of the two nearest counts, the one that keeps the
    # constraints with the better resolution (else the one with the smaller |X|).
    exact = DAC_UNITS * rdac0 / un["r_unit"]
    options = []
    for n_dac in sorted({max(1, math.floor(exact)), max(1, math.ceil(exact))}):
        rdac = n_dac * un["r_unit"] / DAC_UNITS
        score_n = _design_score(up["r_total"], un["r_total"], rdac, pos, neg, corners, margin)
        worst_x = max(abs(bridge.x_ratio(up["r_total"] * ratio_at(pos, c.section, c.temp),
                                         un["r_total"] * ratio_at(neg, c.section, c.temp, v),
                                         rdac * ratio_at(neg, c.section, c.temp, v), units=DAC_UNITS))
                      for c in corners for v in ("sim", "card"))
        options.append((score_n is None, score_n if score_n is not None else 0.0, worst_x, n_dac))
    n_dac = min(options)[3]
    dac_unit = {"device": neg.device, "w": neg.w, "l": un["l"], "count": n_dac, "r_unit": un["r_unit"],
                "r_total": n_dac * un["r_unit"]}
    return Proposal(margin=margin, rp_target=rp0, rn_target=rn0, rdac_target=rdac0,
                    worst_resolution_target=score, units={"rp": up, "rn": un, "dac_unit": dac_unit},
                    rp=up["r_total"], rn=un["r_total"], rdac=dac_unit["r_total"] / DAC_UNITS)


def scaled(base: Proposal, k: float, pos: Curve, neg: Curve, corners: list[Corner]) -> Proposal:
    """The base design's values times k, in units for layout with an even count per resistor.
    worst_resolution_target is the scaled values' worst resolution (None where a constraint fails)."""
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not math.isfinite(k) or k <= 0:
        raise ValueError(f"scale k = {k!r} is not a positive number")
    rp0, rn0, rdac0 = k * base.rp_target, k * base.rn_target, k * base.rdac_target
    score = _design_score(rp0, rn0, rdac0, pos, neg, corners, base.margin)
    return layout_units(rp0, rn0, rdac0, pos, neg, corners, base.margin, score, even=True)
