"""Analysis of the study's sweeps."""

from __future__ import annotations

import os
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

from durloom import spice
from durloom.study import budget as front_budget
from durloom.study import bridge as equations
from durloom.study.cards import VoltageTerms, card_tc, repaired_devices, voltage_terms
from durloom.study.conditions import KELVIN, SECTIONS, T0, V_HIGH, VDD_STEPS, vdd_tag
from durloom.study.design import Candidate, choose, evaluate_design, propose, scaled
from durloom.study.devices import DEVICES
from durloom.study.fits import Curve, fit_tc
from durloom.study.limits import CurrentBudget, budget_limits, current_budget, spec_corners, study_limits
from durloom.study.paths import shown_path
from durloom.study.screens import rel, screens
from durloom.study.supply import arm_slopes, card_arm_slopes, supply_sensitivity

__all__ = ["Inputs", "read_inputs", "Study", "analyse", "curve_of", "summary", "jsonable"]


@dataclass(frozen=True)
class Inputs:
    """What the analysis reads besides the sweeps, all read before any run: the specification's
    corners, rows and current budget, and the kit's cards."""

    corners: list                  # durloom.study.limits.Corner, the specification's
    budget: CurrentBudget
    limits: dict                   # the specification's rows used here, and the budget (as a dict)
    terms: VoltageTerms            # iso_pw's av and bv
    repaired: tuple                # devices whose kit subcircuit holds a diode the repair replaces
    cards: dict                    # device -> {section: durloom.study.cards.CardTc}
    library: str                   # the kit's model library as the report prints it ($PDK_ROOT/...)
    caps: dict = field(default_factory=dict)        # corner -> MIM section (low, nom, high)
    densities: dict = field(default_factory=dict)   # MIM density per section, F/µm², the kit's
    budget_limits: dict = field(default_factory=dict)   # SI: resolution, supply_current, area, ugf


def read_inputs(spec: str | os.PathLike, root: str | os.PathLike | None = None,
                kit: str = "sky130A") -> Inputs:
    """The kit's library, the specification's corners, limits and budget, iso_pw's voltage terms,
    the devices that hold the repaired diodes and every device's card TC. A wrong kit or a missing
    or garbled row of the specification stops here, before any run."""
    libs = {s: spice.model_library(s, root, kit) for s in SECTIONS}
    kit_root = spice.pdk_root(root)
    corners = spec_corners(spec)
    budget = current_budget(spec)
    limits = study_limits(spec)
    terms = voltage_terms(root, kit)
    repaired = repaired_devices(root, kit)
    cards = {name: {s: card_tc(name, s, root, kit) for s in SECTIONS} for name in DEVICES}
    return Inputs(corners=corners, budget=budget, limits=limits, terms=terms, repaired=repaired, cards=cards,
                  library=shown_path(libs["tt"], kit_root), caps={c.name: c.cap for c in corners},
                  densities=front_budget.mim_densities(root, kit), budget_limits=budget_limits(spec))


@dataclass
class Study:
    """Everything the study found; `rows` by device and width."""

    command: str
    state: str
    date: str
    ngspice: str
    library: str
    rows: list = field(default_factory=list)
    positive: dict | None = None
    negative: dict | None = None
    proposal: dict | None = None
    figures: dict | None = None
    alternative: dict | None = None
    supply: dict | None = None
    limits: dict | None = None        # the specification's rows used here, and the current budget
    repaired_devices: tuple = ()      # devices whose kit subcircuit holds a diode the repair replaces
    repair: str = ""
    k: float | None = None            # the provisional resistor scale (durloom.study.budget)
    chosen: dict | None = None        # the base design times k, in units for layout
    budget: object | None = None      # durloom.study.budget.BudgetStudy
    as_kit: dict | None = None        # ngspice reading the resistor bodies as the kit writes them
    json_path: str = ""
    report_path: str = ""
    plot_path: str = ""


def curve_of(row: dict) -> Curve:
    """A study row's R(T) per section normalised to R(tt, 27 °C), with its fits and cards."""
    sweeps = row["sweeps"]
    r27_tt = row["r27"]["tt"]
    return Curve(row["device"], row["w"], row["l"], r27_tt, sweeps["tt"].temps,
                 {s: tuple(np.array(sw.r) / r27_tt) for s, sw in sweeps.items()},
                 row["fits"], row["cards"])


def _row(name: str, w: float, l: float, sweeps: dict, kit_sweeps: dict, cards: dict) -> dict:
    """One device and width: fits, R at 27 °C, the arms' bias, the screens."""
    fits = {s: fit_tc(sw.temps, sw.r) for s, sw in sweeps.items()}
    op = sweeps["tt"].op
    vdd_bias = {f"{v:g}": {"upper": v / 2 / op[f"i_u{vdd_tag(v)}"] / op["r27_ret"],
                           "lower": v / 2 / op[f"i_l{vdd_tag(v)}"] / op["r27_ret"]}
                for v in VDD_STEPS}
    row = {"device": name, "w": w, "l": l, "fits": fits, "cards": cards,
           "r27": {s: float(CubicSpline(sw.temps, sw.r)(T0)) for s, sw in sweeps.items()},
           "bias_upper": vdd_bias[f"{V_HIGH:g}"]["upper"],
           "bias_lower": vdd_bias[f"{V_HIGH:g}"]["lower"],
           "vdd_bias": vdd_bias,
           "body_current": op["i_body"],
           "kit_r_shift": max(max(rel(a, b) for a, b in zip(kit_sweeps[s].r, sweeps[s].r))
                              for s in SECTIONS),
           "warnings": sorted({wn for sw in sweeps.values() for wn in sw.warnings}),
           "sweeps": sweeps}
    row["screens"] = screens(row, sweeps, cards["tt"], kit_sweeps)
    return row


def analyse(results: dict, inputs: Inputs, *, command: str, state: str, date: str, ngspice: str,
            repair: str | os.PathLike) -> Study:
    """The study from its sweeps: `results` maps each task of durloom.study.sweeps.study_tasks,
    (device, w, l, section, card), to its Sweep. The rest names the run (command, commit state,
    date, ngspice's version, the repair file) for the report."""
    study = Study(command=command, state=state, date=date, ngspice=ngspice, library=inputs.library,
                  repair=str(repair), limits=inputs.limits, repaired_devices=inputs.repaired)
    curves = {}
    for name, dev in DEVICES.items():
        for (w, l) in dev.rows:
            sweeps = {s: results[(name, w, l, s, "repaired")] for s in SECTIONS}
            kit_sweeps = {s: results[(name, w, l, s, "kit")] for s in SECTIONS}
            row = _row(name, w, l, sweeps, kit_sweeps, inputs.cards[name])
            study.rows.append(row)
            curves[(name, w)] = curve_of(row)
    pos, neg = choose(Candidate(r["device"], r["w"], r["l"], r["fits"]["tt"].tc1) for r in study.rows)
    study.positive, study.negative = asdict(pos), asdict(neg)
    cp, cn = curves[(pos.device, pos.w)], curves[(neg.device, neg.w)]
    corners = inputs.corners
    proposal = propose(cp, cn, corners, inputs.budget.target)
    study.proposal = asdict(proposal)
    study.figures = {
        "target": evaluate_design(proposal.rp_target, proposal.rn_target, proposal.rdac_target, cp, cn, corners),
        "units": evaluate_design(proposal.rp, proposal.rn, proposal.rdac, cp, cn, corners),
    }
    row_p = next(r for r in study.rows if r["device"] == pos.device and r["w"] == pos.w)
    row_n = next(r for r in study.rows if r["device"] == neg.device and r["w"] == neg.w)
    study.supply = {"bridge": supply_sensitivity(proposal.rp, proposal.rn, proposal.rdac, row_p, row_n, cp, cn),
                    "bridge_card": supply_sensitivity(proposal.rp, proposal.rn, proposal.rdac, row_p, row_n, cp, cn,
                                                      "card"),
                    "slopes": {f"{r['device']} w{r['w']:g}": arm_slopes(r) for r in study.rows},
                    "terms": asdict(inputs.terms),
                    "card_slopes": card_arm_slopes(inputs.terms, V_HIGH),
                    "limit": inputs.limits["supply_sensitivity"]}
    # If the chosen positive resistor misreads its current (screen d), the bridge with the most
    # positive candidate that reads true, for comparison.
    if not row_p["screens"]["d"]["pass"]:
        true_rows = [r for r in study.rows if r["screens"]["d"]["pass"] and r["fits"]["tt"].tc1 > 0]
        if true_rows:
            best = max(true_rows, key=lambda r: r["fits"]["tt"].tc1)
            ca = curves[(best["device"], best["w"])]
            try:
                alt = propose(ca, cn, corners, inputs.budget.target)
                figs = evaluate_design(alt.rp, alt.rn, alt.rdac, ca, cn, corners)
                worst = max((f for f in figs["sim"] if f.resolution is not None), key=lambda f: f.resolution)
                study.alternative = {"device": best["device"], "w": best["w"], "tc1": best["fits"]["tt"].tc1,
                                     "proposal": asdict(alt), "worst": asdict(worst)}
            except ValueError as exc:
                study.alternative = {"device": best["device"], "w": best["w"],
                                     "tc1": best["fits"]["tt"].tc1, "error": str(exc)}
    if any(key[4] == "diode" for key in results):
        study.as_kit = _as_kit(results, inputs, pos, neg)
    if inputs.densities:
        _size_for_budget(study, inputs, cp, cn, proposal)
    return study


def _size_for_budget(study: Study, inputs: Inputs, cp: Curve, cn: Curve, proposal) -> None:
    """The budget table against k (durloom.study.budget) from the base design's simulated corners,
    the provisional k, and the base design times k in units for layout."""
    figs = study.figures["units"]["sim"]
    base = [front_budget.CornerValues(f.corner, f.temp, f.vdd, inputs.caps[f.corner], f.rp, f.rn, f.rdac,
                                      f.resolution_bridge)
            for f in figs if f.resolution_bridge is not None]
    if len(base) != len(figs):
        raise ValueError("the base design has no resolution at a corner: "
                         + "; ".join(f"{f.corner}: {f.note}" for f in figs if f.resolution_bridge is None))
    current = next(f.current for f in figs if f.corner == "tt_27")
    assumptions = front_budget.Assumptions(f_ugf=inputs.budget_limits["ugf"])
    units = proposal.units
    table = front_budget.budget_table(base, current, units, inputs.densities, assumptions)
    choice = front_budget.choose_k(base, current, units, inputs.densities, inputs.budget_limits, assumptions)
    chosen = scaled(proposal, choice.k, cp, cn, inputs.corners)
    study.k = choice.k
    study.chosen = asdict(chosen)
    study.figures["chosen"] = evaluate_design(chosen.rp, chosen.rn, chosen.rdac, cp, cn, inputs.corners)
    sim = study.figures["chosen"]["sim"]
    worst = max((f for f in sim if f.resolution is not None), key=lambda f: (f.resolution, f.corner))
    xs = [f.x for f in sim]
    study.budget = front_budget.BudgetStudy(
        command=study.command, state=study.state, date=study.date, base_units=units, base=base,
        current_tt27=current, densities=inputs.densities, assumptions=assumptions,
        limits=inputs.budget_limits, table=table, choice=choice, chosen_units=chosen.units,
        chosen_current_tt27=next(f.current for f in sim if f.corner == "tt_27"),
        chosen_x=(min(xs), max(xs)), chosen_resolution=worst.resolution, chosen_resolution_corner=worst.corner)


def _as_kit(results: dict, inputs: Inputs, pos: Candidate, neg: Candidate) -> dict:
    """The one figure of ngspice reading the resistor bodies as the kit writes them (the diode
    repair only): the pair's simulated TC1 and noise, and the base design's worst resolution."""
    curves, out = {}, {"devices": {}}
    for cand in (pos, neg):
        sweeps = {s: results[(cand.device, cand.w, cand.l, s, "diode")] for s in SECTIONS}
        fits = {s: fit_tc(sw.temps, sw.r) for s, sw in sweeps.items()}
        r27 = float(CubicSpline(sweeps["tt"].temps, sweeps["tt"].r)(T0))
        row = {"device": cand.device, "w": cand.w, "l": cand.l, "sweeps": sweeps, "fits": fits,
               "cards": inputs.cards[cand.device], "r27": {"tt": r27}}
        curves[cand.device] = curve_of(row)
        noise = sweeps["tt"].noise
        thermal = (4 * equations.BOLTZMANN * (T0 + KELVIN) / r27) ** 0.5
        out["devices"][cand.device] = {"w": cand.w, "tc1": fits["tt"].tc1, "tc2": fits["tt"].tc2,
                                       "noise_ratio": None if noise is None else noise / thermal}
    try:
        base = propose(curves[pos.device], curves[neg.device], inputs.corners, inputs.budget.target)
        figs = evaluate_design(base.rp, base.rn, base.rdac, curves[pos.device], curves[neg.device], inputs.corners)
        worst = max((f for f in figs["sim"] if f.resolution is not None), key=lambda f: (f.resolution, f.corner))
        out.update(worst_resolution=worst.resolution, corner=worst.corner, current=next(
            f.current for f in figs["sim"] if f.corner == "tt_27"))
    except ValueError as exc:
        out.update(worst_resolution=None, corner=None, error=str(exc))
    return out


def summary(study: Study) -> dict:
    """The part of the study that the sizing tests and the bridge's schematic read: the pair, the
    scale k, the units as drawn (the base design times k) and every corner's X, resolution and
    current in the three versions (simulated TCs, the card's TC for the negative resistor, the two
    types spread apart); the same for the base design (k = 1); and the figure of ngspice reading the
    resistor bodies as the kit writes them."""
    keep = ("corner", "version", "section_p", "section_n", "temp", "vdd", "rp", "rn", "rdac", "x",
            "resolution", "current", "note")
    figures = jsonable(study.figures) or {}

    def rows(name: str) -> dict:
        return {version: [{key: row[key] for key in keep} for row in rows]
                for version, rows in figures.get(name, {}).items()}

    return {
        "generated_by": "durloom.study.tempco (python -m durloom.study.tempco); do not edit",
        "command": study.command, "state": study.state, "date": study.date, "ngspice": study.ngspice,
        "positive": jsonable(study.positive), "negative": jsonable(study.negative),
        "k": study.k,
        "units": jsonable(study.chosen["units"]) if study.chosen else None,
        "figures": rows("chosen"),
        "base": {"units": jsonable(study.proposal["units"]) if study.proposal else None,
                 "figures": rows("units")},
        "as_kit": jsonable({k: v for k, v in (study.as_kit or {}).items()}) or None,
        "fits": _pair_fits(study),
    }


def _pair_fits(study: Study) -> dict | None:
    """The chosen pair's fitted TC1 and TC2 (about 27 °C) per section, for the benches' checks."""
    if not study.positive or not study.negative:
        return None
    out = {}
    for role, cand in (("positive", study.positive), ("negative", study.negative)):
        row = next(r for r in study.rows if r["device"] == cand["device"] and r["w"] == cand["w"])
        out[role] = {s: {"tc1": f.tc1, "tc2": f.tc2, "t0": f.t0} for s, f in row["fits"].items()}
    return out


def jsonable(obj):
    """obj with dataclasses as dicts, tuples as lists and numpy scalars as Python numbers (for json)."""
    if hasattr(obj, "__dataclass_fields__"):
        return jsonable(asdict(obj))
    if isinstance(obj, dict):
        return {str(k): jsonable(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [jsonable(v) for v in obj]
    if isinstance(obj, (np.floating, np.integer)):
        return obj.item()
    return obj
