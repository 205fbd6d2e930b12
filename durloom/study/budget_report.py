"""Front-end budget report"""

from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

import jinja2

from durloom.study import budget
from durloom.study.budget import BudgetStudy
from durloom.study.report import TEMPLATES, si

__all__ = ["write_budget_report", "budget_summary"]

TEMPLATE = "frontend_budget.md.j2"
GENERATOR = "durloom.study.budget_report (python -m durloom.study.tempco); do not edit"


def _environment() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True, autoescape=False)
    env.filters.update(si=si, fmt=format)
    return env


def budget_summary(b: BudgetStudy) -> dict:
    return {
        "generated_by": GENERATOR,
        "command": b.command,
        "state": b.state,
        "date": b.date,
        "assumptions": asdict(b.assumptions),
        "densities_f_per_um2": b.densities,
        "limits": b.limits,
        "base": {"units": b.base_units, "current_tt27": b.current_tt27,
                 "corners": [asdict(c) for c in b.base]},
        "table": [asdict(r) for r in b.table],
        "choice": {"k": b.choice.k, "window": b.choice.window, "margins": b.choice.margins,
                   "tightest": b.choice.tightest, "met": b.choice.met, "asked": b.choice.asked,
                   "row": asdict(b.choice.row)},
        "chosen": {"units": b.chosen_units, "current_tt27": b.chosen_current_tt27,
                   "x": list(b.chosen_x), "resolution": b.chosen_resolution,
                   "resolution_corner": b.chosen_resolution_corner,
                   "remainder_tt27": b.limits["supply_current"] - b.chosen_current_tt27},
    }


def _write_plot(b: BudgetStudy, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(10, 4.2), dpi=110)
    colours = dict(zip(budget.WINDOWS, ("tab:red", "tab:blue", "tab:green")))
    for window in sorted({r.window for r in b.table}):
        rows = sorted((r for r in b.table if r.window == window), key=lambda r: r.k)
        ks = [r.k for r in rows]
        left.plot(ks, [r.i_total * 1e6 for r in rows], "o-", color=colours.get(window, "k"),
                  label=f"window ±{window:g} V")
        right.plot(ks, [r.resolution_ota * 1e3 for r in rows], "o-", color=colours.get(window, "k"),
                   label=f"OTA noise from gm, ±{window:g} V")
    rows = sorted((r for r in b.table if r.window == b.choice.window), key=lambda r: r.k)
    right.plot([r.k for r in rows], [r.resolution_paper * 1e3 for r in rows], "k--",
               label="paper's 30 % OTA allowance")
    current, resolution = b.limits["supply_current"] * 1e6, b.limits["resolution"] * 1e3
    left.axhline(current, color="k", lw=1)
    left.axhline(current * (1 - b.choice.asked), color="k", lw=1, ls=":")
    right.axhline(resolution, color="k", lw=1)
    right.axhline(resolution * (1 - b.choice.asked), color="k", lw=1, ls=":")
    for ax in (left, right):
        ax.axvline(b.choice.k, color="grey", lw=1, ls="-.")
        ax.set_xlabel("resistor scale k")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    left.set_ylabel("supply current at tt 27 °C, 1.8 V (µA)")
    left.set_ylim(0, 3 * current)
    right.set_ylabel("resolution, worst corner (mK rms)")
    left.set_title("bridge, DAC, OTA, CMFB and bias; limit and 10 % margin", fontsize=8)
    right.set_title(f"chosen k = {b.choice.k:g} (dash-dot); limit and 10 % margin", fontsize=8)
    fig.suptitle(f"Front-end budget, run {b.date}, {b.state}", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def write_budget_report(b: BudgetStudy, report: str | Path) -> dict:
    """Write frontend_budget.md, .json and .png into `report`; return the summary."""
    report = Path(report)
    report.mkdir(parents=True, exist_ok=True)
    data = budget_summary(b)
    text = _environment().get_template(TEMPLATE).render(b=b, data=data, windows=sorted({r.window for r in b.table}))
    (report / "frontend_budget.md").write_text(text)
    (report / "frontend_budget.json").write_text(json.dumps(data, indent=1) + "\n")
    _write_plot(b, report / "frontend_budget.png")
    return data
