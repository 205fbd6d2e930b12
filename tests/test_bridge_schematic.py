"""xschem/bridge.sch is durloom.blocks.bridge_schematic's text for the study's committed units, and
the generator refuses what it cannot draw."""

from __future__ import annotations

import json
from pathlib import Path

import pytest

from durloom.blocks.bridge_schematic import Unit, bridge_schematic, main, units_from_study

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "reports" / "resistor_study.json"


def test_the_committed_schematic_is_the_generators_for_the_committed_study():
    rp, rn = units_from_study(STUDY)
    text = bridge_schematic(rp, rn, source="reports/resistor_study.json")
    assert (ROOT / "xschem" / "bridge.sch").read_text() == text, \
        "xschem/bridge.sch is not the generator's text: run python -m durloom.blocks.bridge_schematic"


def test_each_arm_is_a_chain_of_the_units():
    text = bridge_schematic(Unit("iso_pw", 2.65, 27.24, 3), Unit("xhigh_po", 1.41, 24.24, 2))
    assert text.count("sky130_fd_pr/res_iso_pw.sym") == 6
    assert text.count("sky130_fd_pr/res_xhigh_po_1p41.sym") == 4
    # arm p: vdd, p1m1, p1m2, sump through Rp; sump, n1m1, vss through Rn
    for net in ("lab=p1m1}", "lab=p1m2}", "lab=n1m1}", "lab=p2m2}"):
        assert net in text
    assert "lab=p1m3}" not in text and "lab=n1m2}" not in text


@pytest.mark.parametrize("unit, match", [
    (Unit("high_po", 1.41, 20, 2), "iso_pw or xhigh_po"),
    (Unit("xhigh_po", 1.0, 20, 2), "widths"),
    (Unit("iso_pw", 2.65, 0.0, 2), "positive"),
    (Unit("iso_pw", 2.65, float("nan"), 2), "positive"),
    (Unit("iso_pw", 2.65, 27, 0), "at least 1"),
    (Unit("iso_pw", 2.65, 27, 2.0), "whole number"),
])
def test_bad_units_are_refused(unit, match):
    good = Unit("xhigh_po", 1.41, 24.24, 2)
    with pytest.raises(ValueError, match=match):
        bridge_schematic(unit, good)


def test_a_missing_or_garbled_study_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="no study units"):
        units_from_study(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    with pytest.raises(ValueError, match="no study units"):
        units_from_study(bad)
    short = tmp_path / "short.json"
    data = json.loads(STUDY.read_text())
    del data["units"]["rn"]
    short.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="no study units"):
        units_from_study(short)
    assert main(["--study", str(short), "--out", str(tmp_path / "x.sch")]) == 1
    assert "no study units" in capsys.readouterr().err and not (tmp_path / "x.sch").exists()


def test_the_committed_rdac_schematic_and_symbol_are_the_generators():
    from durloom.blocks.rdac_schematic import dac_unit_from_study, rdac_schematic, rdac_symbol
    unit = dac_unit_from_study(STUDY)
    assert (ROOT / "xschem" / "rdac.sch").read_text() == rdac_schematic(unit, source="reports/resistor_study.json"), \
        "xschem/rdac.sch is not the generator's text: run python -m durloom.blocks.rdac_schematic"
    assert (ROOT / "xschem" / "rdac.sym").read_text() == rdac_symbol()


def test_the_rdac_schematic_holds_every_unit_and_switch():
    from durloom.blocks.rdac_schematic import rdac_schematic
    text = rdac_schematic(Unit("xhigh_po", 1.41, 250.46, 8))
    # per side 8 units and a half unit of two, 8 segments each; 19 inverters
    assert text.count("sky130_fd_pr/res_xhigh_po_1p41.sym") == 2 * (8 + 2) * 8
    assert text.count("sky130_fd_pr/pfet_01v8.sym") == 19 and text.count("sky130_fd_pr/nfet_01v8.sym") == 19
    for net in ("lab=dhb}", "lab=hpm}", "lab=hnm}", "lab=up7}", "lab=un0}"):
        assert net in text


def test_the_rdac_refuses_another_type_or_a_missing_study(tmp_path, capsys):
    from durloom.blocks.rdac_schematic import dac_unit_from_study, main, rdac_schematic
    with pytest.raises(ValueError, match="xhigh_po"):
        rdac_schematic(Unit("iso_pw", 2.65, 30, 8))
    with pytest.raises(ValueError, match="no study DAC unit"):
        dac_unit_from_study(tmp_path / "none.json")
    assert main(["--study", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "rdac.sch").exists()
