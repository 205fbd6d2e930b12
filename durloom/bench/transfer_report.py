"""Bridge and RDAC transfer report."""

from __future__ import annotations

import argparse
import datetime as _dt
import json
import math
import subprocess
import sys
from pathlib import Path

from durloom import spice
from durloom.study.limits import budget_limits, spec_corners

__all__ = ["TRANSFER", "RDAC", "GENERATOR", "read_runs", "render", "record", "main"]

TRANSFER = ("x", "xn", "code", "step_ua", "supply_ua", "rp_kohm", "rn_kohm", "rdac_kohm", "kcl_residual_na")
RDAC = ("unit_kohm", "ron_p_pct", "ron_n_pct")
NOMINAL = "tt_27"
GENERATOR = "durloom.bench.transfer_report"


def read_runs(runs: str | Path, corners: list[str]) -> dict:
    """{corner: figures of both benches}; every corner and figure must be there."""
    runs = Path(runs)
    out = {}
    for corner in corners:
        figs = {}
        for bench, names in (("bridge_rdac", TRANSFER), ("rdac", RDAC)):
            path = runs / bench / corner / "figures.txt"
            if not path.is_file():
                raise spice.SpiceError(f"{path}: no figures for bench {bench} at {corner}")
            values = spice.read_values(path, names)
            bad = [n for n, v in values.items() if not math.isfinite(v)]
            if bad:
                raise spice.SpiceError(f"{path}: {', '.join(bad)} not finite")
            figs.update(values)
        out[corner] = figs
    return out


def _state() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit readable"
    return f"{head}, uncommitted work tree" if dirty else head


def render(figs: dict, supply_max_ua: float, command: str, state: str, date: str) -> str:
    if NOMINAL not in figs:
        raise ValueError(f"no figures at {NOMINAL}")
    nom = figs[NOMINAL]
    remainder = supply_max_ua - nom["supply_ua"]
    xs = [f["x"] for f in figs.values()] + [f["xn"] for f in figs.values()]
    lines = [
        "# Bridge and RDAC at every corner",
        "",
        f"Run: `{command}` on the sign-off's run folders; commit {state}; {date}. Written by "
        "durloom.bench.transfer_report from the `bridge_rdac` bench (benches/tb_bridge_rdac.spice) and the "
        "`rdac` bench (benches/tb_rdac.spice) on the extracted bridge_rdac, every model repair in force "
        "(durloom design note, sections 4 and 7).",
        "",
        "## Summary",
        "",
        f"- Bridge and DAC supply current at {NOMINAL} (1.8 V, complementary codes, four units of each side "
        f"at vdd and one half unit): **{nom['supply_ua']:.3f} µA**. The supply_current row allows "
        f"{supply_max_ua:g} µA for bridge, DAC and OTA: **{remainder:.2f} µA** remain for the OTA, CMFB and bias.",
        f"- X over the corners: {min(xs):+.3f} … {max(xs):+.3f} (both sides; the rows x_range and x_range_n "
        "hold it within −4 … 4).",
        f"- One DAC unit with its switch at {NOMINAL}: {nom['unit_kohm']:.1f} kΩ; the switches' on-resistance "
        f"at most {max(max(f['ron_p_pct'], f['ron_n_pct']) for f in figs.values()):.3f} % of the unit over the corners.",
        "",
        "## Corners",
        "",
        "X is side p's balancing point (units at vdd less 4), xn side n's; code is X + 4 to the half-LSB "
        "below the balance; the step is one unit's change of current into sump; RDAC = VDD / (8 step).",
        "",
        "| corner | X | xn | code | step (µA) | supply (µA) | RDAC (kΩ) | unit (kΩ) | Ron p (%) | Ron n (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, f in figs.items():
        lines.append(f"| {corner} | {f['x']:+.3f} | {f['xn']:+.3f} | {f['code']:g} | {f['step_ua']:.4f} | "
                     f"{f['supply_ua']:.3f} | {f['rdac_kohm']:.1f} | {f['unit_kohm']:.1f} | "
                     f"{f['ron_p_pct']:.3f} | {f['ron_n_pct']:.3f} |")
    lines += ["", "Not here: mismatch samples (the stretch row rdac_unit_mismatch prints them in the sign-off's "
              "table), and the OTA, which is not built.", ""]
    return "\n".join(lines)


def record(figs: dict, command: str, state: str, date: str) -> dict:
    """The report's figures as JSON, for the programs that take them (the OTA sizing)."""
    return {"generated_by": f"{GENERATOR} (python -m {GENERATOR}); do not edit", "command": command,
            "state": state, "date": date, "corners": figs}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m durloom.bench.transfer_report", description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/frontend/spec")
    parser.add_argument("--spec", default="signoff/frontend.limits.toml")
    parser.add_argument("--out", default="reports/bridge_rdac.md")
    args = parser.parse_args(argv)
    try:
        corners = [c.name for c in spec_corners(args.spec)]
        supply_max_ua = budget_limits(args.spec)["supply_current"] * 1e6
        figs = read_runs(args.runs, corners)
        command = "python -m durloom.bench.transfer_report " + " ".join(argv if argv is not None else sys.argv[1:])
        state, date = _state(), _dt.datetime.now().strftime("%Y-%m-%d %H:%M")
        text = render(figs, supply_max_ua, command.strip(), state, date)
    except (spice.SpiceError, ValueError, OSError) as exc:
        print(f"transfer_report: {exc}", file=sys.stderr)
        return 1

    # Write the report and its figures beside it
    out = Path(args.out)
    out.write_text(text)
    out.with_suffix(".json").write_text(json.dumps(record(figs, command.strip(), state, date), indent=1) + "\n")
    print(f"transfer_report: wrote {out} and {out.with_suffix('.json')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
