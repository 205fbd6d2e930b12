"""Resistor temperature study: sweep the kit's resistors over -55 to 125 °C, fit TC1 and TC2,
screen each candidate, choose the positive and negative bridge resistors and size the bridge.

Command: `python -m durloom.study.tempco --build build/study --report reports [--jobs N]`.
Writes reports/resistor_study.md, reports/resistor_study.png, reports/resistor_study.json (the
chosen pair, the proposed units and the per-corner figures, committed for the range tests) and
build/study/study.json (everything); the Python API (run_study) returns the same records.

Bench (one deck per device, width, model section and diode card, `durloom.spice`):
- Sweep: the resistor from a 0.1 V source to a 0 V ammeter, `.dc temp -55 125 10`; R = 0.1 V over
  the ammeter's current. 0.1 V keeps the bias-dependent models (xhigh_po's body, iso_pw's av
  term) within 0.2 % of their zero-bias value and the dissipation below 2 µW (no self-heating in
  the models anyway), so the fit sees temperature only. Bodies: generic_nd's p-substrate at 0 V;
  generic_pd's n-well and iso_pw's deep n-well at 1.8 V, the highest voltage (at 0 V the
  deep-n-well junction conducts: design review DR10); the poly resistors' substrate at 0 V.
- Diode card: every deck includes durloom.models' diode rs repair (the kit's pw2dn and pd2nw
  subcircuits with rs = 0) before the kit's library. With the kit's rs = {900*1e-12}, which
  ngspice divides by the area in µm², the solution breaks KCL by microamperes at any terminal away
  from 0 V. Screen d runs a second time with the kit's card as is, to show that fault per device.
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

Bridge (the paper, sections II.A, II.B and III.A, through durloom.study.bridge): values chosen
so that the DAC's balancing point X stays within -3..3 (one unit of margin for the zoom's n-1/n+1
fine range, the paper section II.E) at the specification's ten corners with the simulated TCs
and with the model card's TC for the negative resistor, the bridge and DAC current stays within
the budget at 1.8 V tt 27 °C, and the worst-corner resolution is least.

Limits: the resolution, supply_current and supply_sensitivity rows of the specification
(signoff/frontend.limits.toml), read by spec_limit; a missing or garbled row stops the study
before any run. The bridge and DAC budget is the supply_current row's max less the OTA, CMFB and
bias allowance of the durloom design note, section 3; iso_pw's av and bv come from the kit's card.
"""

from __future__ import annotations

import argparse
import ast
import datetime as _dt
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from durloom import models, spice
from durloom.study import bridge

__all__ = [
    "Device",
    "DEVICES",
    "check_geometry",
    "sweep_deck",
    "Sweep",
    "run_sweep",
    "TcFit",
    "fit_tc",
    "CardTc",
    "card_tc",
    "Candidate",
    "choose",
    "Corner",
    "spec_corners",
    "run_study",
    "main",
]

T0 = 27.0                    # °C, the reference of every simulated TC here
KELVIN = 273.15
T_START, T_STOP, T_STEP = -55.0, 125.0, 10.0
V_SWEEP = 0.1                # V across the resistor in the sweep
V_HIGH = 1.8                 # V, the highest voltage: wells and the bridge's VDD
V_MID = 0.9                  # V, the bridge's summing nodes (VDD/2)
R_SENSE = 1e3                # ohm
F_NOISE = 1e3                # Hz
SECTIONS = ("tt", "hh", "ll")
SECTION_OF_RES = {None: "tt", "nominal": "tt", "high": "hh", "low": "ll"}
T_CONV = 5e-3                # s, the specification's conversion time
OTA_NOISE = 0.3              # the paper, section III.B: OTA noise power 30 % of the resistors'
SINC2_BANDWIDTH = 1.33       # the paper, section III.B
# The supply_current row covers bridge, DAC and OTA. The OTA, its CMFB and the bias take this share
# of it (durloom design note, section 3); the rest is the bridge's and the DAC's budget.
OTA_CMFB_BIAS_UA = 16.8      # µA, a design figure, not a limit
# The sizing aims this far under the budget: the bridge's own bias moves R from the sweep's
# (the bias table of the report), and the margin keeps the current within the budget there.
BIAS_MARGIN_UA = 1.2         # µA
DAC_UNITS = 8                # units per side
X_MARGIN = 1.0               # units: X within -3..3 leaves n-1 and n+1 inside the DAC
TC_TOLERANCE = 0.10          # screen a: relative
TC_FLOOR = 5e-5              # screen a: absolute, 1/K
NOISE_TOLERANCE = 0.10       # screen b: relative, on the density
CURRENT_TOLERANCE = 0.01     # screen d
BOLTZMANN = bridge.BOLTZMANN
MAX_JOBS = 3                 # house rule: at most 3 processes at once


# ---------------------------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """A kit resistor: its subcircuit, body terminal and the geometry the kit allows (µm)."""

    name: str
    subckt: str
    body: str                      # "well" (to the highest voltage), "substrate" (0 V) or "none"
    wmin: float
    lmin: float
    fixed_widths: tuple[float, ...] | None
    rows: tuple[tuple[float, float], ...]   # (w, l) studied: the minimum width and a wider one
    dl: float                      # effective length offset, µm, for scaling R to another length


# Minimum w and l from the kit's Magic generator defaults (sky130A.tcl, *_defaults: wmin, lmin);
# high_po and xhigh_po come only in the five fixed widths of their generators.
_POLY_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
DEVICES: dict[str, Device] = {
    d.name: d for d in (
        Device("generic_nd", "sky130_fd_pr__res_generic_nd", "substrate", 0.42, 2.1, None,
               ((0.42, 21.0), (1.0, 50.0)), 0.0),
        Device("generic_pd", "sky130_fd_pr__res_generic_pd", "well", 0.42, 2.1, None,
               ((0.42, 21.0), (1.0, 50.0)), 0.0),
        Device("generic_po", "sky130_fd_pr__res_generic_po", "none", 0.33, 1.65, None,
               ((0.33, 16.5), (1.0, 50.0)), 0.0),
        Device("high_po", "sky130_fd_pr__res_high_po", "substrate", 0.35, 0.5, _POLY_WIDTHS,
               ((0.35, 17.5), (1.41, 70.5)), 0.247),
        Device("xhigh_po", "sky130_fd_pr__res_xhigh_po", "substrate", 0.35, 0.5, _POLY_WIDTHS,
               ((0.35, 10.0), (1.41, 20.0)), -0.0592),
        Device("iso_pw", "sky130_fd_pr__res_iso_pw", "well", 2.65, 26.5, None,
               ((2.65, 26.5), (5.3, 53.0)), 0.52),
    )
}


def check_geometry(device: str, w: float, l: float) -> Device:
    """The device record, after checking that w and l (µm) are ones the kit allows."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    dev = DEVICES[device]
    for label, value in (("w", w), ("l", l)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{device}: {label} = {value!r} µm is not a positive number")
    if w < dev.wmin - 1e-9:
        raise ValueError(f"{device}: w = {w} µm is below the minimum {dev.wmin} µm")
    if l < dev.lmin - 1e-9:
        raise ValueError(f"{device}: l = {l} µm is below the minimum {dev.lmin} µm")
    if dev.fixed_widths is not None and not any(abs(w - fw) < 1e-9 for fw in dev.fixed_widths):
        raise ValueError(f"{device}: w = {w} µm is not one of the kit's widths {dev.fixed_widths}")
    return dev


# ---------------------------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------------------------

VDD_STEPS = (1.6, 1.8, 2.0)   # V: the specification's supply step (supply_sensitivity), and 1.8 V


def _vdd_tag(vdd: float) -> str:
    return f"{round(vdd * 10):d}"


_OP_NAMES = ("r27_ret", "r27_sup", "i_body", "i_up_sup", "i_up_sense", "i_up_ret", "i_up_ref",
             "v_up", "i_lo_sup", "i_lo_ret") + tuple(
    f"i_{arm}{_vdd_tag(v)}" for v in VDD_STEPS for arm in ("u", "l"))

CARDS = ("repaired", "kit")   # the diode card: rs set to 0 by durloom.models, or the kit's as is


def _instance(tag: str, plus: str, minus: str, body: str, dev: Device, w: float, l: float) -> str:
    nodes = f"{plus} {minus}" if dev.body == "none" else f"{plus} {minus} {body}"
    return f"x{tag} {nodes} {dev.subckt} w={w:g} l={l:g}"


def sweep_deck(device: str, w: float, l: float, lib: str, noise: bool,
               t_start: float = T_START, t_stop: float = T_STOP, t_step: float = T_STEP,
               repair: str | None = None) -> str:
    """The deck of one device, width and model section (`lib` is its `.lib` line).

    `repair` is the `.include` line of the diode rs repair (durloom.models.repair_include); it goes
    before the `.lib` line, where it replaces the kit's diode subcircuits. None keeps the kit's card.
    """
    dev = check_geometry(device, w, l)
    if repair is not None and not repair.lower().startswith(".include "):
        raise ValueError(f"repair {repair!r} is not an .include line")
    well = dev.body == "well"
    # Body node per copy: a well goes to the highest voltage, a substrate terminal to the lowest.
    body_sweep = "hs" if well else "0"
    body_up = "hu" if well else "0"
    body_lo = "hl" if well else "0"
    lines = [
        f"* durloom resistor study: {dev.subckt} w={w:g} l={l:g} (um)",
        ("* Diode card: the kit's pw2dn and pd2nw with rs = 0 (durloom.models), before the kit library."
         if repair is not None else "* Diode card: the kit's as is (rs = {900*1e-12}); screen d only."),
    ]
    if repair is not None:
        lines.append(repair)
    lines += [
        lib,
        f".options temp={T0:g}",
        "* Sweep: 0.1 V across, the low terminal at 0 V through the ammeter vret.",
        f"vhs hs 0 {V_HIGH:g}",
        f"vtop top 0 dc {V_SWEEP:g} ac 1",
        _instance("s", "top", "ret", body_sweep, dev, w, l),
        "vret ret 0 0",
        "* The return current as a voltage for .noise (a CCVS adds no noise).",
        "hret nz 0 vret 1",
        "* Screen d: the upper arm's bias, 1.8 V through a 1 kOhm sense resistor, 0.9 V below.",
        f"vsup sup 0 {V_HIGH:g}",
        f"rsense sup su {R_SENSE:g}",
        _instance("u", "su", "ud", body_up, dev, w, l),
        f"vhu hu 0 {V_HIGH:g}",
        f"vud ud 0 {V_MID:g}",
        "* The same terminal voltages shifted by -v(su): the top terminal at 0 V through vua, the",
        "* bottom and the body copied from the sense circuit by unity VCVSs, so both carry one current.",
        "vua ua 0 0",
    ]
    if dev.body == "none":
        lines.append(_instance("a", "ua", "ub", "", dev, w, l))
    else:
        lines += [_instance("a", "ua", "ub", "ba", dev, w, l),
                  f"eba ba 0 {body_up} su 1"]
    lines += [
        "eub ub 0 ud su 1",
        "* The lower arm's bias: 0.9 V to the resistor, its low terminal at 0 V.",
        f"vla la 0 {V_MID:g}",
        _instance("l", "la", "lb", body_lo, dev, w, l),
        f"vhl hl 0 {V_HIGH:g}",
        "vlb lb 0 0",
        "* Both arms' bias at each supply of the step, no sense resistor: upper VDD to VDD/2, lower",
        "* VDD/2 to 0 V; a well at VDD, a substrate terminal at 0 V. Currents at the bottom source.",
    ]
    for vdd in VDD_STEPS:
        k = _vdd_tag(vdd)
        body = f"pt{k}" if well else "0"
        lines += [f"vpt{k} pt{k} 0 {vdd:g}",
                  _instance(f"p{k}", f"pt{k}", f"pm{k}", body, dev, w, l),
                  f"vpm{k} pm{k} 0 {vdd / 2:g}",
                  f"vqt{k} qt{k} 0 {vdd / 2:g}",
                  _instance(f"q{k}", f"qt{k}", f"qb{k}", body, dev, w, l),
                  f"vqb{k} qb{k} 0 0"]
    lines += [
        ".control",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"let r27_ret = {V_SWEEP:g}/i(vret)",
        f"let r27_sup = -{V_SWEEP:g}/i(vtop)",
        "let i_body = -i(vhs)",
        "let i_up_sup = -i(vsup)",
        f"let i_up_sense = (v(sup)-v(su))/{R_SENSE:g}",
        "let i_up_ret = i(vud)",
        "let i_up_ref = -i(vua)",
        f"let v_up = v(su)-{V_MID:g}",
        "let i_lo_sup = -i(vla)",
        "let i_lo_ret = i(vlb)",
    ]
    for vdd in VDD_STEPS:
        k = _vdd_tag(vdd)
        lines += [f"let i_u{k} = i(vpm{k})", f"let i_l{k} = i(vqb{k})"]
    lines.append("print " + " ".join(_OP_NAMES) + " > op.txt")
    if noise:
        lines += [f"noise v(nz) vtop lin 1 {F_NOISE:g} {F_NOISE:g}",
                  "print noise1.onoise_spectrum > noise.txt"]
    lines += [f"dc temp {t_start:g} {t_stop:g} {t_step:g}",
              "wrdata sweep.txt i(vret) i(vtop)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Sweep:
    """One device, width and section: R(T) from the return current, and the screens' readings."""

    device: str
    w: float
    l: float
    section: str
    temps: tuple[float, ...]
    r: tuple[float, ...]            # ohm, 0.1 V over the 0 V ammeter's current
    i_return: tuple[float, ...]     # A, the 0 V ammeter's current (R's source)
    i_supply: tuple[float, ...]     # A, the supply-side current (screen d; may misread)
    op: dict                        # the op at 27 °C: _OP_NAMES
    noise: float | None             # A/sqrt(Hz) at 1 kHz, 27 °C (tt only)
    warnings: tuple[str, ...]
    run_dir: str
    card: str                       # "repaired" (diode rs = 0, durloom.models) or "kit" (as is)


def _temps(t_start: float, t_stop: float, t_step: float) -> np.ndarray:
    count = int(round((t_stop - t_start) / t_step)) + 1
    if count < 3 or abs(t_start + (count - 1) * t_step - t_stop) > 1e-9:
        raise ValueError(f"temperature sweep {t_start}..{t_stop} step {t_step} is not a whole number of steps")
    return t_start + t_step * np.arange(count)


def run_sweep(device: str, w: float, l: float, section: str, run_dir: str | os.PathLike,
              noise: bool = False, root: str | os.PathLike | None = None, kit: str = "sky130A",
              t_start: float = T_START, t_stop: float = T_STOP, t_step: float = T_STEP, *,
              repair: str | os.PathLike | None) -> Sweep:
    """Run one device, width and section in its own folder and read its results strictly.

    `repair` is the diode rs repair file (durloom.models.diode_rs_repair), included before the
    kit's library; None runs the kit's diode card as is (the study does so for screen d only).
    The run's log must show that ngspice took the repair (the kit's two subcircuits ignored as
    redefinitions), or, without it, that nothing redefined them.
    """
    check_geometry(device, w, l)
    if section not in SECTIONS:
        raise ValueError(f"section {section!r} is not one of {SECTIONS}")
    temps = _temps(t_start, t_stop, t_step)
    lib = spice.lib_statement(section, root, kit)
    include = models.repair_include(repair) if repair is not None else None
    folder = Path(run_dir)
    for stale in ("op.txt", "noise.txt", "sweep.txt"):
        (folder / stale).unlink(missing_ok=True)
    deck = sweep_deck(device, w, l, lib, noise, t_start, t_stop, t_step, include)
    run = spice.run_deck(deck, folder, "sweep")
    models.check_repair_taken(deck, run.warnings, include, str(run.log))
    op = spice.read_values(folder / "op.txt", _OP_NAMES)
    data = spice.read_wrdata(folder / "sweep.txt", ("i(vret)", "i(vtop)"), rows=len(temps))
    if not np.allclose(data["scale"], temps, atol=1e-6):
        raise spice.SpiceError(f"{folder / 'sweep.txt'}: temperatures {data['scale']} are not {temps}")
    i_ret, i_sup = data["i(vret)"], -data["i(vtop)"]
    if np.any(i_ret <= 0):
        raise spice.SpiceError(f"{folder / 'sweep.txt'}: the return current is not positive")
    density = None
    if noise:
        density = spice.read_values(folder / "noise.txt", ("noise1.onoise_spectrum",))["noise1.onoise_spectrum"]
        if density < 0:
            raise spice.SpiceError(f"{folder / 'noise.txt'}: negative noise density {density}")
    return Sweep(device=device, w=w, l=l, section=section, temps=tuple(float(t) for t in temps),
                 r=tuple(float(v) for v in V_SWEEP / i_ret),
                 i_return=tuple(float(v) for v in i_ret), i_supply=tuple(float(v) for v in i_sup),
                 op=op, noise=density,
                 warnings=run.warnings, run_dir=str(folder),
                 card="repaired" if include is not None else "kit")


# ---------------------------------------------------------------------------------------------
# TC fit
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class TcFit:
    """R(T) = r0 (1 + tc1 (T - t0) + tc2 (T - t0)^2), least squares; residual relative to R."""

    r0: float
    tc1: float
    tc2: float
    t0: float
    max_residual: float


def fit_tc(temps, r, t0: float = T0) -> TcFit:
    """Least-squares TC1 and TC2 about t0 (°C) from R(T)."""
    t = np.asarray(temps, dtype=float)
    y = np.asarray(r, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 3:
        raise ValueError("fit_tc needs at least three temperatures and as many resistances")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y)) and np.all(y > 0)):
        raise ValueError("fit_tc needs finite temperatures and positive finite resistances")
    if len(np.unique(t)) < 3:
        raise ValueError("fit_tc needs three distinct temperatures")
    dt = t - t0
    basis = np.stack([np.ones_like(dt), dt, dt * dt], axis=1)
    (c0, c1, c2), *_ = np.linalg.lstsq(basis, y, rcond=None)
    if c0 <= 0:
        raise ValueError(f"fit_tc: fitted R({t0} °C) = {c0} is not positive")
    model = basis @ np.array([c0, c1, c2])
    return TcFit(r0=float(c0), tc1=float(c1 / c0), tc2=float(c2 / c0), t0=float(t0),
                 max_residual=float(np.max(np.abs(y - model) / y)))


def reexpand(tc1: float, tc2: float, t_from: float, t_to: float = T0) -> tuple[float, float]:
    """The same quadratic R(T), re-expanded about t_to: (TC1, TC2) there."""
    d = t_to - t_from
    den = 1 + tc1 * d + tc2 * d * d
    return (tc1 + 2 * tc2 * d) / den, tc2 / den


# ---------------------------------------------------------------------------------------------
# Model cards
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class CardTc:
    """The model card's TC of a device's temperature-dependent body, as stated and about 27 °C."""

    device: str
    section: str
    tc1: float
    tc2: float
    tnom: float | None       # °C, the card's reference (None: the card states none)
    tc1_27: float
    tc2_27: float
    source: str
    note: str


# Where each card states its TC (file under libs.tech/combined, scope, statement, keys).
_NO_TREF = ("ngspice's R model has no tref: it warns 'unrecognized parameter (tref)' "
            "and applies the TC about TNOM 27 °C")
_CARD = {
    "generic_nd": dict(scope="", model="rndiff", keys=("tc1", "tc2", "tref"),
                       note=_NO_TREF),
    "generic_pd": dict(scope="", model="rpdiff", keys=("tc1", "tc2", "tref"),
                       note=_NO_TREF),
    "generic_po": dict(scope="sky130_fd_pr__res_generic_po", model=None, keys=("tc1", "tc2", None),
                       note="instance tc1/tc2 with no reference stated; ngspice applies them about TNOM 27 °C"),
    "high_po": dict(scope="sky130_fd_pr__res_high_po", model="rbody_model", keys=("tc1", "tc2", "tnom"),
                    note="body only; the head resistor (rhead_model) has no TC, so the device's TC is lower "
                         "by the head's share"),
    "xhigh_po": dict(scope="sky130_fd_pr__res_xhigh_po", model="resbody", keys=("tc1", "tc2", "tnom"),
                     note="body only (tc1 depends on the section's sheet resistance); ngspice drops it, "
                          "the body being r = {expression of v()}; the heads (reshead, tc1 -4.3e-4) keep theirs"),
    "iso_pw": dict(scope="sky130_fd_pr__res_iso_pw", model=None, keys=("vvt", "ut", "tref"),
                   note="written into the body's expression through temper, so ngspice applies it"),
}

_ASSIGN = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+)")


def _statements(text: str):
    """(scope, statement) pairs of a SPICE file: '+' lines joined, comments dropped."""
    joined: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    scope = ""
    for statement in joined:
        head = statement.split()[0].lower()
        if head == ".subckt":
            scope = statement.split()[1].lower()
            yield scope, statement
        elif head == ".ends":
            scope = ""
        else:
            yield scope, statement


def _parse_cards(text: str):
    """Params by (scope, name) and models by (scope, model name) -> {key: text}."""
    params: dict[tuple[str, str], str] = {}
    models: dict[tuple[str, str], dict[str, str]] = {}
    for scope, statement in _statements(text):
        head = statement.split()[0].lower()
        if head == ".param":
            for name, value in _ASSIGN.findall(statement[len(".param"):]):
                params.setdefault((scope, name.lower()), value)
        elif head == ".model":
            parts = statement.split(None, 3)
            if len(parts) >= 3:
                rest = parts[3] if len(parts) > 3 else ""
                models[(scope, parts[1].lower())] = {k.lower(): v for k, v in _ASSIGN.findall(rest)}
        elif head == ".subckt":
            for name, value in _ASSIGN.findall(statement):
                params.setdefault((scope, name.lower()), value)
    return params, models


def _evaluate(text: str, names: dict[str, float]) -> float:
    """A card's arithmetic: numbers, + - * / **, and names already known. Nothing else."""
    expr = text.strip().strip("{}'\"").strip()
    try:
        tree = ast.parse(expr, mode="eval")
    except SyntaxError:
        raise ValueError(f"model card value {text!r} is not arithmetic") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return value if isinstance(node.op, ast.UAdd) else -value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            a, b = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return a + b
            if isinstance(node.op, ast.Sub):
                return a - b
            if isinstance(node.op, ast.Mult):
                return a * b
            if isinstance(node.op, ast.Div):
                return a / b if b else math.nan
            return a ** b
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        raise ValueError(f"model card value {text!r}: cannot evaluate {ast.dump(node)[:60]}")

    try:
        value = walk(tree)
    except (OverflowError, ZeroDivisionError, TypeError):
        raise ValueError(f"model card value {text!r} cannot be evaluated") from None
    if not math.isfinite(value):
        raise ValueError(f"model card value {text!r} is not finite")
    return value


def _section_res_file(lib: Path, section: str) -> Path:
    """The resistor-parameter file that the library's section includes."""
    text = lib.read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"{lib}: no section {section}")
    inc = re.search(r"^\.include\s+(\S*parameters_res_\w+\.spice)", match.group(1), re.MULTILINE)
    if not inc:
        raise ValueError(f"{lib}, section {section}: no resistor parameter file included")
    return lib.parent / inc.group(1)


def card_tc(device: str, section: str = "tt", root: str | os.PathLike | None = None,
            kit: str = "sky130A") -> CardTc:
    """The model card's TC1/TC2 of a device, read from the kit's model text, and about 27 °C."""
    if device not in _CARD:
        raise ValueError(f"unknown device {device!r}; known: {', '.join(_CARD)}")
    spec = _CARD[device]
    lib = spice.model_library(section, root, kit)
    models_file = lib.parent / "continuous" / "models_resistors.spice"
    res_file = _section_res_file(lib, section)
    for path in (models_file, res_file):
        if not path.is_file():
            raise spice.SpiceError(f"model file {path} not found")
    params, models = _parse_cards(models_file.read_text(errors="replace"))
    res_params, _ = _parse_cards(res_file.read_text(errors="replace"))
    # The section's sheet resistances at corner_factor 1 (the library's sections set it so);
    # the Monte-Carlo terms after the braces are zero outside the mc section.
    names: dict[str, float] = {"corner_factor": 1.0}
    for (_, name), value in res_params.items():
        try:
            names[name] = _evaluate(value, names)
        except ValueError:
            pass
    for (scope, name), value in params.items():
        if scope == "":
            try:
                names[name] = _evaluate(value, names)
            except ValueError:
                pass
    scope = spec["scope"].lower()
    if spec["model"] is None:
        table = {name: value for (s, name), value in params.items() if s == scope}
        where = f"subckt {spec['scope']} .param"
    else:
        table = models.get((scope, spec["model"]))
        where = f".model {spec['model']}" + (f" in subckt {spec['scope']}" if scope else "")
        if table is None:
            raise ValueError(f"{models_file}: no {where}")
    k1, k2, kt = spec["keys"]
    if k1 not in table or k2 not in table:
        raise ValueError(f"{models_file}: {where} states no {k1}/{k2}")
    tc1 = _evaluate(table[k1], names)
    tc2 = _evaluate(table[k2], names)
    tnom = _evaluate(table[kt], names) if kt is not None and kt in table else None
    tc1_27, tc2_27 = reexpand(tc1, tc2, tnom) if tnom is not None else (tc1, tc2)
    stated = f"{k1} = {table[k1]}, {k2} = {table[k2]}" + (f", {kt} = {table[kt]}" if tnom is not None else "")
    source = f"libs.tech/combined/continuous/models_resistors.spice, {where}: {stated}"
    if device == "xhigh_po":
        source += f"; sheet resistance from {res_file.name}"
    return CardTc(device=device, section=section, tc1=tc1, tc2=tc2, tnom=tnom, tc1_27=tc1_27,
                  tc2_27=tc2_27, source=source, note=spec["note"])


# ---------------------------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    """One device and width with its simulated TC1 (tt, about 27 °C)."""

    device: str
    w: float
    l: float
    tc1: float


def choose(candidates) -> tuple[Candidate, Candidate]:
    """(positive, negative): the most positive and the most negative simulated TC1.

    A tie within 1e-9 /K goes to the candidate listed first, whatever the order of the rest.
    """
    items = list(candidates)
    if len(items) < 2:
        raise ValueError("choose needs at least two candidates")
    for c in items:
        if not math.isfinite(c.tc1):
            raise ValueError(f"{c.device} w={c.w}: TC1 {c.tc1} is not finite")
    positive = items[0]
    negative = items[0]
    for c in items[1:]:
        if c.tc1 > positive.tc1 + 1e-9:
            positive = c
        if c.tc1 < negative.tc1 - 1e-9:
            negative = c
    if not positive.tc1 > negative.tc1:
        raise ValueError("no two candidates differ in TC1: nothing to choose")
    return positive, negative


# ---------------------------------------------------------------------------------------------
# Corners and the bridge
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    section: str        # the resistors' model section
    temp: float         # °C
    vdd: float          # V


def spec_corners(path: str | os.PathLike) -> list[Corner]:
    """The specification's corners, with the resistor section each implies."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"specification {path} not found")
    data = tomllib.loads(path.read_text())
    corners = []
    for item in data.get("corner", []):
        res = item.get("res")
        if res not in SECTION_OF_RES:
            raise ValueError(f"{path}: corner {item.get('name')} has res = {res!r}")
        process = item["process"]
        expected = {"tt": "tt", "ss": "hh", "ff": "ll"}.get(process)
        section = SECTION_OF_RES[res]
        if expected != section:
            raise ValueError(f"{path}: corner {item['name']}: process {process} with res {res!r} "
                             f"is not the pairing this study assumes (ss high, ff low)")
        corners.append(Corner(item["name"], section, float(item["temp"]), float(item["vdd"])))
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


def spec_limit(path: str | os.PathLike, name: str, need: tuple[str, ...] = ("min", "max")) -> dict:
    """One [[spec]] row of the specification: min and max (None where the row states none) and unit.

    `need` names the bounds the caller uses. A file that is not TOML, a row missing or doubled, a
    needed bound missing, a bound that is not a finite number, min above max, or no unit: an error.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"specification {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise ValueError(f"{path}: not a TOML file: {exc}") from None
    specs = data.get("spec", [])
    if not isinstance(specs, list):
        raise ValueError(f"{path}: 'spec' is not a list of [[spec]] rows")
    rows = [r for r in specs if isinstance(r, dict) and r.get("name") == name]
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} [[spec]] rows named {name!r}, not one")
    row = rows[0]
    out: dict = {}
    for key in ("min", "max"):
        value = row.get(key)
        if value is None:
            if key in need:
                raise ValueError(f"{path}: row {name} has no {key}")
            out[key] = None
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: row {name}: {key} = {value!r} is not a number")
        out[key] = float(value)
    unit = row.get("unit")
    if not isinstance(unit, str) or not unit.strip():
        raise ValueError(f"{path}: row {name} has no unit")
    out["unit"] = unit
    if out["min"] is not None and out["max"] is not None and out["min"] > out["max"]:
        raise ValueError(f"{path}: row {name}: min {out['min']:g} is above max {out['max']:g}")
    return out


_MICROAMPERE = ("µA", "\u03bcA", "uA")     # the micro sign, the Greek mu, or a plain u


@dataclass(frozen=True)
class CurrentBudget:
    """The bridge and DAC share of the supply_current row, at 1.8 V, tt, 27 °C (amperes)."""

    supply_max: float        # the row's max: bridge, DAC and OTA
    ota_cmfb_bias: float     # OTA_CMFB_BIAS_UA, the design note's allowance
    budget: float            # supply_max less the allowance: the bridge's and the DAC's
    target: float            # the budget less BIAS_MARGIN_UA: what the sizing draws
    source: str


def current_budget(spec: str | os.PathLike) -> CurrentBudget:
    """The budget from the specification's supply_current max (in µA) less OTA_CMFB_BIAS_UA.

    The sums run in µA, the row's unit, so that 45 µA gives 28.2 and 27.0 µA exactly as written.
    A row in another unit, or one that leaves no current above the margin, is an error.
    """
    row = spec_limit(spec, "supply_current", need=("max",))
    if row["unit"] not in _MICROAMPERE:
        raise ValueError(f"{spec}: row supply_current is in {row['unit']!r}, not µA")
    budget_ua = row["max"] - OTA_CMFB_BIAS_UA
    target_ua = budget_ua - BIAS_MARGIN_UA
    if not target_ua > 0:
        raise ValueError(f"{spec}: supply_current max {row['max']:g} µA less {OTA_CMFB_BIAS_UA:g} µA for OTA, CMFB "
                         f"and bias and {BIAS_MARGIN_UA:g} µA of margin leaves no current for the bridge")
    return CurrentBudget(row["max"] * 1e-6, OTA_CMFB_BIAS_UA * 1e-6, budget_ua * 1e-6, target_ua * 1e-6,
                         f"supply_current max {row['max']:g} µA less {OTA_CMFB_BIAS_UA:g} µA for OTA, CMFB and "
                         "bias (durloom design note, section 3)")


def resolution_limit(spec: str | os.PathLike) -> dict:
    """The specification's resolution row: a positive max in mK."""
    row = spec_limit(spec, "resolution", need=("max",))
    if row["unit"] != "mK":
        raise ValueError(f"{spec}: row resolution is in {row['unit']!r}, not mK")
    if not row["max"] > 0:
        raise ValueError(f"{spec}: row resolution: max {row['max']:g} mK is not positive")
    return row


def shown_path(path: str | os.PathLike, kit_root: str | os.PathLike | None = None) -> str:
    """A path as a committed file prints it: under the kit's root as $PDK_ROOT/..., else relative
    to the working folder. No machine path goes into a report."""
    here = Path(os.path.abspath(path))
    if kit_root is not None:
        for root in {Path(os.path.abspath(kit_root)), Path(kit_root).resolve()}:
            for candidate in (here, here.resolve()):
                if candidate.is_relative_to(root):
                    rel = candidate.relative_to(root).as_posix()
                    return "$PDK_ROOT" if rel == "." else "$PDK_ROOT/" + rel
    return Path(os.path.relpath(here, Path.cwd())).as_posix()


def repaired_devices(root: str | os.PathLike | None = None, kit: str = "sky130A") -> tuple[str, ...]:
    """The studied devices whose kit subcircuit holds one of the diodes the rs repair replaces
    (durloom.models.REPAIRED_SUBCKTS), read from the kit's models_resistors.spice."""
    lib = spice.model_library("tt", root, kit)
    path = lib.parent / "continuous" / "models_resistors.spice"
    if not path.is_file():
        raise spice.SpiceError(f"model file {path} not found")
    statements = list(_statements(path.read_text(errors="replace")))
    repaired = {name.lower() for name in models.REPAIRED_SUBCKTS}
    holders = {scope for scope, statement in statements
               if statement[:1].lower() == "x" and repaired & set(statement.lower().split())}
    scopes = {scope for scope, _ in statements}
    missing = [dev.subckt for dev in DEVICES.values() if dev.subckt.lower() not in scopes]
    if missing:
        raise ValueError(f"{path}: no subckt {', '.join(missing)}")
    return tuple(name for name, dev in DEVICES.items() if dev.subckt.lower() in holders)


@dataclass(frozen=True)
class Curve:
    """R(T) of one device and width per section, normalised to R(tt, 27 °C), and its fits."""

    device: str
    w: float
    l: float
    r27_tt: float
    temps: tuple[float, ...]
    ratio: dict          # section -> tuple of R(T)/R(tt, 27 °C)
    fits: dict           # section -> TcFit
    card: dict           # section -> CardTc
    splines: dict = field(default_factory=dict, compare=False, repr=False)   # a cache


def ratio_at(curve: Curve, section: str, temp: float, version: str = "sim") -> float:
    """R(T)/R(tt, 27 °C): sim from the sweep (cubic spline), card by the card's TCs about 27 °C."""
    if section not in curve.splines:
        curve.splines[section] = CubicSpline(curve.temps, curve.ratio[section])
    spline = curve.splines[section]
    if not curve.temps[0] - 1e-9 <= temp <= curve.temps[-1] + 1e-9:
        raise ValueError(f"{temp} °C is outside the sweep")
    if version == "sim":
        return float(spline(temp))
    card = curve.card[section]
    return float(spline(T0)) * (1 + card.tc1_27 * (temp - T0) + card.tc2_27 * (temp - T0) ** 2)


def tc_at(curve: Curve, section: str, temp: float, version: str = "sim") -> float:
    """The local TC at temp (1/K), by durloom.study.bridge.local_tc."""
    if version == "sim":
        fit = curve.fits[section]
        return bridge.local_tc(fit.tc1, fit.tc2, temp - T0)
    card = curve.card[section]
    return bridge.local_tc(card.tc1_27, card.tc2_27, temp - T0)


def total_current(rp: float, rn: float, rdac: float, vdd: float) -> float:
    """Bridge and DAC current with the ½-LSB unit (twice a unit's resistance, one side at VDD)."""
    return bridge.supply_current(rp, rn, rdac, vdd) + vdd / 2 / (2 * DAC_UNITS * rdac)


@dataclass(frozen=True)
class CornerFigures:
    corner: str
    version: str
    section_p: str
    section_n: str
    temp: float
    vdd: float
    rp: float
    rn: float
    rdac: float
    tcp: float
    tcn: float
    x: float
    resolution_bridge: float | None     # K rms
    resolution: float | None            # K rms, with the OTA and sinc2 factors
    current: float                      # A at 1.8 V, with the ½-LSB unit
    note: str = ""


def corner_figures(rp0: float, rn0: float, rdac0: float, pos: Curve, neg: Curve, name: str,
                   section_p: str, section_n: str, temp: float, vdd: float,
                   neg_version: str = "sim") -> CornerFigures:
    """The paper's figures at one corner; rp0, rn0, rdac0 are the values at tt, 27 °C."""
    rp = rp0 * ratio_at(pos, section_p, temp)
    rn = rn0 * ratio_at(neg, section_n, temp, neg_version)
    rdac = rdac0 * ratio_at(neg, section_n, temp, neg_version)
    tcp = tc_at(pos, section_p, temp)
    tcn = tc_at(neg, section_n, temp, neg_version)
    x = bridge.x_ratio(rp, rn, rdac, units=DAC_UNITS)
    note = ""
    try:
        res_b = bridge.resolution(rp, rn, rdac, tcp, tcn, vdd, T_CONV, temp + KELVIN)
        res = bridge.resolution(rp, rn, rdac, tcp, tcn, vdd, T_CONV, temp + KELVIN,
                                ota_noise=OTA_NOISE, bandwidth=SINC2_BANDWIDTH)
    except ValueError as exc:
        res_b = res = None
        note = str(exc)
    return CornerFigures(name, "card" if neg_version == "card" else "sim", section_p, section_n, temp,
                         vdd, rp, rn, rdac, tcp, tcn, x, res_b, res,
                         total_current(rp, rn, rdac, V_HIGH), note)


def evaluate_design(rp0, rn0, rdac0, pos: Curve, neg: Curve, corners: list[Corner]) -> dict:
    """Versions (i) sim, (ii) card TC for the negative resistor, (iii) independent spread."""
    sim = [corner_figures(rp0, rn0, rdac0, pos, neg, c.name, c.section, c.section, c.temp, c.vdd)
           for c in corners]
    card = [corner_figures(rp0, rn0, rdac0, pos, neg, c.name, c.section, c.section, c.temp, c.vdd, "card")
            for c in corners]
    split = []
    for sp, sn in (("hh", "ll"), ("ll", "hh")):
        for temp in (T_START, T0, T_STOP):
            for version in ("sim", "card"):
                split.append(corner_figures(rp0, rn0, rdac0, pos, neg, f"p{sp}_n{sn}_{temp:g}",
                                            sp, sn, temp, V_HIGH, version))
    return {"sim": sim, "card": card, "split": split}


def _design_score(rp0, rn0, rdac0, pos, neg, corners, margin):
    """Worst resolution (version i, with factors), or None where a constraint fails."""
    limit = DAC_UNITS / 2 - margin
    worst = 0.0
    for c in corners:
        for version in ("sim", "card"):
            rp = rp0 * ratio_at(pos, c.section, c.temp)
            rn = rn0 * ratio_at(neg, c.section, c.temp, version)
            rdac = rdac0 * ratio_at(neg, c.section, c.temp, version)
            if abs(bridge.x_ratio(rp, rn, rdac, units=DAC_UNITS)) > limit:
                return None
            if version == "sim":
                try:
                    res = bridge.resolution(rp, rn, rdac, tc_at(pos, c.section, c.temp), tc_at(neg, c.section, c.temp),
                                            c.vdd, T_CONV, c.temp + KELVIN, OTA_NOISE, SINC2_BANDWIDTH)
                except ValueError:
                    return None
                worst = max(worst, res)
    return worst


def _scale_for_current(a: float, b: float, target: float) -> float:
    """Rp(tt, 27 °C) that draws `target` (A) at 1.8 V for Rn = a Rp and RDAC = b Rn."""
    return V_HIGH / 2 * (1 + 1 / a + 1 / (a * b) + 1 / (2 * DAC_UNITS * a * b)) / target


@dataclass(frozen=True)
class Proposal:
    margin: float
    rp_target: float
    rn_target: float
    rdac_target: float
    worst_resolution_target: float
    units: dict          # layout: Rp, Rn, DAC unit as series units
    rp: float            # the values the units give (tt, 27 °C, sweep bias)
    rn: float
    rdac: float


GRID = 0.005                 # µm, the kit's manufacturing grid (5 nm)
UNIT_STEP = 0.010            # µm: res_array centres each unit, so half of every size stays on GRID


def snap(value: float, step: float = GRID) -> float:
    """value (µm) on a grid of `step`, nearest; exact to the third decimal."""
    return round(round(value / step) * step, 3)


def on_grid(value: float, step: float = GRID) -> bool:
    return abs(value / step - round(value / step)) < 1e-6


def _units(total: float, curve: Curve, lmin: float, count: int | None = None) -> dict:
    """`total` ohms as series units of the curve's width; each unit's l scaled from the swept one."""
    dev = DEVICES[curve.device]
    per_um = curve.r27_tt / (curve.l + dev.dl)            # ohm per µm of effective length
    if count is None:
        # units near the swept geometry, none shorter than the kit allows
        count = max(1, min(round(total / curve.r27_tt), int(total // (per_um * (lmin + dev.dl)))))

    def length(n: int) -> float:
        return snap(total / n / per_um - dev.dl, UNIT_STEP)

    while count > 1 and length(count) < lmin:
        count -= 1
    l_unit = length(count)
    if l_unit < lmin:
        raise ValueError(f"{curve.device}: {total:.0f} ohm needs l = {l_unit} µm < {lmin} µm")
    r_unit = per_um * (l_unit + dev.dl)
    return {"device": curve.device, "w": curve.w, "l": l_unit, "count": count, "r_unit": r_unit,
            "r_total": count * r_unit}


def propose(pos: Curve, neg: Curve, corners: list[Corner], target: float) -> Proposal:
    """Search Rn/Rp and RDAC/Rn on a grid, Rp drawing `target` amperes at 1.8 V, tt, 27 °C (the
    CurrentBudget's target), then units for layout."""
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise ValueError(f"current target {target!r} A is not a positive number")
    best = None
    for margin in (X_MARGIN, 0.5, 0.0):
        a_grid = np.geomspace(0.25, 4.0, 73)
        b_grid = np.geomspace(0.25, 8.0, 73)
        for refine in range(3):
            found = None
            for a in a_grid:
                for b in b_grid:
                    rp0 = _scale_for_current(a, b, target)
                    score = _design_score(rp0, a * rp0, a * b * rp0, pos, neg, corners, margin)
                    if score is not None and (found is None or score < found[0]):
                        found = (score, a, b)
            if found is None:
                break
            _, a0, b0 = found
            step_a = (a_grid[1] / a_grid[0]) if len(a_grid) > 1 else 1.01
            step_b = (b_grid[1] / b_grid[0]) if len(b_grid) > 1 else 1.01
            a_grid = np.geomspace(a0 / step_a, a0 * step_a, 21)
            b_grid = np.geomspace(b0 / step_b, b0 * step_b, 21)
            best = found
        if best is not None:
            break
    if best is None:
        raise ValueError("no bridge keeps X within -4..4 at every corner in versions (i) and (ii)")
    score, a, b = best
    rp0 = _scale_for_current(a, b, target)
    rn0, rdac0 = a * rp0, a * b * rp0
    dev_p, dev_n = DEVICES[pos.device], DEVICES[neg.device]
    up = _units(rp0, pos, dev_p.lmin)
    un = _units(rn0, neg, dev_n.lmin, count=up["count"])
    # The DAC unit (8 RDAC) in series units of the same geometry as Rn's, so that RDAC/Rn is a
    # ratio of whole units of one resistor; of the two nearest counts, the one that keeps the
    # constraints with the better resolution (else the one with the smaller |X|).
    exact = DAC_UNITS * rdac0 / un["r_unit"]
    options = []
    for n_dac in sorted({max(1, math.floor(exact)), max(1, math.ceil(exact))}):
        rdac = n_dac * un["r_unit"] / DAC_UNITS
        score_n = _design_score(up["r_total"], un["r_total"], rdac, pos, neg, corners, margin)
        worst_x = max(abs(bridge.x_ratio(up["r_total"] * ratio_at(pos, c.section, c.temp),
                                         un["r_total"] * ratio_at(neg, c.section, c.temp, v),
                                         rdac * ratio_at(neg, c.section, c.temp, v), units=DAC_UNITS))
                      for c in corners for v in ("sim", "card"))
        options.append((score_n is None, score_n if score_n is not None else 0.0, worst_x, n_dac))
    n_dac = min(options)[3]
    dac_unit = {"device": neg.device, "w": neg.w, "l": un["l"], "count": n_dac, "r_unit": un["r_unit"],
                "r_total": n_dac * un["r_unit"]}
    return Proposal(margin=margin, rp_target=rp0, rn_target=rn0, rdac_target=rdac0,
                    worst_resolution_target=score, units={"rp": up, "rn": un, "dac_unit": dac_unit},
                    rp=up["r_total"], rn=un["r_total"], rdac=dac_unit["r_total"] / DAC_UNITS)


# ---------------------------------------------------------------------------------------------
# Supply dependence
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class VoltageTerms:
    """iso_pw's card: R scales by (1 - av |V(r0) - V(r1)|) (1 + bv (V(b) - min(V(r0), V(r1))))."""

    av: float        # 1/V, on the voltage across the body
    bv: float        # 1/V, on the deep n-well above the lower terminal
    source: str


def voltage_terms(root: str | os.PathLike | None = None, kit: str = "sky130A") -> VoltageTerms:
    """av and bv of iso_pw, read from the kit's models_resistors.spice."""
    lib = spice.model_library("tt", root, kit)
    path = lib.parent / "continuous" / "models_resistors.spice"
    if not path.is_file():
        raise spice.SpiceError(f"model file {path} not found")
    params, _ = _parse_cards(path.read_text(errors="replace"))
    scope = "sky130_fd_pr__res_iso_pw"
    values = {}
    for key in ("av", "bv"):
        if (scope, key) not in params:
            raise ValueError(f"{path}: subckt {scope} states no {key}")
        values[key] = _evaluate(params[(scope, key)], {})
    return VoltageTerms(values["av"], values["bv"],
                        f"libs.tech/combined/continuous/models_resistors.spice, subckt {scope} .param: "
                        f"av = {params[(scope, 'av')]}, bv = {params[(scope, 'bv')]}")


def card_arm_slopes(terms: VoltageTerms, vdd: float) -> dict:
    """d ln R / d VDD of each arm by the card's formula, the deep n-well at VDD, the summing node at VDD/2.

    Upper arm: VDD/2 across, the well VDD/2 above the lower terminal; lower arm: VDD/2 across, the
    well VDD above it.
    """
    across = -terms.av / 2 / (1 - terms.av * vdd / 2)
    return {"upper": across + terms.bv / 2 / (1 + terms.bv * vdd / 2),
            "lower": across + terms.bv / (1 + terms.bv * vdd)}


def supply_sensitivity(rp: float, rn: float, rdac: float, row_p: dict, row_n: dict,
                       pos: "Curve", neg: "Curve", neg_version: str = "sim") -> dict:
    """The balance point's move per volt of VDD from 1.6 to 2.0 V, in kelvin per volt (tt, 27 °C).

    Each resistor takes R at its arm's simulated bias at each VDD (row["vdd_bias"], relative to
    the sweep's R at 27 °C): sump has Rp on top and Rn below, sumn the reverse. A DAC unit sits
    between VDD or VSS and a summing node, so RDAC takes the mean of Rn's upper and lower factors.
    dX/dT comes from the sweep's R(T) at the same bias, with the negative resistor's TC simulated
    (neg_version "sim", version i) or its card's ("card", version ii). The bridge's figure is the
    mean of the two nodes, which the differential integrator balances together.
    """
    lo_v, hi_v = f"{VDD_STEPS[0]:g}", f"{VDD_STEPS[-1]:g}"
    mid = f"{V_HIGH:g}"

    def x_nodes(v: str, fp: float = 1.0, fn: float = 1.0) -> dict:
        bp, bn = row_p["vdd_bias"][v], row_n["vdd_bias"][v]
        fdac = (bn["upper"] + bn["lower"]) / 2 * fn
        return {"sump": bridge.x_ratio(rp * bp["upper"] * fp, rn * bn["lower"] * fn, rdac * fdac, units=DAC_UNITS),
                "sumn": bridge.x_ratio(rp * bp["lower"] * fp, rn * bn["upper"] * fn, rdac * fdac, units=DAC_UNITS)}

    x_lo, x_hi, x_mid = x_nodes(lo_v), x_nodes(hi_v), x_nodes(mid)
    step = VDD_STEPS[-1] - VDD_STEPS[0]
    dt = 1.0
    x_cold = x_nodes(mid, ratio_at(pos, "tt", T0 - dt) / ratio_at(pos, "tt", T0),
                     ratio_at(neg, "tt", T0 - dt, neg_version) / ratio_at(neg, "tt", T0, neg_version))
    x_warm = x_nodes(mid, ratio_at(pos, "tt", T0 + dt) / ratio_at(pos, "tt", T0),
                     ratio_at(neg, "tt", T0 + dt, neg_version) / ratio_at(neg, "tt", T0, neg_version))
    out = {}
    for node in ("sump", "sumn"):
        dxdv = (x_hi[node] - x_lo[node]) / step
        dxdt = (x_warm[node] - x_cold[node]) / (2 * dt)
        if dxdt == 0:
            raise ValueError(f"supply_sensitivity: X at {node} does not move with temperature")
        out[node] = {"x": x_mid[node], "dx_dv": dxdv, "dx_dt": dxdt, "k_per_v": dxdv / dxdt}
    dxdv = (out["sump"]["dx_dv"] + out["sumn"]["dx_dv"]) / 2
    dxdt = (out["sump"]["dx_dt"] + out["sumn"]["dx_dt"]) / 2
    out["bridge"] = {"x": (out["sump"]["x"] + out["sumn"]["x"]) / 2, "dx_dv": dxdv, "dx_dt": dxdt,
                     "k_per_v": dxdv / dxdt}
    return out


def arm_slopes(row: dict) -> dict:
    """d ln R / d VDD of each arm from the simulated biases at 1.6 and 2.0 V (tt, 27 °C)."""
    lo, hi = row["vdd_bias"][f"{VDD_STEPS[0]:g}"], row["vdd_bias"][f"{VDD_STEPS[-1]:g}"]
    step = VDD_STEPS[-1] - VDD_STEPS[0]
    return {arm: math.log(hi[arm] / lo[arm]) / step for arm in ("upper", "lower")}


# ---------------------------------------------------------------------------------------------
# Screens
# ---------------------------------------------------------------------------------------------

def _rel(a: float, b: float) -> float:
    return abs(a - b) / abs(b) if b else math.inf


def screen_d(sweeps: dict) -> dict:
    """Screen d: each reading of one current against the others, within CURRENT_TOLERANCE.

    Upper arm (1.8 V through the sense resistor, 0.9 V below): supply, sense resistor and return
    against the true current, read in a copy of the same terminal voltages with the top at 0 V.
    Lower arm (0.9 V to 0 V) and the sweep (0.1 V to 0 V): supply against return.
    """
    worst_d = {}
    for section, sw in sweeps.items():
        op = sw.op
        true = op["i_up_ref"]
        worst_d[section] = {
            "upper_supply_vs_true": _rel(op["i_up_sup"], true),
            "upper_sense_vs_true": _rel(op["i_up_sense"], true),
            "upper_return_vs_true": _rel(op["i_up_ret"], true),
            "lower_supply_vs_return": _rel(op["i_lo_sup"], op["i_lo_ret"]),
            "sweep_supply_vs_return": max(_rel(a, b) for a, b in zip(sw.i_supply, sw.i_return)),
        }
    worst_all = max(max(v.values()) for v in worst_d.values())
    ok = worst_all <= CURRENT_TOLERANCE
    first = next(iter(sweeps))
    op, t = sweeps[first].op, worst_d[first]
    upper = max(t["upper_supply_vs_true"], t["upper_sense_vs_true"], t["upper_return_vs_true"])
    return {"pass": bool(ok), "worst": worst_all, "by_section": worst_d,
            "text": ("agrees" if ok else "MISREADS") +
                    f": {first} upper arm supply {_ua(op['i_up_sup'])}, sense {_ua(op['i_up_sense'])}, "
                    f"return {_ua(op['i_up_ret'])}, true {_ua(op['i_up_ref'])} µA ({upper * 100:.2f} %);"
                    f" lower arm supply against return {t['lower_supply_vs_return'] * 100:.2f} %;"
                    f" sweep supply against return {t['sweep_supply_vs_return'] * 100:.2f} %;"
                    f" worst {worst_all * 100:.2f} % ({'/'.join(sweeps)})"}


def _ua(value: float) -> str:
    return f"{value * 1e6:.3f}"


def screens(row: dict, sweeps: dict, card: CardTc, kit_sweeps: dict | None = None) -> dict:
    """Screens a to d of one device and width; sweeps is {section: Sweep} with the repaired card.

    kit_sweeps, the same runs with the kit's diode card as is, adds screen d against that card
    as "d_kit".
    """
    for label, group, card_name in (("sweeps", sweeps, "repaired"), ("kit_sweeps", kit_sweeps or {}, "kit")):
        wrong = [s for s, sw in group.items() if sw.card != card_name]
        if wrong:
            raise ValueError(f"screens: {label} in {wrong} ran with the {group[wrong[0]].card} diode card, "
                             f"not the {card_name} one")
    tt = sweeps["tt"]
    fit = row["fits"]["tt"]
    out = {}
    # (a) TC against the card
    diff = abs(fit.tc1 - card.tc1_27)
    ok = diff <= max(TC_TOLERANCE * abs(card.tc1_27), TC_FLOOR)
    out["a"] = {"pass": bool(ok), "sim_tc1": fit.tc1, "card_tc1_27": card.tc1_27,
                "text": ("agrees" if ok else "DISAGREES") +
                        f": {fit.tc1 * 1e3:+.3f}e-3 against {card.tc1_27 * 1e3:+.3f}e-3 /K"}
    # (b) noise against 4kT/R
    r27 = tt.op["r27_ret"]
    expected = math.sqrt(4 * BOLTZMANN * (T0 + KELVIN) / r27)
    ratio = tt.noise / expected
    ok = abs(ratio - 1) <= NOISE_TOLERANCE
    out["b"] = {"pass": bool(ok), "sim": tt.noise, "expected": expected, "ratio": ratio,
                "text": ("thermal" if ok else "NOISELESS" if ratio < 0.1 else "WRONG") +
                        f": {tt.noise * 1e12:.3f} pA/√Hz against √(4kT/R) {expected * 1e12:.3f} pA/√Hz"
                        f" ({ratio:.3f})"}
    # (c) op converged (the run raises otherwise) and agrees with the sweep at 27 °C
    worst = 0.0
    stepping = []
    for section, sw in sweeps.items():
        r_sweep = float(CubicSpline(sw.temps, sw.r)(T0))
        worst = max(worst, _rel(sw.op["r27_ret"], r_sweep))
        stepping += [w for w in sw.warnings if "stepping" in w.lower()]
    ok = worst <= 1e-4
    out["c"] = {"pass": bool(ok), "op_vs_sweep": worst, "stepping": stepping,
                "text": ("converges" if ok else "DISAGREES") +
                        f" in {'/'.join(sweeps)}; op R(27 °C) against the sweep within {worst * 1e6:.1f} ppm"
                        + (f"; {len(stepping)} stepping notes" if stepping else "")}
    # (d) every reading of one current agrees (see screen_d)
    out["d"] = screen_d(sweeps)
    if kit_sweeps is not None:
        out["d_kit"] = screen_d(kit_sweeps)
    return out


# ---------------------------------------------------------------------------------------------
# The study
# ---------------------------------------------------------------------------------------------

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


@dataclass
class Study:
    """Everything the study found; `rows` by device and width."""

    command: str
    state: str
    date: str
    ngspice: str
    library: str
    rows: list = field(default_factory=list)
    positive: dict | None = None
    negative: dict | None = None
    proposal: dict | None = None
    figures: dict | None = None
    alternative: dict | None = None
    supply: dict | None = None
    limits: dict | None = None        # the specification's rows used here, and the current budget
    repaired_devices: tuple = ()      # devices whose kit subcircuit holds a diode the repair replaces
    repair: str = ""
    json_path: str = ""
    report_path: str = ""
    plot_path: str = ""


def run_study(build: str | os.PathLike, report: str | os.PathLike, jobs: int = 2,
              root: str | os.PathLike | None = None, kit: str = "sky130A",
              spec: str | os.PathLike = "signoff/frontend.limits.toml",
              command: str = "python -m durloom.study.tempco") -> Study:
    """Run every deck, fit, screen, choose and size; write the report, the plot and the JSON."""
    if not 1 <= jobs <= MAX_JOBS:
        raise ValueError(f"jobs = {jobs}: use 1 to {MAX_JOBS} workers (the machine's cores are shared)")
    build, report = Path(build), Path(report)
    libs = {s: spice.model_library(s, root, kit) for s in SECTIONS}   # fail before any run
    kit_root = spice.pdk_root(root)
    corners = spec_corners(spec)
    # Every limit and the budget from the specification, before any run: a missing or garbled row
    # stops the study here.
    budget = current_budget(spec)
    limits = {"resolution": resolution_limit(spec),
              "supply_current": spec_limit(spec, "supply_current", need=("max",)),
              "supply_sensitivity": spec_limit(spec, "supply_sensitivity"),
              "budget": asdict(budget)}
    terms = voltage_terms(root, kit)
    repaired = repaired_devices(root, kit)
    # The diode rs repair, from the kit's own text; every study deck includes it, except the
    # screen-d runs with the kit's card as is.
    repair = models.diode_rs_repair(build, root, kit)
    tasks = [(name, w, l, s, card) for card in CARDS for name, dev in DEVICES.items()
             for (w, l) in dev.rows for s in SECTIONS]

    def work(task):
        name, w, l, section, card = task
        suffix = "" if card == "repaired" else "_kitcard"
        folder = build / "runs" / f"{name}_w{w:g}_{section}{suffix}"
        return task, run_sweep(name, w, l, section, folder, noise=(section == "tt" and card == "repaired"),
                               root=root, kit=kit, repair=repair if card == "repaired" else None)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(work, tasks))

    study = Study(command=command, state=_git_state(Path.cwd()),
                  date=_dt.datetime.now().strftime("%Y-%m-%d %H:%M"), ngspice=_ngspice_version(),
                  library=shown_path(libs["tt"], kit_root), repair=str(repair), limits=limits,
                  repaired_devices=repaired)
    curves = {}
    for name, dev in DEVICES.items():
        cards = {s: card_tc(name, s, root, kit) for s in SECTIONS}
        for (w, l) in dev.rows:
            sweeps = {s: results[(name, w, l, s, "repaired")] for s in SECTIONS}
            kit_sweeps = {s: results[(name, w, l, s, "kit")] for s in SECTIONS}
            fits = {s: fit_tc(sw.temps, sw.r) for s, sw in sweeps.items()}
            r27_tt = float(CubicSpline(sweeps["tt"].temps, sweeps["tt"].r)(T0))
            op = sweeps["tt"].op
            vdd_bias = {f"{v:g}": {"upper": v / 2 / op[f"i_u{_vdd_tag(v)}"] / op["r27_ret"],
                                   "lower": v / 2 / op[f"i_l{_vdd_tag(v)}"] / op["r27_ret"]}
                        for v in VDD_STEPS}
            row = {"device": name, "w": w, "l": l, "fits": fits, "cards": cards,
                   "r27": {s: float(CubicSpline(sw.temps, sw.r)(T0)) for s, sw in sweeps.items()},
                   "bias_upper": vdd_bias[f"{V_HIGH:g}"]["upper"],
                   "bias_lower": vdd_bias[f"{V_HIGH:g}"]["lower"],
                   "vdd_bias": vdd_bias,
                   "body_current": op["i_body"],
                   "kit_r_shift": max(max(_rel(a, b) for a, b in zip(kit_sweeps[s].r, sweeps[s].r))
                                      for s in SECTIONS),
                   "warnings": sorted({wn for sw in sweeps.values() for wn in sw.warnings}),
                   "sweeps": sweeps}
            row["screens"] = screens(row, sweeps, cards["tt"], kit_sweeps)
            study.rows.append(row)
            curves[(name, w)] = Curve(name, w, l, r27_tt, sweeps["tt"].temps,
                                      {s: tuple(np.array(sw.r) / r27_tt) for s, sw in sweeps.items()},
                                      fits, cards)
    pos, neg = choose(Candidate(r["device"], r["w"], r["l"], r["fits"]["tt"].tc1) for r in study.rows)
    study.positive, study.negative = asdict(pos), asdict(neg)
    cp, cn = curves[(pos.device, pos.w)], curves[(neg.device, neg.w)]
    proposal = propose(cp, cn, corners, budget.target)
    study.proposal = asdict(proposal)
    study.figures = {
        "target": evaluate_design(proposal.rp_target, proposal.rn_target, proposal.rdac_target, cp, cn, corners),
        "units": evaluate_design(proposal.rp, proposal.rn, proposal.rdac, cp, cn, corners),
    }
    row_p = next(r for r in study.rows if r["device"] == pos.device and r["w"] == pos.w)
    row_n = next(r for r in study.rows if r["device"] == neg.device and r["w"] == neg.w)
    study.supply = {"bridge": supply_sensitivity(proposal.rp, proposal.rn, proposal.rdac, row_p, row_n, cp, cn),
                    "bridge_card": supply_sensitivity(proposal.rp, proposal.rn, proposal.rdac, row_p, row_n, cp, cn,
                                                      "card"),
                    "slopes": {f"{r['device']} w{r['w']:g}": arm_slopes(r) for r in study.rows},
                    "terms": asdict(terms),
                    "card_slopes": card_arm_slopes(terms, V_HIGH),
                    "limit": limits["supply_sensitivity"]}
    # If the chosen positive resistor misreads its current (screen d), the bridge with the most
    # positive candidate that reads true, for comparison.
    row_pos = next(r for r in study.rows if r["device"] == pos.device and r["w"] == pos.w)
    if not row_pos["screens"]["d"]["pass"]:
        true_rows = [r for r in study.rows if r["screens"]["d"]["pass"] and r["fits"]["tt"].tc1 > 0]
        if true_rows:
            best = max(true_rows, key=lambda r: r["fits"]["tt"].tc1)
            ca = curves[(best["device"], best["w"])]
            try:
                alt = propose(ca, cn, corners, budget.target)
                figs = evaluate_design(alt.rp, alt.rn, alt.rdac, ca, cn, corners)
                worst = max((f for f in figs["sim"] if f.resolution is not None), key=lambda f: f.resolution)
                study.alternative = {"device": best["device"], "w": best["w"], "tc1": best["fits"]["tt"].tc1,
                                     "proposal": asdict(alt), "worst": asdict(worst)}
            except ValueError as exc:
                study.alternative = {"device": best["device"], "w": best["w"],
                                     "tc1": best["fits"]["tt"].tc1, "error": str(exc)}
    build.mkdir(parents=True, exist_ok=True)
    report.mkdir(parents=True, exist_ok=True)
    study.json_path = str(build / "study.json")
    study.report_path = str(report / "resistor_study.md")
    study.plot_path = str(report / "resistor_study.png")
    _write_plot(study, curves, Path(study.plot_path))
    Path(study.json_path).write_text(json.dumps(_jsonable(study), indent=1))
    Path(study.report_path).write_text(render_report(study, corners))
    Path(report / "resistor_study.json").write_text(json.dumps(summary(study), indent=1) + "\n")
    return study


def summary(study: Study) -> dict:
    """The part of the study that the sizing tests read: the pair, the units and every corner's X,
    resolution and current in the three versions (simulated TCs, the card's TC for the negative
    resistor, the two types spread apart)."""
    keep = ("corner", "version", "section_p", "section_n", "temp", "vdd", "rp", "rn", "rdac", "x",
            "resolution", "current", "note")
    figures = _jsonable(study.figures)
    return {
        "generated_by": "durloom.study.tempco (python -m durloom.study.tempco); do not edit",
        "command": study.command, "state": study.state, "date": study.date, "ngspice": study.ngspice,
        "positive": _jsonable(study.positive), "negative": _jsonable(study.negative),
        "units": _jsonable(study.proposal["units"]) if study.proposal else None,
        "figures": {version: [{key: row[key] for key in keep} for row in rows]
                    for version, rows in (figures or {}).get("units", {}).items()},
    }


def _jsonable(obj):
    if hasattr(obj, "__dataclass_fields__"):
        return _jsonable(asdict(obj))
    if isinstance(obj, dict):
        return {str(k): _jsonable(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [_jsonable(v) for v in obj]
    if isinstance(obj, (np.floating, np.integer)):
        return obj.item()
    return obj


def _write_plot(study: Study, curves: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(8, 5.5), dpi=110)
    colours = dict(zip(DEVICES, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")))
    for row in study.rows:
        sw = row["sweeps"]["tt"]
        r = np.array(sw.r) / curves[(row["device"], row["w"])].r27_tt
        narrow = row["w"] == DEVICES[row["device"]].rows[0][0]
        ax.plot(sw.temps, r, "-" if narrow else "--", marker="." if narrow else "x", markersize=5,
                color=colours[row["device"]], label=f"{row['device']} w={row['w']:g} µm")
    card = curves[(study.negative["device"], study.negative["w"])].card["tt"]
    t = np.linspace(T_START, T_STOP, 50)
    ax.plot(t, 1 + card.tc1_27 * (t - T0) + card.tc2_27 * (t - T0) ** 2, ":", color="k",
            label=f"{study.negative['device']} by its model card (not simulated)")
    ax.set_xlabel("temperature (°C)")
    ax.set_ylabel("R(T) / R(27 °C)")
    ax.set_title("Kit resistors in ngspice, tt, 0.1 V across, wells at 1.8 V, diode rs repaired "
                 "(both widths of a device overlap)\n"
                 f"{study.ngspice}, run {study.date}, {study.state}", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _si(value: float, unit: str, digits: int = 4) -> str:
    if value is None:
        return "—"
    if value == 0:
        return f"0 {unit}"
    prefixes = [(1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "µ"), (1e-9, "n"), (1e-12, "p")]
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g} {prefix}{unit}"
    return f"{value:.{digits}g} {unit}"


def _tc(value: float | None) -> str:
    return "—" if value is None else f"{value * 1e3:+.3f}e-3"


def _tc2(value: float | None) -> str:
    return "—" if value is None else f"{value * 1e6:+.2f}e-6"


def _pct_per_v(value: float) -> str:
    """A relative change per volt in %/V to 0.001 %; below that, 0 (no sign)."""
    return "0.000 %/V" if abs(value) < 5e-6 else f"{value * 100:+.3f} %/V"


def _mk(value: float | None) -> str:
    return "—" if value is None else f"{value * 1e3:.3f}"


def _corner_table(figs: list) -> list[str]:
    lines = ["| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | "
             "TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | "
             "bridge + DAC at 1.8 V |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for f in figs:
        flag = "" if abs(f.x) <= DAC_UNITS / 2 else " **out of range**"
        mark = ""
        if f.note:
            notes.append(f.note)
            mark = f" [{len(notes)}]"
        lines.append(f"| {f.corner} | {f.section_p} | {f.section_n} | {f.temp:g} | {f.vdd:g} | "
                     f"{_si(f.rp, 'Ω')} | {_si(f.rn, 'Ω')} | {_si(f.rdac, 'Ω')} | {_tc(f.tcp)} | "
                     f"{_tc(f.tcn)} | {f.x:+.2f}{flag} | {_mk(f.resolution_bridge)}{mark} | {_mk(f.resolution)}{mark} | "
                     f"{_si(f.current, 'A')} |")
    if notes:
        lines.append("")
        lines += [f"[{i}] {note}." for i, note in enumerate(notes, start=1)]
    return lines


def _limit_text(row: dict) -> str:
    """A one-sided row's limit as the specification writes it, e.g. '0.5 mK'."""
    return f"{row['max']:g} {row['unit']}"


def _signoff_repair_text(study: Study) -> str:
    """What the sign-off's benches take of the repair (durloom design note, sections 4 and 7).

    The devices that need a command bench are the bench rule's, durloom.models.NEEDS_REPAIR. This
    run's findings (a kit subcircuit that holds a diode the repair replaces, or a TC or noise that
    disagrees with the card, screens a and b) explain them, and any difference between the two is
    said plainly.
    """
    held = set(study.repaired_devices)
    faults: dict[str, list[str]] = {}
    for r in study.rows:
        kinds = faults.setdefault(r["device"], [])
        for screen, kind in (("a", "TC"), ("b", "noise")):
            if not r["screens"][screen]["pass"] and kind not in kinds:
                kinds.append(kind)
    found = [d for d in DEVICES if d in held or faults.get(d)]
    must = [d for d, dev in DEVICES.items() if models.NEEDS_REPAIR.match(dev.subckt)]
    text = ("The sign-off and the repair. In the sign-off a plain deck gets the kit's models first, and an "
            "include after them is ignored (ngspice keeps the first definition of a subcircuit), so a plain "
            "bench runs the kit's diode card as is. Only a command bench whose deck includes the repair before "
            "the sign-off's model header ($SIGNOFF_HEADER) takes it. The project's `bridge` bench "
            "(signoff/frontend.toml) is such a command bench.")
    if must:
        text += (f" Every later bench that simulates {_either(must)} must be one too (durloom design note, "
                 "sections 4 and 7).")
    in_kit = [d for d in DEVICES if d in held]
    if in_kit:
        text += (f" {_both(in_kit)} hold pw2dn or pd2nw in their kit subcircuits, which the diode repair "
                 "replaces.")
    unrepaired = [f"{d}'s {' and '.join(faults[d])}" for d in DEVICES if faults.get(d)]
    if unrepaired:
        text += (f" {_both(unrepaired)} disagree with the cards in ngspice (screens a and b) and are not "
                 "repaired yet.")
    unlisted = [d for d in found if d not in must]
    if unlisted:
        text += (f" **This run finds {_both(unlisted)} wrong in ngspice, which the bench rule does not list.**")
    spare = [d for d in must if d not in found]
    if spare:
        text += (f" The bench rule also lists {_both(spare)}, which this run finds in agreement with the "
                 "cards and free of the repaired diodes.")
    return text


def _either(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " or " + names[-1]


def _both(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def render_report(study: Study, corners: list[Corner]) -> str:
    """reports/resistor_study.md: the run, the candidates, the screens, the choice, the bridge."""
    rows = study.rows
    pos, neg = study.positive, study.negative
    prop = study.proposal
    units = study.figures["units"]
    target = study.figures["target"]
    bv = study.supply["terms"]["bv"]
    res_limit = _limit_text(study.limits["resolution"])
    budget = study.limits["budget"]
    out: list[str] = []
    add = out.append
    add("# Resistor temperature study")
    add("")
    runs = shown_path(Path(study.json_path).parent / "runs")
    add(f"Run: `{study.command}`; commit {study.state}; {study.date}; {study.ngspice}; models "
        f"`{study.library}`, sections tt, hh (high resistors) and ll (low). Machine-readable results: "
        f"`{shown_path(study.json_path)}`. Figures below are from this run only.")
    add("")
    add("## Summary")
    add("")
    for line in _summary(study):
        add(f"- {line}")
    add("")
    add("## Bench")
    add("")
    add(f"- One deck per device, width, section and diode card: {len(rows) * len(SECTIONS) * len(CARDS)} decks "
        f"({len(rows) * len(SECTIONS)} with the repaired card, as many with the kit's card as is), each one "
        f"ngspice process with one thread in its own folder under `{runs}/`.")
    p_max = max(V_SWEEP ** 2 / min(r["r27"].values()) for r in rows)
    add(f"- Sweep: `.dc temp {T_START:g} {T_STOP:g} {T_STEP:g}` ({int((T_STOP - T_START) / T_STEP) + 1} "
        f"temperatures). The resistor sits between a {V_SWEEP:g} V source and a 0 V ammeter; "
        f"R = {V_SWEEP:g} V / I(ammeter). {V_SWEEP:g} V keeps the voltage terms of xhigh_po's body and of "
        f"iso_pw's (av) within 0.2 % of zero bias and the dissipation at most {_si(p_max, 'W', 2)} (27 °C), so the "
        f"fit sees temperature only. iso_pw's well term (bv = {bv:g} /V, the kit's card) adds {bv * 100:.2f} %/V of "
        f"well-to-terminal voltage: +{bv * V_HIGH:.1%} here, the same at every temperature.")
    add(f"- Bodies: generic_nd's p-substrate at 0 V; generic_pd's n-well and iso_pw's deep n-well at "
        f"{V_HIGH:g} V, the highest voltage (at 0 V the deep-n-well junction conducts, design review DR10); "
        "high_po's and xhigh_po's substrate terminal at 0 V; generic_po has none.")
    add("- Diode card. The kit's pw2dn and pd2nw parasitic diodes (`libs.tech/combined/continuous/"
        "models_diodes.spice`, subcircuits `sky130_fd_pr__model__parasitic__diode_pw2dn` and "
        "`sky130_fd_pr__model__parasitic__diode_pd2nw`) carry `rs = {900*1e-12}`, which ngspice divides by "
        "the instance area given in µm² as a plain number: about 1e-11 Ω, a conductance near 1e11 S. With "
        "it the solution breaks KCL by microamperes at any terminal away from 0 V (SPARSE and KLU alike; "
        "design review, \"Met on the way: iso_pw breaks Kirchhoff's current law\"). Every deck of this "
        f"study includes `{Path(study.repair).name}` before the kit's `.lib` line: the two subcircuits cut out "
        "of the kit file at run time by `durloom.models.diode_rs_repair`, with only that rs line set to 0. "
        "ngspice keeps the first definition of a subcircuit; each deck is checked to hold the include before "
        "its `.lib` line and each run's log to report the kit's two subcircuits as ignored redefinitions, or "
        "the run fails. The only decks without the repair "
        "are the screen-(d) runs \"kit card as is\" (the same deck, no noise), kept to show the fault per "
        f"device; they run in `{runs}/*_kitcard/`. The repair also reaches the "
        "kit's 16 V drain-extended FETs (nfet_g5v0d16v0, pfet_g5v0d16v0), whose drain diodes use the same "
        "subcircuits; this study uses neither.")
    add(f"- Fit: least squares of R(T) = R27 (1 + TC1 (T − 27) + TC2 (T − 27)²) over all "
        f"{int((T_STOP - T_START) / T_STEP) + 1} points. The model cards state their TCs about 25 °C "
        "(xhigh_po), 30 °C (generic_nd, generic_pd, high_po, iso_pw) or no temperature (generic_po); "
        "each is re-expanded here about 27 °C, the same quadratic: TC1' = (TC1 + 2 TC2 d)/(1 + TC1 d + TC2 d²), "
        "TC2' = TC2/(1 + TC1 d + TC2 d²), d = 27 °C − Tnom.")
    add(f"- Screens: (a) simulated TC1 against the card's TC1 about 27 °C, agreeing within "
        f"{TC_TOLERANCE:.0%} or {TC_FLOOR:g} /K; (b) `.noise` of the return current at {F_NOISE:g} Hz, 27 °C, "
        f"tt, against √(4kT/R) within {NOISE_TOLERANCE:.0%}; (c) the `.op` at 27 °C converges in every "
        "section and equals the sweep's R interpolated at 27 °C within 100 ppm; (d) at the bridge's "
        f"upper-arm bias ({V_HIGH:g} V through a {R_SENSE:g} Ω sense resistor, {V_MID:g} V below) the supply "
        "current, the sense resistor's and the return current against the true current, read in a copy of "
        "the same terminal voltages shifted so that the top terminal sits at 0 V (bottom and body copied "
        "from the sense circuit by unity VCVSs, so that both copies carry one current), plus the sweep's "
        f"and the lower arm's ({V_MID:g} V to 0 V) supply-side against return-side currents: all within "
        f"{CURRENT_TOLERANCE:.0%}. Screen (d) runs twice: with the repaired diode card (every candidate must "
        "pass) and with the kit's card as is (the fault).")
    add("")
    add("## Candidates")
    add("")
    add("R at 27 °C is the sweep interpolated (cubic spline), 0.1 V across. Simulated TCs are about 27 °C; "
        "the card's as stated and re-expanded about 27 °C (tt section; xhigh_po's depends on the section).")
    add("")
    add("| device | w × l (µm) | R(27 °C) tt | hh | ll | sim TC1 tt (/K) | sim TC2 tt (/K²) | sim TC1 hh | "
        "sim TC1 ll | fit residual (max) | card TC1, TC2 as stated | card TC1 about 27 °C | card TC2 about 27 °C |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        f, c = r["fits"], r["cards"]["tt"]
        stated = f"{_tc(c.tc1)}, {_tc2(c.tc2)}" + (f" at {c.tnom:g} °C" if c.tnom is not None else ", no Tnom")
        add(f"| {r['device']} | {r['w']:g} × {r['l']:g} | {_si(r['r27']['tt'], 'Ω')} | {_si(r['r27']['hh'], 'Ω')} | "
            f"{_si(r['r27']['ll'], 'Ω')} | {_tc(f['tt'].tc1)} | {_tc2(f['tt'].tc2)} | {_tc(f['hh'].tc1)} | "
            f"{_tc(f['ll'].tc1)} | {f['tt'].max_residual * 1e6:.1f} ppm | {stated} | {_tc(c.tc1_27)} | "
            f"{_tc2(c.tc2_27)} |")
    add("")
    add("Where each card states its TC (kit file `libs.tech/combined/continuous/models_resistors.spice`):")
    add("")
    seen = set()
    for r in rows:
        if r["device"] in seen:
            continue
        seen.add(r["device"])
        c = r["cards"]["tt"]
        extra = ""
        if r["device"] == "xhigh_po":
            extra = (f" Per section: tt {_tc(r['cards']['tt'].tc1)}, hh {_tc(r['cards']['hh'].tc1)}, "
                     f"ll {_tc(r['cards']['ll'].tc1)} /K as stated.")
        add(f"- {r['device']}: {c.source.split(', ', 1)[1]}. {c.note[0].upper()}{c.note[1:]}.{extra}")
    add("")
    add("## Screens")
    add("")
    add("Screens a to c and the repaired column of d: the repaired diode card. Currents in µA, tt, 27 °C.")
    add("")
    add("| device | w (µm) | (a) TC against card | (b) noise at 1 kHz, 27 °C, tt | (c) `.op` | "
        "(d) currents, repaired diode card | (d) currents, kit's diode card as is |")
    add("|---|---|---|---|---|---|---|")
    for r in rows:
        s = r["screens"]
        add(f"| {r['device']} | {r['w']:g} | {s['a']['text']} | {s['b']['text']} | {s['c']['text']} | "
            f"{s['d']['text']} | {s['d_kit']['text']} |")
    add("")
    shift = max(r["kit_r_shift"] for r in rows)
    same = ("identical as written (13 significant digits) for every candidate" if shift == 0
            else f"within {shift * 1e6:.2g} ppm over all candidates")
    add(f"The sweep's R, read at its 0 V terminal, with the kit's card as is against the repaired card, all "
        f"{int((T_STOP - T_START) / T_STEP) + 1} temperatures and sections: {same}. R, TC and the bridge figures "
        "are all read at a 0 V terminal; the repair changes the readings at terminals away from 0 V (screen d).")
    add("")
    add("Bias: R at the bridge's own bias against R in the sweep (tt, 27 °C, repaired diode card). Upper arm: "
        "VDD to VDD/2; lower arm: VDD/2 to 0 V; wells at VDD, substrate terminals at 0 V; no sense resistor. "
        f"The ratios are at VDD = {V_HIGH:g} V; the slopes are ln(R(2.0 V)/R(1.6 V))/0.4 V, the supply step of "
        "the specification's supply_sensitivity row.")
    add("")
    add("| device | w (µm) | upper arm / sweep | lower arm / sweep | upper / lower | upper arm, per V of VDD | "
        "lower arm, per V of VDD | body current at 27 °C (sweep) |")
    add("|---|---|---|---|---|---|---|---|")
    for r in rows:
        sl = study.supply["slopes"][f"{r['device']} w{r['w']:g}"]
        add(f"| {r['device']} | {r['w']:g} | {r['bias_upper']:.4f} | {r['bias_lower']:.4f} | "
            f"{r['bias_upper'] / r['bias_lower']:.4f} | {_pct_per_v(sl['upper'])} | {_pct_per_v(sl['lower'])} | "
            f"{_si(r['body_current'], 'A', 3)} |")
    add("")
    add("## Choice")
    add("")
    add(f"On the simulated TC1 at tt, from the runs with the repaired diode card (each of their decks "
        "includes the repair, and each run's log shows it taken): positive "
        f"**{pos['device']} w = {pos['w']:g} µm** ({_tc(pos['tc1'])} /K), negative **{neg['device']} w = "
        f"{neg['w']:g} µm** ({_tc(neg['tc1'])} /K). A tie within 1e-9 /K goes to the row listed first "
        "(the narrower width).")
    neg_card = next(r for r in rows if r["device"] == neg["device"] and r["w"] == neg["w"])["cards"]["tt"]
    add("")
    add(f"The negative resistor's card states {_tc(neg_card.tc1_27)} /K about 27 °C; ngspice gives "
        f"{_tc(neg['tc1'])} /K. The simulated bridge therefore senses temperature through "
        f"{pos['device']} alone, and the silicon's sensitivity would be larger than the simulation's.")
    add("")
    add(_signoff_repair_text(study))
    alt = study.alternative
    if alt is not None:
        add("")
        if "error" in alt:
            add(f"{pos['device']} misreads its current in ngspice (screen d). The most positive candidate that "
                f"reads true, {alt['device']} w = {alt['w']:g} µm ({_tc(alt['tc1'])} /K), gives no bridge within "
                f"the constraints: {alt['error']}.")
        else:
            a, wf = alt["proposal"], alt["worst"]
            add(f"{pos['device']} misreads its current in ngspice (screen d). For comparison, the most positive "
                f"candidate that reads true, {alt['device']} w = {alt['w']:g} µm ({_tc(alt['tc1'])} /K), with "
                f"{neg['device']} under the same search: Rp {_si(a['rp'], 'Ω')}, Rn {_si(a['rn'], 'Ω')}, RDAC "
                f"{_si(a['rdac'], 'Ω')}; worst resolution {_mk(wf['resolution'])} mK rms with the factors "
                f"({_mk(wf['resolution_bridge'])} mK bridge only) at {wf['corner']}, against the {res_limit} row.")
    add("")
    add("## Proposed bridge and DAC")
    add("")
    u = prop["units"]
    add(f"Search: Rn/Rp and RDAC/Rn on a grid, Rp set so that the bridge and DAC draw "
        f"{_si(budget['target'], 'A')} at 1.8 V, tt, 27 °C with the ½-LSB unit (budget {_si(budget['budget'], 'A')}: "
        f"the {budget['source']}; the {BIAS_MARGIN_UA:g} µA left covers the bias effects above). Constraint: X within "
        f"±{DAC_UNITS / 2 - prop['margin']:g} at all ten corners with the simulated TCs (version i) and with "
        "the card's TC for the negative resistor (version ii). Objective: the least worst-corner resolution "
        f"of version (i) with the paper's factors (OTA noise {OTA_NOISE:.0%} of the resistors' power, sinc² "
        f"{SINC2_BANDWIDTH:g}× bandwidth; the paper, section III.B), at {T_CONV * 1e3:g} ms.")
    add("")
    add(f"- Continuous optimum (tt, 27 °C, sweep bias): Rp {_si(prop['rp_target'], 'Ω')}, Rn "
        f"{_si(prop['rn_target'], 'Ω')}, RDAC {_si(prop['rdac_target'], 'Ω')} (DAC unit "
        f"{_si(DAC_UNITS * prop['rdac_target'], 'Ω')}); worst resolution {_mk(prop['worst_resolution_target'])} mK rms.")
    add(f"- Rp: {u['rp']['count']} × {u['rp']['device']} w {u['rp']['w']:.3f} µm, l {u['rp']['l']:.3f} µm "
        f"({_si(u['rp']['r_unit'], 'Ω')} each, {_si(u['rp']['r_total'], 'Ω')}).")
    add(f"- Rn: {u['rn']['count']} × {u['rn']['device']} w {u['rn']['w']:.3f} µm, l {u['rn']['l']:.3f} µm "
        f"({_si(u['rn']['r_unit'], 'Ω')} each, {_si(u['rn']['r_total'], 'Ω')}).")
    add(f"- DAC unit (proposal only): {u['dac_unit']['count']} × the Rn unit in series, "
        f"{_si(u['dac_unit']['r_total'], 'Ω')}; RDAC = unit / 8 = {_si(prop['rdac'], 'Ω')}. The ½-LSB unit is "
        "two DAC units in series.")
    grid_ok = all(on_grid(u[k][d], UNIT_STEP) for k in ("rp", "rn") for d in ("w", "l"))
    add(f"- For the schematic, in steps of {UNIT_STEP * 1e3:g} nm (the array primitive centres each unit on the "
        f"kit's {GRID * 1e3:g} nm grid): Rp unit w = {u['rp']['w']:.3f} µm, "
        f"l = {u['rp']['l']:.3f} µm; Rn and DAC unit w = {u['rn']['w']:.3f} µm, l = {u['rn']['l']:.3f} µm" +
        (" (all four on that step)." if grid_ok else " — **not all on that step**."))
    add("- Unit resistances are scaled from the swept geometry by effective length (the card's length offset; "
        "heads and contacts ignored, under 1 %). They are a proposal for the schematic; the benches use the "
        "extracted netlist.")
    steps = [f.vdd / (DAC_UNITS * f.rdac) for f in units["sim"] + units["card"]]
    add(f"- Worst DAC error current of one step, VDD / (8 RDAC), over the ten corners and both versions: "
        f"{_si(max(steps), 'A')} (half a step: {_si(max(steps) / 2, 'A')}).")
    i_tt = next(f for f in units["sim"] if f.corner == "tt_27")
    i_max = max(units["sim"], key=lambda f: f.current)
    add(f"- Bridge and DAC current at 1.8 V, tt, 27 °C: {_si(i_tt.current, 'A')} against the budget "
        f"{_si(budget['budget'], 'A')}, " + ("within it" if i_tt.current <= budget["budget"] else "**over it**") +
        f"; the most at any corner: {_si(i_max.current, 'A')} at {i_max.corner} "
        "(the specification's supply row holds at tt_27 only).")
    worst_i = max((f for f in units["sim"] if f.resolution is not None), key=lambda f: f.resolution)
    add(f"- Worst resolution, version (i): {_mk(worst_i.resolution)} mK rms with the factors "
        f"({_mk(worst_i.resolution_bridge)} mK bridge only) at {worst_i.corner}; the resolution row's limit is "
        f"{res_limit} (the specification): " +
        ("met." if worst_i.resolution * 1e3 <= study.limits["resolution"]["max"] else "**not met**."))
    x_i = [f.x for f in units["sim"]]
    x_ii = [f.x for f in units["card"]]
    x_iii = [f.x for f in units["split"]]
    add(f"- X: version (i) {min(x_i):+.2f} … {max(x_i):+.2f}; version (ii) {min(x_ii):+.2f} … {max(x_ii):+.2f}; "
        f"version (iii) {min(x_iii):+.2f} … {max(x_iii):+.2f}" +
        (" — **version (iii) leaves −4…4**." if max(abs(v) for v in x_iii) > DAC_UNITS / 2 else " — all within −4…4."))
    row_p = next(r for r in rows if r["device"] == pos["device"] and r["w"] == pos["w"])
    row_n = next(r for r in rows if r["device"] == neg["device"] and r["w"] == neg["w"])
    x_sweep = bridge.x_ratio(prop["rp"], prop["rn"], prop["rdac"], units=DAC_UNITS)
    x_sump = bridge.x_ratio(prop["rp"] * row_p["bias_upper"], prop["rn"] * row_n["bias_lower"], prop["rdac"],
                            units=DAC_UNITS)
    x_sumn = bridge.x_ratio(prop["rp"] * row_p["bias_lower"], prop["rn"] * row_n["bias_upper"], prop["rdac"],
                            units=DAC_UNITS)
    add(f"- Bias (tt, 27 °C): with R at the bridge's own bias (table above; RDAC left at the sweep's) X is "
        f"{x_sump:+.2f} on the arm with {pos['device']} on top and {x_sumn:+.2f} on the arm with it below, "
        f"against {x_sweep:+.2f} from the sweep: the two arms differ by {abs(x_sump - x_sumn):.2f} units in "
        "simulation.")
    add("")
    out.extend(_supply_section(study))
    add("")
    add("### Version (i): simulated TCs, the ten corners (values of the units above)")
    add("")
    out.extend(_corner_table(units["sim"]))
    add("")
    add(f"### Version (ii): the card's TC for {neg['device']} (Rn and RDAC), simulated for {pos['device']}")
    add("")
    out.extend(_corner_table(units["card"]))
    add("")
    add("### Version (iii): the two resistor types spread apart, 1.8 V")
    add("")
    add(f"{pos['device']} in one section and {neg['device']} in the other; sim and card (the negative "
        "resistor's TC by its card) alternate. Names: p<section>_n<section>_<T>.")
    add("")
    out.extend(_corner_table(units["split"]))
    add("")
    worst_t = max((f for f in target["sim"] if f.resolution is not None), key=lambda f: f.resolution)
    add(f"The continuous optimum before rounding to units gives {_mk(worst_t.resolution)} mK at {worst_t.corner}.")
    add("")
    add("## What disagrees, and what is not covered")
    add("")
    for line in _disagreements(study):
        add(f"- {line}")
    add("")
    return "\n".join(out)


def _supply_section(study: Study) -> list[str]:
    """The supply dependence of the chosen pair: iso_pw's voltage terms and the bridge in K/V."""
    sup = study.supply
    terms, card = sup["terms"], sup["card_slopes"]
    pos, neg = study.positive, study.negative
    b = sup["bridge"]
    sl_p = sup["slopes"][f"{pos['device']} w{pos['w']:g}"]
    sl_n = sup["slopes"][f"{neg['device']} w{neg['w']:g}"]
    row_p = next(r for r in study.rows if r["device"] == pos["device"] and r["w"] == pos["w"])
    limit = max(abs(sup["limit"]["min"]), abs(sup["limit"]["max"]))
    mk = b["bridge"]["k_per_v"] * 1e3
    out = ["### Supply dependence: iso_pw's voltage terms and the supply_sensitivity row", ""]
    out.append(f"iso_pw's card ({terms['source']}) scales R by (1 − av·|V(r0) − V(r1)|)·(1 + bv·(V(b) − "
               f"min(V(r0), V(r1)))): av = {terms['av']:g} /V on the voltage across the body, bv = {terms['bv']:g} /V "
               "on the deep n-well above the lower terminal. With the deep n-well at VDD and the summing nodes at "
               "VDD/2, the upper arm has VDD/2 across and the well VDD/2 above its lower terminal; the lower arm "
               "VDD/2 across and the well VDD above.")
    out.append("")
    out.append(f"- Upper arm against lower arm ({pos['device']} w {pos['w']:g} µm, tt, 27 °C, 1.8 V): "
               f"{row_p['bias_upper'] / row_p['bias_lower']:.4f} simulated; the card's formula gives "
               f"{(1 + terms['bv'] * V_HIGH / 2) / (1 + terms['bv'] * V_HIGH):.4f} (the av term is the same in both).")
    out.append(f"- R per volt of VDD (1.6 to 2.0 V, tt, 27 °C): upper arm {sl_p['upper'] * 100:+.3f} %/V, lower "
               f"arm {sl_p['lower'] * 100:+.3f} %/V simulated; the card's formula at 1.8 V: "
               f"{card['upper'] * 100:+.3f} and {card['lower'] * 100:+.3f} %/V. For {neg['device']} "
               f"w {neg['w']:g} µm: {sl_n['upper'] * 100:+.3f} and {sl_n['lower'] * 100:+.3f} %/V.")
    out.append(f"- The proposed bridge (Rp {_si(study.proposal['rp'], 'Ω')}, Rn {_si(study.proposal['rn'], 'Ω')}, "
               f"RDAC {_si(study.proposal['rdac'], 'Ω')}), tt, 27 °C: X moves {b['sump']['dx_dv']:+.4f} /V at sump "
               f"and {b['sumn']['dx_dv']:+.4f} /V at sumn against {b['sump']['dx_dt']:+.4f} and "
               f"{b['sumn']['dx_dt']:+.4f} /K: {b['sump']['k_per_v']:+.2f} and {b['sumn']['k_per_v']:+.2f} K/V; "
               f"the bridge (the mean of the two nodes, which the differential integrator balances together): "
               f"**{b['bridge']['k_per_v']:+.2f} K/V** ({mk:+.0f} mK/V). The second review's probe found about "
               "4.3 K/V for its bridge.")
    bc = sup["bridge_card"]["bridge"]
    out.append(f"- With the card's TC for {neg['device']} (version ii) the bridge senses {bc['dx_dt']:+.4f} /K and the "
               f"figure is {bc['k_per_v']:+.2f} K/V ({bc['k_per_v'] * 1e3:+.0f} mK/V).")
    out.append(f"- The stretch row supply_sensitivity allows {sup['limit']['min']:g} … {sup['limit']['max']:g} "
               f"{sup['limit']['unit']} (the specification); this is {abs(mk) / limit:.0f} times "
               f"that (version ii: {abs(bc['k_per_v']) * 1e3 / limit:.0f} times). With the deep n-well at VDD the "
               "row is plainly out of reach: the figure comes from the card's own voltage terms, not from a "
               "numerical effect, and to first order it is Rp's mean change per volt over (TCp − TCn), whatever "
               "the values of Rp, Rn and RDAC. Only a change of design moves it (how the deep n-well is biased, or "
               "another positive resistor); this study does not size one.")
    out.append("- Method: R of each resistor at its arm's bias at 1.6, 1.8 and 2.0 V from the same decks "
               "(no sense resistor, repaired card); RDAC takes the mean of Rn's upper and lower factors (a DAC "
               "unit sits between VDD or VSS and a node); dX/dT from the sweep's R(T) at ±1 K about 27 °C.")
    return out


def _summary(study: Study) -> list[str]:
    pos, neg, prop = study.positive, study.negative, study.proposal
    rows = {(r["device"], r["w"]): r for r in study.rows}
    rp_row, rn_row = rows[(pos["device"], pos["w"])], rows[(neg["device"], neg["w"])]
    units = study.figures["units"]
    worst = max((f for f in units["sim"] if f.resolution is not None), key=lambda f: f.resolution)
    i_tt = next(f for f in units["sim"] if f.corner == "tt_27")
    xs = {v: [f.x for f in units[v]] for v in ("sim", "card", "split")}
    lines = [
        f"Positive: {pos['device']} w {pos['w']:g} µm, simulated TC1 {_tc(pos['tc1'])} /K about 27 °C (card "
        f"{_tc(rp_row['cards']['tt'].tc1_27)}). Negative: {neg['device']} w {neg['w']:g} µm, simulated TC1 "
        f"{_tc(neg['tc1'])} /K — flat in ngspice — against {_tc(rn_row['cards']['tt'].tc1_27)} /K by its card.",
        f"Proposed (tt, 27 °C): Rp {_si(prop['rp'], 'Ω')}, Rn {_si(prop['rn'], 'Ω')}, RDAC {_si(prop['rdac'], 'Ω')} "
        f"(DAC unit {_si(DAC_UNITS * prop['rdac'], 'Ω')}); bridge and DAC {_si(i_tt.current, 'A')} at 1.8 V; worst "
        f"resolution {_mk(worst.resolution)} mK rms at {worst.corner} with the paper's factors (limit "
        f"{_limit_text(study.limits['resolution'])}, the specification's resolution row); "
        f"X {min(xs['sim']):+.2f} … {max(xs['sim']):+.2f} with simulated TCs, {min(xs['card']):+.2f} … "
        f"{max(xs['card']):+.2f} with the card's TC for {neg['device']}, {min(xs['split']):+.2f} … "
        f"{max(xs['split']):+.2f} with the two types spread apart" +
        (" (out of −4…4)." if max(abs(x) for x in xs["split"]) > DAC_UNITS / 2 else "."),
    ]
    noiseless = sorted({r["device"] for r in study.rows if not r["screens"]["b"]["pass"]})
    if noiseless:
        lines.append(f"Noiseless bodies in ngspice: {', '.join(noiseless)}. The noise bench must add 4kT/R of each.")
    kit_bad = [r for r in study.rows if not r["screens"]["d_kit"]["pass"]]
    if kit_bad:
        parts = [f"{r['device']} w {r['w']:g} µm up to {r['screens']['d_kit']['worst']:.1%}" for r in kit_bad]
        lines.append("Screen (d) with the kit's diode card as is: currents misread at a terminal away from 0 V for " +
                     "; ".join(parts) + ". With that card no bench may read a current through, or balance a node "
                     "beside, such a terminal.")
    else:
        lines.append("Screen (d) with the kit's diode card as is: every candidate agrees within 1 % in this run.")
    fixed_bad = [r for r in study.rows if not r["screens"]["d"]["pass"]]
    worst = max(r["screens"]["d"]["worst"] for r in study.rows)
    if fixed_bad:
        lines.append("Screen (d) with the repaired diode card FAILS for " +
                     ", ".join(f"{r['device']} w {r['w']:g} µm ({r['screens']['d']['worst']:.2%})"
                               for r in fixed_bad) +
                     ": the repair does not restore KCL there.")
    else:
        lines.append(f"Screen (d) with the repaired diode card (`durloom.models`, rs = 0 on pw2dn and pd2nw): "
                     f"every candidate agrees within 1 % (worst {worst:.3%}). The choice, the fits and the bridge "
                     "below come from these runs: each of their decks includes the repair, and each run's log "
                     "shows it taken. In the sign-off only a command bench that includes the repair before the "
                     "sign-off's model header takes it (Choice, below).")
    b = study.supply["bridge"]["bridge"]
    bc = study.supply["bridge_card"]["bridge"]
    lim = study.supply["limit"]
    lines.append(f"Supply: iso_pw's voltage terms (av, bv) with the deep n-well at VDD move the proposed bridge's "
                 f"balance by {b['k_per_v']:+.2f} K/V (tt, 27 °C, 1.6 to 2.0 V; {bc['k_per_v']:+.2f} K/V with the "
                 f"card's TC for {neg['device']}); the stretch row supply_sensitivity ({lim['min']:g} … "
                 f"{lim['max']:g} {lim['unit']}) is plainly out of reach unless the design changes.")
    return lines


def _disagreements(study: Study) -> list[str]:
    lines = []
    for r in study.rows:
        s = r["screens"]
        name = f"{r['device']} w {r['w']:g} µm"
        if not s["a"]["pass"]:
            lines.append(f"{name}: TC disagrees with its card: {s['a']['text']}.")
        if not s["b"]["pass"]:
            lines.append(f"{name}: noise {s['b']['text']}. The noise bench must add 4kT/R of this body.")
        if not s["c"]["pass"]:
            lines.append(f"{name}: `.op` {s['c']['text']}.")
        if not s["d"]["pass"]:
            lines.append(f"{name}: current with the REPAIRED diode card {s['d']['text']}.")
        if not s["d_kit"]["pass"]:
            lines.append(f"{name}: current with the kit's diode card as is {s['d_kit']['text']} "
                         "(the kit's fault; the repaired card agrees).")
    lines.append("Design review DR10 compared the supply branch with the sense resistor only. With the kit's card "
                 "those two agree for every device (one branch, no kit diode on its node); the resistor's own "
                 "current, read at its return or at a 0 V terminal, is what differs (screen d, kit card).")
    lines.append("The repair is generated from the kit at run time and checked strictly (both subcircuits once each, "
                 "the rs line exactly once in each and exactly as expected, the include before the `.lib` line in "
                 "every deck, ngspice's redefinition warnings in every log). A kit whose diode text changes stops "
                 "the study until the repair is looked at again. ngspice's warning names the subcircuit, not the "
                 "definition it kept: that the first one is kept rests on ngspice's behaviour, which "
                 "tests/test_models.py checks (included after the `.lib` line the repair leaves the fault), and on "
                 "screen (d) passing with the repaired card.")
    lines.append("ngspice ignores `tref = 30` on the diffusion resistors' R models (it warns 'unrecognized "
                 "parameter (tref) - ignored') and applies their TCs about TNOM 27 °C; their R(27 °C) is "
                 "therefore the card's R(30 °C).")
    lines.append("R, TC and the bridge figures come from the sweep bias (0.1 V across); the bias table above "
                 "gives the change at the bridge's own bias. Where upper and lower arm differ, the two bridge "
                 "arms are not equal in simulation.")
    lines.append("The bridge figures use the paper's equations with R and TC from the swept units scaled by "
                 "length; interconnect, the DAC switches and mismatch are not in them.")
    lines.append("Version (iii) is reported, not designed for: the specification's corners move both resistor "
                 "types together.")
    return lines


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
