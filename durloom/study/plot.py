"""Resistor study plot."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from durloom.study import bridge
from durloom.study.analysis import Study, curve_of
from durloom.study.conditions import SECTIONS, T0, T_START, T_STOP
from durloom.study.design import DAC_UNITS
from durloom.study.devices import DEVICES
from durloom.study.fits import ratio_at
from durloom.study.report import all_repairs

__all__ = ["plot_figure", "write_plot"]

SECTION_COLOURS = {"tt": "tab:green", "hh": "tab:red", "ll": "tab:blue"}


def _row(study: Study, chosen: dict) -> dict:
    return next(r for r in study.rows if r["device"] == chosen["device"] and r["w"] == chosen["w"])


def _drawn(study: Study) -> tuple[dict, dict, str]:
    """The design the right panel shows: (values and units, sim corner figures, its name)."""
    if study.chosen is not None:
        return study.chosen, study.figures["chosen"]["sim"], f"as drawn, k = {study.k:g}"
    return study.proposal, study.figures["units"]["sim"], "base design, k = 1"


def x_curves(study: Study, temps) -> dict:
    """X at `temps` (°C) of the design the plot shows, per section, both resistors in that section,
    from the sweeps (simulated TCs): {section: array}."""
    design, _, _ = _drawn(study)
    cp, cn = curve_of(_row(study, study.positive)), curve_of(_row(study, study.negative))
    return {s: np.array([bridge.x_ratio(design["rp"] * ratio_at(cp, s, t), design["rn"] * ratio_at(cn, s, t),
                                        design["rdac"] * ratio_at(cn, s, t), units=DAC_UNITS) for t in temps])
            for s in SECTIONS}


def plot_figure(study: Study):
    """The study's figure (matplotlib, Agg); write_plot saves it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(13, 5.5), dpi=110)
    colours = dict(zip(DEVICES, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")))
    chosen = {(study.positive["device"], study.positive["w"]), (study.negative["device"], study.negative["w"])}
    for row in study.rows:
        sw = row["sweeps"]["tt"]
        r = np.array(sw.r) / row["r27"]["tt"]
        first = row["w"] == DEVICES[row["device"]].rows[0][0]
        mine = (row["device"], row["w"]) in chosen
        label = f"{row['device']} w={row['w']:g} µm" + (" (chosen)" if mine else "")
        left.plot(sw.temps, r, "-" if first else "--", marker="." if first else "x", markersize=5,
                  lw=3.0 if mine else 1.0, color=colours[row["device"]], label=label, zorder=3 if mine else 2)
    neg = _row(study, study.negative)
    card = neg["cards"]["tt"]
    t = np.linspace(T_START, T_STOP, 50)
    left.plot(t, 1 + card.tc1_27 * (t - T0) + card.tc2_27 * (t - T0) ** 2, ":", color="k", lw=1.5, zorder=4,
              label=f"{study.negative['device']} by its model card (tt)")
    left.set_xlabel("temperature (°C)")
    left.set_ylabel("R(T) / R(27 °C)")
    left.set_title("Candidates at tt, 0.1 V across, wells at 1.8 V (both widths of a device overlap)", fontsize=8)
    left.legend(fontsize=7, ncol=2)

    design, figs, name = _drawn(study)
    u = design["units"]
    temps = np.linspace(T_START, T_STOP, 91)
    for section, x in x_curves(study, temps).items():
        right.plot(temps, x, "-", color=SECTION_COLOURS[section], label=f"{section} (both resistors)")
    right.scatter([f.temp for f in figs], [f.x for f in figs], s=36, zorder=5, edgecolors="k",
                  c=[SECTION_COLOURS[f.section_p] for f in figs],
                  label="the specification's ten corners (X does not depend on VDD)")
    limit = DAC_UNITS / 2 - design["margin"]
    for sign in (1, -1):
        right.axhline(sign * DAC_UNITS / 2, color="k", lw=1.2,
                      label=f"DAC range ±{DAC_UNITS / 2:g}" if sign > 0 else None)
        right.axhline(sign * limit, color="k", lw=1.0, ls="--",
                      label=f"design limit ±{limit:g}" if sign > 0 else None)
    right.set_ylim(-DAC_UNITS / 2 - 0.6, DAC_UNITS / 2 + 0.6)
    right.set_xlabel("temperature (°C)")
    right.set_ylabel("X, the DAC's balancing point (units)")
    right.set_title(f"X(T), {name}: Rp {u['rp']['count']} × {u['rp']['device']}, Rn {u['rn']['count']} × "
                    f"{u['rn']['device']}, DAC unit {u['dac_unit']['count']} × Rn's unit; simulated TCs",
                    fontsize=8)
    right.legend(fontsize=7, loc="upper left")
    for ax in (left, right):
        ax.grid(True, alpha=0.3)
    models = "every model repair in force" if all_repairs(study) else "the diode repair only (no body repair)"
    fig.suptitle(f"Resistor study: {study.ngspice}, {models}; run {study.date}, commit {study.state}", fontsize=9)
    fig.tight_layout()
    return fig


def write_plot(study: Study, path: str | Path) -> None:
    """Write the study's figure to `path` (PNG)."""
    import matplotlib.pyplot as plt

    fig = plot_figure(study)
    fig.savefig(path)
    plt.close(fig)
