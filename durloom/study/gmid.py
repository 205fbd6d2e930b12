"""Operating-point (gm/ID) tables of four kit transistors, from ngspice DC sweeps.

One deck per device, model section (tt, ss, ff) and temperature, in its own run folder
(build/gmid/<device>_<corner>_<temp>/). The deck instantiates the kit's subcircuit (X) once per
channel length and source-body voltage, all sharing one gate and one drain source, and sweeps VGS
(inner) and VDS (outer) with a nested `dc`. The figures are the BSIM4 device quantities of the
transistor inside the kit's wrapper, read as `@m.<x>.msky130_fd_pr__<device>[gm]` (and gds, gmbs,
id, cgg) at every sweep point: no numerical differentiation. A p-channel device is swept with its
gate and drain driven to the negative of the sweep sources, so every table holds magnitudes
(VSG, VSD, VBS of a pfet). The FETs need no model repair (durloom design note, section 4: the
repairs concern resistors and two diodes), so each deck loads the kit's section with a plain `.lib`.

W is fixed (5 µm, one finger): a sized device is drawn as nf fingers of that width, so the kit's
bins and its width-dependent terms see the table's finger. The records and their files are in
durloom.study.gmid_table, the lookups in durloom.study.gmid_lookup.
"""

from __future__ import annotations

import argparse
import datetime as _dt
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durloom import spice
from durloom.study.gmid_table import (CORNERS, DEVICES, QUANTITIES, TEMPS, W_FINGER, GmidDevice, GmidError, Table,
                                     fet_device, read_table, run_name, table_from, table_json, table_path, temp_tag)
from durloom.study.paths import shown_path

__all__ = ["GmidError", "GmidDevice", "DEVICES", "CORNERS", "TEMPS", "W_FINGER", "Grid", "full_grid",
           "fixture_grid", "QUANTITIES", "fet_instance", "Table", "gmid_deck", "run_table", "table_json", "read_table",
           "table_path", "run_name", "temp_tag", "make_tables", "main"]

GENERATOR = "durloom.study.gmid"
MAX_JOBS = 3                  # house rule: at most 3 ngspice processes at once


@dataclass(frozen=True)
class Grid:
    """The sweep: L values (µm), source-body reverse biases (V), and two linear sweeps (V) as
    (start, stop, step): VDS outer, VGS inner."""

    l: tuple[float, ...]
    vsb: tuple[float, ...]
    vds: tuple[float, float, float]
    vgs: tuple[float, float, float]


def _steps(start: float, stop: float, step: float, what: str) -> np.ndarray:
    count = int(round((stop - start) / step)) + 1
    if step <= 0 or count < 2 or abs(start + (count - 1) * step - stop) > 1e-9:
        raise GmidError(f"{what} sweep {start:g}..{stop:g} step {step:g} is not a whole number of steps")
    return np.round(start + step * np.arange(count), 9)


def full_grid(device: str) -> Grid:
    """The table set's grid: the least L, 0.5, 1, 2 and 4 µm; VSB 0 to 0.8 V (the OTA's pairs and
    cascodes sit up to that far from their body); VDS 0.05 to 1.2 V by 50 mV (gds falls steeply just
    above VDsat, where the OTA's inputs sit: at 0.1 V steps its interpolation erred by 26 % at
    VDS 0.14 V); VGS 0 to 1.8 V by 10 mV."""
    dev = fet_device(device)
    return Grid(l=(dev.l_min, 0.5, 1.0, 2.0, 4.0), vsb=(0.0, 0.2, 0.4, 0.6, 0.8), vds=(0.05, 1.2, 0.05),
                vgs=(0.0, 1.8, 0.01))


def fixture_grid(device: str) -> Grid:
    """The committed fixture's grid: three L, two VSB, three VDS, VGS by 20 mV (small enough to commit)."""
    dev = fet_device(device)
    return Grid(l=(dev.l_min, 0.5, 1.0), vsb=(0.0, 0.2), vds=(0.1, 1.1, 0.5), vgs=(0.0, 1.8, 0.02))


def _instance_name(il: int, ib: int) -> str:
    return f"xl{il}b{ib}"


def _vector(dev: GmidDevice, il: int, ib: int, q: str) -> str:
    return f"@m.{_instance_name(il, ib)}.m{dev.subckt}[{q}]"


def fet_instance(name: str, device: str, d: str, g: str, s: str, b: str, w: float, l: float, nf: int = 1) -> str:
    """One X line of a kit FET with the junction geometry the kit's xschem symbol writes for nf fingers
    of total width w (µm), so that a deck here and the drawn device agree."""
    dev = fet_device(device)
    if nf < 1 or w <= 0 or l < dev.l_min:
        raise GmidError(f"{device}: w {w:g} µm, l {l:g} µm, nf {nf} is not a drawable device")
    f = w / nf
    ad, as_ = (nf + 1) // 2 * f * 0.29, (nf + 2) // 2 * f * 0.29
    pd, ps = 2 * ((nf + 1) // 2) * (f + 0.29), 2 * ((nf + 2) // 2) * (f + 0.29)
    return (f"{name} {d} {g} {s} {b} {dev.subckt} w={w:g} l={l:g} nf={nf} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} "
            f"ps={ps:.6g} nrd={0.29 / w:.6g} nrs={0.29 / w:.6g} sa=0 sb=0 sd=0 mult=1")


def gmid_deck(device: str, lib: str, temp: float, grid: Grid, w: float = W_FINGER) -> str:
    """The deck of one device, section (`lib` is its `.lib` line) and temperature."""
    dev = fet_device(device)
    for l in grid.l:
        if not l >= dev.l_min:
            raise GmidError(f"{device}: L {l:g} µm is below the kit's least {dev.l_min:g} µm")
    vds = _steps(*grid.vds, "VDS")
    _steps(*grid.vgs, "VGS")
    if vds[0] <= 0:
        raise GmidError("VDS must stay above 0 V (gds and gm/gds are read in saturation and triode, not at 0)")
    sign = 1 if dev.polarity == "n" else -1
    lines = [f"* durloom gm/ID table: {dev.subckt} w={w:g} nf=1, L {', '.join(f'{l:g}' for l in grid.l)} um, "
             f"temp {temp:g} C (generated by {GENERATOR}; do not edit)",
             lib,
             f".options temp={temp:g}",
             "vg g 0 0",
             "vd d 0 0.1"]
    if sign < 0:
        lines += ["* A pfet's gate and drain sit at minus the sweep sources, so the sweep runs in magnitudes.",
                  "egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]
    gate, drain = ("g", "d") if sign > 0 else ("gp", "dp")
    for ib, vsb in enumerate(grid.vsb):
        lines.append(f"vb{ib} b{ib} 0 {-sign * vsb:g}")
    for il, l in enumerate(grid.l):
        for ib in range(len(grid.vsb)):
            lines.append(fet_instance(_instance_name(il, ib), device, drain, gate, "0", f"b{ib}", w, l))
    vectors = [_vector(dev, il, ib, q) for il in range(len(grid.l)) for ib in range(len(grid.vsb))
               for q in QUANTITIES]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=7",
              "save v(d) " + " ".join(vectors),
              f"dc vg {grid.vgs[0]:g} {grid.vgs[1]:g} {grid.vgs[2]:g} vd {grid.vds[0]:g} {grid.vds[1]:g} {grid.vds[2]:g}",
              "wrdata sweep.txt v(d) " + " ".join(vectors),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def run_table(device: str, corner: str, temp: float, run_dir: str | os.PathLike, grid: Grid | None = None,
              root: str | os.PathLike | None = None, kit: str = "sky130A", w: float = W_FINGER,
              source: dict | None = None) -> Table:
    """Run one deck in `run_dir` and read it strictly into a Table (also written as table.json there)."""
    dev = fet_device(device)
    if corner not in CORNERS:
        raise GmidError(f"corner {corner!r} is not one of {CORNERS}")
    grid = grid or full_grid(device)
    folder = Path(run_dir)
    for stale in ("sweep.txt", "table.json"):
        (folder / stale).unlink(missing_ok=True)
    lib_file = spice.model_library(corner, root, kit)
    deck = gmid_deck(device, f".lib {lib_file} {corner}", temp, grid, w)
    spice.run_deck(deck, folder, "gmid")
    vds, vgs = _steps(*grid.vds, "VDS"), _steps(*grid.vgs, "VGS")
    vectors = [_vector(dev, il, ib, q) for il in range(len(grid.l)) for ib in range(len(grid.vsb))
               for q in QUANTITIES]
    data = spice.read_wrdata(folder / "sweep.txt", ["v(d)"] + vectors, rows=len(vds) * len(vgs))
    # The nested sweep writes VGS fastest; the drain column proves the order.
    if not (np.allclose(data["scale"], np.tile(vgs, len(vds)), atol=1e-6)
            and np.allclose(data["v(d)"], np.repeat(vds, len(vgs)), atol=1e-6)):
        raise spice.SpiceError(f"{folder / 'sweep.txt'}: the sweep points are not VGS {grid.vgs} inside VDS {grid.vds}")
    arrays = {}
    for q in QUANTITIES:
        a = np.empty((len(grid.l), len(grid.vsb), len(vds), len(vgs)))
        for il in range(len(grid.l)):
            for ib in range(len(grid.vsb)):
                a[il, ib] = data[_vector(dev, il, ib, q)].reshape(len(vds), len(vgs))
        arrays[q] = a
    info = dict(source or {})
    info.setdefault("generated_by", f"{GENERATOR} (one ngspice DC sweep); do not edit")
    info["models"] = f"{shown_path(lib_file, spice.pdk_root(root))}, section {corner}"
    info["read"] = (f"@m.<x>.m{dev.subckt}[id|gm|gds|gmbs|cgg]: the BSIM4 quantities of the transistor "
                    "inside the kit's subcircuit, at each DC sweep point")
    info["run"] = shown_path(folder)
    table = Table(device, corner, float(temp), float(w), tuple(float(l) for l in grid.l),
                  np.asarray(grid.vsb, dtype=float), vds, vgs, source=info, **arrays)
    text = json.dumps(table_json(table), separators=(",", ":"))
    (folder / "table.json").write_text(text + "\n")
    # What is written is what a reader accepts: the same checks as any table read later.
    return table_from(json.loads(text), folder / "table.json")


def _git_state() -> str:
    from durloom.study.tempco import _git_state as state
    return state(Path.cwd())


def _ngspice_version() -> str:
    from durloom.study.tempco import _ngspice_version as version
    return version()


def make_tables(build: str | os.PathLike, jobs: int = 3, root: str | os.PathLike | None = None,
                kit: str = "sky130A", command: str = f"python -m {GENERATOR}",
                devices: tuple[str, ...] = tuple(DEVICES), corners: tuple[str, ...] = CORNERS,
                temps: tuple[float, ...] = TEMPS) -> dict:
    """Every table: one deck per device, corner and temperature, `jobs` at a time. Writes
    build/index.json (the runs, their grid and the wall time) and returns it."""
    if not 1 <= jobs <= MAX_JOBS:
        raise GmidError(f"jobs = {jobs}: use 1 to {MAX_JOBS} workers")
    spice.model_library("tt", root, kit)        # a wrong kit stops here, before any run
    build = Path(build)
    source = {"generated_by": f"{GENERATOR} (python -m {GENERATOR}); do not edit", "command": command,
              "state": _git_state(), "date": _dt.datetime.now().strftime("%Y-%m-%d %H:%M"),
              "ngspice": _ngspice_version()}
    tasks = [(d, c, t) for d in devices for c in corners for t in temps]
    start = time.monotonic()

    def work(task):
        d, c, t = task
        run_table(d, c, t, build / run_name(d, c, t), full_grid(d), root, kit, source=source)
        return run_name(d, c, t)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        names = list(pool.map(work, tasks))
    index = {**source, "runs": names, "jobs": jobs, "wall_s": round(time.monotonic() - start, 1),
             "grids": {d: full_grid(d).__dict__ for d in devices}, "w": W_FINGER}
    (build / "index.json").write_text(json.dumps(index, indent=1) + "\n")
    return index


def make_fixture(path: str | os.PathLike, work: str | os.PathLike, root: str | os.PathLike | None = None,
                 kit: str = "sky130A", command: str = "", device: str = "nfet_01v8", corner: str = "tt",
                 temp: float = 27.0) -> Table:
    """The committed fixture: one device, section and temperature on fixture_grid, by run_table."""
    source = {"generated_by": f"{GENERATOR} (python -m {GENERATOR} --fixture); a generated test fixture, "
                              "do not edit", "command": command, "state": _git_state(),
              "date": _dt.datetime.now().strftime("%Y-%m-%d %H:%M"), "ngspice": _ngspice_version()}
    table = run_table(device, corner, temp, work, fixture_grid(device), root, kit, source=source)
    data = table_json(table)
    data["run"] = "(a scratch folder, not kept)"
    Path(path).write_text(json.dumps(data, separators=(",", ":")) + "\n")
    return read_table(path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description="gm/ID tables of four kit FETs.")
    parser.add_argument("--build", required=True, help="table folder, e.g. build/gmid")
    parser.add_argument("--jobs", type=int, default=3, help=f"ngspice workers, 1 to {MAX_JOBS} (default 3)")
    parser.add_argument("--pdk-root", default=None, help="the kit's root (default $PDK_ROOT)")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--fixture", default=None,
                        help="write only the test fixture (nfet_01v8, tt, 27 °C) to this file; runs in --build")
    args = parser.parse_args(argv)
    words = list(argv if argv is not None else sys.argv[1:])
    command = f"python -m {GENERATOR} " + " ".join(w if not os.path.isabs(w) else shown_path(w) for w in words)
    try:
        if args.fixture:
            make_fixture(args.fixture, args.build, args.pdk_root, args.kit, command)
            print(f"gmid: fixture {args.fixture}")
            return 0
        index = make_tables(args.build, args.jobs, args.pdk_root, args.kit, command)
    except (spice.SpiceError, GmidError, OSError) as exc:
        print(f"gmid: error: {exc}", file=sys.stderr)
        return 1
    print(f"gmid: {len(index['runs'])} tables in {args.build} ({index['wall_s']:.0f} s with {index['jobs']} workers)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
