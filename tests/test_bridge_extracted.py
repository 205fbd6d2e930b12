"""The bridge after extraction against its schematic (a second simulation of the same deck), and
against the resistor study's unit values by hand.

Both runs use the sign-off's own `bridge` bench deck (benches/tb_bridge.spice) on the header of
its tt_27 run: tt, 27 °C, VDD 1.8 V, both summing nodes held at VDD/2 by sources that read the
bridge's currents (the integrator's virtual ground, durloom design note, section 2), the diode
repair in force. One run takes the extracted netlist, the other the schematic's.
"""

import json
from pathlib import Path

import pytest

from durloom.bench import repaired

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tb_bridge.spice"


@pytest.fixture(scope="module")
def currents(bridge_sim_tt27, tmp_path_factory):
    header = bridge_sim_tt27 / "header.spice"
    netlists = {"extracted": bridge_sim_tt27 / "cells.spice",
                "schematic": ROOT / "build" / "netlist" / "bridge.spice"}
    return {kind: repaired.run_bench(DECK, tmp_path_factory.mktemp(kind), header, path).figures
            for kind, path in netlists.items()}


def test_extracted_bridge_draws_what_its_schematic_draws(currents):
    # Extraction adds only capacitance here (parasitics "c"), so the DC currents agree closely. The
    # layout turns some xhigh_po units end for end against the schematic, and the kit's xhigh_po
    # body depends on the substrate's voltage to its r1 end only: that moves a unit by about 1e-4.
    # A summing node's current is the difference of two arm currents of about 10 µA, so it is held
    # to 2e-4 of the arm current, not of itself.
    ext, sch = currents["extracted"], currents["schematic"]
    assert ext["supply_ua"] == pytest.approx(sch["supply_ua"], rel=2e-4)
    arm = sch["supply_ua"] / 2
    for name in ("isump_ua", "isumn_ua"):
        assert ext[name] == pytest.approx(sch[name], abs=2e-4 * arm), name


def test_bridge_currents_against_the_study_by_hand(currents):
    study = json.loads((ROOT / "reports" / "resistor_study.json").read_text())
    units = study["units"]
    rp = units["rp"]["count"] * units["rp"]["r_unit"]     # tt, 27 °C, at the sweep's 0.1 V
    rn = units["rn"]["count"] * units["rn"]["r_unit"]
    got = currents["extracted"]
    # Each arm carries VDD/2 over its top resistor: Rp on arm p, Rn on arm n.
    assert got["supply_ua"] * 1e-6 == pytest.approx(0.9 / rp + 0.9 / rn, rel=0.02)
    # Arm p: VDD - Rp - sump - Rn - VSS; with Rn < Rp more leaves sump than enters, so the source at
    # sump supplies the difference (a swapped arm flips both signs).
    hand = 0.9 / rn - 0.9 / rp
    assert hand > 0
    assert -got["isump_ua"] * 1e-6 == pytest.approx(hand, rel=0.3)
    assert got["isumn_ua"] * 1e-6 == pytest.approx(hand, rel=0.3)
    # iso_pw's bias terms (deep n-well at VDD) make Rp of the upper arm (sump side) lower than Rp of
    # the lower arm (sumn side): the two summing nodes are not mirror images (resistor study).
    assert -got["isump_ua"] < got["isumn_ua"]
