"""Recorded figure lines of the MIM report."""

from __future__ import annotations

import re
import sys
from pathlib import Path

from durloom.bench.mimcap_report import COUPLING, FIGURES, PROBE_FIGURES, UNIT_FIGURES

HERE = Path(__file__).resolve().parent
OUT = HERE / "mimcap_runs"
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*\S+\s*$")


def figure_lines(path: Path, names: tuple) -> str:
    lines = [line.strip() for line in path.read_text().splitlines()
             if (m := LINE.match(line)) and m.group(1) in names]
    if len(lines) != len(names):
        raise SystemExit(f"{path}: {len(lines)} of the {len(names)} figures {names}")
    return "\n".join(lines) + "\n"


def main(run: Path) -> None:
    spec = run / "spec"
    corners = sorted(p.name for p in (spec / "mimcap").iterdir() if p.is_dir())
    if not corners:
        raise SystemExit(f"{spec / 'mimcap'}: no corners")

    # Copy each corner's figure lines
    for corner in corners:
        for bench, log, names in (("mimcap", "run.log", FIGURES),
                                  ("mimcap_unit", "run.log", UNIT_FIGURES),
                                  ("mimcap_unit", "post.log", COUPLING)):
            target = OUT / bench / corner / log
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(figure_lines(spec / bench / corner / log, names))
        print(f"mimcap_cases_from_run: {corner}")

    # Copy the probes' figure lines
    (OUT / "probe.log").write_text(figure_lines(run / "probe" / "probe.log", PROBE_FIGURES))
    print(f"mimcap_cases_from_run: wrote {OUT}")


if __name__ == "__main__":
    # Keep only the figure lines that durloom.bench.mimcap_report reads, never a netlist
    if len(sys.argv) != 2:
        raise SystemExit("usage: .venv/bin/python tests/cases/mimcap_cases_from_run.py "
                         "build/signoff/mimcap (a run of make mimcap-report)")
    main(Path(sys.argv[1]))
