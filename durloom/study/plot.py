"""reports/resistor_study.png: R(T)/R(27 °C) of every candidate at tt, and the negative resistor by
its card."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from durloom.study.analysis import Study
from durloom.study.conditions import T0, T_START, T_STOP
from durloom.study.devices import DEVICES

__all__ = ["write_plot"]


def write_plot(study: Study, path: str | Path) -> None:
    """The plot of the study's tt sweeps, each normalised to its R at 27 °C (the spline's)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(8, 5.5), dpi=110)
    colours = dict(zip(DEVICES, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")))
    for row in study.rows:
        sw = row["sweeps"]["tt"]
        r = np.array(sw.r) / row["r27"]["tt"]
        narrow = row["w"] == min(w for w, _ in DEVICES[row["device"]].rows)
        ax.plot(sw.temps, r, "-" if narrow else "--", marker="." if narrow else "x", markersize=5,
                color=colours[row["device"]], label=f"{row['device']} w={row['w']:g} µm")
    neg = next(r for r in study.rows if r["device"] == study.negative["device"] and r["w"] == study.negative["w"])
    card = neg["cards"]["tt"]
    t = np.linspace(T_START, T_STOP, 50)
    ax.plot(t, 1 + card.tc1_27 * (t - T0) + card.tc2_27 * (t - T0) ** 2, ":", color="k",
            label=f"{study.negative['device']} by its model card (not simulated)")
    ax.set_xlabel("temperature (°C)")
    ax.set_ylabel("R(T) / R(27 °C)")
    ax.set_title("Kit resistors in ngspice, tt, 0.1 V across, wells at 1.8 V, diode rs repaired "
                 "(both widths of a device overlap)\n"
                 f"{study.ngspice}, run {study.date}, {study.state}", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
