"""The resistor study's bench conditions, shared by the decks (durloom.study.sweeps), the analysis
and the report: the temperatures, the voltages, the model sections, the supply steps and the
diode cards. Nothing here reads a file."""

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
CARDS = ("repaired", "kit")   # the diode card: rs set to 0 by durloom.models, or the kit's as is


def vdd_tag(vdd: float) -> str:
    """The supply in tenths of a volt, as the decks name their nodes and values: 1.8 V -> '18'."""
    return f"{round(vdd * 10):d}"
