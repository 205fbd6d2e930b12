"""Resistor temperature study: sweep the kit's resistors over -55 to 125 °C, fit TC1 and TC2,
screen each candidate, choose the positive and negative bridge resistors and size the bridge.

Command: `python -m durloom.study.tempco --build build/study --report reports [--jobs N]`.
Writes reports/resistor_study.md, reports/resistor_study.png, reports/resistor_study.json (the
chosen pair, the units as drawn and the per-corner figures, committed for the range tests and the
bridge's schematic), reports/frontend_budget.md, .json and .png (the budget table against the
resistor scale k, durloom.study.budget) and build/study/study.json (everything); the Python API
(run_study) returns the same records.

Bench (one deck per device, width, model section and model text, `durloom.spice`):
- Sweep: the resistor from a 0.1 V source to a 0 V ammeter, `.dc temp -55 125 10`; R = 0.1 V over
  the ammeter's current. 0.1 V keeps the bias-dependent models (xhigh_po's body, iso_pw's av
  term) within 0.2 % of their zero-bias value and the dissipation below 2 µW (no self-heating in
  the models anyway), so the fit sees temperature only. Bodies: generic_nd's p-substrate at 0 V;
  generic_pd's n-well and iso_pw's deep n-well at 1.8 V, the highest voltage (at 0 V the
  deep-n-well junction conducts: durloom design note, section 4); the poly resistors' substrate at 0 V.
- Model text: the study's own decks include every repair of durloom.models (model_repairs.spice:
  the kit's pw2dn and pd2nw with rs = 0; xhigh_po's body with its card's TC about 25 °C; noisy=1
  on xhigh_po's and iso_pw's bodies) and load the kit's section without its models_resistors.spice,
  which the repair replaces. With the kit's rs = {900*1e-12}, which ngspice divides by the area
  in µm², the solution breaks KCL by microamperes at any terminal away from 0 V; with the kit's
  xhigh_po body ngspice drops the TC. The same decks run twice more: with the diode repair only
  (the resistor bodies as the kit writes them: one line of the report) and with the kit's text as
  is (screen d, to show the diode fault per device).
- Supply: each deck also holds both bridge arms at VDD = 1.6, 1.8 and 2.0 V (wells at VDD), for
  the arms' R against the sweep's and iso_pw's change of R per volt of VDD.
- Screen a: simulated TC1 against the model card's (both about 27 °C).
- Screen b: `.noise` of the return current at 1 kHz, 27 °C, tt, against sqrt(4kT/R).
- Screen c: `.op` at 27 °C converges, and its R equals the sweep's R interpolated at 27 °C.
- Screen d: at the bridge's upper-arm bias (1.8 V through a 1 kOhm sense resistor, 0.9 V below)
  the supply, sense-resistor and return currents against the true current, read in a copy with
  the same terminal voltages shifted so that the top terminal sits at 0 V (unity VCVSs copy the
  bottom and the body); and the sweep's and the lower arm's supply-side against return-side
  currents; all within 1 %, with the repaired card and, separately, with the kit's.

Bridge (the paper, sections II.A, II.B and III.A, through durloom.study.bridge): the base design
(k = 1) keeps the DAC's balancing point X within -3..3 (one unit of margin for the zoom's n-1/n+1
fine range, the paper section II.E) at the specification's ten corners with the simulated TCs
and with the model card's TC for the negative resistor, draws the study's current target at 1.8 V
tt 27 °C, and has the least worst-corner resolution; resolution squared times current does not
depend on the scale, so this is the best shape at any current. The front end's budget
(durloom.study.budget) then scales every resistor by k: the provisional k keeps resolution,
supply current, UGF and area each 10 % inside their rows with the OTA sized for the integrator
(durloom design note, section 3), and the units as drawn are the base design times k.

Limits: the resolution, supply_current and supply_sensitivity rows of the specification
(signoff/frontend.limits.toml), read by durloom.study.limits.spec_limit; a missing or garbled row stops the study
before any run. The bridge and DAC budget is the supply_current row's max less the OTA, CMFB and
bias allowance of the durloom design note, section 3; iso_pw's av and bv come from the kit's card.

Modules of durloom.study, each with one job; this one runs the study and holds its command:
- conditions: the bench's temperatures, voltages, sections, supply steps and diode cards.
- devices: the kit resistors, their geometry limits, the layout grid.
- limits: the specification's corners and rows, the bridge and DAC budget.
- cards: the kit's model cards (TCs, iso_pw's voltage terms, the devices that hold repaired diodes).
- sweeps: the decks, their runs and the Sweep records; the study's list of runs.
- fits: TC fits and R(T) curves. screens: screens a to d. design: the choice, the corners' figures
  and the bridge search. supply: the supply dependence.
- analysis: Inputs (read before any run), analyse (sweeps to the Study record, no file read, no
  run), summary (reports/resistor_study.json).
- report (templates/resistor_study.md.j2) and plot: the Markdown report and the plot.
"""

from __future__ import annotations

import argparse
import datetime as _dt
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from durloom import models, spice
from durloom.study.analysis import Study, analyse, jsonable, read_inputs, summary
from durloom.study.budget_report import write_budget_report
from durloom.study.paths import shown_path
from durloom.study.plot import write_plot
from durloom.study.report import render_report
from durloom.study.sweeps import run_task, study_tasks

__all__ = ["run_study", "main", "MAX_JOBS"]

MAX_JOBS = 3                 # house rule: at most 3 processes at once


def _git_state(repo: Path) -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=repo, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=repo, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "uncommitted work tree (no commit readable)"
    return f"{head}, uncommitted work tree" if dirty else head


def _ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    except OSError:
        return "unknown"
    match = re.search(r"ngspice-\S+", out)
    return match.group(0) if match else "unknown"


def run_study(build: str | os.PathLike, report: str | os.PathLike, jobs: int = 2,
              root: str | os.PathLike | None = None, kit: str = "sky130A",
              spec: str | os.PathLike = "signoff/frontend.limits.toml",
              command: str = "python -m durloom.study.tempco") -> Study:
    """Run every deck, fit, screen, choose and size; write the report, the plot and the JSON."""
    if not 1 <= jobs <= MAX_JOBS:
        raise ValueError(f"jobs = {jobs}: use 1 to {MAX_JOBS} workers (the machine's cores are shared)")
    build, report = Path(build), Path(report)
    # The kit, every limit and the budget from the specification, and the cards, before any run: a
    # wrong kit or a missing or garbled row stops the study here.
    inputs = read_inputs(spec, root, kit)
    # The repairs, from the kit's own text: every repair for the study's own runs, the diode
    # repair alone for the runs that show the resistor bodies as the kit writes them, none for
    # screen d's runs with the kit's text as is.
    repair = models.model_repairs(build, root, kit)
    repairs = {"repaired": repair, "diode": models.diode_rs_repair(build, root, kit), "kit": None}

    def work(task):
        return task, run_task(task, build / "runs", root, kit, repairs)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(work, study_tasks()))

    study = analyse(results, inputs, command=command, state=_git_state(Path.cwd()),
                    date=_dt.datetime.now().strftime("%Y-%m-%d %H:%M"), ngspice=_ngspice_version(), repair=repair)
    build.mkdir(parents=True, exist_ok=True)
    report.mkdir(parents=True, exist_ok=True)
    study.json_path = str(build / "study.json")
    study.report_path = str(report / "resistor_study.md")
    study.plot_path = str(report / "resistor_study.png")
    write_plot(study, Path(study.plot_path))
    Path(study.json_path).write_text(json.dumps(jsonable(study), indent=1))
    Path(study.report_path).write_text(render_report(study, inputs.corners))
    Path(report / "resistor_study.json").write_text(json.dumps(summary(study), indent=1) + "\n")
    write_budget_report(study.budget, report)
    return study


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m durloom.study.tempco",
                                     description="Resistor temperature study of durloom.")
    parser.add_argument("--build", required=True, help="run folder, e.g. build/study")
    parser.add_argument("--report", required=True, help="report folder, e.g. reports")
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice workers, 1 to {MAX_JOBS} (default 2)")
    parser.add_argument("--pdk-root", default=None, help="the kit's root (default $PDK_ROOT)")
    parser.add_argument("--kit", default="sky130A", help="the kit's name under PDK_ROOT (default sky130A)")
    parser.add_argument("--spec", default="signoff/frontend.limits.toml", help="the specification")
    args = parser.parse_args(argv)
    words = list(argv if argv is not None else sys.argv[1:])
    try:
        kit_root = spice.pdk_root(args.pdk_root)
    except spice.SpiceError:
        kit_root = None   # run_study stops on it with its own message

    def shown(word: str) -> str:
        # The command goes into committed files: no machine path in it.
        key, eq, value = word.partition("=") if word.startswith("--") else ("", "", word)
        return key + eq + (shown_path(value, kit_root) if os.path.isabs(value) else value)

    command = "python -m durloom.study.tempco " + " ".join(shown(w) for w in words)
    try:
        study = run_study(args.build, args.report, args.jobs, args.pdk_root, args.kit, args.spec, command)
    except (spice.SpiceError, ValueError, OSError) as exc:
        print(f"tempco: error: {exc}", file=sys.stderr)
        return 1
    print(f"tempco: positive {study.positive['device']} w={study.positive['w']:g} µm, "
          f"negative {study.negative['device']} w={study.negative['w']:g} µm; "
          f"report {study.report_path}, data {study.json_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
