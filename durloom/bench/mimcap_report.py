"""MIM array report against the card."""

from __future__ import annotations

import argparse
import datetime as _dt
import math
import os
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from durloom.bench.mimcap_probe import PROBES
from durloom.layout.mimcap_array import DEVICE, hand_capacitance
from durloom.netlist import NetlistError, read_netlist
from durloom.study.budget import BudgetError, mim_card
from durloom.study.limits import spec_corners

__all__ = ["ReportError", "FIGURES", "UNIT_FIGURES", "COUPLING", "PROBE_FIGURES", "TOLERANCE",
           "CARD_TOLERANCE", "Units", "card_params", "corner_sections", "read_figures",
           "units_of", "CornerFigure", "compare", "outside", "card_misses", "render", "main"]

ARRAY_CELL = "prim_mimcap_array_4x4"
UNIT_CELL = "prim_mimcap_unit_10x10"
FIGURES = ("ca_pf", "cb_pf", "ca_top_pf", "cb_top_pf", "ca_bot_pf", "cb_bot_pf", "cab_ff")
UNIT_FIGURES = ("unit_ff",)
COUPLING = ("coupling_ff",)
PROBE_FIGURES = tuple(f"{key}_ff" for key in PROBES)
TOLERANCE = 0.05
# The bare unit's bench against its card term plus its coupling: both are read from one run, so
# only the printed digits part them.
CARD_TOLERANCE = 1e-3
NOMINAL = "tt_27"
_FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReportError(ValueError):
    """A kit line, a corner's log or a figure that the report cannot use."""


def card_params(root: str | os.PathLike | None = None, kit: str = "sky130A") -> dict:
    """{section: (ca F/µm², dw µm)} for low, nom and high: the kit's card as the front-end budget
    reads it (durloom.study.budget.mim_card)."""
    try:
        return mim_card(root, kit)
    except BudgetError as err:
        raise ReportError(f"cannot read the kit's MIM card: {err}") from None


def corner_sections(limits: Path) -> dict:
    """{corner: cap section} from the specification's corners (durloom.study.limits)."""
    try:
        return {c.name: c.cap for c in spec_corners(limits)}
    except (OSError, ValueError) as err:
        raise ReportError(f"{limits}: {err}") from None


def read_figures(log: Path, names: tuple = FIGURES, zero_ok: bool = False) -> dict:
    """The named figures from one log of `name = value` lines: each once, finite, above zero
    (or at zero, where zero_ok)."""
    try:
        text = Path(log).read_text()
    except OSError as err:
        raise ReportError(f"cannot read {log}: {err}") from None
    found = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise ReportError(f"{log}: {m.group(1)} printed twice")
            try:
                v = float(m.group(2))
            except ValueError:
                raise ReportError(f"{log}: {m.group(1)} = {m.group(2)!r} is not a number") from None
            if not math.isfinite(v) or v < 0 or (v == 0 and not zero_ok):
                raise ReportError(f"{log}: {m.group(1)} = {v} is not a finite positive figure")
            found[m.group(1)] = v
    missing = [f for f in names if f not in found]
    if missing:
        raise ReportError(f"{log}: no {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class Units:
    w: float       # µm
    l: float       # µm
    count: int     # units of each capacitor of the array


def units_of(netlists: Path) -> Units:
    """The array's unit size and count from its schematic, and the bare unit's schematic held to
    the same size."""
    sizes = {}
    for cell, plates in ((ARRAY_CELL, ("a_top", "a_bot")), (UNIT_CELL, ("top", "bot"))):
        try:
            sub = read_netlist(Path(netlists) / f"{cell}.spice").subckt(cell)
        except (OSError, NetlistError) as err:
            raise ReportError(f"cannot read the schematic of {cell}: {err}") from None
        caps = [d for d in sub.devices if d.model.lower() == DEVICE and tuple(d.nodes) == plates]
        if len(caps) != 1 or caps[0].w is None or caps[0].l is None:
            raise ReportError(f"{cell}: no single {DEVICE} of given W and L from {plates[0]} "
                              f"to {plates[1]}")
        sizes[cell] = caps[0]
    array, unit = sizes[ARRAY_CELL], sizes[UNIT_CELL]
    if (array.w, array.l) != (unit.w, unit.l) or unit.m != 1:
        raise ReportError(f"{UNIT_CELL} is W={unit.w} L={unit.l} MF={unit.m}; one unit of "
                          f"{ARRAY_CELL}'s W={array.w} L={array.l} is needed")
    return Units(array.w, array.l, array.m)


@dataclass(frozen=True)
class CornerFigure:
    corner: str
    section: str
    units: Units
    unit_card_ff: float     # one unit's card term
    coupling_ff: float      # the extraction's capacitance between one bare unit's plates
    unit_ff: float          # the bare unit's bench
    figures: dict           # the array's bench

    @property
    def card_pf(self) -> float:
        return self.units.count * self.unit_card_ff * 1e-3

    @property
    def hand_pf(self) -> float:
        return self.units.count * (self.unit_card_ff + self.coupling_ff) * 1e-3

    def error(self, name: str) -> float:
        return self.figures[name] / self.hand_pf - 1

    def card_error(self) -> float:
        return self.unit_ff / (self.unit_card_ff + self.coupling_ff) - 1


def compare(runs: Path, limits: Path, units: Units, kit_root=None) -> list:
    """One CornerFigure per corner of the specification, in its order. runs holds the benches'
    run folders (mimcap/CORNER and mimcap_unit/CORNER)."""
    params = card_params(kit_root)
    out = []
    for corner, section in corner_sections(limits).items():
        ca, dw = params[section]
        unit_run = Path(runs) / "mimcap_unit" / corner
        out.append(CornerFigure(
            corner=corner, section=section, units=units,
            unit_card_ff=hand_capacitance(units.w, units.l, 1, ca, dw) * 1e15,
            coupling_ff=read_figures(unit_run / "post.log", COUPLING, zero_ok=True)["coupling_ff"],
            unit_ff=read_figures(unit_run / "run.log", UNIT_FIGURES)["unit_ff"],
            figures=read_figures(Path(runs) / "mimcap" / corner / "run.log")))
    return out


def outside(rows: list, tolerance: float = TOLERANCE) -> list:
    """(corner, capacitor, error) of each capacitor farther than tolerance from its hand figure."""
    return [(r.corner, name, r.error(name)) for r in rows for name in ("ca_pf", "cb_pf")
            if abs(r.error(name)) > tolerance]


def card_misses(rows: list) -> list:
    """(corner, error) where the bare unit's bench differs from its card term plus its coupling."""
    return [(r.corner, r.card_error()) for r in rows if abs(r.card_error()) > CARD_TOLERANCE]


def run_state() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit readable"
    return f"commit {head} with uncommitted changes" if dirty else f"commit {head}"


def _paragraph(text: str) -> str:
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)


def render(rows: list, probe: dict, run: str) -> str:
    if not rows:
        raise ReportError("no corners to report")
    units = rows[0].units
    nominal = next((r for r in rows if r.corner == NOMINAL), rows[0])
    misses = outside(rows)
    share = nominal.coupling_ff / nominal.unit_card_ff
    lines = [
        "# MIM array: capacitance against the card",
        "",
        _paragraph(f"Written by `durloom.bench.mimcap_report` from {run}. You reproduce every "
                   "figure here with `make mimcap-report`, which runs the sign-off's `mimcap` and "
                   "`mimcap_unit` benches at every corner (`signoff sim`), draws and extracts the "
                   "probes of `durloom.bench.mimcap_probe`, and writes this file again."),
        "",
        _paragraph(f"`{ARRAY_CELL}` holds capacitors A and B, each of {units.count} cap_mim_m3_1 "
                   f"units of {units.w:g} × {units.l:g} µm, placed ABBA/BAAB/BAAB/ABBA inside a "
                   f"ring of dummy units. `{UNIT_CELL}` is one bare unit of the same size, the "
                   "generator's unit with its met4 over the top plate and no wiring. The sign-off "
                   "extracts both (Magic, coupling capacitance, no wire resistance), and each bench "
                   "takes the capacitance between two terminals from an AC run at 1 MHz."),
        "",
        "## Capacitance at every corner",
        "",
        _paragraph("The hand figure is units · (ca · (w + dw)(l + dw) + c_unit). ca and dw are the "
                   "card's, from the corner's cap section (tt nom, ss high, ff low). c_unit is the "
                   "capacitance that the extraction adds between the plates of the bare unit, read "
                   "from its extracted netlist in the same run. Each capacitor must lie within 5 % "
                   "of its hand figure."),
        "",
        "| corner | cap | card (pF) | c_unit (fF) | hand C (pF) | C_A (pF) | C_B (pF) | A off hand | B off hand | within 5 % |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        ok = all(abs(r.error(n)) <= TOLERANCE for n in ("ca_pf", "cb_pf"))
        lines.append(f"| {r.corner} | {r.section} | {r.card_pf:.4f} | {r.coupling_ff:.3f} | "
                     f"{r.hand_pf:.4f} | {r.figures['ca_pf']:.4f} | {r.figures['cb_pf']:.4f} | "
                     f"{100 * r.error('ca_pf'):+.2f} % | {100 * r.error('cb_pf'):+.2f} % | "
                     f"{'yes' if ok else 'no'} |")
    if misses:
        worst = max(misses, key=lambda m: abs(m[2]))
        verdict = (f"Not met: {len(misses)} capacitors at their corners lie outside 5 %, the worst "
                   f"{worst[1][:2].upper()} at {worst[0]} ({100 * worst[2]:+.2f} %).")
    else:
        verdict = "Both capacitors hold within 5 % of the hand figure at every corner."
    excess = 1e3 * (nominal.figures["ca_pf"] - nominal.hand_pf)
    lines += [
        "",
        _paragraph(f"{verdict} What remains over the hand figure, {excess:.1f} fF for A at "
                   f"{nominal.corner}, is the array's own wiring between A's plates (met5 stubs "
                   "and met4 tracks over the bottom plates)."),
        "",
        "## The extraction's double count",
        "",
        _paragraph(f"The bare unit's extracted netlist holds the device and, between the same two "
                   f"plates, {probe['met4_ff']:.2f} fF of wire capacitance. Magic's technology file "
                   "for the kit puts the MIM layers out of its plane order (its own note says so), "
                   "so its met4-to-met3 overlap rule applies under the capacitor, where the top "
                   "plate shields met3 in silicon. The card's area term already holds the "
                   "capacitance between the plates, so this part is counted twice. The probes below "
                   "redraw the bare unit and extract it as the sign-off does."),
        "",
        "| probe | between the plates (fF) |",
        "|---|---|",
    ]
    for key, about in PROBES.items():
        lines.append(f"| {about} | {probe[f'{key}_ff']:.3f} |")
    lines += [
        "",
        _paragraph("Magic reads the capacitor contact as met4 too, so the coupling stays when only "
                   "the met4 is erased and shrinks with the contact. Magic's own erase of met4 turns "
                   "the contact into bare MIM, which then has no connection, and the sign-off's "
                   "extraction refuses such a cell. The bare unit's bench agrees with its card term "
                   "plus c_unit:"),
        "",
        "| cap | card, one unit (fF) | c_unit (fF) | sum (fF) | bench (fF) | c_unit of card |",
        "|---|---|---|---|---|---|",
    ]
    seen = set()
    for r in rows:
        if r.section in seen:
            continue
        seen.add(r.section)
        lines.append(f"| {r.section} | {r.unit_card_ff:.3f} | {r.coupling_ff:.3f} | "
                     f"{r.unit_card_ff + r.coupling_ff:.3f} | {r.unit_ff:.3f} | "
                     f"{100 * r.coupling_ff / r.unit_card_ff:.2f} % |")
    lines += [
        "",
        _paragraph(f"Every bench on an extracted Cint of such units therefore reads Cint "
                   f"{100 * share:.1f} % high at {nominal.corner}, and the UGF that the `loop` bench "
                   f"reads (gm / 2π Cint) is low by {100 * (1 - 1 / (1 + share)):.1f} %, which is "
                   "pessimistic. Should a row of the specification fail by this double count alone, "
                   "its row in signoff/pending starts its reason with 'tool:' and gives the figure "
                   "without the double count. The design is not changed to hide it."),
        "",
        f"## Parasitics at {nominal.corner}",
        "",
        "| figure | value | fraction of that capacitor |",
        "|---|---|---|",
    ]
    f = nominal.figures
    lines += [
        f"| bottom plate A to vss | {1e3 * f['ca_bot_pf']:.1f} fF | {100 * f['ca_bot_pf'] / f['ca_pf']:.2f} % |",
        f"| bottom plate B to vss | {1e3 * f['cb_bot_pf']:.1f} fF | {100 * f['cb_bot_pf'] / f['cb_pf']:.2f} % |",
        f"| top plate A to vss | {1e3 * f['ca_top_pf']:.1f} fF | {100 * f['ca_top_pf'] / f['ca_pf']:.2f} % |",
        f"| top plate B to vss | {1e3 * f['cb_top_pf']:.1f} fF | {100 * f['cb_top_pf'] / f['cb_pf']:.2f} % |",
        f"| A (both plates) to B (both plates) | {f['cab_ff']:.1f} fF | {100 * f['cab_ff'] / (1e3 * f['ca_pf']):.2f} % of C_A |",
        f"| C_A − C_B | {1e3 * (f['ca_pf'] - f['cb_pf']):+.2f} fF | {100 * (f['ca_pf'] / f['cb_pf'] - 1):+.3f} % |",
        "",
    ]
    return "\n".join(lines)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m durloom.bench.mimcap_report")
    p.add_argument("--runs", type=Path, default=Path("build/signoff/mimcap/spec"),
                   help="the benches' run folders, from signoff sim ... --out")
    p.add_argument("--probe", type=Path, default=Path("build/signoff/mimcap/probe/probe.log"))
    p.add_argument("--netlists", type=Path, default=Path("build/netlist"))
    p.add_argument("--limits", type=Path, default=Path("signoff/frontend.limits.toml"))
    p.add_argument("--out", type=Path, default=Path("reports/mimcap_array.md"))
    p.add_argument("--command", default="make mimcap-report", help="the command that ran the benches")
    args = p.parse_args(argv)
    try:
        rows = compare(args.runs, args.limits, units_of(args.netlists))
        probe = read_figures(args.probe, PROBE_FIGURES, zero_ok=True)
        bad = card_misses(rows)
        if bad:
            raise ReportError(f"the bare unit's bench is not its card term plus its coupling: {bad}")
        run = f"`{args.command}` at {run_state()}, {_dt.date.today().isoformat()}"
        text = render(rows, probe, run)
    except ReportError as err:
        print(f"durloom.bench.mimcap_report: {err}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"durloom.bench.mimcap_report: wrote {args.out}; "
          f"{len(outside(rows))} capacitors outside 5 % over {len(rows)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
