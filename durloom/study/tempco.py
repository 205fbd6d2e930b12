"""Resistor temperature study."""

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
