"""Resistor study report."""

from __future__ import annotations

from pathlib import Path

import jinja2

from durloom import models
from durloom.study import bridge, conditions, design, devices, limits, screens
from durloom.study.analysis import Study
from durloom.study.devices import DEVICES, UNIT_STEP, on_grid
from durloom.study.paths import shown_path

__all__ = ["render_report", "signoff_repair_text", "all_repairs"]

TEMPLATES = Path(__file__).resolve().parent / "templates"
REPORT_TEMPLATE = "resistor_study.md.j2"
SIGNOFF_TEMPLATE = "resistor_study_signoff.md.j2"


# --- number formats, the template's filters ---------------------------------------------------------

def si(value: float, unit: str, digits: int = 4) -> str:
    if value is None:
        return "—"
    if value == 0:
        return f"0 {unit}"
    prefixes = [(1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "µ"), (1e-9, "n"), (1e-12, "p")]
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g} {prefix}{unit}"
    return f"{value:.{digits}g} {unit}"


def tc(value: float | None) -> str:
    return "—" if value is None else f"{value * 1e3:+.3f}e-3"


def tc2(value: float | None) -> str:
    return "—" if value is None else f"{value * 1e6:+.2f}e-6"


def pct_per_v(value: float) -> str:
    """A relative change per volt in %/V to 0.001 %; below that, 0 (no sign)."""
    return "0.000 %/V" if abs(value) < 5e-6 else f"{value * 100:+.3f} %/V"


def mk(value: float | None) -> str:
    return "—" if value is None else f"{value * 1e3:.3f}"


def limit_text(row: dict) -> str:
    """A one-sided row's limit as the specification writes it, e.g. '0.5 mK'."""
    return f"{row['max']:g} {row['unit']}"


def either(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " or " + names[-1]


def both(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def upper_first(text: str) -> str:
    return f"{text[0].upper()}{text[1:]}"


def line(text: str) -> str:
    """A block of the template as one line of the report: its lines stripped and joined by one
    space, blank ones dropped, and a newline after it."""
    return " ".join(part.strip() for part in text.split("\n") if part.strip()) + "\n"


def _environment() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
                             autoescape=False)
    env.filters.update(si=si, tc=tc, tc2=tc2, pct_per_v=pct_per_v, mk=mk, limit_text=limit_text, either=either,
                       both=both, upper_first=upper_first, line=line, fmt=format)
    env.globals.update(
        T_START=conditions.T_START, T_STOP=conditions.T_STOP, T_STEP=conditions.T_STEP,
        V_SWEEP=conditions.V_SWEEP, V_HIGH=conditions.V_HIGH, V_MID=conditions.V_MID, R_SENSE=conditions.R_SENSE,
        F_NOISE=conditions.F_NOISE, SECTIONS=conditions.SECTIONS, CARDS=conditions.CARDS,
        TC_TOLERANCE=screens.TC_TOLERANCE, TC_FLOOR=screens.TC_FLOOR, NOISE_TOLERANCE=screens.NOISE_TOLERANCE,
        CURRENT_TOLERANCE=screens.CURRENT_TOLERANCE, DAC_UNITS=design.DAC_UNITS, OTA_NOISE=design.OTA_NOISE,
        SINC2_BANDWIDTH=design.SINC2_BANDWIDTH, T_CONV=design.T_CONV, BIAS_MARGIN_UA=limits.BIAS_MARGIN_UA,
        GRID=devices.GRID, UNIT_STEP=devices.UNIT_STEP)
    return env


_ENV = _environment()


# --- the figures the words need ----------------------------------------------------------------------

def _row(study: Study, device: str, w: float) -> dict:
    return next(r for r in study.rows if r["device"] == device and r["w"] == w)


def _worst(figs: list):
    """The figure with the worst resolution (with the factors), among those that have one."""
    return max((f for f in figs if f.resolution is not None), key=lambda f: f.resolution)


def _noted(figs: list) -> tuple[list, list]:
    """The corner table's rows as (figure, mark) and its numbered notes, one per figure with a note."""
    rows, notes = [], []
    for f in figs:
        mark = ""
        if f.note:
            notes.append(f.note)
            mark = f" [{len(notes)}]"
        rows.append((f, mark))
    return rows, notes


def all_repairs(study: Study) -> bool:
    """Whether the run's decks took every repair of durloom.models (model_repairs.spice), or (a run
    from before the body repair) the diode repair alone."""
    return Path(study.repair).name == models.MODEL_REPAIRS_FILE


def _signoff_facts(study: Study) -> dict:
    """What the sign-off's benches take of the repair (durloom design note, sections 4 and 7).

    The devices that need a command bench are the bench rule's, durloom.models.NEEDS_REPAIR. This
    run's findings (a kit subcircuit that holds a diode the repair replaces, a body the run's repair
    replaces, or a TC or noise that disagrees with the card, screens a and b) explain them, and any
    difference between the two is said plainly.
    """
    held = set(study.repaired_devices)
    bodies = set(models.REPAIRED_BODIES) if all_repairs(study) else set()
    replaced = [d for d, dev in DEVICES.items() if dev.subckt in bodies]
    faults: dict[str, list[str]] = {}
    for r in study.rows:
        kinds = faults.setdefault(r["device"], [])
        for screen, kind in (("a", "TC"), ("b", "noise")):
            if not r["screens"][screen]["pass"] and kind not in kinds:
                kinds.append(kind)
    found = [d for d in DEVICES if d in held or d in replaced or faults.get(d)]
    must = [d for d, dev in DEVICES.items() if models.NEEDS_REPAIR.match(dev.subckt)]
    return {"must": must,
            "in_kit": [d for d in DEVICES if d in held],
            "in_body": replaced,
            "unrepaired": [f"{d}'s {' and '.join(faults[d])}" for d in DEVICES if faults.get(d)],
            "unlisted": [d for d in found if d not in must],
            "spare": [d for d in must if d not in found]}


def signoff_repair_text(study: Study) -> str:
    """The report's paragraph on what the sign-off takes of the repair (one line, no newline)."""
    return _ENV.get_template(SIGNOFF_TEMPLATE).render(**_signoff_facts(study)).rstrip("\n")


def _design(prop: dict, figs: dict) -> dict:
    """What the report says of one design (units and corner figures): its values, current, X
    ranges, worst resolution, DAC step and corner tables."""
    u = prop["units"]
    xs = {v: [f.x for f in figs[v]] for v in ("sim", "card", "split")}
    steps = [f.vdd / (design.DAC_UNITS * f.rdac) for f in figs["sim"] + figs["card"]]
    return {
        "prop": prop, "u": u, "rp": prop["rp"], "rn": prop["rn"], "rdac": prop["rdac"],
        "limit_x": design.DAC_UNITS / 2 - prop["margin"],
        "i_tt": next(f for f in figs["sim"] if f.corner == "tt_27"),
        "i_max": max(figs["sim"], key=lambda f: f.current),
        "worst": _worst(figs["sim"]),
        "x_range": {v: (min(x), max(x)) for v, x in xs.items()},
        "split_out": max(abs(x) for x in xs["split"]) > design.DAC_UNITS / 2,
        "x_in": max(abs(x) for x in xs["sim"] + xs["card"]) <= design.DAC_UNITS / 2 - prop["margin"] + 1e-9,
        "max_step": max(steps),
        "grid_ok": all(on_grid(u[k][d], UNIT_STEP) for k in ("rp", "rn") for d in ("w", "l")),
        "counts_even": all(u[k]["count"] % 2 == 0 for k in ("rp", "rn")),
        "tables": {v: _noted(figs[v]) for v in ("sim", "card", "split")},
    }


def _ties(study: Study) -> list[dict]:
    """The widths more extreme than the chosen one of the same device: each lies within
    design.TIE_BAND of it, and the choice went to the width listed first. `apart` is the part of
    the chosen TC1 by which the other is more extreme."""
    out = []
    for chosen, sign in ((study.positive, 1.0), (study.negative, -1.0)):
        for r in study.rows:
            tc1 = r["fits"]["tt"].tc1
            if r["device"] == chosen["device"] and r["w"] != chosen["w"] and sign * (tc1 - chosen["tc1"]) > 0:
                out.append({"device": r["device"], "w": r["w"], "tc1": tc1, "chosen_w": chosen["w"],
                            "apart": abs(tc1 - chosen["tc1"]) / abs(chosen["tc1"]),
                            "sense": "positive" if sign > 0 else "negative"})
    return out


def _as_kit(study: Study) -> dict | None:
    """Study.as_kit with each device's card TC1 about 27 °C (tt) and whether ngspice ran it flat."""
    if study.as_kit is None:
        return None
    devices = []
    for name, d in study.as_kit["devices"].items():
        card = next(r["cards"]["tt"] for r in study.rows if r["device"] == name)
        devices.append({**d, "device": name, "card_tc1": card.tc1_27, "flat": abs(d["tc1"]) <= screens.TC_FLOOR})
    return {**study.as_kit, "list": devices}


def _context(study: Study) -> dict:
    rows = study.rows
    pos, neg, prop = study.positive, study.negative, study.proposal
    row_p, row_n = _row(study, pos["device"], pos["w"]), _row(study, neg["device"], neg["w"])
    sup = study.supply
    b = sup["bridge"]
    mk_per_v = b["bridge"]["k_per_v"] * 1e3
    limit = max(abs(sup["limit"]["min"]), abs(sup["limit"]["max"]))
    base = _design(prop, study.figures["units"])
    drawn = _design(study.chosen, study.figures["chosen"]) if study.chosen is not None else None
    shown = drawn or base
    # R at the 0 V terminal with the kit's text against the repaired: a body the repair rewrites
    # moves by its TC (tens of %), any other stays within ppm.
    moved = [r for r in rows if r["kit_r_shift"] > 1e-6]
    as_kit = _as_kit(study)
    budget = study.limits["budget"]
    return {
        "study": study, "rows": rows, "pos": pos, "neg": neg, "prop": prop,
        "row_p": row_p, "row_n": row_n, "budget": budget,
        "res_limit": limit_text(study.limits["resolution"]),
        "res_max": study.limits["resolution"]["max"] * 1e-3,
        "json_path": shown_path(study.json_path), "runs": shown_path(Path(study.json_path).parent / "runs"),
        "repair_file": Path(study.repair).name,
        "all_repairs": all_repairs(study),
        # The analysis sets as_kit exactly when the run has the runs of the diode repair alone.
        "texts": len(conditions.CARDS) if study.as_kit is not None else len(conditions.CARDS) - 1,
        "n_temps": int((conditions.T_STOP - conditions.T_START) / conditions.T_STEP) + 1,
        "as_kit": as_kit,
        "xhigh_po": next((r for r in rows if r["device"] == "xhigh_po"), None),
        # The designs: the base (k = 1) and the one as drawn at the provisional k
        "base": base, "drawn": drawn, "shown": shown, "k": study.k,
        "remainder": budget["supply_max"] - drawn["i_tt"].current if drawn else None,
        "worst_target": _worst(study.figures["target"]["sim"]),
        "ties": _ties(study), "TIE_BAND": design.TIE_BAND,
        # Screens
        "noise_bad": [r for r in rows if not r["screens"]["b"]["pass"]],
        "noise_worst": max(abs(r["screens"]["b"]["ratio"] - 1) for r in rows),
        "kit_bad": [r for r in rows if not r["screens"]["d_kit"]["pass"]],
        "fixed_bad": [r for r in rows if not r["screens"]["d"]["pass"]],
        "worst_d": max(r["screens"]["d"]["worst"] for r in rows),
        # Bench, candidates, screens
        "p_max": max(conditions.V_SWEEP ** 2 / min(r["r27"].values()) for r in rows),
        "card_rows": [r for i, r in enumerate(rows) if r["device"] not in {q["device"] for q in rows[:i]}],
        "moved": moved,
        "kit_r_shift": max((r["kit_r_shift"] for r in rows if r["kit_r_shift"] <= 1e-6), default=0.0),
        "slopes": [sup["slopes"][f"{r['device']} w{r['w']:g}"] for r in rows],
        # Bias of the design shown
        "x_sweep": bridge.x_ratio(shown["rp"], shown["rn"], shown["rdac"], units=design.DAC_UNITS),
        "x_sump": bridge.x_ratio(shown["rp"] * row_p["bias_upper"], shown["rn"] * row_n["bias_lower"],
                                 shown["rdac"], units=design.DAC_UNITS),
        "x_sumn": bridge.x_ratio(shown["rp"] * row_p["bias_lower"], shown["rn"] * row_n["bias_upper"],
                                 shown["rdac"], units=design.DAC_UNITS),
        # Supply dependence
        "sup": sup, "terms": sup["terms"], "card_slopes": sup["card_slopes"], "b": b,
        "bc": sup["bridge_card"]["bridge"],
        "sl_p": sup["slopes"][f"{pos['device']} w{pos['w']:g}"],
        "sl_n": sup["slopes"][f"{neg['device']} w{neg['w']:g}"],
        "card_ratio": (1 + sup["terms"]["bv"] * conditions.V_HIGH / 2) / (1 + sup["terms"]["bv"] * conditions.V_HIGH),
        "mk_per_v": mk_per_v, "times": abs(mk_per_v) / limit,
        "times_card": abs(sup["bridge_card"]["bridge"]["k_per_v"]) * 1e3 / limit,
        **_signoff_facts(study),
    }


def render_report(study: Study, corners: list | None = None) -> str:
    """reports/resistor_study.md: the run, the candidates, the screens, the choice, the bridge.
    `corners` (the specification's) is not read: the figures carry their corners."""
    return _ENV.get_template(REPORT_TEMPLATE).render(**_context(study))
