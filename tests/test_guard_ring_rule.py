"""The guard-ring rule (durloom.rules.guard_ring, `make check-rings`): every device of a pair lies
inside a closed tap ring of its kind.

Each case builds a small GDS with klayout.db in tmp_path: a cell `x_pair` of two nfet-like gates
(poly over diff) placed in a top cell, with or without a ring around it, and runs the rule's
command on it. Lengths in µm; the grid is sky130's 0.005 µm.
"""

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from durloom.rules.guard_ring import LAYERS, check_guard_rings

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005
PAIR_AT = (10.0, 20.0)
# The two gates in the pair cell: diff boxes with a poly strip across each.
DIFFS = ((0.0, 0.0, 1.0, 2.0), (2.0, 0.0, 3.0, 2.0))
POLYS = ((0.4, -0.2, 0.6, 2.2), (2.4, -0.2, 2.6, 2.2))
# The ring's inner edge, in the top cell, around both gates; 0.3 µm of tap.
RING_IN = (9.0, 18.5, 14.0, 23.5)
RING_W = 0.3
IMPLANT_MARGIN = 0.125
MISS_PHRASES = ("guard ring missing or open", "guard ring of the wrong kind", "has no gate")


def _box(cell: kdb.Cell, layout: kdb.Layout, name: str, box: tuple) -> None:
    cell.shapes(layout.layer(*LAYERS[name])).insert(kdb.DBox(*box))


def _region(cell: kdb.Cell, layout: kdb.Layout, name: str, region: kdb.Region) -> None:
    cell.shapes(layout.layer(*LAYERS[name])).insert(region)


def ring_region(layout: kdb.Layout, inner: tuple = RING_IN, width: float = RING_W,
                gap: tuple | None = None) -> kdb.Region:
    """A rectangular ring of tap in dbu, less a gap box (µm) where one is given."""
    x1, y1, x2, y2 = inner
    outer = kdb.DBox(x1 - width, y1 - width, x2 + width, y2 + width)
    ring = kdb.Region(outer.to_itype(layout.dbu)) - kdb.Region(kdb.DBox(*inner).to_itype(layout.dbu))
    if gap is not None:
        ring -= kdb.Region(kdb.DBox(*gap).to_itype(layout.dbu))
    return ring


def draw_ring(cell: kdb.Cell, layout: kdb.Layout, ring: kdb.Region, implant: str = "psdm",
              nwell: bool = False) -> None:
    """Tap with its implant over it (closing any gap in the implant, as Magic's grow does)."""
    margin = round(IMPLANT_MARGIN / layout.dbu)
    _region(cell, layout, "tap", ring)
    _region(cell, layout, implant, ring.sized(margin))
    if nwell:
        _region(cell, layout, "nwell", kdb.Region(ring.bbox()).sized(2 * margin))


def pair_layout(gates: int = 2, pfet: bool = False) -> tuple[kdb.Layout, kdb.Cell, kdb.Cell]:
    """A top cell with the pair cell placed at PAIR_AT; pfet gates sit in an nwell of the top."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    pair = layout.create_cell("x_pair")
    for diff, poly in list(zip(DIFFS, POLYS))[:gates]:
        _box(pair, layout, "diff", diff)
        _box(pair, layout, "poly", poly)
    top.insert(kdb.DCellInstArray(pair.cell_index(), kdb.DTrans(kdb.DVector(*PAIR_AT))))
    if pfet:
        x1, y1, x2, y2 = RING_IN
        _box(top, layout, "nwell", (x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0))
    return layout, top, pair


def write(layout: kdb.Layout, path: Path) -> Path:
    layout.write(str(path))
    return path


def rule(*paths: Path | str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "durloom.rules.guard_ring", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env={**os.environ, "PYTHONPATH": os.pathsep.join(sys.path)})


def assert_passes(done: subprocess.CompletedProcess) -> None:
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 1 and done.stderr == "", done.stdout + done.stderr
    assert not any(p in done.stdout for p in MISS_PHRASES), done.stdout


def assert_misses(done: subprocess.CompletedProcess, phrase: str, count: int = 1) -> list[str]:
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == count and all(phrase in line for line in lines), done.stdout
    return lines


@pytest.fixture
def closed(tmp_path) -> Path:
    layout, top, _ = pair_layout()
    draw_ring(top, layout, ring_region(layout))
    return write(layout, tmp_path / "closed.gds")


# (a) to (h): a closed ring, a gap, no ring, a ring around one gate, the wrong kind, a missing
# GDS, a garbled GDS, a top without a pair (durloom design note, section 7).

def test_a_closed_p_tap_ring_around_the_pair_passes(closed):
    assert_passes(rule(closed))
    check = check_guard_rings(closed)
    assert check.pairs == 1 and check.misses == ()


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_b_a_gap_one_grid_step_wide_in_any_side_fails(tmp_path, side):
    layout, top, _ = pair_layout()
    x1, y1, x2, y2 = RING_IN
    xm, ym, w = (x1 + x2) / 2, (y1 + y2) / 2, RING_W
    gap = {"left": (x1 - w, ym, x1, ym + GRID), "right": (x2, ym, x2 + w, ym + GRID),
           "bottom": (xm, y1 - w, xm + GRID, y1), "top": (xm, y2, xm + GRID, y2 + w)}[side]
    draw_ring(top, layout, ring_region(layout, gap=gap))
    [line] = assert_misses(rule(write(layout, tmp_path / "gap.gds")),
                           "guard ring missing or open around pair x_pair in top at (10.000, 20.000)")
    assert "2 of 2 nfet gates outside every closed p-tap ring" in line


def test_c_no_ring_fails(tmp_path):
    layout, _, _ = pair_layout()
    [line] = assert_misses(rule(write(layout, tmp_path / "none.gds")), "guard ring missing or open")
    assert line.startswith(str(tmp_path / "none.gds") + ": ")


def test_d_a_ring_around_one_of_the_two_gates_fails(tmp_path):
    layout, top, _ = pair_layout()
    # Around the first gate only: x 10.0 .. 11.0 in the top; the second gate starts at 12.0.
    draw_ring(top, layout, ring_region(layout, inner=(9.5, 19.5, 11.5, 22.5)))
    [line] = assert_misses(rule(write(layout, tmp_path / "one.gds")), "guard ring missing or open")
    assert "1 of 2 nfet gates outside" in line
    check = check_guard_rings(tmp_path / "one.gds")
    assert [(m.pair, m.top, m.kind) for m in check.misses] == [("x_pair", "top", "open")]


def test_e_an_n_tap_ring_around_nfet_gates_fails(tmp_path):
    layout, top, _ = pair_layout()
    draw_ring(top, layout, ring_region(layout), implant="nsdm")
    [line] = assert_misses(rule(write(layout, tmp_path / "ntap.gds")), "guard ring of the wrong kind")
    assert "nfets need p-tap" in line


def test_f_a_missing_gds_exits_2_with_one_line(tmp_path):
    done = rule(tmp_path / "absent.gds")
    assert done.returncode == 2 and done.stdout == "", done.stdout + done.stderr
    assert done.stderr.splitlines() == [
        f"durloom.rules.guard_ring: cannot read GDS {tmp_path / 'absent.gds'}: No such file or directory"]


@pytest.mark.parametrize("head", [b"", b"\x00\x06\x00\x02"], ids=["bytes", "gds_header_then_bytes"])
def test_g_a_garbled_gds_exits_2_with_one_line(tmp_path, head):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(head + random.Random(7).randbytes(4096))
    done = rule(garbled)
    assert done.returncode == 2 and done.stdout == "", done.stdout + done.stderr
    [line] = done.stderr.splitlines()
    assert "cannot read GDS" in line and "garbled.gds" in line


def test_g_a_truncated_gds_exits_2(tmp_path, closed):
    cut = tmp_path / "cut.gds"
    data = closed.read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    done = rule(cut)
    assert done.returncode == 2 and done.stdout == "", done.stdout + done.stderr
    [line] = done.stderr.splitlines()
    assert "cannot read GDS" in line


def test_h_a_top_without_a_pair_passes(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("top")
    _box(top, layout, "diff", DIFFS[0])
    _box(top, layout, "poly", POLYS[0])
    done = rule(write(layout, tmp_path / "nopair.gds"))
    assert_passes(done)
    assert "0 pair instances" in done.stdout


# Just past each limit.

def test_a_gate_one_grid_step_into_the_ring_fails_and_one_on_its_inner_edge_passes(tmp_path):
    # The first gate's left edge is at x 10.4 in the top: a ring whose inner edge is there holds
    # it; one grid step further in and the gate overlaps the tap.
    gate_left = PAIR_AT[0] + POLYS[0][0]
    on_edge, past = tmp_path / "edge.gds", tmp_path / "past.gds"
    for path, x1 in ((on_edge, gate_left), (past, gate_left + GRID)):
        layout, top, _ = pair_layout()
        _, y1, x2, y2 = RING_IN
        draw_ring(top, layout, ring_region(layout, inner=(x1, y1, x2, y2)))
        write(layout, path)
    assert_passes(rule(on_edge))
    [line] = assert_misses(rule(past), "guard ring missing or open")
    assert "1 of 2 nfet gates outside" in line


def test_ring_sides_that_meet_only_at_a_corner_fail(tmp_path):
    layout, top, _ = pair_layout()
    x1, y1, x2, y2 = RING_IN
    w = RING_W
    # Four bars: left and bottom joined, the top and right bars touching the rest at one point.
    bars = kdb.Region()
    for b in ((x1 - w, y1 - w, x1, y2), (x1 - w, y1 - w, x2, y1), (x2, y1, x2 + w, y2 + w),
              (x1, y2, x2, y2 + w)):
        bars.insert(kdb.DBox(*b).to_itype(layout.dbu))
    draw_ring(top, layout, bars)
    assert_misses(rule(write(layout, tmp_path / "kissing.gds")), "guard ring missing or open")


def test_one_ring_must_hold_both_gates_but_a_bar_between_them_may_split_its_hole(tmp_path):
    # In the top the gates lie at x 10.4 .. 10.6 and 12.4 .. 12.6. Two rings apart, one around
    # each gate: no one ring holds the pair. The same two rings sharing their middle side: one
    # ring with two holes.
    apart, shared = tmp_path / "apart.gds", tmp_path / "shared.gds"
    _, y1, _, y2 = RING_IN
    for path, (left, right) in ((apart, ((9.0, 11.0), (12.0, 14.0))),
                                (shared, ((9.0, 11.5), (11.5 + RING_W, 14.0)))):
        layout, top, _ = pair_layout()
        rings = (ring_region(layout, inner=(left[0], y1, left[1], y2))
                 + ring_region(layout, inner=(right[0], y1, right[1], y2)))
        draw_ring(top, layout, rings.merged())
        write(layout, path)
    [line] = assert_misses(rule(apart), "guard ring missing or open")
    assert "the 2 nfet gates lie in separate p-tap rings" in line
    assert_passes(rule(shared))


def test_tap_beside_the_pair_fails(tmp_path):
    layout, top, _ = pair_layout()
    x1, y1, x2, y2 = RING_IN
    draw_ring(top, layout, kdb.Region(kdb.DBox(x1 - RING_W, y1, x1, y2).to_itype(layout.dbu)))
    assert_misses(rule(write(layout, tmp_path / "beside.gds")), "guard ring missing or open")


def test_tap_without_its_implant_is_no_ring(tmp_path):
    layout, top, _ = pair_layout()
    _region(top, layout, "tap", ring_region(layout))
    assert_misses(rule(write(layout, tmp_path / "bare.gds")), "guard ring missing or open")


def test_pfet_gates_in_nwell_need_an_n_tap_ring(tmp_path):
    good, wrong = tmp_path / "pfet_ntap.gds", tmp_path / "pfet_ptap.gds"
    for path, implant in ((good, "nsdm"), (wrong, "psdm")):
        layout, top, _ = pair_layout(pfet=True)
        draw_ring(top, layout, ring_region(layout), implant=implant)
        write(layout, path)
    assert_passes(rule(good))
    [line] = assert_misses(rule(wrong), "guard ring of the wrong kind")
    assert "pfets need n-tap" in line


def test_a_ring_in_a_ring_subcell_passes(tmp_path):
    layout, top, _ = pair_layout()
    ring = layout.create_cell("x_ring")
    draw_ring(ring, layout, ring_region(layout))
    top.insert(kdb.DCellInstArray(ring.cell_index(), kdb.DTrans()))
    assert_passes(rule(write(layout, tmp_path / "subcell.gds")))


def test_each_placed_pair_is_checked(tmp_path):
    # Two instances of the same pair, only the first inside the ring.
    layout, top, pair = pair_layout()
    top.insert(kdb.DCellInstArray(pair.cell_index(), kdb.DTrans(kdb.DVector(40.0, 20.0))))
    draw_ring(top, layout, ring_region(layout))
    [line] = assert_misses(rule(write(layout, tmp_path / "two.gds")), "guard ring missing or open")
    assert "at (40.000, 20.000)" in line
    assert check_guard_rings(tmp_path / "two.gds").pairs == 2


def test_each_member_of_an_array_is_checked_in_the_top_cells_coordinates(tmp_path):
    # The pair turned by 90 degrees, two of it 30 µm apart in a cell `mid` placed at (5, 5): the
    # first member's gates lie at x 3 .. 5, y 5.4 .. 7.6 in the top, the second's 30 µm right.
    layout = kdb.Layout()
    top, mid, pair = (layout.create_cell(name) for name in ("top", "mid", "x_pair"))
    for diff, poly in zip(DIFFS, POLYS):
        _box(pair, layout, "diff", diff)
        _box(pair, layout, "poly", poly)
    mid.insert(kdb.DCellInstArray(pair.cell_index(), kdb.DTrans(kdb.DTrans.R90, kdb.DVector()),
                                  kdb.DVector(30.0, 0.0), kdb.DVector(0.0, 0.0), 2, 1))
    top.insert(kdb.DCellInstArray(mid.cell_index(), kdb.DTrans(kdb.DVector(5.0, 5.0))))
    draw_ring(top, layout, ring_region(layout, inner=(2.0, 4.0, 6.0, 9.0)))
    [line] = assert_misses(rule(write(layout, tmp_path / "array.gds")), "guard ring missing or open")
    assert "around pair x_pair in top at (35.000, 5.000)" in line
    assert check_guard_rings(tmp_path / "array.gds").pairs == 2


def test_a_pair_without_gates_fails(tmp_path):
    layout, top, _ = pair_layout(gates=0)
    draw_ring(top, layout, ring_region(layout))
    assert_misses(rule(write(layout, tmp_path / "empty_pair.gds")), "has no gate (poly over diff)")


def test_one_unreadable_gds_among_good_ones_exits_2(tmp_path, closed):
    done = rule(closed, tmp_path / "absent.gds")
    assert done.returncode == 2, done.stdout + done.stderr
    assert len(done.stderr.splitlines()) == 1


# The project's own layouts and its make target.

def makefile_layouts() -> list[str]:
    """The Makefile's $(LAYOUTS), as make expands it."""
    done = subprocess.run(["make", "-s", "--no-print-directory", "--eval",
                           "print-layouts: ; @echo $(LAYOUTS)", "print-layouts"],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    layouts = done.stdout.split()
    assert layouts and all(name.startswith("build/gds/") and name.endswith(".gds") for name in layouts)
    return layouts


def test_the_built_layouts_pass():
    layouts = [ROOT / name for name in makefile_layouts()]
    missing = [p.name for p in layouts if not p.is_file()]
    assert not missing, f"not built (make layout): {missing}"
    assert_passes(rule(*layouts))


@pytest.mark.parametrize("cell", ["prim_fet_n_w4_l0p5_nf2", "prim_fet_p_lvt_w16_l1_nf4"])
def test_magics_own_fet_ring_read_as_a_pair_passes_and_a_cut_in_it_fails(tmp_path, cell):
    # The fet primitive's device cell, as Magic wrote it, holds the gates and the kit generator's
    # ring (p-tap on the substrate for the nfet, n-tap in the n-well for the pfet). Named as a
    # pair it must pass: the rule's layers are Magic's. A 5 nm cut across the ring's left side,
    # at its middle, opens it.
    built = ROOT / "build" / "gds" / f"{cell}.gds"
    assert built.is_file(), f"not built (make layout): {built.name}"
    layout = kdb.Layout()
    layout.read(str(built))
    device = layout.cell(f"{cell}_dev")
    device.name = f"{cell}_pair"
    assert_passes(rule(write(layout, tmp_path / "whole.gds")))
    tap = layout.layer(*LAYERS["tap"])
    ring = kdb.Region(device.shapes(tap)).merged()
    left, y_mid = ring.bbox().left, ring.bbox().center().y
    cut = ring - kdb.Region(kdb.Box(left, y_mid, left + 1000, y_mid + round(GRID / layout.dbu)))
    device.shapes(tap).clear()
    device.shapes(tap).insert(cut)
    assert_misses(rule(write(layout, tmp_path / "cut.gds")),
                  f"guard ring missing or open around pair {cell}_pair in {cell} at (0.000, 0.000)")


def test_make_check_rings_runs_the_rule_on_every_layout():
    done = subprocess.run(["make", "-n", "check-rings"], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    [command] = [line for line in done.stdout.splitlines() if "durloom.rules.guard_ring" in line]
    assert command.split()[-len(makefile_layouts()):] == makefile_layouts()
