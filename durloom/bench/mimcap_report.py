"""The MIM array's capacitors from the sign-off's `mimcap` bench against the card by hand.

    python -m durloom.bench.mimcap_report --runs build/signoff/frontend/spec/mimcap \
        --out reports/mimcap_array.md

The card of cap_mim_m3_1 (the kit's models_capacitors.spice) has an area term only:
C = ca·(w + dw)·(l + dw) per unit, ca and dw from the kit's parameters_cap_{low,nom,high}.spice
(`{A+corner_factor*B}`, corner_factor 1 in those files). The specification's ss corners carry
cap high, ff cap low, tt nom (signoff/frontend.limits.toml). Each corner's run.log holds the
bench's `name = value` lines; a missing corner, figure or number is an error, never a guess.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from durloom.layout.mimcap_array import hand_capacitance

__all__ = ["ReportError", "FIGURES", "UNIT", "card_params", "corner_sections", "read_figures",
           "CornerFigure", "compare", "render", "main"]

FIGURES = ("ca_pf", "cb_pf", "ca_top_pf", "cb_top_pf", "ca_bot_pf", "cb_bot_pf", "cab_ff")
UNIT = {"w": 10.0, "l": 10.0, "units": 8}   # prim_mimcap_array_4x4, as its schematic types them
TOLERANCE = 0.05                              # 5 % of the card's area term (durloom design note, section 6)
_CAP_FILE = "libs.tech/combined/continuous/parameters_cap_{}.spice"
_LINE = r"^\.param\s+{}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"
_FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReportError(ValueError):
    """A kit line, a corner's log or a figure that the report cannot use."""


def card_params(root: str | os.PathLike | None = None, kit: str = "sky130A") -> dict:
    """{section: (ca F/µm², dw µm)} for low, nom and high, read from the kit's cap files."""
    value = root if root is not None else os.environ.get("PDK_ROOT")
    if not value:
        raise ReportError("PDK_ROOT is not set: the kit's MIM card cannot be read")
    out = {}
    for section in ("low", "nom", "high"):
        path = Path(value) / kit / _CAP_FILE.format(section)
        try:
            lines = path.read_text().splitlines()
        except OSError as err:
            raise ReportError(f"cannot read the kit's {section} cap file: {err}") from None
        got = {}
        for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            found = [m for m in map(re.compile(_LINE.format(name)).match, lines) if m]
            if len(found) != 1:
                raise ReportError(f"{path.name}: {len(found)} lines set {name} as "
                                  "{A+corner_factor*B}; one expected: the kit has changed")
            got[name] = float(found[0].group(1)) + float(found[0].group(2))
        # ca in F/m² per µm² as the card multiplies µm by µm; dw in metres, the card takes ·1e6.
        out[section] = (got["sw_cap_mim_ca"], got["sw_cap_mim_dw"] * 1e6)
    return out


def corner_sections(limits: Path) -> dict:
    """{corner: cap section} from the specification's corners (no cap key: nom)."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ReportError(f"{limits}: {err}") from None
    out = {}
    for item in data.get("corner", []):
        cap = item.get("cap", "nom")
        if cap not in ("low", "nom", "high"):
            raise ReportError(f"{limits}: corner {item.get('name')} has cap = {cap!r}")
        out[item["name"]] = cap
    if not out:
        raise ReportError(f"{limits}: no corners")
    return out


def read_figures(log: Path) -> dict:
    """The bench's figures from one run.log: every name in FIGURES, each once, finite."""
    try:
        text = Path(log).read_text()
    except OSError as err:
        raise ReportError(f"cannot read {log}: {err}") from None
    found = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m and m.group(1) in FIGURES:
            if m.group(1) in found:
                raise ReportError(f"{log}: {m.group(1)} printed twice")
            try:
                v = float(m.group(2))
            except ValueError:
                raise ReportError(f"{log}: {m.group(1)} = {m.group(2)!r} is not a number") from None
            if not math.isfinite(v) or v <= 0:
                raise ReportError(f"{log}: {m.group(1)} = {v} is not a finite positive figure")
            found[m.group(1)] = v
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise ReportError(f"{log}: no {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class CornerFigure:
    corner: str
    section: str
    hand_pf: float
    figures: dict

    def error(self, name: str) -> float:
        return self.figures[name] / self.hand_pf - 1


def compare(runs: Path, limits: Path, kit_root=None) -> list:
    """One CornerFigure per corner of the specification, in its order."""
    params = card_params(kit_root)
    out = []
    for corner, section in corner_sections(limits).items():
        ca, dw = params[section]
        hand = hand_capacitance(UNIT["w"], UNIT["l"], UNIT["units"], ca, dw) * 1e12
        out.append(CornerFigure(corner, section, hand,
                                read_figures(Path(runs) / corner / "run.log")))
    return out


def render(rows: list, run: str) -> str:
    lines = [
        "# MIM array: capacitance against the card",
        "",
        "Generated by `durloom.bench.mimcap_report` from the sign-off's `mimcap` bench",
        f"(`benches/tb_mimcap_array.spice`), {run}. Cell `prim_mimcap_array_4x4`: A and B of",
        f"{UNIT['units']} cap_mim_m3_1 units of {UNIT['w']:g} × {UNIT['l']:g} µm each, ABBA/BAAB/BAAB/ABBA,",
        "a ring of dummy units; extracted netlist (Magic, coupling capacitance, no wire",
        "resistance); AC at 1 MHz, 0 V DC, 1.8 V corners as the specification names them.",
        "",
        "Hand figure: the card's area term, units · ca · (w + dw)(l + dw), with ca and dw of the",
        "corner's cap section (tt nom, ss high, ff low). The card has no temperature term, so each",
        "process shows one value at its three temperatures. Limit: within 5 % of the hand figure.",
        "",
        "| corner | cap | hand C (pF) | C_A (pF) | C_B (pF) | A off hand | B off hand | within 5 % |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        ok = all(abs(r.error(n)) <= TOLERANCE for n in ("ca_pf", "cb_pf"))
        lines.append(f"| {r.corner} | {r.section} | {r.hand_pf:.4f} | {r.figures['ca_pf']:.4f} | "
                     f"{r.figures['cb_pf']:.4f} | {100 * r.error('ca_pf'):+.2f} % | "
                     f"{100 * r.error('cb_pf'):+.2f} % | {'yes' if ok else 'no'} |")
    tt = next((r for r in rows if r.corner == "tt_27"), rows[0])
    f = tt.figures
    lines += [
        "",
        f"Parasitics at {tt.corner} (extracted; the card has none of these):",
        "",
        "| figure | value | fraction of that capacitor |",
        "|---|---|---|",
        f"| bottom plate A to vss | {1e3 * f['ca_bot_pf']:.1f} fF | {100 * f['ca_bot_pf'] / f['ca_pf']:.2f} % |",
        f"| bottom plate B to vss | {1e3 * f['cb_bot_pf']:.1f} fF | {100 * f['cb_bot_pf'] / f['cb_pf']:.2f} % |",
        f"| top plate A to vss | {1e3 * f['ca_top_pf']:.1f} fF | {100 * f['ca_top_pf'] / f['ca_pf']:.2f} % |",
        f"| top plate B to vss | {1e3 * f['cb_top_pf']:.1f} fF | {100 * f['cb_top_pf'] / f['cb_pf']:.2f} % |",
        f"| A (both plates) to B (both plates) | {f['cab_ff']:.1f} fF | {100 * f['cab_ff'] / (1e3 * f['ca_pf']):.2f} % of C_A |",
        f"| C_A − C_B | {1e3 * (f['ca_pf'] - f['cb_pf']):+.2f} fF | {100 * (f['ca_pf'] / f['cb_pf'] - 1):+.3f} % |",
        "",
        "Not met: the check of 5 %. The excess over the card is the same at every corner,",
        f"{1e3 * (f['ca_pf'] - tt.hand_pf):.1f} fF for A at {tt.corner}: the extracted wire capacitance between A's own",
        "plates (met4 top plates and met5 stubs over the met3 bottom plates, and the tracks), which",
        "the extraction lists beside the devices. Whether part of it is counted twice under the",
        "capacitor (met4 over met3 with the MIM layer between) is not yet found out.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m durloom.bench.mimcap_report")
    # `signoff run` measures no bench without a row; `signoff sim signoff/frontend.toml mimcap` writes here.
    p.add_argument("--runs", type=Path, default=Path("build/signoff/frontend.sim.mimcap/spec/mimcap"))
    p.add_argument("--limits", type=Path, default=Path("signoff/frontend.limits.toml"))
    p.add_argument("--out", type=Path, default=Path("reports/mimcap_array.md"))
    p.add_argument("--run", default="the last sign-off run", help="words naming the run")
    args = p.parse_args(argv)
    try:
        rows = compare(args.runs, args.limits)
    except ReportError as err:
        print(f"durloom.bench.mimcap_report: {err}", file=sys.stderr)
        return 1
    args.out.write_text(render(rows, args.run))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
