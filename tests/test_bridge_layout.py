"""bridge: laid out from two res_arrays, every size from the netlist, every port on metal."""

from pathlib import Path

import pytest

from durloom.blocks.bridge import PORTS, TRACK_ORDER, bridge_layout
from durloom.layout.build import build_cell
from durloom.layout.record import LayoutError
from durloom.layout.resarray import ResArrayError, device_rules
from durloom.netlist import read_netlist

CASES = Path(__file__).parent / "cases"


def _bridge(case):
    return bridge_layout("bridge", read_netlist(CASES / case).subckt("bridge"))


def _gencell(tcl, name):
    return next(line for line in tcl.splitlines()
                if line.startswith("magic::gencell") and f" {name}_units " in line)


def _top_part(tcl):
    return tcl[tcl.index("durloom_new_cell bridge\n"):]


def test_ports_are_labelled_on_metal_in_the_top_cell():
    layout = _bridge("bridge_provisional.spice")
    assert {p.name for p in layout.pins} == set(PORTS)
    top = _top_part(layout.tcl)
    for pin in layout.pins:
        assert pin.layer == "metal2"
        # The labelled box is painted in the top cell itself, then labelled.
        assert f"box values {pin.box.magic()}\npaint metal2\n" in top
        assert f"box values {pin.box.magic()}\nlabel {pin.name} c metal2\nport make\n" in top
    assert layout.cells[-1] == "bridge"


def test_rp_sits_in_deep_nwell_on_vdd_and_only_vss_taps_the_substrate():
    layout = _bridge("bridge_provisional.spice")
    (rp, _, _), (rn, _, _) = layout.parts
    assert rp.device == "sky130_fd_pr__res_iso_pw" and rp.ring_net == "vdd"
    assert device_rules(rp.device).ring_kind == "ntap"
    assert rn.device == "sky130_fd_pr__res_xhigh_po_1p41" and rn.ring_net == "vss"
    assert device_rules(rn.device).ring_kind == "ptap"


def test_arms_are_interdigitated_and_wired_as_the_schematic():
    layout = _bridge("bridge_provisional.spice")
    (rp, _, _), (rn, _, _) = layout.parts
    for rec in (rp, rn):
        assert "".join(c for c, _ in rec.units) == "DABBAD"
        assert rec.connect == {"A": "series", "B": "series"}
    assert rp.nets == {"A": ("vdd", "sump"), "B": ("sumn", "vss")}
    assert rn.nets == {"A": ("sump", "vss"), "B": ("vdd", "sumn")}


def test_bottom_tracks_of_both_arrays_meet():
    layout = _bridge("bridge_provisional.spice")
    (rp, _, _), (rn, dx, dy) = layout.parts
    for net in TRACK_ORDER:
        left, right = rp.pin(net).box, rn.pin(net).box.moved(dx, dy)
        assert left.y0 == right.y0 and left.y1 == right.y1
        join = next(p.box for p in layout.pins if p.name == net)
        assert join.x0 < left.x1 and join.x1 > right.x0  # overlaps both tracks
    # The arrays do not overlap.
    assert rp.bbox.x1 < rn.bbox.moved(dx, dy).x0


def test_the_generator_draws_the_sizes_the_netlist_gives():
    before = _bridge("bridge_provisional.spice")
    assert " w 2.65 l 32.0 nx 6 " in _gencell(before.tcl, "bridge_rp")
    assert " w 1.41 l 28.0 nx 6 " in _gencell(before.tcl, "bridge_rn")
    after = _bridge("bridge_sizes_changed.spice")
    assert " w 3.1 l 40.0 nx 6 " in _gencell(after.tcl, "bridge_rp")
    assert " w 1.41 l 21.5 nx 6 " in _gencell(after.tcl, "bridge_rn")
    # Longer Rp, shorter Rn: the drawn cells follow.
    assert after.parts[0][0].ring_box.height > before.parts[0][0].ring_box.height
    assert after.parts[1][0].ring_box.height < before.parts[1][0].ring_box.height


def test_four_units_per_arm_give_abbaabba():
    layout = _bridge("bridge_four_units.spice")
    for rec, _, _ in layout.parts:
        assert "".join(c for c, _ in rec.units) == "DABBAABBAD"
    assert " nx 10 " in _gencell(layout.tcl, "bridge_rp")


def test_three_units_per_arm_are_refused():
    with pytest.raises(ResArrayError, match="even number"):
        _bridge("bridge_three_units.spice")


def test_deep_nwell_on_vss_is_refused():
    with pytest.raises(LayoutError, match="must be vdd"):
        _bridge("bridge_dnwell_on_vss.spice")


def test_bridge_with_changed_sizes_goes_through_magic(tmp_path):
    layout = build_cell("bridge", CASES / "bridge_sizes_changed.spice", tmp_path)
    assert (tmp_path / "gds" / "bridge.gds").stat().st_size > 0
    for cell in layout.cells:
        assert (tmp_path / "mag" / f"{cell}.mag").is_file()


@pytest.mark.parametrize("case, phrase", [
    ("bridge_dnwell_on_vss.spice", "must be vdd"),
    ("bridge_three_units.spice", "even number"),
    ("netlist_truncated.spice", "truncated"),
])
def test_the_command_line_exits_1_with_the_reason(case, phrase, tmp_path):
    import subprocess
    import sys
    proc = subprocess.run(
        [sys.executable, "-m", "durloom.layout.build", "bridge", "--netlist", str(CASES / case),
         "--build", str(tmp_path)], capture_output=True, text=True,
        cwd=Path(__file__).parent.parent)
    assert proc.returncode == 1
    assert phrase in proc.stderr and "Traceback" not in proc.stderr
    assert not (tmp_path / "gds" / "bridge.gds").exists()
