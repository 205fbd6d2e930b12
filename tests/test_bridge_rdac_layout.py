"""bridge_rdac: the bridge, the RDAC array and its switches laid out from the netlist; every port
on top-cell metal, every label on the array's centre, every switch node on its own track.

Cases are written from the built netlist by tests/cases/bridge_rdac_cases_from_netlist.py."""

import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import pytest

from durloom.blocks.bridge_rdac import (RISER, SUMS, TRACK_ORDER, VIA2, draw_bridge_rdac,
                                        rdac_plan)
from durloom.blocks.switch_row import NWELL_SPACE, STRIP, switch_row
from durloom.layout.build import build_cell
from durloom.layout.geometry import Box, box, snap
from durloom.layout.record import LayoutError
from durloom.layout.resarray import centroid_offsets
from durloom.netlist import parse_netlist, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NWELL_2A = 1.27      # nwell.2a: spacing of separate n-wells
MET3_2 = 0.30        # met3.2


def _sub(case="bridge_rdac_schematic.spice"):
    return read_netlist(CASES / case).subckt("bridge_rdac")


@pytest.fixture(scope="module")
def drawn():
    return draw_bridge_rdac("bridge_rdac", _sub())


def _overlaps(a: Box, b: Box) -> bool:
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def _top_part(tcl: str) -> str:
    return tcl[tcl.index("durloom_new_cell bridge_rdac\n"):]


def test_pins_are_exactly_the_schematic_ports_on_top_cell_metal(drawn):
    sub = _sub()
    names = [p.name for p in drawn.layout.pins]
    assert sorted(names) == sorted(sub.ports) and len(names) == len(set(names))
    top = _top_part(drawn.layout.tcl)
    for pin in drawn.layout.pins:
        assert f"box values {pin.box.magic()}\npaint {pin.layer}\n" in top
        assert f"box values {pin.box.magic()}\nlabel {pin.name} c {pin.layer}\nport make\n" in top
    # No other label in the top cell.
    assert len(re.findall(r"(?m)^label ", top)) == len(sub.ports)
    assert drawn.layout.cells[-1] == "bridge_rdac"


def test_bit_ports_sit_at_the_bottom_edge(drawn):
    bits = [p for p in drawn.layout.pins if p.name.startswith("d")]
    assert len(bits) == 17
    for pin in bits:
        assert pin.layer == "metal1" and pin.box.y0 == drawn.layout.bbox.y0


def test_each_label_sits_on_the_centre_and_the_pattern_reads_the_same_from_both_ends(drawn):
    plan, array = drawn.plan, drawn.array
    assert plan.pattern == plan.pattern[::-1]
    assert "D" not in plan.pattern and len(set(plan.pattern)) == 20
    assert all(abs(v) < 1e-9 for v in centroid_offsets(plan.pattern).values())
    xs = defaultdict(list)
    for label, x in array.units:
        xs[label].append(x)
    assert len(xs.pop("D")) == 2
    for label, places in xs.items():
        assert len(places) == 8
        assert abs(sum(places) / len(places) - array.ring_box.cx) < 1e-6, label
    # Two mirrored chunks of 4 per label; p and n labels alternate along the first half.
    half = plan.pattern[:len(plan.pattern) // 2]
    assert all(half[k:k + 4] == half[k] * 4 for k in range(0, len(half), 4))
    sides = [u.side for u in plan.units]
    assert all(a != b for a, b in zip(sides, sides[1:]))


def test_labels_are_the_netlists_chains(drawn):
    nets = {u.label: (u.a, u.b) for u in drawn.plan.units}
    assert drawn.array.nets == nets
    assert nets["A"] == ("up0", "sump") and nets["B"] == ("un0", "sumn")
    half = {u.kind: (u.a, u.b) for u in drawn.plan.units if u.side == "p" and u.kind != "dac"}
    assert half == {"half_a": ("hp", "hpm"), "half_b": ("hpm", "sump")}
    assert drawn.array.ring_net == "vss"
    assert drawn.array.device == "sky130_fd_pr__res_xhigh_po_1p41" and drawn.array.l == 250.46
    # Summing nodes nearest the ring, then vss.
    rows = {net: drawn.array.track_rows[("bottom", net)].row for net in TRACK_ORDER}
    assert rows == {"sump": 0, "sumn": 1, "vss": 2}


def _array_tracks(drawn):
    ax, ay = drawn.array_at
    return [(t.net, box(t.x0 + ax, t.y - 0.2 + ay, t.x1 + ax, t.y + 0.2 + ay))
            for (side, _), t in drawn.array.track_rows.items() if side == "bottom"]


def test_every_switch_node_reaches_its_own_track_and_no_other(drawn):
    tracks = _array_tracks(drawn)
    row = drawn.row
    switches = {inv.out for inv in row.inverters} - {"dhb"}
    risen = {r.net for r in drawn.risers}
    assert risen == switches | set(SUMS.values()) | {"vss"}
    for r in drawn.risers:
        low, high = r.vias()
        assert [net for net, t in tracks if _overlaps(t, high)] == [r.net]
        assert not any(_overlaps(t, low) for _, t in tracks)
        # The met3 reaches both vias and no further than their metal.
        assert r.metal.x0 < low.x0 and high.x1 < r.metal.x1
        assert r.metal.y0 < low.y0 and high.y1 < r.metal.y1
        if r.net in switches:
            bars = [net for net, bar in row.outputs.items() if _overlaps(bar, low)]
            assert bars == [r.net]
            assert not _overlaps(low, row.vdd_rail) and not _overlaps(low, row.vss_rail)
    # No via2 but the risers' own.
    vias = sorted((b.x0, b.y0) for layer, b in drawn.shapes if layer == "via2")
    assert vias == sorted((v.x0, v.y0) for r in drawn.risers for v in r.vias())


def test_risers_keep_met3_spacing(drawn):
    risers = sorted(drawn.risers, key=lambda r: r.x)
    for a, b in zip(risers, risers[1:]):
        assert b.metal.x0 - a.metal.x1 >= MET3_2
    assert all(r.metal.width == RISER for r in risers) and VIA2 < RISER


def test_the_switch_row_is_under_the_array_and_beside_the_bridge(drawn):
    ax, ay = drawn.array_at
    array = drawn.array.bbox.moved(ax, ay)
    bridge = drawn.bridge.bbox.moved(*drawn.bridge_at)
    row = drawn.row
    assert array.y0 > max(bridge.y1, row.bbox.y1)
    assert bridge.x1 < row.bbox.x0 and row.bbox.x1 < array.x1
    # The bridge's vss track runs straight into the row's vss rail.
    vss = next(p.box for p in drawn.bridge.pins if p.name == "vss").moved(*drawn.bridge_at)
    assert (vss.y0, vss.y1) == (row.vss_rail.y0, row.vss_rail.y1)


def test_the_pfets_wells_stay_apart(drawn):
    row = drawn.row
    wells = [row.pfet.ring_box.moved(c, row.p_y) for c in row.centres]
    gaps = [b.x0 - a.x1 for a, b in zip(wells, wells[1:])]
    assert min(gaps) >= NWELL_2A and abs(min(gaps) - NWELL_SPACE) < 1e-6


def test_switch_sizes_come_from_the_netlist(drawn):
    row = drawn.row
    assert (row.pfet.device, row.pfet.w_total, row.pfet.l) == ("sky130_fd_pr__pfet_01v8", 2.0, 0.15)
    assert (row.nfet.device, row.nfet.w_total, row.nfet.l) == ("sky130_fd_pr__nfet_01v8", 1.0, 0.15)
    order = [inv.gate for inv in row.inverters]
    assert order[8:11] == ["dh", "dh", "dhb"]
    assert STRIP > 0.14  # met1.1


def test_a_unit_one_segment_short_is_refused():
    with pytest.raises(LayoutError, match=r"a DAC unit is 8 segments .* up3-sump has 7"):
        draw_bridge_rdac("bridge_rdac", _sub("bridge_rdac_unit_short.spice"))


def test_seven_segments_per_unit_are_refused_and_six_are_drawn():
    with pytest.raises(LayoutError, match="7 segments cannot lie in two mirrored chunks"):
        draw_bridge_rdac("bridge_rdac", _sub("bridge_rdac_units_7.spice"))
    six = draw_bridge_rdac("bridge_rdac", _sub("bridge_rdac_units_6.spice"))
    assert six.plan.segments == 6 and six.plan.pattern[:6] == "AAABBB"


def test_the_rdac_tied_crosswise_is_refused():
    with pytest.raises(LayoutError, match="ties rdac's ports"):
        draw_bridge_rdac("bridge_rdac", _sub("bridge_rdac_rdac_crossed.spice"))


def test_a_switch_nfet_off_vss_is_refused():
    with pytest.raises(LayoutError, match="XMNp0 has source vdd"):
        draw_bridge_rdac("bridge_rdac", _sub("bridge_rdac_nfet_on_vdd.spice"))


def _more_units(per_side: int) -> str:
    """The schematic's rdac with DAC units 8 and up per side, each a copy of unit 7."""
    text = (CASES / "bridge_rdac_schematic.spice").read_text()
    rdac = text[text.index(".subckt rdac "):]
    rdac = rdac[:rdac.index(".ends") + 5]
    unit7, keep = [], False
    for line in rdac.splitlines():
        if not line.startswith("+"):
            keep = re.match(r"^(XMPp7|XMNp7|XMPn7|XMNn7|XRP7_|XRN7_)", line) is not None
        if keep:
            unit7.append(line)
    extra = []
    for k in range(8, per_side):
        for line in unit7:
            line = re.sub(r"(up|un|XRP|XRN|XMPp|XMNp|XMPn|XMNn)7", rf"\g<1>{k}", line)
            extra.append(re.sub(r"\bd7([pn])\b", rf"d{k}\1", line))
    return rdac.replace(".ends", "\n".join(extra) + "\n.ends")


def test_at_most_25_labels():
    # 10 DAC units a side and two half units: 24 labels; 11 a side: 26, past the letters.
    ten = parse_netlist(_more_units(10)).subckt("rdac")
    assert len(rdac_plan(ten).units) == 24
    with pytest.raises(LayoutError, match="26 labels; the array names at most 25"):
        rdac_plan(parse_netlist(_more_units(11)).subckt("rdac"))


def test_six_segments_go_through_magic(tmp_path):
    layout = build_cell("bridge_rdac", CASES / "bridge_rdac_units_6.spice", tmp_path)
    assert (tmp_path / "gds" / "bridge_rdac.gds").stat().st_size > 0
    for cell in layout.cells:
        assert (tmp_path / "mag" / f"{cell}.mag").is_file()


@pytest.mark.parametrize("case, phrase", [
    ("bridge_rdac_unit_short.spice", "up3-sump has 7"),
    ("netlist_truncated.spice", "truncated"),
    ("no_such_netlist.spice", "netlist not found"),
])
def test_the_command_line_exits_1_with_the_reason(case, phrase, tmp_path):
    proc = subprocess.run(
        [sys.executable, "-m", "durloom.layout.build", "bridge_rdac", "--netlist", str(CASES / case),
         "--build", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 1
    assert phrase in proc.stderr and "Traceback" not in proc.stderr
    assert not (tmp_path / "gds" / "bridge_rdac.gds").exists()


def _row(inverters, bottom_y):
    ports = set(_sub().ports)
    return switch_row("t", tuple(inverters), ports, x0=0.0, vss_y=0.0, bottom_y=bottom_y)


def test_the_gate_ports_end_a_strip_below_the_vss_rail_or_are_refused(drawn):
    inverters = drawn.plan.inverters
    rail_y0 = drawn.row.vss_rail.y0 - drawn.row.vss_rail.cy  # the rail about vss_y = 0
    at_limit = _row(inverters, bottom_y=snap(rail_y0 - STRIP))
    assert all(b.y0 == snap(rail_y0 - STRIP) for b in at_limit.gates.values())
    with pytest.raises(LayoutError, match="not below the vss rail"):
        _row(inverters, bottom_y=snap(rail_y0 - STRIP + 0.005))


def test_the_row_refuses_what_it_cannot_wire(drawn):
    inv = list(drawn.plan.inverters)
    k = next(i for i, x in enumerate(inv) if x.out == "dhb")
    # dhb's driver right of the inverter it drives: its output would run the wrong way.
    swapped = inv[:k] + [inv[k + 1], inv[k]] + inv[k + 2:]
    with pytest.raises(LayoutError, match="not its right neighbour|not neighbours"):
        _row(swapped, bottom_y=-5.0)
    # The two inverters on dh apart.
    apart = [inv[k]] + inv[:k] + inv[k + 1:]
    with pytest.raises(LayoutError, match="dh drives inverters that are not neighbours"):
        _row(apart, bottom_y=-5.0)
    wider = inv[:]
    wider[0] = replace(inv[0], nfet=replace(inv[0].nfet, w=1.5))
    with pytest.raises(LayoutError, match="differ in size"):
        _row(wider, bottom_y=-5.0)
