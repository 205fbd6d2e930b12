"""Gain plan of the current-reuse OTA."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from durloom.study.gmid import W_FINGER, GmidError, temp_tag
from durloom.study.gmid_lookup import at_gm_id, at_id_w
from durloom.study.ota_sizing_pair import (UGF_CORNER, Budget, OtaCorner, Pair, PairPoint, fingers, pair_point,
                                      table_at)

__all__ = ["Cascodes", "size_cascodes", "cascode_ft", "choose_cascode_l", "branch_r", "branch_point", "gain_at", "GainCurve", "gain_curve",
           "window_at", "usable_window", "best_centre", "need_per_volt", "boost_gain", "booster_current",
           "GainRow", "gain_rows", "db", "N_CASC", "P_CASC", "CASCODE_L", "CHARGE_ERROR", "FT_FACTOR",
           "BOOSTER"]

N_CASC, P_CASC = "nfet_01v8", "pfet_01v8_lvt"
CASCODE_L = (1.0, 2.0, 4.0)     # µm, the plan's candidate cascode lengths
CHARGE_ERROR = 0.01             # of a DAC step per clock: the usable window's criterion (durloom design note, section 3)
# A cascode's source node makes a pole near its fT (Cgg stands in for that node's capacitance: more than
# the cascode's share in weak inversion, less the junctions). At 4 × the UGF a pole costs 14° of phase.
FT_FACTOR = 4.0
V_STEP = 0.005                  # V, the output scan's step
# A gain booster per cascode: input pfet_01v8_lvt, L 1 µm, at 15 S/A, a folded stage of two branches;
# its unity-gain frequency must reach the OTA's (Bult and Geelen's rule), so gm_b = 2π f_UGF Cgg_cascode.
BOOSTER = ("pfet_01v8_lvt", 1.0, 15.0, 2)


@dataclass(frozen=True)
class Cascodes:
    l_n: float      # µm
    l_p: float
    nf_n: int
    nf_p: int

    @property
    def w_n(self) -> float:
        return self.nf_n * W_FINGER

    @property
    def w_p(self) -> float:
        return self.nf_p * W_FINGER


def size_cascodes(tables: dict, pair: Pair, l_n: float, l_p: float, gm_id_n: float, gm_id_p: float) -> Cascodes:
    """Each cascode at its side's gm/ID at UGF_CORNER (its V* then equals its input's), whole fingers."""
    ref = OtaCorner("ref", UGF_CORNER[0], UGF_CORNER[1], 1.8, "high", False)
    n = at_gm_id(table_at(tables, N_CASC, ref), l_n, 0.3, gm_id_n, 0.4)
    p = at_gm_id(table_at(tables, P_CASC, ref), l_p, 0.3, gm_id_p, 0.0)
    return Cascodes(l_n, l_p, fingers(pair.i_side / n.id_w), fingers(pair.i_side / p.id_w))


def _nodes(pp: PairPoint) -> tuple[float, float]:
    c = pp.corner
    return c.vdd / 2 - pp.n.vgs + pp.n.vds, c.vdd / 2 + pp.p.vgs - pp.p.vds


def _cascode_ops(tables: dict, pair: Pair, casc: Cascodes, pp: PairPoint, v_out: float):
    c = pp.corner
    x_n, x_p = _nodes(pp)
    cn = at_id_w(table_at(tables, N_CASC, c), casc.l_n, v_out - x_n, pair.i_side / casc.w_n, x_n)
    cp = at_id_w(table_at(tables, P_CASC, c), casc.l_p, x_p - v_out, pair.i_side / casc.w_p, 0.0)
    return cn, cp


def cascode_ft(tables: dict, pair: Pair, casc: Cascodes, pp: PairPoint) -> tuple[float, float]:
    """The cascodes' fT (Hz, table) with the output midway between the inputs' drains."""
    x_n, x_p = _nodes(pp)
    cn, cp = _cascode_ops(tables, pair, casc, pp, (x_n + x_p) / 2)
    return cn.ft, cp.ft


def choose_cascode_l(fts: dict, f_ugf: float) -> tuple[float, float]:
    """The longest L of each cascode whose least fT over the corners reaches FT_FACTOR × f_ugf.
    fts: {(side, L): least fT}. A side with no such L is an error."""
    out = []
    for side in ("n", "p"):
        ok = [l for (s, l), ft in fts.items() if s == side and ft >= FT_FACTOR * f_ugf]
        if not ok:
            raise ValueError(f"no {side}-cascode length keeps its fT at {FT_FACTOR:g} × {f_ugf / 1e6:g} MHz")
        out.append(max(ok))
    return out[0], out[1]


def _r_out(r_in: float, gm_c: float, gmbs_c: float, gds_c: float) -> float:
    r_c = 1 / gds_c
    return r_in + r_c + (gm_c + gmbs_c) * r_c * r_in


def branch_r(tables: dict, pair: Pair, casc: Cascodes, pp: PairPoint, v_out: float,
             boost: tuple[float, float] = (0.0, 0.0)) -> tuple[float, float] | None:
    """The NMOS and PMOS branches' output resistances (ohm) with the output at v_out; None where a
    cascode's VDS or VSB leaves the table (below 0.1 V the cascode is in triode). `boost` multiplies
    each cascode's gm by 1 + A_b."""
    try:
        cn, cp = _cascode_ops(tables, pair, casc, pp, v_out)
    except GmidError:
        return None
    r_n = _r_out(1 / (pp.n.gds_w * pair.w_n), (1 + boost[0]) * cn.gm_w * casc.w_n, cn.gmbs_w * casc.w_n,
                 cn.gds_w * casc.w_n)
    r_p = _r_out(1 / (pp.p.gds_w * pair.w_p), (1 + boost[1]) * cp.gm_w * casc.w_p, 0.0, cp.gds_w * casc.w_p)
    return r_n, r_p


def branch_point(tables: dict, pair: Pair, casc: Cascodes, pp: PairPoint, v_out: float) -> dict | None:
    """Both branches' bias and output resistance at v_out (for a direct simulation to check against)."""
    r = branch_r(tables, pair, casc, pp, v_out)
    if r is None:
        return None
    cn, cp = _cascode_ops(tables, pair, casc, pp, v_out)
    x_n, x_p = _nodes(pp)
    return {"corner": pp.corner.name, "process": pp.corner.process, "temp": pp.corner.temp, "vdd": pp.corner.vdd,
            "v_out": v_out, "x_n": x_n, "x_p": x_p, "vgs_n": pp.n.vgs, "vsg_p": pp.p.vgs, "vgs_cn": cn.vgs,
            "vsg_cp": cp.vgs, "r_n": r[0], "r_p": r[1], "i_side": pair.i_side,
            "n": {"l": pair.l_n, "nf": pair.nf_n}, "p": {"l": pair.l_p, "nf": pair.nf_p},
            "cn": {"l": casc.l_n, "nf": casc.nf_n}, "cp": {"l": casc.l_p, "nf": casc.nf_p}}


def gain_at(tables: dict, pair: Pair, casc: Cascodes, pp: PairPoint, v_out: float,
            boost: tuple[float, float] = (0.0, 0.0)) -> float | None:
    """The DC gain (V/V) per side with the output at v_out, (gm_n + gm_p)(R_n ‖ R_p); None as branch_r."""
    r = branch_r(tables, pair, casc, pp, v_out, boost)
    return None if r is None else pp.gm * r[0] * r[1] / (r[0] + r[1])


@dataclass(frozen=True)
class GainCurve:
    corner: OtaCorner
    v_out: np.ndarray     # V
    gain: np.ndarray      # V/V; 0 where the cascodes leave the table


def gain_curve(tables: dict, pair: Pair, casc: Cascodes, pp: PairPoint,
               boost: tuple[float, float] = (0.0, 0.0)) -> GainCurve:
    """The gain over the output from the NMOS input's drain to the PMOS input's drain."""
    lo, hi = _nodes(pp)
    v = np.arange(lo, hi + V_STEP / 2, V_STEP) if hi > lo else np.array([pp.corner.vdd / 2])
    g = [gain_at(tables, pair, casc, pp, float(x), boost) for x in v]
    return GainCurve(pp.corner, v, np.array([0.0 if a is None else a for a in g]))


def window_at(curve: GainCurve, centre: float, need: float) -> float:
    """The half-width (V) about `centre` over which the gain stays at or above `need` on both sides;
    0 where the centre misses it or lies outside the scan."""
    v, g = curve.v_out, curve.gain
    if not v[0] - 1e-9 <= centre <= v[-1] + 1e-9:
        return 0.0
    k = int(np.argmin(np.abs(v - centre)))
    if not g[k] >= need:
        return 0.0
    lo = k
    while lo > 0 and g[lo - 1] >= need:
        lo -= 1
    hi = k
    while hi < len(v) - 1 and g[hi + 1] >= need:
        hi += 1
    return float(max(0.0, min(centre - v[lo], v[hi] - centre)))


def usable_window(curve: GainCurve, centre: float, per_volt: float) -> float:
    """The widest half-window δ (V) about `centre` over which the gain stays at or above per_volt · δ
    (the gain the toggle criterion asks for a swing of δ); 0 if none. The test is monotonic in δ."""
    steps = np.arange(V_STEP, 1.0 + V_STEP / 2, V_STEP)
    lo, hi = -1, len(steps)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if window_at(curve, centre, per_volt * float(steps[mid])) >= float(steps[mid]) - 1e-9:
            lo = mid
        else:
            hi = mid
    return float(steps[lo]) if lo >= 0 else 0.0


def best_centre(curve: GainCurve, per_volt: float) -> tuple[float, float]:
    """The output level with the widest usable window, and that window; a tie goes to the level
    nearer VDD/2. No usable level gives (VDD/2, 0)."""
    mid = curve.corner.vdd / 2
    best = (0.0, -0.0, mid)
    for x in curve.v_out:
        w = usable_window(curve, float(x), per_volt)
        key = (round(w, 9), -round(abs(float(x) - mid), 9), float(x))
        if key[:2] > best[:2]:
            best = key
    return best[2], best[0]


def need_per_volt(budget: Budget, corner: OtaCorner) -> float:
    """1 / (CHARGE_ERROR · Rs · I_step) at the corner (hand estimate): the gain each volt of swing needs.
    Rs and the step are the budget's at the corner's process and temperature; the step scales with VDD."""
    key = f"{corner.process}_{temp_tag(corner.temp)}"
    if key not in budget.rs_step:
        raise ValueError(f"the front-end budget has no Rs and DAC step at {key}")
    rs, step = budget.rs_step[key]
    return 1 / (CHARGE_ERROR * rs * step * corner.vdd / 1.8)


def boost_gain(tables: dict, corner: OtaCorner) -> float:
    """A booster's DC gain (hand estimate): (gm/gds)/2 of its input device at BOOSTER's L and gm/ID,
    VDS 0.3 V, at the corner (table figures)."""
    device, l, gm_id, _ = BOOSTER
    return at_gm_id(table_at(tables, device, corner), l, 0.3, gm_id, 0.0).gm_gds / 2


def booster_current(tables: dict, pair: Pair, casc: Cascodes, pp: PairPoint, f_ugf: float,
                    sides: tuple[str, ...] = ("n", "p")) -> float:
    """The boosters' current (A, hand estimate), one per cascode of `sides` on both halves: each
    reaches f_ugf into its cascode's gate (table Cgg), gm_b = 2π f_ugf Cgg, I = gm_b / (gm/ID) per
    branch, BOOSTER's branches each."""
    x_n, x_p = _nodes(pp)
    cn, cp = _cascode_ops(tables, pair, casc, pp, (x_n + x_p) / 2)
    gates = {"n": cn.cgg_w * casc.w_n, "p": cp.cgg_w * casc.w_p}
    _, _, gm_id, branches = BOOSTER
    return 2 * branches * sum(2 * math.pi * f_ugf * gates[s] / gm_id for s in sides)


@dataclass(frozen=True)
class GainRow:
    corner: OtaCorner
    gain_vcm: float       # V/V at VDD/2 (0 where a cascode is in triode there)
    window_vcm: float     # V, usable half-window about VDD/2
    centre: float         # V, the level with the widest usable window
    gain_centre: float    # V/V there
    window_centre: float  # V
    ft_n: float           # Hz, the cascodes' fT
    ft_p: float


def gain_rows(tables: dict, budget: Budget, pair: Pair, casc: Cascodes, corners: list[OtaCorner],
              boosted: tuple[str, ...] = ()) -> list[GainRow]:
    """Per corner: the gain at VDD/2 and at the level with the widest usable window, with the
    cascodes of `boosted` ("n", "p") gain-boosted (hand estimate)."""
    rows = []
    for c in corners:
        pp = pair_point(tables, budget, pair, c)
        a_b = boost_gain(tables, c) if boosted else 0.0
        boost = (a_b if "n" in boosted else 0.0, a_b if "p" in boosted else 0.0)
        curve = gain_curve(tables, pair, casc, pp, boost)
        k = need_per_volt(budget, c)
        centre, window = best_centre(curve, k)
        g_vcm = gain_at(tables, pair, casc, pp, c.vdd / 2, boost) or 0.0
        g_centre = gain_at(tables, pair, casc, pp, centre, boost) or 0.0
        ft_n, ft_p = cascode_ft(tables, pair, casc, pp)
        rows.append(GainRow(c, g_vcm, usable_window(curve, c.vdd / 2, k), centre, g_centre, window, ft_n, ft_p))
    return rows


def db(a: float) -> float:
    return 20 * math.log10(a) if a > 0 else -math.inf
