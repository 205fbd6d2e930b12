"""OTA sizing report."""

from __future__ import annotations

import datetime as _dt
import json
import math
from dataclasses import asdict
from pathlib import Path

import jinja2

from durloom.study import ota_sizing_pair as sz
from durloom.study import ota_sizing_gain as gn
from durloom.study.gmid import W_FINGER
from durloom.study.gmid_lookup import at_gm_id, at_id_w
from durloom.study.limits import spec_limit
from durloom.study.ota_sizing_inputs import read_signoff_current, with_signoff_current
from durloom.study.report import TEMPLATES

__all__ = ["size_ota", "render", "write_report", "saturated", "TEMPLATE", "GENERATOR"]

TEMPLATE = "ota_sizing.md.j2"
GENERATOR = "durloom.study.ota_sizing (python -m durloom.study.ota_sizing); do not edit"
TAIL_CORNER = ("tt", 27.0)
# The gain plans compared: plain cascodes, the PMOS cascodes boosted (the PMOS branch has the lower
# output resistance, r_branches_tt27), both boosted. PLAN is the one proposed.
PLANS = (("plain", ()), ("boost_p", ("p",)), ("boost_both", ("n", "p")))
PLAN = "boost_p"


def saturated(vds: float, vstar: float) -> bool:
    """A tail holds its current while its VDS is at least its V* = 2/(gm/ID) (hand rule)."""
    return vds >= vstar


def _tail(tables: dict, device: str, current: float, corners: list) -> dict:
    """A tail at TAIL_GM_ID at tt 27 °C carrying `current`; its V* at each corner at that density."""
    ref = sz.OtaCorner("ref", TAIL_CORNER[0], TAIL_CORNER[1], 1.8, "nom", False)
    op = at_gm_id(sz.table_at(tables, device, ref), sz.TAIL_L, 0.3, sz.TAIL_GM_ID, 0.0)
    nf = sz.fingers(current / op.id_w)
    rows = {}
    for c in corners:
        t = sz.table_at(tables, device, c)
        p = at_id_w(t, sz.TAIL_L, 0.3, current / (nf * W_FINGER), 0.0)
        rows[c.name] = {"vgs": p.vgs, "gm_id": p.gm_id, "vstar": 2 / p.gm_id}
    return {"device": device, "l": sz.TAIL_L, "nf": nf, "w": nf * W_FINGER, "current": current, "corners": rows}


def _point_record(pp: sz.PairPoint, pair: sz.Pair) -> dict:
    return {"corner": pp.corner.name, "vdd": pp.corner.vdd, "vgs_n": pp.n.vgs, "vsg_p": pp.p.vgs, "vds_n": pp.n.vds, "vsd_p": pp.p.vds,
            "vsb_n": pp.n.vsb, "vsb_p": pp.p.vsb, "gm_id_n": pp.n.gm_id, "gm_id_p": pp.p.gm_id,
            "gm_n": pp.n.gm_w * pair.w_n, "gm_p": pp.p.gm_w * pair.w_p, "gm": pp.gm, "cgg": pp.cgg,
            "c_load": pp.c_load, "ugf": pp.ugf, "vds_tail_n": pp.vds_tail_n, "vsd_tail_p": pp.vsd_tail_p,
            "gm_gds_n": pp.n.gm_gds, "gm_gds_p": pp.p.gm_gds}


def _gain_record(r: gn.GainRow) -> dict:
    return {"corner": r.corner.name, "gain_vcm_db": gn.db(r.gain_vcm), "window_vcm": r.window_vcm,
            "centre": r.centre, "gain_centre_db": gn.db(r.gain_centre), "window_centre": r.window_centre,
            "ft_n": r.ft_n, "ft_p": r.ft_p}


def size_ota(tables_dir: str, budget_path: str, spec: str, bridge_path: str, command: str = "",
             state: str = "") -> dict:
    """The whole sizing as one record (SI units), with the bridge and DAC current of the sign-off
    run that `bridge_path` (reports/bridge_rdac.json) holds."""
    index = Path(tables_dir) / "index.json"
    if not index.is_file():
        raise ValueError(f"{index} not found: the tables' run is unknown (make gmid writes it)")
    table_source = json.loads(index.read_text())
    grid = table_source.get("grids", {}).get(sz.N_DEV)
    if not isinstance(grid, dict) or not all(k in grid for k in ("l", "vsb", "vds", "vgs")):
        raise ValueError(f"{index}: no grid of {sz.N_DEV}")
    corners = sz.read_spec_corners(spec)
    signoff = read_signoff_current(bridge_path, spec)
    budget = with_signoff_current(sz.read_budget(budget_path), signoff)
    dc_gain = spec_limit(spec, "dc_gain", need=("min",))
    if dc_gain["unit"] != "dB":
        raise ValueError(f"{spec}: row dc_gain is in {dc_gain['unit']!r}, not dB")
    tables = sz.load_tables(tables_dir, corners=corners)
    best, candidates = sz.choose_pair(tables, budget, corners)
    pair = best.pair
    points = [sz.pair_point(tables, budget, pair, c) for c in corners]
    worst = sz.worst_ugf(points)
    quarter = sz.quarter_w(pair)
    q_points = [sz.pair_point(tables, budget, quarter, c) for c in corners if not c.stretch]
    q_worst = sz.worst_ugf(q_points)
    q_same = next(p for p in q_points if p.corner.name == worst.corner.name)

    # Cascode lengths: the longest whose fT keeps the phase-margin rule at every corner.
    options, fts = [], {}
    for l_c in gn.CASCODE_L:
        casc = gn.size_cascodes(tables, pair, l_c, l_c, best.gm_id_n, best.gm_id_p)
        ft = [gn.cascode_ft(tables, pair, casc, p) for p in points]
        fts[("n", l_c)], fts[("p", l_c)] = min(f[0] for f in ft), min(f[1] for f in ft)
        options.append({"l": l_c, "nf_n": casc.nf_n, "nf_p": casc.nf_p, "ft_n": fts[("n", l_c)],
                        "ft_p": fts[("p", l_c)]})
    l_n, l_p = gn.choose_cascode_l(fts, budget.f_target)
    casc = gn.size_cascodes(tables, pair, l_n, l_p, best.gm_id_n, best.gm_id_p)
    plans = {}
    for name, sides in PLANS:
        rows = gn.gain_rows(tables, budget, pair, casc, corners, boosted=sides)
        current = max(gn.booster_current(tables, pair, casc, p, budget.f_target, sides) for p in points) if sides else 0.0
        plans[name] = {"boosted": list(sides), "booster_current": current, "rows": [_gain_record(r) for r in rows]}
    longest = gn.size_cascodes(tables, pair, max(gn.CASCODE_L), max(gn.CASCODE_L), best.gm_id_n, best.gm_id_p)
    long_rows = gn.gain_rows(tables, budget, pair, longest, [c for c in corners if c.temp == 125.0])
    boost = {c.name: gn.db(gn.boost_gain(tables, c)) for c in corners}
    typical = next(p for p in points if p.corner.name == "tt_27")
    branch = gn.branch_point(tables, pair, casc, typical, typical.corner.vdd / 2)

    i_ota = 2 * pair.i_side
    tails = {"n": _tail(tables, sz.N_TAIL, i_ota, corners), "p": _tail(tables, sz.P_TAIL, i_ota, corners)}
    total = budget.bridge_dac + i_ota + budget.cmfb_bias
    for plan in plans.values():
        plan["total"] = total + plan["booster_current"]
        plan["margin"] = 1 - plan["total"] / budget.supply_max
    return {
        "generated_by": GENERATOR, "command": command, "state": state,
        "date": _dt.datetime.now().strftime("%Y-%m-%d %H:%M"),
        "tables": {**{k: table_source.get(k) for k in ("command", "state", "date", "ngspice", "wall_s", "jobs")},
                   "grid": grid, "runs": len(table_source.get("runs", []))},
        "budget": {**asdict(budget), "f_target": budget.f_target, "i_ota_max": budget.i_ota_max,
                   "remainder": budget.remainder,
                   "c_high": budget.cint * budget.density["high"] / budget.density["nom"]},
        "constants": {"vds_margin": sz.VDS_MARGIN, "ugf_corner": list(sz.UGF_CORNER), "search_l": list(sz.SEARCH_L),
                      "search_gm_id_n": list(sz.SEARCH_GM_ID_N), "search_gm_id_p": list(sz.SEARCH_GM_ID_P),
                      "supply_margin": sz.SUPPLY_MARGIN, "tail_gm_id": sz.TAIL_GM_ID, "tail_l": sz.TAIL_L,
                      "ft_factor": gn.FT_FACTOR, "charge_error": gn.CHARGE_ERROR, "booster": list(gn.BOOSTER),
                      "w_finger": W_FINGER},
        "limits": {"dc_gain_db": dc_gain["min"], "ugf": budget.f_ugf, "supply_current": budget.supply_max},
        "choice": {"l_n": best.l_n, "l_p": best.l_p, "gm_id_n": best.gm_id_n, "gm_id_p": best.gm_id_p,
                   "room": best.room, "candidates": len(candidates),
                   "within": sum(1 for c in candidates if c.pair is not None and c.i_ota <= budget.i_ota_max),
                   "failed": [{"l_n": c.l_n, "l_p": c.l_p, "gm_id_n": c.gm_id_n, "gm_id_p": c.gm_id_p, "note": c.note}
                              for c in candidates if c.pair is None]},
        "pair": {"n": {"device": sz.N_DEV, "l": pair.l_n, "nf": pair.nf_n, "w": pair.w_n},
                 "p": {"device": sz.P_DEV, "l": pair.l_p, "nf": pair.nf_p, "w": pair.w_p},
                 "i_side": pair.i_side, "i_ota": i_ota},
        "bridge_dac": {**asdict(signoff), "run": signoff.run},
        "currents": {"ota": i_ota, "cmfb_bias": budget.cmfb_bias, "bridge_dac": budget.bridge_dac, "total": total,
                     "margin": 1 - total / budget.supply_max},
        "points": [{**_point_record(p, pair),
                    "tails_saturated": saturated(p.vds_tail_n, tails["n"]["corners"][p.corner.name]["vstar"])
                    and saturated(p.vsd_tail_p, tails["p"]["corners"][p.corner.name]["vstar"])} for p in points],
        "worst_ugf": {"corner": worst.corner.name, "ugf": worst.ugf},
        "quarter_w": {"n_nf": quarter.nf_n, "p_nf": quarter.nf_p, "corner": q_same.corner.name,
                      "gm": q_same.gm, "cgg": q_same.cgg, "ugf": q_same.ugf,
                      "gm_drop": 1 - q_same.gm / worst.gm, "ugf_drop": 1 - q_same.ugf / worst.ugf,
                      "worst_corner": q_worst.corner.name, "worst_ugf": q_worst.ugf,
                      "caught": q_worst.ugf < budget.f_ugf,
                      "points": [_point_record(p, quarter) for p in q_points]},
        "tails": tails,
        "cascodes": {"device_n": gn.N_CASC, "device_p": gn.P_CASC, "l_n": casc.l_n, "l_p": casc.l_p,
                     "nf_n": casc.nf_n, "nf_p": casc.nf_p, "w_n": casc.w_n, "w_p": casc.w_p, "options": options},
        "plans": plans, "plan": PLAN, "branch_tt27": branch,
        "r_branches_tt27": [branch["r_n"], branch["r_p"]] if branch else None,
        "gain_longest": {"l": max(gn.CASCODE_L), "nf_n": longest.nf_n, "nf_p": longest.nf_p,
                         "rows": [_gain_record(r) for r in long_rows]},
        "boost_db": boost,
    }


def _env() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True, autoescape=False)
    env.filters.update(fmt=format, db=lambda v: "triode" if v is None or not math.isfinite(v) else f"{v:.1f}")
    return env


def render(record: dict) -> str:
    by_name = {p["corner"]: p for p in record["points"]}
    return _env().get_template(TEMPLATE).render(r=record, by_name=by_name, dumps=json.dumps)


def _finite(value):
    if isinstance(value, float) and not math.isfinite(value):
        return None
    if isinstance(value, dict):
        return {k: _finite(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_finite(v) for v in value]
    return value


def write_report(record: dict, folder: str) -> tuple[Path, Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = _finite(record)
    md, js = folder / "ota_sizing.md", folder / "ota_sizing.json"
    md.write_text(render(record))
    js.write_text(json.dumps(record, indent=1) + "\n")
    return md, js
