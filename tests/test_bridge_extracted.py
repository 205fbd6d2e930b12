"""The bridge after extraction: the netlist that the sign-off extracts from the layout
(`signoff extract`, build/extracted/bridge.spice) against the schematic's netlist in the same
deck (a second simulation), and against the resistor study's unit values by hand.

Bench: tt, 27 °C, VDD 1.8 V, both summing nodes held at VDD/2 by sources that read the bridge's
currents (the integrator's virtual ground, architecture section 2). The deck includes the diode
repair of durloom.models before the kit library, as every simulation of iso_pw here must.
"""

import json
import subprocess
from pathlib import Path

import pytest

from durloom import models, spice

ROOT = Path(__file__).resolve().parent.parent
NAMES = ("isup", "isump", "isumn")


def bridge_currents(netlist: Path, run_dir: Path) -> dict[str, float]:
    """Supply current and the currents into the two summing nodes (A; positive: out of the bridge)."""
    repair = models.diode_rs_repair(run_dir)
    deck = "\n".join([
        f"* bridge from {netlist.name}, summing nodes at VDD/2",
        models.repair_include(repair),
        spice.lib_statement("tt"),
        f".include {netlist.resolve()}",
        "x1 vdd 0 sump sumn bridge",
        "vdd vdd 0 1.8",
        "vp sump 0 0.9",
        "vn sumn 0 0.9",
        ".control",
        "op",
        "let isup = -i(vdd)",
        "let isump = i(vp)",
        "let isumn = i(vn)",
        "print isup isump isumn > currents.txt",
        ".endc",
        ".end",
    ])
    run = spice.run_deck(deck, run_dir, name="bridge")
    models.check_repair_taken(deck, run.log.read_text().splitlines(), models.repair_include(repair))
    return spice.read_values(run_dir / "currents.txt", NAMES)


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    extracted = ROOT / "build" / "extracted" / "bridge.spice"
    done = subprocess.run(["signoff", "extract", "signoff/frontend.toml", "bridge"], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and extracted.is_file(), done.stdout + done.stderr
    schematic = ROOT / "build" / "netlist" / "bridge.spice"
    return {"extracted": bridge_currents(extracted, tmp_path_factory.mktemp("extracted")),
            "schematic": bridge_currents(schematic, tmp_path_factory.mktemp("schematic"))}


def test_extracted_bridge_draws_what_its_schematic_draws(currents):
    # Extraction adds only capacitance here (parasitics "c"), so the DC currents agree closely. The
    # layout turns some xhigh_po units end for end against the schematic, and the kit's xhigh_po
    # body depends on the substrate's voltage to its r1 end only: that moves a unit by about 1e-4.
    # A summing node's current is the difference of two arm currents of about 10 µA, so it is held
    # to 2e-4 of the arm current, not of itself.
    ext, sch = currents["extracted"], currents["schematic"]
    assert ext["isup"] == pytest.approx(sch["isup"], rel=2e-4)
    arm = sch["isup"] / 2
    for name in ("isump", "isumn"):
        assert ext[name] == pytest.approx(sch[name], abs=2e-4 * arm), name


def test_bridge_currents_against_the_study_by_hand(currents):
    study = json.loads((ROOT / "reports" / "resistor_study.json").read_text())
    units = study["units"]
    rp = units["rp"]["count"] * units["rp"]["r_unit"]     # tt, 27 °C, at the sweep's 0.1 V
    rn = units["rn"]["count"] * units["rn"]["r_unit"]
    got = currents["extracted"]
    # Each arm carries VDD/2 over its top resistor: Rp on arm p, Rn on arm n.
    assert got["isup"] == pytest.approx(0.9 / rp + 0.9 / rn, rel=0.02)
    # Arm p: VDD - Rp - sump - Rn - VSS; with Rn < Rp more leaves sump than enters, so the source at
    # sump supplies the difference (a swapped arm flips both signs).
    hand = 0.9 / rn - 0.9 / rp
    assert hand > 0
    assert -got["isump"] == pytest.approx(hand, rel=0.3)
    assert got["isumn"] == pytest.approx(hand, rel=0.3)
    # iso_pw's bias terms (deep n-well at VDD) make Rp of the upper arm (sump side) lower than Rp of
    # the lower arm (sumn side): the two summing nodes are not mirror images (resistor study).
    assert -got["isump"] < got["isumn"]
