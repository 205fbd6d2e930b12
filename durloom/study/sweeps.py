"""Decks and runs of the resistor study."""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durloom import models, spice
from durloom.study.conditions import (CARDS, F_NOISE, R_SENSE, SECTIONS, T0, T_START, T_STEP, T_STOP, V_HIGH,
                                      V_MID, V_SWEEP, VDD_STEPS, vdd_tag)
from durloom.study.devices import DEVICES, Device, check_geometry

__all__ = ["OP_NAMES", "sweep_deck", "Sweep", "sweep_record", "run_sweep", "study_tasks", "run_name", "takes_noise",
           "run_task"]

# The `.op` values each deck prints at 27 °C (op.txt), in its order.
OP_NAMES = ("r27_ret", "r27_sup", "i_body", "i_up_sup", "i_up_sense", "i_up_ret", "i_up_ref",
             "v_up", "i_lo_sup", "i_lo_ret") + tuple(
    f"i_{arm}{vdd_tag(v)}" for v in VDD_STEPS for arm in ("u", "l"))


def _instance(tag: str, plus: str, minus: str, body: str, dev: Device, w: float, l: float) -> str:
    nodes = f"{plus} {minus}" if dev.body == "none" else f"{plus} {minus} {body}"
    return f"x{tag} {nodes} {dev.subckt} w={w:g} l={l:g}"


_CARD_NOTES = {
    "repaired": ("* Models: every repair of durloom.models (model_repairs.spice: diode rs = 0, xhigh_po's body "
                 "with its card's TC, noisy=1 bodies), then the kit's section without its models_resistors.spice."),
    "diode": "* Diode card: the kit's pw2dn and pd2nw with rs = 0 (durloom.models), before the kit library.",
    "kit": "* Diode card: the kit's as is (rs = {900*1e-12}); screen d only.",
}


def sweep_deck(device: str, w: float, l: float, lib: str, noise: bool,
               t_start: float = T_START, t_stop: float = T_STOP, t_step: float = T_STEP,
               repair: str | None = None, card: str | None = None) -> str:
    """The deck of one device, width and model section (`lib` is the lines that load the kit's models).

    `repair` is the `.include` line of a repair file (durloom.models.repair_include); it goes
    before `lib`. `card` names the model text (conditions.CARDS): "repaired" (model_repairs.spice,
    `lib` the kit's section without its resistor file, durloom.models.model_lines), "diode" (the
    diode rs repair before the kit's `.lib` line) or "kit" (no repair). Without `card`, "diode"
    with a repair and "kit" without.
    """
    dev = check_geometry(device, w, l)
    if card is None:
        card = "diode" if repair is not None else "kit"
    if card not in CARDS:
        raise ValueError(f"card {card!r} is not one of {CARDS}")
    if (repair is None) != (card == "kit"):
        raise ValueError(f"card {card!r} {'needs' if card != 'kit' else 'takes no'} repair include")
    if repair is not None and not repair.lower().startswith(".include "):
        raise ValueError(f"repair {repair!r} is not an .include line")
    well = dev.body == "well"
    # Body node per copy: a well goes to the highest voltage, a substrate terminal to the lowest.
    body_sweep = "hs" if well else "0"
    body_up = "hu" if well else "0"
    body_lo = "hl" if well else "0"
    lines = [
        f"* durloom resistor study: {dev.subckt} w={w:g} l={l:g} (um)",
        _CARD_NOTES[card],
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
        k = vdd_tag(vdd)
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
        k = vdd_tag(vdd)
        lines += [f"let i_u{k} = i(vpm{k})", f"let i_l{k} = i(vqb{k})"]
    lines.append("print " + " ".join(OP_NAMES) + " > op.txt")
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
    op: dict                        # the op at 27 °C: OP_NAMES
    noise: float | None             # A/sqrt(Hz) at 1 kHz, 27 °C (tt only)
    warnings: tuple[str, ...]
    run_dir: str
    card: str                       # the model text, conditions.CARDS


def _temps(t_start: float, t_stop: float, t_step: float) -> np.ndarray:
    count = int(round((t_stop - t_start) / t_step)) + 1
    if count < 3 or abs(t_start + (count - 1) * t_step - t_stop) > 1e-9:
        raise ValueError(f"temperature sweep {t_start}..{t_stop} step {t_step} is not a whole number of steps")
    return t_start + t_step * np.arange(count)


def sweep_record(device: str, w: float, l: float, section: str, temps, i_return, i_supply, op: dict,
                 noise: float | None, warnings, run_dir: str, card: str) -> Sweep:
    """The Sweep of one run's readings: R is V_SWEEP over the return current at each temperature."""
    i_ret = np.asarray(i_return, dtype=float)
    return Sweep(device=device, w=w, l=l, section=section, temps=tuple(float(t) for t in temps),
                 r=tuple(float(v) for v in V_SWEEP / i_ret),
                 i_return=tuple(float(v) for v in i_ret), i_supply=tuple(float(v) for v in i_supply),
                 op=op, noise=noise, warnings=tuple(warnings), run_dir=run_dir, card=card)


def run_sweep(device: str, w: float, l: float, section: str, run_dir: str | os.PathLike,
              noise: bool = False, root: str | os.PathLike | None = None, kit: str = "sky130A",
              t_start: float = T_START, t_stop: float = T_STOP, t_step: float = T_STEP, *,
              repair: str | os.PathLike | None, card: str | None = None) -> Sweep:
    """Run one device, width and section in its own folder and read its results strictly.

    `card` "repaired": `repair` is model_repairs.spice (durloom.models.model_repairs), included
    before the kit's section without its resistor file; the run's log must show every repair in
    force (durloom.models.check_repairs_taken). "diode": `repair` is the diode rs repair file
    (durloom.models.diode_rs_repair) before the kit's `.lib` line; the log must show the kit's two
    diode subcircuits ignored as redefinitions. "kit" (repair None): the kit's text as is, and
    nothing may be redefined. Without `card`, "diode" with a repair and "kit" without.
    """
    check_geometry(device, w, l)
    if section not in SECTIONS:
        raise ValueError(f"section {section!r} is not one of {SECTIONS}")
    if card is None:
        card = "diode" if repair is not None else "kit"
    temps = _temps(t_start, t_stop, t_step)
    if card == "repaired":
        lib = "\n".join(models.model_lines(section, root, kit))
    else:
        lib = spice.lib_statement(section, root, kit)
    include = models.repair_include(repair) if repair is not None else None
    folder = Path(run_dir)
    for stale in ("op.txt", "noise.txt", "sweep.txt"):
        (folder / stale).unlink(missing_ok=True)
    deck = sweep_deck(device, w, l, lib, noise, t_start, t_stop, t_step, include, card)
    run = spice.run_deck(deck, folder, "sweep")
    if card == "repaired":
        models.check_repairs_taken(deck, run.warnings, include, models.ALL_REPAIRED_SUBCKTS, str(run.log))
    else:
        models.check_repair_taken(deck, run.warnings, include, str(run.log))
    op = spice.read_values(folder / "op.txt", OP_NAMES)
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
    return sweep_record(device, w, l, section, temps, i_ret, i_sup, op, density, run.warnings, str(folder), card)


Task = tuple[str, float, float, str, str]     # device, w, l, section, card


def study_tasks() -> list[Task]:
    """Every run of the study: each card, device, studied (w, l) and section, in that order."""
    return [(name, w, l, s, card) for card in CARDS for name, dev in DEVICES.items()
            for (w, l) in dev.rows for s in SECTIONS]


_SUFFIX = {"repaired": "", "diode": "_diode", "kit": "_kitcard"}


def run_name(task: Task) -> str:
    """The run's folder under build/study/runs: e.g. iso_pw_w2.65_tt, iso_pw_w2.65_tt_diode,
    iso_pw_w2.65_tt_kitcard."""
    name, w, l, section, card = task
    return f"{name}_w{w:g}_{section}{_SUFFIX[card]}"


def takes_noise(task: Task) -> bool:
    """Screen b's `.noise` runs at tt with every repair, and with the diode repair only (the bodies'
    noise as the kit writes them)."""
    return task[3] == "tt" and task[4] in ("repaired", "diode")


def run_task(task: Task, runs: str | os.PathLike, root: str | os.PathLike | None, kit: str,
             repairs: dict) -> Sweep:
    """One run of the study in runs/run_name(task), with repairs[card] (None for "kit")."""
    name, w, l, section, card = task
    return run_sweep(name, w, l, section, Path(runs) / run_name(task), noise=takes_noise(task),
                     root=root, kit=kit, repair=repairs[card], card=card)
