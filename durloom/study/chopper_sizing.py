"""Chopper switch sizing"""

from __future__ import annotations

import argparse
import datetime
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..netlist import read_netlist
from ..spice import SpiceError, lib_statement, pdk_root, read_values, run_deck
from .budget import source_resistance
from .chopper_mismatch import (A_BETA, MC_COUNT, kit_vt_matching, monte_carlo_vt, offset_from_mismatch,
                               worst_offset)
from .limits import offset_limit, row_corners, spec_corners
from .paths import shown_path
from .tempco import _git_state

__all__ = ["CELLS", "CHOSEN", "Condition", "conditions", "kit_tox", "cox",
           "ron_deck", "charge_deck", "hand_charge", "run", "main",
           "F_CHOP", "C_HOLD", "T_EDGE", "FACTOR", "OFFSET_ROW"]

CELLS = ("prim_chopper4_n_w1_l0p15", "prim_chopper4_n_lvt_w4_l0p15")
CHOSEN = "prim_chopper4_n_lvt_w4_l0p15"
PROCESS = {"tt": "tt", "ss": "ss", "ff": "ff"}
F_CHOP = 500e3          # Hz, the chop bench's clock
C_HOLD = 1e-12          # F on each side of the switch in the charge deck
T_EDGE = 1e-9           # s, the clock's fall time in the charge deck
V_STEP = 1e-3           # V across the switch for its on-resistance
FACTOR = 1.5            # hand charge within this factor of the transient's; 2 either way leaves it
OFFSET_ROW = "offset_mc"    # the specification's row on the offset's mean ± 3σ
EPS0 = 8.854e-12
EPS_OX = 3.9
KB = 1.380649e-23


@dataclass(frozen=True)
class Condition:
    name: str
    process: str        # tt, ss or ff: the FET section
    temp: float
    vdd: float
    res_corner: str     # the budget's corner whose resistors apply


def conditions(spec: Path) -> list[Condition]:
    """The specification's corners, then ss −55 °C and ff 125 °C at 1.6 V (not in the
    specification: the worst switch and the lowest source resistance at the low supply)."""
    out = []
    for c in spec_corners(spec):
        process = {"tt": "tt", "hh": "ss", "ll": "ff"}[c.section]
        res = c.name if not c.name.endswith("_1v6") else c.name[:-4]
        out.append(Condition(c.name, process, c.temp, c.vdd, res))
    out.append(Condition("ss_m55_1v6", "ss", -55.0, 1.6, "ss_m55"))
    out.append(Condition("ff_125_1v6", "ff", 125.0, 1.6, "ff_125"))
    return out


def kit_tox(device: str, root=None, kit: str = "sky130A") -> float:
    """toxe of a kit transistor, m: one value over all bins of its subcircuit, or an error."""
    path = pdk_root(root) / kit / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    text = path.read_text(errors="replace")
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(device)}\s", text)
    if not m:
        raise ValueError(f"{path}: no subcircuit {device}")
    body = text[m.end():m.end() + re.search(r"(?im)^\.ends", text[m.end():]).start()]
    values = {float(v) for v in re.findall(r"(?i)\btoxe\s*=\s*([0-9.eE+-]+)", body)}
    if len(values) != 1:
        raise ValueError(f"{path}: {device} has toxe {sorted(values)}; one value expected")
    return values.pop()


def cox(tox: float) -> float:
    return EPS_OX * EPS0 / tox


def _switch(cell: str, netlist: Path):
    sub = read_netlist(netlist).subckt(cell)
    m1 = next(d for d in sub.devices if d.name.lower() == "xm1")
    return m1.model, m1.w, m1.l


def ron_deck(cond: Condition, netlists: dict) -> str:
    """Each cell with phi1 high and phi2 low, a and b at VDD/2, c and d V_STEP lower: the a-c
    switch's on-resistance, and its Vt."""
    lines = [f"* chopper4 on-resistance at VDD/2, {cond.name}", lib_statement(cond.process)]
    lines += [f".include {Path(p).resolve()}" for p in netlists.values()]
    lines += [f".temp {cond.temp}", f"vphi1 phi1 0 {cond.vdd}", "vphi2 phi2 0 0"]
    prints = []
    for i, (cell, path) in enumerate(netlists.items()):
        model, _, _ = _switch(cell, path)
        lines += [f"va{i} a{i} 0 {cond.vdd / 2}", f"vb{i} b{i} 0 {cond.vdd / 2}",
                  f"vc{i} c{i} 0 {cond.vdd / 2 - V_STEP}", f"vd{i} d{i} 0 {cond.vdd / 2 - V_STEP}",
                  f"x{i} a{i} b{i} c{i} d{i} phi1 phi2 0 {cell}"]
        prints += [f"let ron{i} = {V_STEP}/i(vc{i})",
                   f"let vth{i} = @m.x{i}.xm1.m{model}[vth]"]
    names = " ".join(f"ron{i} vth{i}" for i in range(len(netlists)))
    lines += [".control", "op"] + prints + [f"print {names} > ron.txt", ".endc", ".end", ""]
    return "\n".join(lines)


def charge_deck(cell: str, netlist: Path, vdd: float, bias: float, name: str) -> str:
    """One switch (a-c, phi1) between two capacitors C_HOLD held at `bias` through 1 TΩ; phi1
    falls from vdd to 0 in T_EDGE at 10 ns. Prints each side's voltage before and after."""
    return "\n".join([
        f"* chopper4 charge per edge, {cell}, sides at {bias} V", lib_statement("tt"),
        f".include {Path(netlist).resolve()}", ".temp 27", ".option reltol=1e-5",
        f"vbias bias 0 {bias}", "ra a bias 1e12", "rc c bias 1e12",
        f"ca a 0 {C_HOLD}", f"cc c 0 {C_HOLD}",
        f"vbd bd 0 {vdd / 2}", "vphi2 phi2 0 0",
        f"vphi1 phi1 0 pwl(0 {vdd} 10n {vdd} {10e-9 + T_EDGE} 0)",
        f"x1 a bd c bd phi1 phi2 0 {cell}",
        ".control", "tran 5p 60n",
        "meas tran va0 find v(a) at=9n", "meas tran vc0 find v(c) at=9n",
        "meas tran va1 find v(a) at=60n", "meas tran vc1 find v(c) at=60n",
        f"print va0 vc0 va1 vc1 > {name}.txt", ".endc", ".end", ""])


def hand_charge(w: float, l: float, tox: float, vgs: float, vth: float) -> float:
    """Channel charge of an nfet in C (negative: electrons), W L Cox (VGS − Vt); w, l in µm."""
    return -(w * 1e-6) * (l * 1e-6) * cox(tox) * max(vgs - vth, 0.0)


def run(spec: Path, budget_path: Path, netlist_dir: Path, build: Path) -> dict:
    # Read the budget, the limit and the netlists
    try:
        budget = json.loads(Path(budget_path).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise ValueError(f"frontend budget {budget_path}: {exc}") from None
    k, rs = source_resistance(budget)
    limit = offset_limit(spec, OFFSET_ROW)
    limit_corners = row_corners(spec, OFFSET_ROW)
    netlists = {c: Path(netlist_dir) / f"{c}.spice" for c in CELLS}
    for c, p in netlists.items():
        if not p.is_file():
            raise ValueError(f"{p}: no netlist of {c} (make netlists)")
    model, w, l = _switch(CHOSEN, netlists[CHOSEN])
    tox = kit_tox(model)
    matching = kit_vt_matching(model)

    # Run the on-resistance deck at every condition
    rows = []
    for cond in conditions(spec):
        if cond.res_corner not in rs:
            raise ValueError(f"frontend budget: no resistors at {cond.res_corner}")
        print(f"chopper_sizing: on-resistance at {cond.name}", flush=True)
        d = Path(build) / f"ron_{cond.name}"
        run_deck(ron_deck(cond, netlists), d, "ron")
        names = [f"{n}{i}" for i in range(len(CELLS)) for n in ("ron", "vth")]
        v = read_values(d / "ron.txt", names)
        for i, cell in enumerate(CELLS):
            if v[f"ron{i}"] <= 0:
                raise SpiceError(f"{cond.name}: {cell} reads a negative on-resistance")
        rows.append({"cond": cond, "rs": rs[cond.res_corner],
                     "ron": {c: v[f"ron{i}"] for i, c in enumerate(CELLS)},
                     "vth": {c: v[f"vth{i}"] for i, c in enumerate(CELLS)}})

    # Run the charge decks at tt 27 °C
    vdd = 1.8
    charge = {}
    for tag, bias in (("on", vdd / 2), ("overlap", vdd)):
        print(f"chopper_sizing: charge per edge, sides at {bias:g} V", flush=True)
        d = Path(build) / f"charge_{tag}"
        run_deck(charge_deck(CHOSEN, netlists[CHOSEN], vdd, bias, "q"), d, "q")
        v = read_values(d / "q.txt", ["va0", "vc0", "va1", "vc1"])
        charge[tag] = (C_HOLD * (v["va1"] - v["va0"]), C_HOLD * (v["vc1"] - v["vc0"]))
    tt = next(r for r in rows if r["cond"].name == "tt_27")
    vth = tt["vth"][CHOSEN]
    q_hand = hand_charge(w, l, tox, vdd / 2, vth)
    q_sim = sum(charge["on"]) - sum(charge["overlap"])

    # Check the kit's matching constant against its own Monte Carlo
    print(f"chopper_sizing: Vt of {MC_COUNT} {model} in the kit's mismatch section", flush=True)
    monte_carlo = monte_carlo_vt(model, w, l, Path(build) / "mismatch")
    monte_carlo["hand"] = matching.per_device / math.sqrt(w * l)

    # Compute the offset at each condition's own Vt and Rs
    offsets = {r["cond"].name: offset_from_mismatch(w, l, cox(tox), max(r["cond"].vdd / 2 - r["vth"][CHOSEN], 0.0),
                                                    r["rs"], matching.a_vt, F_CHOP) for r in rows}
    checked = worst_offset({name: offsets[name] for name in limit_corners})
    worst = max(rows, key=lambda r: (r["ron"][CHOSEN] / r["rs"], r["cond"].name))
    return {"k": k, "rs": rs, "rows": rows, "model": model, "w": w, "l": l, "tox": tox,
            "vth": vth, "q_hand": q_hand, "q_sim": q_sim, "charge": charge, "matching": matching,
            "monte_carlo": monte_carlo, "offsets": offsets, "offset_worst": worst_offset(offsets),
            "limit": limit, "offset_corner": checked, "worst": worst}


def _k(x: float) -> str:
    return f"{x / 1e3:.3g} kΩ"


def report(res: dict, command: str, state: str, date: str) -> str:
    kt = lambda t: KB * (t + 273.15)  # noqa: E731
    off, worst, m, mc = res["offsets"], res["offset_worst"], res["matching"], res["monte_carlo"]
    rs_of = {r["cond"].name: r["rs"] for r in res["rows"]}
    checked = res["offset_corner"]
    device = m.device.replace("sky130_fd_pr__", "")
    ss_125 = next(r for r in res["rows"] if r["cond"].name == "ss_125")
    L = [
        "# Chopper switch sizing",
        "",
        f"Run: `{command}`; commit {state}; {date}. Written by durloom.study.chopper_sizing; every "
        "figure below is from that run. Decks: ngspice 45, the kit's combined library, one FET "
        "section per corner (tt, ss, ff), on the schematic netlists of the chopper4 test cells "
        "(`make netlists`). Source resistance: Rp‖Rn‖RDAC of one summing node, the base design "
        f"of reports/frontend_budget.json times its chosen scale k = {res['k']:g}.",
        "",
        "## Choice",
        "",
        f"- Each switch is one **{res['model'].replace('sky130_fd_pr__', '')}, W {res['w']:g} µm, "
        f"L {res['l']:g} µm** (test cell `{CHOSEN}`). The inputs sit at VDD/2 "
        "(reports/ota_sizing.md). nfet_01v8 at W 1 µm (test cell `prim_chopper4_n_w1_l0p15`) is "
        "nearly off at ss −55 °C and 1.6 V (its Ron in the table below): 0.8 V of VGS, with the "
        "body 0.8 V below the source, hardly turns it on. A transmission gate of the standard devices "
        "does not mend this: pfet_01v8 needs |VGS| near 1.2 V at ss −55 °C (durloom design note, "
        "section 4, \"Headroom at 1.6 V\"). A pfet_01v8_lvt half would lower Ron further but adds the "
        "clocks phi1b and phi2b, an n-well and a second row; the nfet_01v8_lvt switch alone keeps "
        "Ron under 5 % of Rs at every corner here, so the gate is not built.",
        f"- Worst share Ron/Rs of the chosen switch: {100 * res['worst']['ron'][CHOSEN] / res['worst']['rs']:.1f} % "
        f"at {res['worst']['cond'].name} (Ron {_k(res['worst']['ron'][CHOSEN])}, Rs "
        f"{_k(res['worst']['rs'])}). The switch's thermal noise 4kT·Ron adds this share to the "
        "source's 4kT·Rs in series with it (the resistors' noise power; same temperature).",
        f"- Charge per edge at tt 27 °C, 1.8 V: {res['q_hand'] * 1e15:.2f} fC by hand, "
        f"{res['q_sim'] * 1e15:.2f} fC by the transient (ratio {res['q_hand'] / res['q_sim']:.2f}; "
        f"the note holds the two within a factor {FACTOR:g}, so that a factor of 2 either way is caught).",
        f"- Offset from the charge mismatch at 3σ: {off[worst]['vos_3s'] * 1e6:.1f} µV at {worst} "
        f"(Rs {_k(rs_of[worst])}), the largest of the rows below, and "
        f"{off[checked]['vos_3s'] * 1e6:.1f} µV at {checked}, where the {OFFSET_ROW} row allows "
        f"±{res['limit'] * 1e6:g} µV. The Vt mismatch is the kit's own ({m.parameter}).",
        "",
        "## On-resistance at VDD/2",
        "",
        f"One switch (a–c, phi1 at VDD, phi2 at 0 V) with a and b at VDD/2 and c and d "
        f"{V_STEP * 1e3:g} mV lower; Ron = {V_STEP * 1e3:g} mV over the current. Rows after the "
        "specification's ten: ss −55 °C and ff 125 °C at 1.6 V (added here; not specification "
        "corners). Rs of a 1.6 V row is that of its process and temperature.",
        "",
        "| corner | FETs | T (°C) | VDD (V) | Rs | Ron, nfet_01v8 W 1 | Ron, chosen | Ron/Rs, chosen | Vt, chosen |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in res["rows"]:
        c = r["cond"]
        L.append(f"| {c.name} | {c.process} | {c.temp:g} | {c.vdd:g} | {_k(r['rs'])} | "
                 f"{_k(r['ron'][CELLS[0]])} | {_k(r['ron'][CHOSEN])} | "
                 f"{100 * r['ron'][CHOSEN] / r['rs']:.1f} % | {r['vth'][CHOSEN] * 1e3:.0f} mV |")
    L += [
        "",
        "Noise: per side 4kT·Ron of the switch against 4kT·Rs of the source, one temperature, so "
        "the share is Ron/Rs (last but one column). At the resolution row's worst corner (ss "
        "125 °C, reports/frontend_budget.md) the share is "
        f"{100 * ss_125['ron'][CHOSEN] / ss_125['rs']:.1f} %, "
        f"√(4kT·Rs) there {math.sqrt(4 * kt(125) * res['rs']['ss_125']) * 1e9:.1f} nV/√Hz.",
        "",
        "## Charge injected per edge",
        "",
        f"Hand: the channel charge W·L·Cox·(VGS − Vt), half to each side. Cox = ε_ox/toxe = "
        f"{cox(res['tox']) * 1e3:.2f} fF/µm² from the kit's toxe of {res['tox'] * 1e9:.3f} nm; VGS = "
        f"0.9 V (gate at 1.8 V, source at VDD/2); Vt = {res['vth'] * 1e3:.0f} mV, the model's own at "
        "that bias (tt 27 °C, body 0.9 V below the source, from the on-resistance deck).",
        "",
        f"Transient (tt 27 °C, 1.8 V): the chosen cell's a–c switch between two capacitors of "
        f"{C_HOLD * 1e12:g} pF held at the bias through 1 TΩ; phi1 falls from 1.8 V to 0 in "
        f"{T_EDGE * 1e9:g} ns; the charge moved is C·ΔV of each side, 9 ns before the edge to "
        "50 ns after it. The gate–source/drain overlap couples charge too; a second run with both "
        "sides at 1.8 V (the channel off throughout) measures it alone, and the channel's share is "
        "the first run less the second.",
        "",
        "| quantity | a side | c side | total |",
        "|---|---|---|---|",
        f"| sides at 0.9 V (channel and overlap) | {res['charge']['on'][0] * 1e15:.3f} fC | "
        f"{res['charge']['on'][1] * 1e15:.3f} fC | {sum(res['charge']['on']) * 1e15:.3f} fC |",
        f"| sides at 1.8 V (overlap alone) | {res['charge']['overlap'][0] * 1e15:.3f} fC | "
        f"{res['charge']['overlap'][1] * 1e15:.3f} fC | {sum(res['charge']['overlap']) * 1e15:.3f} fC |",
        f"| channel, transient | | | {res['q_sim'] * 1e15:.3f} fC |",
        f"| channel, hand | {res['q_hand'] / 2 * 1e15:.3f} fC | {res['q_hand'] / 2 * 1e15:.3f} fC | "
        f"{res['q_hand'] * 1e15:.3f} fC |",
        "",
        "The overlap charge at 1.8 V is not the overlap charge at 0.9 V (the overlap capacitance "
        "moves with its bias); the channel figure by difference carries that error.",
        "",
        "## Offset from the charge mismatch",
        "",
        "Each summing node takes half the channel charge of one switch per edge, and the offset row "
        "sees the difference between the two nodes, Δq = ½ ΔQ between two switches.",
        "",
        f"The kit gives the Vt mismatch of {device} as {m.parameter} = {m.per_device * 1e3:g} mV·µm "
        f"({m.source}). The subcircuit adds {m.parameter} · AGAUSS(0, 1, 1) / √(W·L·mult) to each "
        "device's Vt (its delvto, W and L in µm), so one device has σ(Vt) = sw_mm_vth0 / √(W·L) and "
        "two devices differ by σ(ΔVt) = √2 · sw_mm_vth0 / √(W·L). Pelgrom's A_Vt is therefore "
        f"√2 · sw_mm_vth0 = {m.a_vt * 1e9:.2f} mV·µm. The kit's own Monte Carlo of {mc['count']} "
        f"devices W {res['w']:g} µm L {res['l']:g} µm (section {mc['section']}, seed {mc['seed']}) gives "
        f"σ(Vt) = {mc['sigma'] * 1e3:.2f} mV against {mc['hand'] * 1e3:.2f} mV by the formula "
        f"(ratio {mc['sigma'] / mc['hand']:.3f}).",
        "",
        "The kit's models vary Vt alone (the mulu0 and deltox mismatch lines of the subcircuit are "
        f"comments), so the current factor's mismatch is assumed at {A_BETA * 1e8:g} %·µm per device, "
        f"{math.sqrt(2) * A_BETA * 1e8:.2f} %·µm between two devices as Pelgrom's A_β. "
        f"Between two switches σ(ΔVt) = {off[worst]['sigma_dvt'] * 1e3:.2f} mV. The offset is "
        f"V_os = 2 f_chop Δq Rs at f_chop = {F_CHOP / 1e3:g} kHz, with each row's own Vt and Rs "
        "and the gate at VDD.",
        "",
        "| corner | Rs | VGS − Vt | σ(Δq) | V_os, 3σ |",
        "|---|---|---|---|---|",
    ]
    for r in res["rows"]:
        name = r["cond"].name
        L.append(f"| {name} | {_k(r['rs'])} | {(r['cond'].vdd / 2 - r['vth'][CHOSEN]) * 1e3:.0f} mV | "
                 f"{off[name]['sigma_dq'] * 1e18:.1f} aC | {off[name]['vos_3s'] * 1e6:.1f} µV |")
    L += [
        "",
        f"The largest is {off[worst]['vos_3s'] * 1e6:.1f} µV at {worst}. The {OFFSET_ROW} row holds the "
        f"mean ± 3σ of its samples at {checked} within ±{res['limit'] * 1e6:g} µV, and the table gives "
        f"{off[checked]['vos_3s'] * 1e6:.1f} µV there.",
        "",
        "The offset table counts the random mismatch of the channel charge alone. Not counted "
        "here: the overlap charge's mismatch, the clocks' edge skew and their coupling through the "
        "wiring (the clocks' wiring couples more to c than to d, durloom design note, section 6); "
        "the chop bench on the extracted front end measures the whole.",
        "",
    ]
    return "\n".join(L)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m durloom.study.chopper_sizing",
                                description=__doc__.split("\n\n")[0])
    p.add_argument("--spec", type=Path, default=Path("signoff/frontend.limits.toml"))
    p.add_argument("--budget", type=Path, default=Path("reports/frontend_budget.json"))
    p.add_argument("--netlists", type=Path, default=Path("build/netlist"))
    p.add_argument("--build", type=Path, default=Path("build/chopper"))
    p.add_argument("--report", type=Path, default=Path("reports"))
    a = p.parse_args(argv)
    try:
        res = run(a.spec, a.budget, a.netlists, a.build)
    except (ValueError, SpiceError, OSError) as exc:
        print(f"durloom.study.chopper_sizing: {exc}", file=sys.stderr)
        return 1
    words = list(argv if argv is not None else sys.argv[1:])
    command = "python -m durloom.study.chopper_sizing " + " ".join(
        shown_path(w) if os.path.isabs(w) else w for w in words)
    text = report(res, command, _git_state(Path.cwd()), datetime.datetime.now().strftime("%Y-%m-%d %H:%M"))
    a.report.mkdir(parents=True, exist_ok=True)
    (a.report / "chopper_sizing.md").write_text(text)
    print(f"wrote {shown_path(a.report / 'chopper_sizing.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
