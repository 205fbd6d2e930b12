"""Bench conditions of the resistor study."""

from __future__ import annotations

T0 = 27.0                    # °C, the reference of every simulated TC here
KELVIN = 273.15
T_START, T_STOP, T_STEP = -55.0, 125.0, 10.0
V_SWEEP = 0.1                # V across the resistor in the sweep
V_HIGH = 1.8                 # V, the highest voltage: wells and the bridge's VDD
V_MID = 0.9                  # V, the bridge's summing nodes (VDD/2)
R_SENSE = 1e3                # ohm
F_NOISE = 1e3                # Hz
SECTIONS = ("tt", "hh", "ll")
VDD_STEPS = (1.6, 1.8, 2.0)   # V: the specification's supply step (supply_sensitivity), and 1.8 V
# The model text each run reads: "repaired", every repair of durloom.models (the diode rs = 0, xhigh_po's
# body with its card's TC, noisy bodies); "diode", the diode repair only, so that ngspice reads the
# resistor bodies as the kit writes them; "kit", the kit's text as is (screen d's fault).
CARDS = ("repaired", "diode", "kit")


def vdd_tag(vdd: float) -> str:
    """The supply in tenths of a volt, as the decks name their nodes and values: 1.8 V -> '18'."""
    return f"{round(vdd * 10):d}"
