"""Resistor body repair."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from durloom.models.cut import ModelRepairError, cut_block, kit_file, read_kit, statements, write_generated

__all__ = [
    "BodyRepairError",
    "KIT_RESISTOR_FILE",
    "XHIGH_PO",
    "ISO_PW",
    "REPAIRED_BODIES",
    "BODY_KIT",
    "BODY_ELEMENT",
    "RESBODY_KIT",
    "NOISY",
    "BODY_REPAIR_FILE",
    "BodyCut",
    "kit_resistor_file",
    "tc_factor",
    "cut_body",
    "repaired_lines",
    "body_section",
    "body_repair",
]

KIT_RESISTOR_FILE = Path("libs.tech") / "combined" / "continuous" / "models_resistors.spice"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
ISO_PW = "sky130_fd_pr__res_iso_pw"
REPAIRED_BODIES = (XHIGH_PO, ISO_PW)
BODY_REPAIR_FILE = "resistor_body_repair.spice"
NOISY = "noisy=1"

# The body statements the repair was made for, exactly as the kit writes them (leading and
# trailing blanks aside), and the element name that finds each.
BODY_ELEMENT = {XHIGH_PO: "rbody", ISO_PW: "Rsky130_fd_pr__res_iso_pw"}
BODY_KIT = {
    XHIGH_PO: (
        "rbody t1 t2 resbody r = {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*",
        "+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5)) }",
    ),
    ISO_PW: (
        "Rsky130_fd_pr__res_iso_pw r0 r1",
        "+ r = {rtot*sw_pw_rs_mc*((l+dl)/w)*(1-av*(max(v(r0),v(r1))-min(v(r0),v(r1))))*"
        "(1+bv*(v(b)-min(v(r0),v(r1))))*(1+vvt*(temper-tref)+ut*(temper-tref)*(temper-tref))}",
    ),
}
# xhigh_po's body card, whose TC the repair writes into the body.
RESBODY_MODEL = "resbody"
RESBODY_KIT = ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25"

_ASSIGN = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
_PLAIN_NUMBER = re.compile(r"^\d+(\.\d*)?([eE][+-]?\d+)?$")
_R_OPEN = re.compile(r"\br\s*=\s*\{")


class BodyRepairError(ModelRepairError):
    """The kit's resistor text is not the one the body repair was made for, or cannot be read."""


@dataclass(frozen=True)
class BodyCut:
    """One subcircuit cut out of the kit file, where its body statement sits, and its card TC."""

    name: str
    first_line: int                  # 1-based line number of `.subckt` in the kit file
    lines: tuple[str, ...]           # `.subckt` to `.ends`, as in the kit file
    body: tuple[int, ...]            # indices into lines of the body statement's lines
    tc: tuple[str, str, str] | None  # (tc1, tc2, tnom) as written on the card, for a TC repair


def kit_resistor_file(root: str | os.PathLike | None = None, kit: str = "sky130A") -> Path:
    """The kit's models_resistors.spice: under `root`, else $PDK_ROOT. Missing is an error."""
    return kit_file(KIT_RESISTOR_FILE, "resistor models", root, kit, BodyRepairError)


def _term(value: str) -> str:
    """A card value as a factor in an expression: a plain number as is, else in parentheses."""
    inner = value.strip()
    if inner.startswith("{") and inner.endswith("}"):
        inner = inner[1:-1].strip()
    if not inner:
        raise BodyRepairError(f"card value {value!r} is empty")
    return inner if _PLAIN_NUMBER.match(inner) else f"({inner})"


def tc_factor(tc1: str, tc2: str, tnom: str) -> str:
    """The card's temperature factor about its tnom, in ngspice's expression syntax."""
    dt = f"(temper-{_term(tnom)})"
    return f"(1+{_term(tc1)}*{dt}+{_term(tc2)}*{dt}**2)"


def _card_tc(statement: str, where: str) -> tuple[str, str, str]:
    """(tc1, tc2, tnom) of a `.model NAME r ...` line holding exactly those three, each once."""
    words = statement.split(None, 3)
    if len(words) < 3 or words[0].lower() != ".model" or words[2].lower() != "r":
        raise BodyRepairError(f"{where}: '{statement}' is not a resistor .model line")
    pairs = _ASSIGN.findall(words[3] if len(words) > 3 else "")
    keys = [key.lower() for key, _ in pairs]
    if sorted(keys) != ["tc1", "tc2", "tnom"]:
        raise BodyRepairError(f"{where}: '{statement}' states {keys}, not tc1, tc2 and tnom once each")
    table = {key.lower(): value for key, value in pairs}
    return table["tc1"], table["tc2"], table["tnom"]


def cut_body(lines: list[str], name: str, source: str = "the kit file") -> BodyCut:
    """The subcircuit `name` (one of REPAIRED_BODIES), checked against the text the repair was made for."""
    if name not in BODY_KIT:
        raise BodyRepairError(f"{name} is not a repaired body; known: {', '.join(REPAIRED_BODIES)}")
    first, block = cut_block(lines, name, source, BodyRepairError)
    found = statements(block)
    element = BODY_ELEMENT[name].lower()
    bodies = [s for s in found if block[s[0]].split()[0].lower() == element]
    again = "the kit has changed; look at the repair again"
    if len(bodies) != 1:
        where = ", ".join(str(first + s[0] + 1) for s in bodies) or "none"
        raise BodyRepairError(f"{source}: subcircuit {name} holds {len(bodies)} body statements "
                              f"{BODY_ELEMENT[name]} (lines {where}), not one: {again}")
    body = bodies[0]
    text = tuple(block[i].strip() for i in body)
    if text != BODY_KIT[name]:
        changed = [f"line {first + i + 1} '{block[i].strip()}'" for i in body]
        raise BodyRepairError(f"{source}: subcircuit {name}'s body statement ({'; '.join(changed)}) is not "
                              f"the kit text the repair was made for ({' / '.join(BODY_KIT[name])}): {again}")
    tc = None
    if name == XHIGH_PO:
        cards = [s for s in found if block[s[0]].split()[0].lower() == ".model"
                 and len(block[s[0]].split()) > 1 and block[s[0]].split()[1].lower() == RESBODY_MODEL]
        if len(cards) != 1:
            where = ", ".join(str(first + s[0] + 1) for s in cards) or "none"
            raise BodyRepairError(f"{source}: subcircuit {name} holds {len(cards)} '.model {RESBODY_MODEL}' "
                                  f"statements (lines {where}), not one: {again}")
        card = " ".join(block[i].strip() for i in cards[0])
        if card != RESBODY_KIT:
            raise BodyRepairError(f"{source}, line {first + cards[0][0] + 1}: subcircuit {name} states "
                                  f"'{card}', not '{RESBODY_KIT}': {again}")
        tc = _card_tc(card, f"{source}, line {first + cards[0][0] + 1}")
    return BodyCut(name=name, first_line=first + 1, lines=block, body=body, tc=tc)


def repaired_lines(cut: BodyCut) -> list[str]:
    """The subcircuit's lines with the body repaired: the card's TC factor (if any) multiplied onto
    the body's whole r expression, and noisy=1 at the end of the statement."""
    block = list(cut.lines)
    head, tail = cut.body[0], cut.body[-1]
    if cut.tc is not None:
        opened = _R_OPEN.search(block[head])
        if opened is None or block[tail].count("}") < 1:
            raise BodyRepairError(f"{cut.name}: the body's r = {{...}} cannot be found")
        block[head] = block[head][:opened.end()] + "(" + block[head][opened.end():]
        close = block[tail].rindex("}")
        block[tail] = block[tail][:close] + ")*" + tc_factor(*cut.tc) + block[tail][close:]
    block[tail] = block[tail].rstrip() + " " + NOISY
    return block


def body_section(root: str | os.PathLike | None = None, kit: str = "sky130A") -> list[str]:
    """The body repair's lines below the file's title: what changed, why, how to load it, and the
    kit's whole resistor file with the two bodies repaired."""
    source = kit_resistor_file(root, kit)
    digest, lines = read_kit(source)
    cuts = [cut_body(lines, name, str(source)) for name in REPAIRED_BODIES]
    xhigh = next(cut for cut in cuts if cut.name == XHIGH_PO)
    tc1, tc2, tnom = xhigh.tc
    out = [
        f"* The kit file {source}, whole,",
        f"* (sha256 {digest}), with two bodies repaired; every other token is the kit's.",
        f"* - {XHIGH_PO}: its body rbody's r = {{EXPR}} reads",
        f"*   r = {{(EXPR)*{tc_factor(tc1, tc2, tnom)}}},",
        f"*   the card's tc1 = {tc1}, tc2 = {tc2}, tnom = {tnom} from the subcircuit's own",
        f"*   .model {RESBODY_MODEL} (which stays as the kit wrote it); and the body ends with {NOISY}.",
        f"* - {ISO_PW}: its body {BODY_ELEMENT[ISO_PW]} ends with {NOISY}.",
        "* Why: ngspice 45 drops a .model's tc1/tc2/tnom on a resistor whose r is an expression of v(),",
        "* so the kit's xhigh_po is flat over temperature. Written with temper into the expression, the",
        "* card's TC applies about the card's tnom; an instance tc1/tc2 would apply about ngspice's 27 degC",
        "* and put R at 27 degC 0.49 % above the card. The card's TC was fitted on 1.4 kohm/sq silicon (the",
        "* kit's comment above the subcircuit). ngspice reads both bodies as noiseless behavioural",
        "* sources; noisy=1 gives them thermal noise, 4kT/R.",
        "* Use: this file REPLACES the kit's models_resistors.spice. Include it BEFORE the kit's models and",
        "* load the kit's section WITHOUT its models_resistors.spice line (durloom.models.model_lines).",
        "* ngspice 45 cannot redefine a subcircuit that holds .param lines (numparam: 'Mismatch: N formal",
        "* but M actual params'), so the kit's file and this one must not both be read.",
        "* The section parameters the subcircuits name (sw_sky130_fd_pr__res_xhigh_po_rs, sw_pw_rs and",
        "* others) still come from the kit's section, so one file serves every section.",
    ]
    for cut in cuts:
        changed = cut.body if cut.tc is not None else cut.body[-1:]
        out.append(f"* {cut.name}: kit file lines {cut.first_line} to {cut.first_line + len(cut.lines) - 1}; "
                   f"line{'s' if len(changed) > 1 else ''} "
                   f"{' and '.join(str(cut.first_line + i) for i in changed)} changed.")
    out.append(f"* ---- {source.name} as the kit writes it, but the lines named above ----")
    text = list(lines)
    for cut in cuts:
        first = cut.first_line - 1
        text[first:first + len(cut.lines)] = repaired_lines(cut)
    out.extend(text)
    out.append("")
    return out


def body_repair(folder: str | os.PathLike, root: str | os.PathLike | None = None,
                kit: str = "sky130A") -> Path:
    """Write `<folder>/resistor_body_repair.spice` (the kit's resistor models, two bodies repaired;
    it replaces the kit's models_resistors.spice in a deck); return its path."""
    section = body_section(root, kit)
    title = f"* {BODY_REPAIR_FILE}: generated by durloom.models (body_repair); do not edit, do not commit."
    return write_generated(folder, BODY_REPAIR_FILE, [title, *section])
