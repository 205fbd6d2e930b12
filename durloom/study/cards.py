"""The kit's model cards read as text."""

from __future__ import annotations

import ast
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from durloom import models, spice
from durloom.study.devices import DEVICES
from durloom.study.fits import reexpand

__all__ = ["CardTc", "card_tc", "VoltageTerms", "voltage_terms", "repaired_devices"]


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

