"""Input pair of the current-reuse OTA."""

from __future__ import annotations

import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

from durloom.study.gmid import W_FINGER, GmidError, Table
from durloom.study.gmid_lookup import OperatingPoint, at_gm_id, at_id_w, load_table
from durloom.study.ota_sizing_inputs import (SUPPLY_MARGIN, Budget, OtaCorner, ota_corners, read_budget,
                                             read_spec_corners)

__all__ = ["OtaCorner", "ota_corners", "Budget", "read_budget", "Pair", "PairPoint", "load_tables", "pair_point",
           "ugf", "size_pair", "Candidate", "best_candidate", "choose_pair", "quarter_w", "N_DEV", "P_DEV",
           "N_TAIL", "P_TAIL", "VDS_MARGIN", "UGF_CORNER", "SUPPLY_MARGIN", "read_spec_corners", "fingers", "table_at", "worst_ugf"]

N_DEV, P_DEV = "nfet_01v8", "pfet_01v8_lvt"     # the input pair (DR4)
N_TAIL, P_TAIL = "nfet_01v8", "pfet_01v8"        # the tails
TAIL_L = 1.0                 # µm
TAIL_GM_ID = 15.0            # S/A at tt 27 °C: V* near 0.13 V; at 18 S/A pfet_01v8 sits on its flat (30× the W)
VDS_MARGIN = 0.05            # V: each device's VDS is held this far above V* = 2/(gm/ID) (tracking bias)
UGF_CORNER = ("ss", 125.0)   # where the pair's gm/ID targets are read: hot, and high MIM density
SEARCH_L = (0.5, 1.0, 2.0)   # µm, the pairs' candidate lengths
SEARCH_GM_ID_N = (14.0, 15.0, 16.0, 17.0, 18.0)
SEARCH_GM_ID_P = (8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0)



def load_tables(folder: str | os.PathLike, devices=(N_DEV, P_DEV, N_TAIL, P_TAIL),
                corners: list[OtaCorner] | None = None) -> dict:
    """{(device, process, temp): Table} for every device at every corner's process and temperature."""
    keys = {(d, c.process, c.temp) for d in devices for c in (corners or [])} or {
        (d, p, t) for d in devices for p in ("tt", "ss", "ff") for t in (-55.0, 27.0, 125.0)}
    return {key: load_table(folder, *key) for key in sorted(keys)}


@dataclass(frozen=True)
class Pair:
    """One side's input devices: lengths (µm), finger counts of W_FINGER, and the current per side (A)."""

    l_n: float
    l_p: float
    nf_n: int
    nf_p: int
    i_side: float

    @property
    def w_n(self) -> float:
        return self.nf_n * W_FINGER

    @property
    def w_p(self) -> float:
        return self.nf_p * W_FINGER


@dataclass(frozen=True)
class PairPoint:
    corner: OtaCorner
    n: OperatingPoint          # table figures at the pair's density; vgs, vds, vsb in V
    p: OperatingPoint
    gm: float                  # S, gm_n + gm_p per side
    cgg: float                 # F, Cgg_n + Cgg_p per side
    c_load: float              # F, Cint at the corner's density + cgg
    ugf: float                 # Hz
    vds_tail_n: float          # V, VCM − VGS_n
    vsd_tail_p: float          # V, VDD − VCM − VSG_p


def table_at(tables: dict, device: str, corner: OtaCorner) -> Table:
    key = (device, corner.process, corner.temp)
    if key not in tables:
        raise GmidError(f"no table of {device} at {corner.process} {corner.temp:g} °C")
    return tables[key]


def _op_at(tables: dict, device: str, corner: OtaCorner, l: float, id_w: float, body_rail: bool) -> OperatingPoint:
    """A pair device at its density with VDS = V* + VDS_MARGIN and, for a body on its rail, VSB equal
    to its tail's VDS (VDD/2 − VGS), found by iteration. A crushed tail (VGS above VDD/2) reads at VSB 0."""
    t = table_at(tables, device, corner)
    vds, vsb = 0.25, 0.0
    op = None
    for _ in range(4):
        op = at_id_w(t, l, vds, id_w, vsb)
        vds = min(max(2 / op.gm_id + VDS_MARGIN, float(t.vds[0])), float(t.vds[-1]))
        vsb = max(corner.vdd / 2 - op.vgs, 0.0) if body_rail else 0.0
    return at_id_w(t, l, vds, id_w, vsb)


def ugf(gm: float, c_load: float) -> float:
    return gm / (2 * math.pi * c_load)


def pair_point(tables: dict, budget: Budget, pair: Pair, corner: OtaCorner) -> PairPoint:
    n = _op_at(tables, N_DEV, corner, pair.l_n, pair.i_side / pair.w_n, body_rail=True)
    p = _op_at(tables, P_DEV, corner, pair.l_p, pair.i_side / pair.w_p, body_rail=True)
    gm = n.gm_w * pair.w_n + p.gm_w * pair.w_p
    cgg = n.cgg_w * pair.w_n + p.cgg_w * pair.w_p
    c_load = budget.cint * budget.density[corner.cap] / budget.density["nom"] + cgg
    return PairPoint(corner, n, p, gm, cgg, c_load, ugf(gm, c_load), corner.vdd / 2 - n.vgs,
                     corner.vdd - corner.vdd / 2 - p.vgs)


def fingers(w: float) -> int:
    """Fingers of W_FINGER for a width w (µm), rounded up to a multiple of 4: the common-centroid
    pattern takes them in fours, and W ÷ 4 (the fault input_pair_quarter_w) stays whole fingers."""
    return 4 * max(1, math.ceil(w / W_FINGER / 4))


def worst_ugf(points: list[PairPoint]) -> PairPoint:
    """The point with the least UGF among the specification's corners (the stretch corner has no ugf row)."""
    spec = [p for p in points if not p.corner.stretch]
    if not spec:
        raise ValueError("no point at a corner of the specification")
    return min(spec, key=lambda p: p.ugf)


def size_pair(tables: dict, budget: Budget, corners: list[OtaCorner], l_n: float, l_p: float,
              gm_id_n: float, gm_id_p: float) -> Pair:
    """W from the gm/ID targets at UGF_CORNER (rounded up to whole fingers), then the current per side
    that puts the least UGF over `corners` at the target (8.8 MHz)."""
    ref = OtaCorner("ref", UGF_CORNER[0], UGF_CORNER[1], 1.8, "high", False)
    c_ref = budget.cint * budget.density["high"] / budget.density["nom"]
    gm_side = 2 * math.pi * budget.f_target * c_ref
    i_side = gm_side / (gm_id_n + gm_id_p)
    n = at_gm_id(table_at(tables, N_DEV, ref), l_n, 0.3, gm_id_n, 0.3)
    p = at_gm_id(table_at(tables, P_DEV, ref), l_p, 0.3, gm_id_p, 0.3)
    pair = Pair(l_n, l_p, fingers(i_side / n.id_w), fingers(i_side / p.id_w), i_side)
    for _ in range(8):
        worst = min(pair_point(tables, budget, pair, c).ugf for c in corners)
        scale = budget.f_target / worst
        pair = replace(pair, i_side=pair.i_side * scale)
        if abs(scale - 1) < 1e-4:
            return pair
    raise GmidError(f"the current per side for L {l_n:g}/{l_p:g} µm does not settle")


@dataclass(frozen=True)
class Candidate:
    l_n: float
    l_p: float
    gm_id_n: float
    gm_id_p: float
    pair: Pair | None
    i_ota: float          # A, 2 I per side (inf where the sizing failed)
    room: float           # V: VGS_n + VSG_p less 2 (V*_n + V*_p) and four margins, least over the corners
    note: str = ""


def best_candidate(candidates: list[Candidate], i_max: float) -> Candidate:
    """The candidate within the current with the most room; equal room goes to the smaller current.
    None within the current is an error."""
    fits = [c for c in candidates if c.pair is not None and c.i_ota <= i_max]
    if not fits:
        raise ValueError(f"no candidate sizing fits {i_max * 1e6:.2f} µA")
    return max(fits, key=lambda c: (round(c.room, 6), -c.i_ota))


def _room(pp: PairPoint) -> float:
    """The output window of the cascoded stage summed over both directions, at the best output CM:
    each side's VGS less its input's and its cascode's V* (the cascode at the pair's gm/ID) and margins."""
    return pp.n.vgs + pp.p.vgs - 4 / pp.n.gm_id - 4 / pp.p.gm_id - 4 * VDS_MARGIN


def choose_pair(tables: dict, budget: Budget, corners: list[OtaCorner]) -> tuple[Candidate, list[Candidate]]:
    """Every candidate of SEARCH_L × SEARCH_GM_ID_N × SEARCH_GM_ID_P sized at the 125 °C corners and
    judged at all `corners`; the best by best_candidate. Returns it (re-sized over all corners) and all."""
    hot = [c for c in corners if c.temp == max(x.temp for x in corners)]
    out = []
    for l_n in SEARCH_L:
        for l_p in [l for l in SEARCH_L if l >= 0.35]:
            for g_n in SEARCH_GM_ID_N:
                for g_p in SEARCH_GM_ID_P:
                    try:
                        pair = size_pair(tables, budget, hot, l_n, l_p, g_n, g_p)
                        room = min(_room(pair_point(tables, budget, pair, c)) for c in corners if not c.stretch)
                        out.append(Candidate(l_n, l_p, g_n, g_p, pair, 2 * pair.i_side, room))
                    except GmidError as exc:
                        out.append(Candidate(l_n, l_p, g_n, g_p, None, math.inf, -math.inf, str(exc)))
    best = best_candidate(out, budget.i_ota_max)
    pair = size_pair(tables, budget, corners, best.l_n, best.l_p, best.gm_id_n, best.gm_id_p)
    return replace(best, pair=pair, i_ota=2 * pair.i_side), out


def quarter_w(pair: Pair) -> Pair:
    """The fault input_pair_quarter_w: W ÷ 4 on both pairs at the same current, as nf ÷ 4 fingers of
    the same width (the tables' finger)."""
    if pair.nf_n % 4 or pair.nf_p % 4:
        raise ValueError(f"finger counts {pair.nf_n}, {pair.nf_p} are not multiples of 4: W ÷ 4 is not whole fingers")
    return replace(pair, nf_n=pair.nf_n // 4, nf_p=pair.nf_p // 4)
