"""fet: its refusals, its record, the sizes drawn from the netlist, and Magic held to the record.

Three tests run Magic (about a second each): one draws six fets of both polarities, both gate
sides, odd and even fingers and dummies, and the Tcl stops on any terminal that is not where the
record says; one shows that the Tcl stops on a wrong prediction or a size the generator changed;
one builds a test cell from its netlist. One runs xschem on both test cells' schematics (about a
second each).
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from durloom.cells import GENERATORS
from durloom.layout.build import build_cell
from durloom.layout.fet import DEVICES, TERMINALS, FetError, fet, fet_from_netlist
from durloom.layout.geometry import on_grid
from durloom.layout.magic import MagicError, run_magic
from durloom.layout.record import LayoutError
from durloom.netlist import NetlistError, parse_netlist, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
CELLS = ("prim_fet_n_w4_l0p5_nf2", "prim_fet_p_lvt_w16_l1_nf4")


def _fet(**kw):
    args = dict(name="t", device=NFET, w=2.0, l=0.5, nf=2)
    args.update(kw)
    return fet(**args)


# ---- refusals: a case just past each limit, and the limit itself --------------------------

def test_limits_themselves_are_drawn():
    _fet(l=0.15, nf=1)                          # nfet_01v8's lmin, one finger
    _fet(device=PFET_LVT, l=0.35, nf=2)         # pfet_01v8_lvt's lmin
    _fet(w=0.42)                                # wmin of every device here
    _fet(l=0.26, nf=2)                          # shortest l with one row of gate contacts
    _fet(w=28.0, l=29.0, nf=1)                  # 30 µm from the ring one way: no warning
    _fet(dummies=0)
    for device, rules in DEVICES.items():
        _fet(device=device, l=max(rules.l_min, 0.26), w=rules.w_min)


@pytest.mark.parametrize("kw, phrase", [
    (dict(l=0.145, nf=1), f"{NFET}: l = 0.145 µm is below the minimum 0.15 µm"),
    (dict(device=PFET_LVT, l=0.345), f"{PFET_LVT}: l = 0.345 µm is below the minimum 0.35 µm"),
    (dict(device="sky130_fd_pr__pfet_01v8", l=0.145, nf=1), "below the minimum 0.15 µm"),
    (dict(device="sky130_fd_pr__nfet_01v8_lvt", l=0.145, nf=1), "below the minimum 0.15 µm"),
    (dict(w=0.415), f"{NFET}: w = 0.415 µm is below the minimum 0.42 µm"),
    (dict(device=PFET_LVT, w=0.415), "w = 0.415 µm is below the minimum 0.42 µm"),
    (dict(l=0.505), "l = 0.505 µm is not a multiple of 10 nm"),
    (dict(w=2.005), "w = 2.005 µm is not a multiple of 10 nm"),
    (dict(l=0.0), "l = 0.0 µm is not a finite positive number"),
    (dict(l=-0.5), "l = -0.5 µm is not a finite positive number"),
    (dict(l=float("nan")), "l = nan µm is not a finite positive number"),
    (dict(w=float("inf")), "w = inf µm is not a finite positive number"),
    (dict(w="2"), "w = '2' µm is not a finite positive number"),
    (dict(w=True), "w = True µm is not a finite positive number"),
    (dict(nf=0), "nf = 0: a whole number, 1 or more"),
    (dict(nf=1.5), "nf = 1.5: a whole number, 1 or more"),
    (dict(nf=2.0), "nf = 2.0: a whole number, 1 or more"),
    (dict(nf="2"), "nf = '2': a whole number, 1 or more"),
    (dict(nf=True), "nf = True: a whole number, 1 or more"),
    (dict(dummies=-1), "dummies = -1: a whole number, 0 or more"),
    (dict(dummies=0.5), "dummies = 0.5: a whole number, 0 or more"),
    (dict(device="sky130_fd_pr__nfet_g5v0d10v5"), "unknown device 'sky130_fd_pr__nfet_g5v0d10v5'"),
    (dict(device="nfet_01v8"), "unknown device 'nfet_01v8'"),
    (dict(device=None), "unknown device None"),
    (dict(gate="left"), "gate = 'left': the side is 'top' or 'bottom'"),
    (dict(drain="Top", source="bottom"), "drain = 'Top': the side is 'top' or 'bottom'"),
    (dict(source=None, drain="top"), "source = None: the side is 'top' or 'bottom'"),
    (dict(drain="bottom", source="bottom"), "drain and source both on the bottom"),
    (dict(drain="top", source="top"), "drain and source both on the top"),
    # Two fingers (or one and its dummies) under 0.26 µm: alternating gate contacts.
    (dict(l=0.25, nf=2), "l = 0.25 µm with 2 fingers"),
    (dict(l=0.15, nf=1, dummies=1), "l = 0.15 µm with 3 fingers"),
    # The generator's own reach limit: past 30 µm both ways it warns.
    (dict(w=28.01, l=29.0, nf=1), "reaches more than 15.0 µm from the ring both ways"),
    (dict(nets={"gate": "g", "drain": "d", "source": "s"}), "it must name"),
    (dict(nets={"gate": "g", "drain": "d", "source": "d", "body": "b"}), "each terminal has its own pin"),
    (dict(nets={"gate": "g", "drain": "d x", "source": "s", "body": "b"}), "'d x' is not one word"),
    (dict(nets={"gate": "", "drain": "d", "source": "s", "body": "b"}), "'' is not one word"),
])
def test_bad_parameters_are_refused(kw, phrase):
    with pytest.raises(FetError, match=re.escape(phrase)):
        _fet(**kw)


def test_a_refusal_is_a_layout_error_that_the_build_reports():
    # durloom.layout.build prints a LayoutError as one line; a FetError must be one.
    assert issubclass(FetError, LayoutError)


# ---- size limits ----------------------------------------------------------------------------

@pytest.mark.parametrize("kw, phrase", [
    (dict(w=2000.0, nf=1), f"{NFET}: w = 2000 µm per finger is above the 1000 µm that any length"),
    (dict(w=1000.01), "w = 1000.01 µm per finger is above the 1000 µm"),
    (dict(l=1000.01, nf=1), f"{NFET}: l = 1000.01 µm is above the 1000 µm"),
    (dict(nf=1001), "nf = 1001 is above the 1000 that any count"),
    (dict(dummies=1001), "dummies = 1001 is above the 1000 that any count"),
    (dict(w=2.0, l=1.0, nf=1000), "fet t is 1291.67 x 5.39 µm, above the 1000 µm that any side"),
])
def test_sizes_past_the_limits_are_refused(kw, phrase):
    with pytest.raises(FetError, match=re.escape(phrase)) as info:
        _fet(**kw)
    if "l = " in phrase or "count" in phrase:
        assert "per finger" not in str(info.value)


def test_the_tallest_and_the_widest_fet_within_the_limits_are_drawn():
    # Height grows with w one for one: find the tallest on the 10 nm grid, then one step more.
    margin = _fet(w=10.0).bbox.height - 10.0
    tallest = round(math.floor((1000.0 - margin) / 0.01 + 1e-6) * 0.01, 2)
    assert _fet(w=tallest).bbox.height <= 1000.0
    with pytest.raises(FetError, match=re.escape("fet t is 3.25 x 1000.01 µm, above the 1000 µm")):
        _fet(w=round(tallest + 0.01, 2))
    assert _fet(w=2.0, l=0.5, nf=1000).bbox.width < 1000.0


def test_a_2000_um_finger_from_the_netlist_is_refused_per_finger():
    text = ".subckt prim_fet_wide d g s b\nXM1 d g s b sky130_fd_pr__nfet_01v8 W={} L=0.5 nf={}\n.ends\n"
    for w, nf, each in ((2000, 1, "W = 2000"), (4000, 2, "W/nf = 2000")):
        with pytest.raises(NetlistError, match=re.escape(f"{each} µm per finger is above the 1000 µm")):
            parse_netlist(text.format(w, nf), "wide.spice")
    # At 1000 µm per finger the reader passes it on, and the fet's height is what refuses it.
    sub = parse_netlist(text.format(2000, 2), "wide.spice").subckt("prim_fet_wide")
    with pytest.raises(FetError, match=re.escape("fet prim_fet_wide is 3.25 x 1003.39 µm")):
        fet_from_netlist(sub, "prim_fet_wide")


# ---- the record ---------------------------------------------------------------------------

def _inside(inner, outer):
    return outer.x0 <= inner.x0 < inner.x1 <= outer.x1 and outer.y0 <= inner.y0 < inner.y1 <= outer.y1


def _overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


@pytest.mark.parametrize("kw", [
    dict(),
    dict(gate="bottom", drain="top", source="bottom"),
    dict(device=PFET_LVT, w=4.0, l=1.0, nf=4, dummies=1, gate="bottom"),
    dict(device=PFET_LVT, w=2.0, l=0.5, nf=3, dummies=2, gate="top", drain="bottom", source="top"),
    dict(l=0.15, nf=1, w=0.42),
])
def test_pins_sit_outside_the_ring_on_their_sides_and_the_bbox_holds_everything(kw):
    rec = _fet(**kw)
    assert [p.name for p in rec.pins] == [rec.nets[t] for t in TERMINALS]
    gate, drain, source, body = rec.pins
    assert (gate.layer, drain.layer, source.layer, body.layer) == ("metal1", "metal2", "metal2", "metal1")
    for terminal, pin in zip(("gate", "drain", "source"), (gate, drain, source)):
        if rec.sides[terminal] == "top":
            assert pin.box.y0 >= rec.ring_box.y1, terminal
        else:
            assert pin.box.y1 <= rec.ring_box.y0, terminal
        # A bar spans the whole cell, so that a parent can meet it anywhere along the side.
        assert (pin.box.x0, pin.box.x1) == (rec.bbox.x0, rec.bbox.x1)
        assert pin.box.height == 0.4
    # The body is the ring's own met1 on the left, inside the device cell.
    assert body.box == rec.ring_m1[0] and _inside(body.box, rec.ring_box)
    assert body.box.x1 < min(x for _, x in rec.columns)
    assert not _overlap(drain.box, source.box)
    for layer, b in rec.shapes:
        assert _inside(b, rec.bbox), (layer, b)
        assert all(on_grid(v) for v in (b.x0, b.y0, b.x1, b.y1)), (layer, b)
    assert _inside(rec.ring_box, rec.bbox)
    assert rec.pin("gate") is gate and rec.pin("body") is body
    with pytest.raises(KeyError):
        rec.pin("bulk")


def test_columns_alternate_source_and_drain_and_dummies_take_the_end_net():
    even = _fet(nf=4, dummies=1)
    assert [n for n, _ in even.columns] == ["s", "s", "d", "s", "d", "s", "s"]
    odd = _fet(nf=3, dummies=2)
    assert [n for n, _ in odd.columns] == ["s", "s", "s", "d", "s", "d", "d", "d"]
    plain = _fet(nf=2)
    assert [n for n, _ in plain.columns] == ["s", "d", "s"]
    xs = [x for _, x in plain.columns]
    assert xs == [-0.79, 0.0, 0.79]           # pitch l + 2 x 0.145 µm, centred
    assert plain.params["nf"] == 2 and even.params["nf"] == 6 and odd.params["nf"] == 7
    assert (even.w_total, odd.w_total) == (8.0, 6.0)


def test_a_dummys_gate_is_tied_to_its_outer_column():
    rec = _fet(nf=2, dummies=1)
    pad = rec.gate_pads[0]
    x = rec.columns[0][1]
    m1 = [b for layer, b in rec.shapes if layer == "metal1"]
    row = [b for b in m1 if b.y0 == pad.y0 and b.y1 == pad.y1 and b.x0 <= x - 0.115 and b.x1 >= pad.x1]
    riser = [b for b in m1 if b.x0 == round(x - 0.115, 3) and b.y1 == pad.y1]
    assert row and riser
    # The real gate's plate starts at the first real finger, clear of the dummy's pad.
    plate = next(b for b in m1 if b.x0 == rec.gate_pads[1].x0)
    assert plate.x0 - pad.x1 >= 0.14


def test_gate_at_the_bottom_is_the_mirror_image_of_gate_on_top():
    for device, w, l in ((NFET, 2.0, 0.5), (PFET_LVT, 4.0, 1.0)):
        up = _fet(device=device, w=w, l=l, nf=3, dummies=1, gate="top", drain="top", source="bottom")
        down = _fet(device=device, w=w, l=l, nf=3, dummies=1, gate="bottom", drain="bottom", source="top")
        flip = sorted((layer, b.x0, -b.y1, b.x1, -b.y0) for layer, b in up.shapes)
        assert flip == sorted((layer, b.x0, b.y0, b.x1, b.y1) for layer, b in down.shapes)
        assert up.centre_y == -down.centre_y


def test_the_generator_gets_its_parameters_in_one_dict():
    rec = _fet(device=PFET_LVT, w=4.0, l=1.0, nf=4, dummies=1, gate="bottom")
    line = next(s for s in rec.tcl.splitlines() if s.startswith("magic::gencell"))
    assert line.startswith(f"magic::gencell sky130::{PFET_LVT} t_device w 4.0 l 1.0 nf 6 m 1 guard 1 ")
    assert " topc 0 botc 1 " in line and " viagl 100 viagr 100 viagt 0 viagb 0" in line
    assert rec.tcl.count("magic::gencell") == 1


def test_labels_are_written_on_the_pins_in_the_fets_own_cell():
    rec = _fet()
    for pin in rec.pins:
        assert f"box values {pin.box.magic()}\npaint {pin.layer}\n" in rec.tcl
        assert f"box values {pin.box.magic()}\nlabel {pin.name} c {pin.layer}\nport make\n" in rec.tcl
    quiet = _fet(labels=False)
    assert quiet.labels == () and "port make" not in quiet.tcl


# ---- sizes come from the netlist ------------------------------------------------------------

def test_the_netlist_gives_model_sizes_and_nets():
    sub = read_netlist(CASES / "fet_n_w4_nf2.spice").subckt("prim_fet_n_w4_l0p5_nf2")
    rec = fet_from_netlist(sub, "x")
    assert (rec.device, rec.w, rec.l, rec.nf, rec.w_total) == (NFET, 2.0, 0.5, 2, 4.0)
    assert rec.nets == {"drain": "d", "gate": "g", "source": "s", "body": "b"}
    odd = read_netlist(CASES / "fet_p_lvt_w6_nf3.spice").subckt("prim_fet_p_lvt_w16_l1_nf4")
    rec = fet_from_netlist(odd, "y", dummies=1, gate="bottom")
    assert (rec.device, rec.w, rec.l, rec.nf) == (PFET_LVT, 2.0, 0.5, 3)
    assert rec.nets == {"drain": "out", "gate": "in", "source": "vdd", "body": "nw"}
    assert [n for n, _ in rec.columns] == ["vdd", "vdd", "out", "vdd", "out", "out"]


@pytest.mark.parametrize("case, error, phrase", [
    ("fet_two_devices.spice", FetError, "holds one kit transistor and nothing else"),
    ("fet_resistor_only.spice", FetError, "holds one kit transistor and nothing else"),
    ("fet_m2.spice", FetError, "m=2; fet draws one device"),
    ("fet_w_off_grid.spice", FetError, "W=4.01 over nf=2 is 2.005 µm per finger"),
    ("fet_l_past.spice", FetError, "l = 0.345 µm is below the minimum 0.35 µm"),
    ("fet_unknown_model.spice", FetError, "unknown device 'sky130_fd_pr__nfet_g5v0d10v5'"),
    ("fet_three_nodes.spice", FetError, "has 3 nodes"),
    ("fet_truncated.spice", NetlistError, "has no .ends"),
    ("fet_not_there.spice", NetlistError, "netlist not found"),
])
def test_a_netlist_fet_cannot_draw_is_refused(case, error, phrase):
    with pytest.raises(error, match=re.escape(phrase)):
        sub = read_netlist(CASES / case).subckt(CELLS[0] if "p_lvt" not in case and "l_past" not in case
                                                else CELLS[1])
        fet_from_netlist(sub, "x")


@pytest.fixture(scope="module")
def schematic_netlists(tmp_path_factory):
    """Both test cells' schematics through the Makefile's xschem rule, in a copy of the tree."""
    tree = tmp_path_factory.mktemp("tree")
    shutil.copy(ROOT / "Makefile", tree / "Makefile")
    shutil.copytree(ROOT / "xschem", tree / "xschem")
    (tree / "home").mkdir()
    env = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT") or "/opt/pdk", "HOME": str(tree / "home")}
    targets = [f"build/netlist/{cell}.spice" for cell in CELLS]
    done = subprocess.run(["make", *targets], cwd=tree, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    return {cell: tree / target for cell, target in zip(CELLS, targets)}


@pytest.mark.parametrize("cell, device, w, l, nf", [
    (CELLS[0], NFET, 2.0, 0.5, 2),
    (CELLS[1], PFET_LVT, 4.0, 1.0, 4),
])
def test_each_schematic_reads_back_as_its_cell_says(schematic_netlists, cell, device, w, l, nf):
    sub = read_netlist(schematic_netlists[cell]).subckt(cell)
    assert sub.ports == ("d", "g", "s", "b")
    (dev,) = sub.devices
    assert (dev.model, dev.w, dev.l, dev.nf, dev.m) == (device, w * nf, l, nf, 1)
    assert dev.nodes == ("d", "g", "s", "b")
    layout = GENERATORS[cell](cell, sub)
    assert {p.name for p in layout.pins} == set(sub.ports)
    assert layout.cells == (f"{cell}_dev", cell)
    rec = layout.parts[0][0]
    assert (rec.device, rec.w, rec.l, rec.nf) == (device, w, l, nf)


# ---- Magic ------------------------------------------------------------------------------

MAGIC_CASES = [
    dict(name="mf_n", device=NFET, w=2.0, l=0.5, nf=2),
    dict(name="mf_nb", device=NFET, w=0.42, l=0.15, nf=1, gate="bottom", drain="bottom", source="top"),
    dict(name="mf_nlvt", device="sky130_fd_pr__nfet_01v8_lvt", w=1.0, l=0.26, nf=3, dummies=1),
    dict(name="mf_p", device="sky130_fd_pr__pfet_01v8", w=3.0, l=0.3, nf=2, gate="bottom"),
    dict(name="mf_plvt", device=PFET_LVT, w=4.0, l=1.0, nf=4, dummies=1, gate="bottom"),
    dict(name="mf_plvt_t", device=PFET_LVT, w=1.25, l=0.35, nf=5, dummies=2, gate="top",
         drain="bottom", source="top"),
]


def test_magic_draws_what_the_record_says(tmp_path):
    """Six fets in one Magic run. The Tcl reads back the generator's parameters and holds the
    device cell's box, every column, gate contact and ring side to the record; a difference
    stops the run, which run_magic reports as an error."""
    recs = [fet(**case) for case in MAGIC_CASES]
    body = "".join(r.tcl for r in recs)
    cells = [c for r in recs for c in (f"{r.name}_dev", r.name)]
    run = run_magic(recs[-1].name, body, cells, tmp_path)
    assert run.gds.stat().st_size > 0
    for r in recs:
        assert (tmp_path / "mag" / f"{r.name}_dev.mag").is_file()
        text = (tmp_path / "mag" / f"{r.name}.mag").read_text()
        for pin in r.pins:
            assert f" {pin.name}\n" in text or f" {pin.name} " in text


def test_the_tcl_stops_where_magic_differs_from_the_record(tmp_path):
    rec = _fet(name="off")
    # A met1 column predicted 5 nm off.
    line = next(s for s in rec.tcl.splitlines() if "column 0" in s)
    parts = line.split()
    parts[-5] = f"{float(parts[-5]) + 0.005:.3f}"
    shifted = rec.tcl.replace(line, " ".join(parts))
    with pytest.raises(MagicError, match=r"column 0 \(source\): Magic drew metal1"):
        run_magic("off", shifted, ["off_dev", "off"], tmp_path)
    # A size the generator replaces by its own limit: asked l = 0.3 µm of a pfet_01v8_lvt, it
    # draws 0.35 µm and says so only on stderr.
    rec = _fet(name="short", device=PFET_LVT, l=1.0)
    gencell = next(s for s in rec.tcl.splitlines() if s.startswith("magic::gencell"))
    readback = next(s for s in rec.tcl.splitlines() if s.startswith("foreach {key want}"))
    clamped = rec.tcl.replace(gencell, gencell.replace(" l 1.0 ", " l 0.3 ")).replace(
        readback, readback.replace(" l 1.0 ", " l 0.3 "))
    with pytest.raises(MagicError, match="the generator drew l = 0.35, fet asked for 0.3"):
        run_magic("short", clamped, ["short_dev", "short"], tmp_path)


def test_a_fet_cell_builds_from_its_netlist(tmp_path):
    layout = build_cell(CELLS[0], CASES / "fet_n_w4_nf2.spice", tmp_path)
    assert (tmp_path / "gds" / f"{CELLS[0]}.gds").stat().st_size > 0
    assert {p.name for p in layout.pins} == {"d", "g", "s", "b"}
    assert math.isclose(layout.bbox.width, 3.25) and math.isclose(layout.bbox.height, 5.39)
