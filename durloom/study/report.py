"""reports/resistor_study.md, written from the jinja2 template templates/resistor_study.md.j2.

The words are the template's; this module picks the figures out of the Study record (the worst
corner, the ranges of X, the rows that fail a screen, what the sign-off takes of the repair) and
gives the template the number formats as filters: si (engineering prefixes), tc, tc2, mk,
pct_per_v, limit_text, fmt (a Python format spec) and line (a block of the template as one line of
the report, its lines joined by single spaces).
"""

from __future__ import annotations

from pathlib import Path

import jinja2

from durloom import models
from durloom.study import bridge, conditions, design, devices, limits, screens
from durloom.study.analysis import Study
from durloom.study.devices import DEVICES, UNIT_STEP, on_grid
from durloom.study.paths import shown_path

__all__ = ["render_report", "signoff_repair_text"]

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


def _signoff_facts(study: Study) -> dict:
    """What the sign-off's benches take of the repair (durloom design note, sections 4 and 7).

    The devices that need a command bench are the bench rule's, durloom.models.NEEDS_REPAIR. This
    run's findings (a kit subcircuit that holds a diode the repair replaces, or a TC or noise that
    disagrees with the card, screens a and b) explain them, and any difference between the two is
    said plainly.
    """
    held = set(study.repaired_devices)
    faults: dict[str, list[str]] = {}
    for r in study.rows:
        kinds = faults.setdefault(r["device"], [])
        for screen, kind in (("a", "TC"), ("b", "noise")):
            if not r["screens"][screen]["pass"] and kind not in kinds:
                kinds.append(kind)
    found = [d for d in DEVICES if d in held or faults.get(d)]
    must = [d for d, dev in DEVICES.items() if models.NEEDS_REPAIR.match(dev.subckt)]
    return {"must": must,
            "in_kit": [d for d in DEVICES if d in held],
            "unrepaired": [f"{d}'s {' and '.join(faults[d])}" for d in DEVICES if faults.get(d)],
            "unlisted": [d for d in found if d not in must],
            "spare": [d for d in must if d not in found]}


def signoff_repair_text(study: Study) -> str:
    """The report's paragraph on what the sign-off takes of the repair (one line, no newline)."""
    return _ENV.get_template(SIGNOFF_TEMPLATE).render(**_signoff_facts(study)).rstrip("\n")


def _context(study: Study) -> dict:
    rows = study.rows
    pos, neg, prop = study.positive, study.negative, study.proposal
    units, target = study.figures["units"], study.figures["target"]
    row_p, row_n = _row(study, pos["device"], pos["w"]), _row(study, neg["device"], neg["w"])
    sup = study.supply
    xs = {v: [f.x for f in units[v]] for v in ("sim", "card", "split")}
    steps = [f.vdd / (design.DAC_UNITS * f.rdac) for f in units["sim"] + units["card"]]
    b = sup["bridge"]
    mk_per_v = b["bridge"]["k_per_v"] * 1e3
    limit = max(abs(sup["limit"]["min"]), abs(sup["limit"]["max"]))
    u = prop["units"]
    return {
        "study": study, "rows": rows, "pos": pos, "neg": neg, "prop": prop, "u": u,
        "row_p": row_p, "row_n": row_n, "budget": study.limits["budget"],
        "res_limit": limit_text(study.limits["resolution"]),
        "json_path": shown_path(study.json_path), "runs": shown_path(Path(study.json_path).parent / "runs"),
        "repair_file": Path(study.repair).name,
        "n_temps": int((conditions.T_STOP - conditions.T_START) / conditions.T_STEP) + 1,
        # Summary
        "worst": _worst(units["sim"]), "worst_target": _worst(target["sim"]),
        "i_tt": next(f for f in units["sim"] if f.corner == "tt_27"),
        "i_max": max(units["sim"], key=lambda f: f.current),
        "x_range": {v: (min(x), max(x)) for v, x in xs.items()},
        "split_out": max(abs(x) for x in xs["split"]) > design.DAC_UNITS / 2,
        "noiseless": sorted({r["device"] for r in rows if not r["screens"]["b"]["pass"]}),
        "kit_bad": [r for r in rows if not r["screens"]["d_kit"]["pass"]],
        "fixed_bad": [r for r in rows if not r["screens"]["d"]["pass"]],
        "worst_d": max(r["screens"]["d"]["worst"] for r in rows),
        # Bench, candidates, screens
        "p_max": max(conditions.V_SWEEP ** 2 / min(r["r27"].values()) for r in rows),
        "card_rows": [r for i, r in enumerate(rows) if r["device"] not in {q["device"] for q in rows[:i]}],
        "kit_r_shift": max(r["kit_r_shift"] for r in rows),
        "slopes": [sup["slopes"][f"{r['device']} w{r['w']:g}"] for r in rows],
        # Proposed bridge
        "grid_ok": all(on_grid(u[k][d], UNIT_STEP) for k in ("rp", "rn") for d in ("w", "l")),
        "max_step": max(steps),
        "x_sweep": bridge.x_ratio(prop["rp"], prop["rn"], prop["rdac"], units=design.DAC_UNITS),
        "x_sump": bridge.x_ratio(prop["rp"] * row_p["bias_upper"], prop["rn"] * row_n["bias_lower"], prop["rdac"],
                                 units=design.DAC_UNITS),
        "x_sumn": bridge.x_ratio(prop["rp"] * row_p["bias_lower"], prop["rn"] * row_n["bias_upper"], prop["rdac"],
                                 units=design.DAC_UNITS),
        "tables": {v: _noted(units[v]) for v in ("sim", "card", "split")},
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
