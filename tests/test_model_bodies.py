"""The resistor body repair (durloom.models.bodies) and every repair in one file (model_repairs).

- The generated file is the kit's models_resistors.spice with only the named tokens changed.
- A missing, changed or doubled kit text stops the generator (copies of the kit's files under
  tmp, changed here; PDK_ROOT or `root` pointed at the copy).
- The deck side: the kit's section without its resistor file, the sign-off's header with that line
  left out, and the check that a run took every repair.
- ngspice (four decks, three at once, one thread each, about 10 s): xhigh_po's body, heads and
  whole device against the card's own formula from -55 to 125 degC at the sections tt, hh and ll,
  two geometries; R at 27 degC; the noise of xhigh_po and iso_pw against sqrt(4kT/R) (current
  noise, A/sqrt(Hz)); and the kit's text as is, which is flat and noiseless.

The card's formula is written out here from the kit's text (libs.tech/combined/continuous/
models_resistors.spice, subcircuit sky130_fd_pr__res_xhigh_po), with the sheet resistances read
from the section's parameter file: independent of durloom.models and of the study.
"""

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from durloom import models, spice

XHIGH, ISO = models.XHIGH_PO, models.ISO_PW
BOLTZMANN = 1.380649e-23
SECTIONS = ("tt", "hh", "ll")
GEOMETRIES = ((1.41, 20.0), (0.35, 10.0))   # the study's bridge geometry, and the narrowest width
TEMPS = np.arange(-55.0, 125.0 + 1e-9, 5.0)
MARK = "as the kit writes it, but the lines named above ----"


def _root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def _kit_lines(root: Path, name: str = "models_resistors.spice") -> list[str]:
    return (root / "sky130A" / "libs.tech" / "combined" / "continuous" / name).read_text().splitlines()


def _rel(value: float, reference: float) -> float:
    """|value / reference - 1|: the relative difference the limits below are set on."""
    return abs(value / reference - 1.0)


# --- the card's own formula -----------------------------------------------------------------------

def _section_params(root: Path, section: str) -> dict:
    """The section's xhigh_po sheet resistance, head factor and poly CD, read from the files the
    kit's combined library includes for it (corner_factor 1, no Monte Carlo)."""
    lib = (root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").read_text()
    block = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", lib, re.MULTILINE | re.DOTALL).group(1)
    values = {}
    for name in ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res", "sw_polycd"):
        for rel in re.findall(r"^\.include\s+(\S+parameters_\w+\.spice)", block, re.MULTILINE):
            text = (root / "sky130A" / "libs.tech" / "combined" / rel).read_text()
            found = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-\d.e]+)\+corner_factor\*([-\d.e]+)\}}", text,
                              re.MULTILINE)
            if found:
                values[name] = float(found.group(1)) + float(found.group(2))
    assert set(values) == {"sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res", "sw_polycd"}, values
    return {"rs": values["sw_sky130_fd_pr__res_xhigh_po_rs"], "head": values["sw_poly_head_res"],
            "polycd": values["sw_polycd"]}


def _card_tc(rs: float) -> tuple[float, float, float, float]:
    """(body tc1, body tc2, head tc1, head tc2) about tnom 25 degC: the card's .model resbody and reshead."""
    return -1.47e-3 - 5e-7 * rs, 2.7e-6, -4.3e-4, -1.3e-5


def _card(w: float, l: float, p: dict, temp: float, volts: float = 0.1) -> dict:
    """The card's body, one head and whole device (ohm) at `temp`, `volts` across the device, the
    substrate and the low terminal at 0 V (the substrate factor is then 1)."""
    leff, weff = l - 0.0592, w - 0.056 + 2 * p["polycd"]
    narrow = 0.0672 * max(0.69 - w, 0.0)
    rhead0 = 188.2 / (weff - narrow + 1.41)
    rbody0 = p["rs"] * leff / (weff - narrow)
    efac = 1 / leff * (1 - 0.2874 / w + 0.5252 * min(0.2, leff - 0.5) * math.log(leff / w))
    tc1b, tc2b, tc1h, tc2h = _card_tc(p["rs"])
    dt = temp - 25.0
    head = rhead0 * p["head"] * (1 + tc1h * dt + tc2h * dt * dt)
    body0 = rbody0 * (1 + tc1b * dt + tc2b * dt * dt)
    body = body0
    for _ in range(20):   # the body's voltage coefficient at its own share of the 0.1 V
        vb = volts * body / (body + 2 * head)
        body = body0 * (1 + 0.1228 - 0.1228 * math.sqrt(1 + (1.304 * vb * efac) ** 2))
    return {"body": body, "head": head, "device": body + 2 * head}


def _fit(temps, r, t0: float = 25.0) -> tuple[float, float, float]:
    """Least-squares R(T) = r0 (1 + tc1 (T - t0) + tc2 (T - t0)^2): (r0, tc1, tc2)."""
    dt = np.asarray(temps) - t0
    c0, c1, c2 = np.linalg.lstsq(np.stack([dt ** 0, dt, dt * dt], axis=1), np.asarray(r), rcond=None)[0]
    return c0, c1 / c0, c2 / c0


def _reexpand(tc1: float, tc2: float, t_from: float, t_to: float) -> tuple[float, float]:
    d = t_to - t_from
    den = 1 + tc1 * d + tc2 * d * d
    return (tc1 + 2 * tc2 * d) / den, tc2 / den


def test_the_limit_helpers_both_ways():
    # 1 % and 2 % limits: just inside passes, just past fails, whichever side the value lies.
    assert _rel(1.0099, 1.0) < 0.01 and _rel(0.9901, 1.0) < 0.01
    assert _rel(1.0101, 1.0) > 0.01 and _rel(0.9899, 1.0) > 0.01
    assert _rel(-2.4e-3 * 1.0199, -2.4e-3) < 0.02 and _rel(-2.4e-3 * 1.0201, -2.4e-3) > 0.02
    # the fit and the re-expansion by hand: R = 100 (1 - 2e-3 dT + 3e-6 dT^2) about 25 degC
    t = np.array([-55.0, 0.0, 25.0, 60.0, 125.0])
    r0, tc1, tc2 = _fit(t, 100 * (1 - 2e-3 * (t - 25) + 3e-6 * (t - 25) ** 2))
    assert (r0, tc1, tc2) == pytest.approx((100, -2e-3, 3e-6), rel=1e-9)
    a, b = _reexpand(tc1, tc2, 25.0, 27.0)
    r27 = 100 * (1 - 2e-3 * 2 + 3e-6 * 4)
    assert r27 * (1 + a * 10 + b * 100) == pytest.approx(100 * (1 - 2e-3 * 12 + 3e-6 * 144), rel=1e-12)


def test_the_cards_tc_differs_by_section(kit_root):
    tc1 = {s: _card_tc(_section_params(kit_root, s)["rs"])[0] for s in SECTIONS}
    assert tc1 == pytest.approx({"tt": -2.47e-3, "hh": -2.62e-3, "ll": -2.32e-3}, rel=1e-9)


# --- the generated text against the kit's ---------------------------------------------------------

def _expected_changes(kit: list[str]) -> dict[str, str]:
    """{kit line: repaired line}, worked out here from the kit's own lines."""
    card = next(line for line in kit if line.startswith(".model resbody"))
    tc1 = re.search(r"tc1 = \{([^}]*)\}", card).group(1)
    tc2 = re.search(r"tc2 = (\S+)", card).group(1)
    tnom = re.search(r"tnom = (\S+)", card).group(1)
    first = next(i for i, line in enumerate(kit) if line.startswith("rbody t1 t2 resbody r = {"))
    second = kit[first + 1]
    iso = next(line for line in kit if line.startswith("+ r = {rtot*sw_pw_rs_mc"))
    factor = f"(1+({tc1})*(temper-{tnom})+{tc2}*(temper-{tnom})**2)"
    close = second.rindex("}")
    return {kit[first]: kit[first].replace("r = {", "r = {(", 1),
            second: second[:close] + ")*" + factor + "}" + second[close + 1:] + " noisy=1",
            iso: iso + " noisy=1"}


def _after_mark(lines: list[str]) -> list[str]:
    marks = [i for i, line in enumerate(lines) if line.startswith("* ----") and line.endswith(MARK)]
    assert len(marks) == 1
    return lines[marks[0] + 1:]


def test_the_repaired_file_is_the_kits_but_the_named_tokens(kit_root, tmp_path):
    path = models.body_repair(tmp_path / "rep", kit_root)
    assert path == tmp_path / "rep" / "resistor_body_repair.spice"
    kit = _kit_lines(kit_root)
    lines = path.read_text().splitlines()
    body = _after_mark(lines)
    assert len(body) == len(kit)
    changed = {k: o for k, o in zip(kit, body) if k != o}
    assert changed == _expected_changes(kit)
    # the header: comments only, naming the kit file, the why and the use
    header = lines[:len(lines) - len(body)]
    assert all(line.startswith("*") for line in header)
    text = "\n".join(header)
    for phrase in ("generated by durloom.models (body_repair)", str(kit_root / "sky130A" / models.KIT_RESISTOR_FILE),
                   "REPLACES the kit's models_resistors.spice", "1.4 kohm/sq", "noisy=1", "ngspice 45", "sha256"):
        assert phrase in text, phrase


def test_model_repairs_holds_the_diode_repair_and_the_resistor_file(kit_root, tmp_path):
    both = models.model_repairs(tmp_path / "all", kit_root)
    assert both == tmp_path / "all" / models.MODEL_REPAIRS_FILE == tmp_path / "all" / "model_repairs.spice"
    lines = both.read_text().splitlines()
    diode = models.diode_rs_repair(tmp_path / "d", kit_root).read_text().splitlines()
    resistor = models.body_repair(tmp_path / "r", kit_root).read_text().splitlines()
    text = "\n".join(lines)
    assert "\n".join(diode[1:]) in text and "\n".join(resistor[1:]) in text
    assert lines[0].startswith("* model_repairs.spice: generated by durloom.models (model_repairs)")
    # each repaired subcircuit defined once in the file
    for name in models.ALL_REPAIRED_SUBCKTS:
        assert sum(1 for line in lines if re.match(rf"^\.subckt\s+{name}\s", line)) == 1, name
    assert models.ALL_REPAIRED_SUBCKTS == models.REPAIRED_SUBCKTS + models.REPAIRED_BODIES
    assert models.REPAIRED_BODIES == ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_iso_pw")


def test_the_bench_rule_covers_every_kit_resistor_that_holds_a_repair(kit_root):
    # Every kit resistor subcircuit that is a repaired body or calls a repaired subcircuit
    # (directly or through a fixed-width wrapper) must be one the bench rule sends to the runner.
    combined = kit_root / "sky130A" / "libs.tech" / "combined"
    calls: dict[str, set[str]] = {}
    for path in (combined / "continuous" / "models_resistors.spice", combined / "rescap" / "sky130_fd_pr__model__res.model.spice"):
        name = None
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                name = words[1]
                calls[name] = set()
            elif words[:1] == [".ends"]:
                name = None
            elif name and words and words[0][0] in "xX":
                calls[name].update(w for w in words[1:] if "=" not in w)
    repaired = set(models.ALL_REPAIRED_SUBCKTS)
    holds = {n for n in calls if n in repaired or calls[n] & repaired}
    holds |= {n for n in calls if calls[n] & holds}
    resistors = {n for n in holds if n.startswith("sky130_fd_pr__res_")}
    assert {XHIGH, ISO, "sky130_fd_pr__res_generic_pd", "sky130_fd_pr__res_xhigh_po_1p41"} <= resistors
    assert all(models.NEEDS_REPAIR.match(n) for n in resistors), resistors
    assert not models.NEEDS_REPAIR.match("sky130_fd_pr__res_high_po_1p41")


# --- a missing, changed or doubled kit text stops the generator -----------------------------------

def _kit_copy(tmp_path: Path, kit_root: Path, edit=None, kit="sky130A") -> Path:
    """A kit tree under tmp holding copies of the kit's diode and resistor models, the resistor
    file's lines passed through `edit`."""
    root = tmp_path / "pdk"
    folder = root / kit / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    shutil.copy(kit_root / "sky130A" / models.KIT_DIODE_FILE, folder / "models_diodes.spice")
    lines = _kit_lines(kit_root)
    (folder / "models_resistors.spice").write_text("\n".join(edit(lines) if edit else lines) + "\n")
    return root


def _replace(old: str, new: str, count: int = 1):
    def edit(lines):
        found = [i for i, line in enumerate(lines) if line.startswith(old)]
        assert len(found) == 1, old
        return lines[:found[0]] + [new] * count + lines[found[0] + 1:]
    return edit


def _duplicate_subckt(name: str):
    def edit(lines):
        first = next(i for i, line in enumerate(lines) if re.match(rf"^\.subckt\s+{name}\s", line))
        last = next(i for i in range(first, len(lines)) if lines[i].startswith(".ends"))
        return lines + [""] + lines[first:last + 1]
    return edit


def _remove_subckt(name: str):
    def edit(lines):
        first = next(i for i, line in enumerate(lines) if re.match(rf"^\.subckt\s+{name}\s", line))
        last = next(i for i in range(first, len(lines)) if lines[i].startswith(".ends"))
        return lines[:first] + lines[last + 1:]
    return edit


def test_a_faithful_copy_of_the_kit_repairs_as_the_kit(kit_root, tmp_path):
    root = _kit_copy(tmp_path, kit_root)
    copy = _after_mark(models.body_repair(tmp_path / "a", root).read_text().splitlines())
    kit = _after_mark(models.body_repair(tmp_path / "b", kit_root).read_text().splitlines())
    assert copy == kit


XHIGH_1 = "rbody t1 t2 resbody r = {"
XHIGH_2 = "+ (sub1+sub2*tanh("
ISO_2 = "+ r = {rtot*sw_pw_rs_mc"
RESBODY = ".model resbody r "


@pytest.mark.parametrize("edit, phrase", [
    # a body line changed: a number, a TC the kit wrote in itself, an instance tc, noise already on
    (_replace(XHIGH_1, "rbody t1 t2 resbody r = {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*1.0*"),
     "not the kit text"),
    (_replace(XHIGH_2, "+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / "
                       "(sub1+sub2*tanh(sub3*sub5)) * (1-2.47e-3*(temper-25)) }"), "not the kit text"),
    (_replace(XHIGH_2, "+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / "
                       "(sub1+sub2*tanh(sub3*sub5)) } tc1=-2.47e-3"), "not the kit text"),
    (_replace(ISO_2, "+ r = {rtot*sw_pw_rs_mc*((l+dl)/w)} noisy=1"), "not the kit text"),
    # a body statement missing or doubled
    (_replace(XHIGH_1, "* rbody removed"), "0 body statements"),
    (_replace("Rsky130_fd_pr__res_iso_pw r0 r1", "Rsky130_fd_pr__res_iso_pw r0 r1 r = 1"), "not the kit text"),
    (_replace("Rsky130_fd_pr__res_iso_pw r0 r1", "Rsky130_fd_pr__res_iso_pw r0 r1", count=2), "2 body statements"),
    # the body's card changed, missing or doubled
    (_replace(RESBODY, ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.8e-6 tnom = 25"),
     "not '.model resbody"),
    (_replace(RESBODY, ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 27"),
     "not '.model resbody"),
    (_replace(RESBODY, "* .model resbody removed"), "0 '.model resbody'"),
    (_replace(RESBODY, ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25",
              count=2), "2 '.model resbody'"),
    # a subcircuit doubled or missing
    (_duplicate_subckt(XHIGH), "defined 2 times"),
    (_duplicate_subckt(ISO), "defined 2 times"),
    (_remove_subckt(XHIGH), f"no subcircuit {XHIGH}"),
    (_remove_subckt(ISO), f"no subcircuit {ISO}"),
])
def test_a_changed_kit_stops_the_generator(kit_root, tmp_path, edit, phrase):
    root = _kit_copy(tmp_path, kit_root, edit)
    with pytest.raises(models.BodyRepairError, match=re.escape(phrase) if "'" in phrase else phrase):
        models.body_repair(tmp_path / "rep", root)
    # the whole file stops too, and nothing is written
    with pytest.raises(models.BodyRepairError):
        models.model_repairs(tmp_path / "all", root)
    assert not (tmp_path / "rep").exists() and not (tmp_path / "all").exists()
    # every repair error is the runner's kind, and the one the diode repair's callers catch
    assert issubclass(models.BodyRepairError, models.DiodeRepairError)
    assert issubclass(models.DiodeRepairError, spice.SpiceError)


def test_a_missing_kit_stops_the_generator(kit_root, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "made_up_pdk"))
    with pytest.raises(models.BodyRepairError, match="not found"):
        models.body_repair(tmp_path / "a")
    with pytest.raises(models.BodyRepairError, match="not found"):
        models.body_repair(tmp_path / "b", kit_root, kit="nokit")
    with pytest.raises(models.ModelRepairError, match="not found"):
        models.model_repairs(tmp_path / "c", kit_root, kit="nokit")
    # a kit tree that holds the diode models but no resistor models
    root = _kit_copy(tmp_path, kit_root)
    (root / "sky130A" / models.KIT_RESISTOR_FILE).unlink()
    with pytest.raises(models.BodyRepairError, match="resistor models .* not found"):
        models.model_repairs(tmp_path / "d", root)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(models.BodyRepairError, match="PDK_ROOT is not set"):
        models.body_repair(tmp_path / "e")
    assert not any((tmp_path / d).exists() for d in "abcde")


def test_pdk_root_from_the_environment(kit_root, tmp_path, monkeypatch):
    root = _kit_copy(tmp_path, kit_root)
    monkeypatch.setenv("PDK_ROOT", str(root))
    text = models.body_repair(tmp_path / "rep").read_text()
    assert str(root / "sky130A" / models.KIT_RESISTOR_FILE) in text


def test_the_tc_factor_keeps_an_expression_whole():
    assert models.tc_factor("{-1e-3-5e-7*x}", "2.7e-6", "25") == "(1+(-1e-3-5e-7*x)*(temper-25)+2.7e-6*(temper-25)**2)"
    assert models.tc_factor("-4.3e-4", "{a}", "{t0}") == "(1+(-4.3e-4)*(temper-(t0))+(a)*(temper-(t0))**2)"
    with pytest.raises(models.BodyRepairError, match="empty"):
        models.tc_factor("{}", "1", "25")


# --- the deck side: the kit's section without its resistor file ------------------------------------

def test_model_lines_are_the_section_without_the_resistor_file(kit_root):
    lines = models.model_lines("tt", kit_root)
    active = [line for line in lines if not line.startswith("*")]
    assert models.kit_resistor_lines("\n".join(lines)) == []
    assert sum(1 for line in lines if line.startswith("* ") and line.endswith("/models_resistors.spice")) == 1
    for line in active:
        words = line.split()
        assert words[0] in (".param", ".include"), line
        if words[0] == ".include":
            assert Path(words[1]).is_absolute() and Path(words[1]).is_file()
    assert any(line.endswith("continuous/models_diodes.spice") for line in active)
    # the kit's own order: parameters before the model files that use them
    names = [Path(line.split()[1]).name for line in active if line.startswith(".include")]
    assert names.index("parameters_res_nom.spice") < names.index("models_diodes.spice")
    with pytest.raises(spice.SpiceError, match="no section"):
        models.model_lines("nosection", kit_root)


def test_model_lines_refuse_a_section_without_one_resistor_file(tmp_path, kit_root):
    folder = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "a.spice").write_text("* a\n")
    (folder / "sky130.lib.spice").write_text(".lib tt\n.param x=1\n.include a.spice\n.endl tt\n")
    with pytest.raises(models.ModelRepairError, match="0 times"):
        models.model_lines("tt", tmp_path / "pdk")
    (folder / "sky130.lib.spice").write_text(".lib tt\n.include a.spice\n.option scale=1\n.endl tt\n")
    with pytest.raises(models.ModelRepairError, match="neither .param nor one .include"):
        models.model_lines("tt", tmp_path / "pdk")
    (folder / "sky130.lib.spice").write_text(".lib tt\n.include missing.spice\n.endl tt\n")
    with pytest.raises(models.ModelRepairError, match="not found"):
        models.model_lines("tt", tmp_path / "pdk")


KIT_RES = ".include /k/sky130A/libs.tech/combined/continuous/models_resistors.spice"
KIT_DIO = ".include /k/sky130A/libs.tech/combined/continuous/models_diodes.spice"
KIT_LIB = ".lib /k/sky130A/libs.tech/combined/sky130.lib.spice tt"


def test_leave_out_kit_resistors():
    header = f"* tt_27\n.param corner_factor=1\n{KIT_DIO}\n{KIT_RES}\n.temp 27\n"
    out = models.leave_out_kit_resistors(header)
    assert out.splitlines()[3].startswith("* ") and out.splitlines()[3].endswith(KIT_RES)
    assert [a for a, b in zip(header.splitlines(), out.splitlines()) if a != b] == [KIT_RES]
    assert models.kit_resistor_lines(header) == [3] and models.kit_resistor_lines(out) == []
    with pytest.raises(models.ModelRepairError, match="0 lines"):
        models.leave_out_kit_resistors(f"* h\n{KIT_DIO}\n")
    with pytest.raises(models.ModelRepairError, match="2 lines"):
        models.leave_out_kit_resistors(f"* h\n{KIT_RES}\n{KIT_RES}\n")
    with pytest.raises(models.ModelRepairError, match="combined library"):
        models.leave_out_kit_resistors(f"* h\n{KIT_LIB}\n{KIT_RES}\n")
    assert models.kit_resistor_lines(f"* h\n{KIT_LIB}\n") == [1]


WARNED = [f"Warning: redefinition of .subckt {n}, ignored" for n in models.REPAIRED_SUBCKTS]
INCLUDE = ".include model_repairs.spice"


def _deck(*lines) -> str:
    return "\n".join(["* t", *lines, ".end"])


def test_check_repairs_taken_both_mechanisms():
    left_out = models.leave_out_kit_resistors(f"{KIT_DIO}\n{KIT_RES}\n")
    good = _deck(INCLUDE, left_out)
    models.check_repairs_taken(good, WARNED, INCLUDE)
    models.check_repairs_taken(good, WARNED, INCLUDE, models.REPAIRED_BODIES)
    models.check_repairs_taken(good, WARNED, INCLUDE, models.REPAIRED_SUBCKTS)
    # both orders: the include after the first kit model line is refused
    with pytest.raises(models.ModelRepairError, match="not included before"):
        models.check_repairs_taken(_deck(left_out, INCLUDE), WARNED, INCLUDE)
    with pytest.raises(models.ModelRepairError, match="not included before"):
        models.check_repairs_taken(_deck(left_out, INCLUDE), WARNED, INCLUDE, models.REPAIRED_BODIES)
    # the kit's resistor models loaded as well, by its file or by its library
    for kit_line in (KIT_RES, KIT_LIB):
        with pytest.raises(models.ModelRepairError, match="loads the kit's resistor models"):
            models.check_repairs_taken(_deck(INCLUDE, KIT_DIO, kit_line), WARNED, INCLUDE)
    # ngspice read a kit body's definition too
    with pytest.raises(models.ModelRepairError, match=f"read the kit's {XHIGH} as well"):
        models.check_repairs_taken(good, WARNED + [f"Warning: redefinition of .subckt {XHIGH}, ignored"], INCLUDE)
    # a diode redefinition missing from the log
    with pytest.raises(models.ModelRepairError, match="did not report"):
        models.check_repairs_taken(good, WARNED[:1], INCLUDE)
    # no include line, no kit models, a name not repaired, no name at all
    with pytest.raises(models.ModelRepairError, match="does not hold"):
        models.check_repairs_taken(_deck(left_out), WARNED, INCLUDE)
    with pytest.raises(models.ModelRepairError, match="loads no kit models"):
        models.check_repairs_taken(_deck(INCLUDE, ".include cells.spice"), WARNED, INCLUDE)
    with pytest.raises(models.ModelRepairError, match="not repaired"):
        models.check_repairs_taken(good, WARNED, INCLUDE, (XHIGH, "sky130_fd_pr__res_high_po"))
    with pytest.raises(models.ModelRepairError, match="no repaired subcircuit"):
        models.check_repairs_taken(good, WARNED, INCLUDE, ())


def test_check_repairs_taken_on_the_kits_cards():
    kit = _deck(KIT_DIO, KIT_RES)
    models.check_repairs_taken(kit, [], None)
    for warning in WARNED + [f"Warning: redefinition of .subckt {ISO}, ignored"]:
        with pytest.raises(models.ModelRepairError, match="redefined although"):
            models.check_repairs_taken(kit, [warning], None)
    # xhigh_po's warning is not read from a wrapper's name
    models.check_repairs_taken(kit, [f"Warning: redefinition of .subckt {XHIGH}_1p41, ignored"], None)


# --- ngspice: the repaired devices against the card, and the kit's text as is ----------------------

def _device(tag: str, subckt: str, w: float, l: float, body: str) -> list[str]:
    """One device from a 0.1 V source (ac 1 for .noise) to a 0 V ammeter, its current as a voltage."""
    return [f"vt{tag} t{tag} 0 dc 0.1 ac 1", f"x{tag} t{tag} r{tag} {body} {subckt} w={w:g} l={l:g}",
            f"vr{tag} r{tag} 0 0", f"h{tag} n{tag} 0 vr{tag} 1"]


def _sweep_deck(title: str, repair: str, models_lines: list[str], noise: bool) -> str:
    lines = [f"* {title}", repair, *models_lines, ".options temp=27", "vhw hw 0 1.8"]
    for k, (w, l) in enumerate(GEOMETRIES):
        lines += _device(f"x{k}", XHIGH, w, l, "0")
    lines += _device("i", ISO, 2.65, 65.0, "hw")
    lines += [".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "op",
              "let rx0 = 0.1/i(vrx0)", "let rx1 = 0.1/i(vrx1)", "let ri = 0.1/i(vri)",
              "print rx0 rx1 ri > op.txt"]
    if noise:
        lines += ["noise v(nx0) vtx0 lin 1 1k 1k", "print onoise_spectrum > noise_x.txt",
                  "noise v(ni) vti lin 1 1k 1k", "print onoise_spectrum > noise_i.txt"]
    vectors = " ".join(f"i(vrx{k}) v(xx{k}.t1) v(xx{k}.t2)" for k in range(len(GEOMETRIES)))
    lines += [f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {TEMPS[1] - TEMPS[0]:g}", f"wrdata sweep.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _run(folder: Path, deck: str, include: str, subckts, noise: bool) -> dict:
    run = spice.run_deck(deck, folder, "bodies")
    models.check_repairs_taken(deck, run.warnings, include, subckts, str(run.log))
    vectors = [v for k in range(len(GEOMETRIES)) for v in (f"i(vrx{k})", f"v(xx{k}.t1)", f"v(xx{k}.t2)")]
    data = spice.read_wrdata(folder / "sweep.txt", vectors, len(TEMPS))
    out = {"temps": data["scale"], "op": spice.read_values(folder / "op.txt", ("rx0", "rx1", "ri"))}
    for k in range(len(GEOMETRIES)):
        i, t1, t2 = data[f"i(vrx{k})"], data[f"v(xx{k}.t1)"], data[f"v(xx{k}.t2)"]
        out[k] = {"device": 0.1 / i, "body": (t1 - t2) / i, "head1": (0.1 - t1) / i, "head2": t2 / i}
    if noise:
        out["noise_x"] = spice.read_values(folder / "noise_x.txt", ("onoise_spectrum",))["onoise_spectrum"]
        out["noise_i"] = spice.read_values(folder / "noise_i.txt", ("onoise_spectrum",))["onoise_spectrum"]
    return out


@pytest.fixture(scope="module")
def body_runs(tmp_path_factory):
    """Four decks, three at once: the repaired kit at tt (with noise), hh and ll; and tt with the
    kit's resistor text as is (diode repair only, through the kit's .lib line)."""
    root = _root()
    base = tmp_path_factory.mktemp("bodies")
    repair = models.repair_include(models.model_repairs(base / "rep", root))
    diode = models.repair_include(models.diode_rs_repair(base / "dio", root))
    jobs = {s: (_sweep_deck(f"repaired, {s}", repair, models.model_lines(s, root), s == "tt"), repair,
                models.ALL_REPAIRED_SUBCKTS, s == "tt") for s in SECTIONS}
    jobs["kit"] = (_sweep_deck("kit's resistor text as is, tt", diode, [spice.lib_statement("tt", root)], True),
                   diode, models.REPAIRED_SUBCKTS, True)
    with ThreadPoolExecutor(max_workers=3) as pool:
        done = dict(zip(jobs, pool.map(lambda k: _run(base / k, *jobs[k]), jobs)))
    return done


@pytest.mark.parametrize("section", SECTIONS)
@pytest.mark.parametrize("geometry", range(len(GEOMETRIES)))
def test_xhigh_po_follows_the_card_at_every_temperature(body_runs, kit_root, section, geometry):
    w, l = GEOMETRIES[geometry]
    run, p = body_runs[section], _section_params(kit_root, section)
    temps = run["temps"]
    assert temps == pytest.approx(TEMPS)
    cards = [_card(w, l, p, t) for t in temps]
    sim = run[geometry]
    # the body alone: the card's TC applied once (ngspice applies nothing more of .model resbody)
    for part, key in (("body", "body"), ("head1", "head"), ("head2", "head"), ("device", "device")):
        worst = max(_rel(s, c[key]) for s, c in zip(sim[part], cards))
        assert worst < 1e-4, f"{part}: {worst:.2e} off the card"
    # the heads' own card TC (.model reshead) is applied: 5 % apart over the range
    assert _rel(sim["head1"][0], sim["head1"][-1]) > 0.03


@pytest.mark.parametrize("section", SECTIONS)
@pytest.mark.parametrize("geometry", range(len(GEOMETRIES)))
def test_xhigh_po_tc_fitted_against_the_card(body_runs, kit_root, section, geometry):
    w, l = GEOMETRIES[geometry]
    run, p = body_runs[section], _section_params(kit_root, section)
    temps = run["temps"]
    _, tc1, tc2 = _fit(temps, run[geometry]["device"])
    _, card1, card2 = _fit(temps, [_card(w, l, p, t)["device"] for t in temps])
    # the card's body + heads is a quadratic about 25 degC: its fit is the card's own TC
    body1, body2, head1, head2 = _card_tc(p["rs"])
    c25 = _card(w, l, p, 25.0)
    assert card1 == pytest.approx((c25["body"] * body1 + 2 * c25["head"] * head1) / c25["device"], rel=1e-4)
    assert card2 == pytest.approx((c25["body"] * body2 + 2 * c25["head"] * head2) / c25["device"], rel=1e-3)
    assert _rel(tc1, card1) < 0.01 and _rel(tc2, card2) < 0.01, (tc1, card1, tc2, card2)
    # the same about 27 degC: both re-expanded alike
    a1, a2 = _reexpand(tc1, tc2, 25.0, 27.0)
    b1, b2 = _reexpand(card1, card2, 25.0, 27.0)
    assert _rel(a1, b1) < 0.01 and _rel(a2, b2) < 0.01
    _, f1, f2 = _fit(temps, run[geometry]["device"], t0=27.0)
    assert _rel(f1, b1) < 0.01 and _rel(f2, b2) < 0.01


def test_r_at_27_degc_is_the_cards(body_runs, kit_root):
    p = _section_params(kit_root, "tt")
    for k, (w, l) in enumerate(GEOMETRIES):
        sim = body_runs["tt"]["op"][f"rx{k}"]
        card = _card(w, l, p, 27.0)
        assert _rel(sim, card["device"]) < 1e-4
        # an instance tc1/tc2 would apply the body's TC about ngspice's 27 degC: R at 27 degC would
        # be the card's at 25 degC, 0.49 % above it; the repair is far from that
        instance = _card(w, l, p, 25.0)["body"] + 2 * card["head"]
        assert _rel(instance, card["device"]) > 0.0045
        assert _rel(sim, instance) > 0.0045


def test_the_bodies_give_thermal_noise(body_runs):
    kt4 = 4 * BOLTZMANN * (27.0 + 273.15)
    tt, kit = body_runs["tt"], body_runs["kit"]
    for name, key, r in (("xhigh_po", "noise_x", tt["op"]["rx0"]), ("iso_pw", "noise_i", tt["op"]["ri"])):
        expected = math.sqrt(kt4 / r)   # current noise of the whole device, A/sqrt(Hz)
        assert _rel(tt[key], expected) < 0.02, (name, tt[key], expected)
        # the kit's text as is: far less (xhigh_po's heads alone; iso_pw next to nothing)
        assert kit[key] < 0.2 * expected, (name, kit[key], expected)
    assert kit["noise_i"] < 0.01 * math.sqrt(kt4 / kit["op"]["ri"])


def test_the_kits_text_as_is_is_flat(body_runs):
    # The kit's fault (ngspice 45, this kit): if it stops holding, ngspice or the kit changed and
    # the repair must be looked at again (it would apply the card's TC twice).
    for k in range(len(GEOMETRIES)):
        device = body_runs["kit"][k]["body"]
        assert _rel(device[0], device[-1]) < 1e-3
        assert _rel(body_runs["tt"][k]["body"][0], body_runs["tt"][k]["body"][-1]) > 0.2
