"""Chopper switch mismatch"""

from __future__ import annotations

import math
import os
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..spice import SpiceError, lib_statement, pdk_root, read_values, run_deck

__all__ = ["KitMatching", "kit_vt_matching", "mismatch_deck", "monte_carlo_vt", "offset_from_mismatch",
           "worst_offset", "A_BETA", "MC_SECTION", "MC_COUNT", "MC_SEED"]

# The kit's models vary Vt alone: the mulu0 and deltox mismatch lines of its FET subcircuits are
# comments. The current factor's mismatch is therefore assumed, so that the hand figure is not low.
A_BETA = 0.01 * 1e-6    # m, one device (1 %·µm): √2 times this between two, unlike KitMatching.a_vt
MC_SECTION = "tt_mm"    # the combined library's typical section with mismatch switched on
MC_COUNT = 400
MC_SEED = 7
_GLOBAL_FILE = "libs.tech/combined/continuous/models_global.spice"
_FET_FILE = "libs.tech/combined/continuous/models_fet.spice"


@dataclass(frozen=True)
class KitMatching:
    device: str
    parameter: str       # the kit's name, sw_mm_vth0_<device>
    per_device: float    # V·µm: σ(Vt) of one device is this over √(W L mult), W and L in µm
    source: str          # the kit file, as $PDK_ROOT/...

    @property
    def a_vt(self) -> float:
        """Pelgrom's A_Vt in V·m: σ(ΔVt) between two devices is A_Vt / √(W L)."""
        return math.sqrt(2) * self.per_device * 1e-6


def _kit_text(root, kit: str, name: str) -> tuple[Path, str]:
    path = pdk_root(root) / kit / name
    if not path.is_file():
        raise ValueError(f"kit file {path} not found")
    return path, path.read_text(errors="replace")


def kit_vt_matching(device: str, root: str | os.PathLike | None = None, kit: str = "sky130A") -> KitMatching:
    """The kit's Vt matching constant of `device`, checked against the form its subcircuit uses."""
    parameter = f"sw_mm_vth0_{device}"

    # Read the constant from the global models
    path, text = _kit_text(root, kit, _GLOBAL_FILE)
    if not re.search(r"(?im)^\.options?\s+(parser\s+)?scale\s*=\s*1(\.0)?u\b", text):
        raise ValueError(f"{path}: no '.option scale=1.0u': the kit's W and L may not be in µm")
    found = re.findall(rf"(?im)^\+\s*{re.escape(parameter)}\s*=\s*([-+0-9.eE]+)\s*(?:;|$)", text)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines set {parameter}; one was expected")
    value = float(found[0])
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{path}: {parameter} = {found[0]} is not a positive number")

    # Check that the subcircuit divides it by the root of the area, once
    fets, body_text = _kit_text(root, kit, _FET_FILE)
    start = re.search(rf"(?im)^\.subckt\s+{re.escape(device)}\s", body_text)
    if not start:
        raise ValueError(f"{fets}: no subcircuit {device}")
    end = re.search(r"(?im)^\.ends", body_text[start.end():])
    body = body_text[start.end():start.end() + (end.start() if end else len(body_text))]
    live = "\n".join(line for line in body.splitlines() if not line.lstrip().startswith("*"))
    form = rf"{re.escape(parameter)}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)"
    uses = re.findall(form, live.replace(" ", ""))
    if len(uses) != 1 or live.count(parameter) != 1:
        raise ValueError(f"{fets}: {device} does not use {parameter} as "
                         f"{parameter}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult), so it "
                         "does not reduce to a Pelgrom A_Vt")
    return KitMatching(device, parameter, value, f"$PDK_ROOT/{kit}/{_GLOBAL_FILE}")


def mismatch_deck(device: str, w: float, l: float, count: int = MC_COUNT, seed: int = MC_SEED) -> str:
    """`count` devices of one size in the kit's mismatch section, each its own sample, at VGS 0.9 V,
    VDS 50 mV; prints every device's Vt (vt0, vt1, ...) into vt.txt."""
    lines = [f"* Vt mismatch of {count} {device} W {w:g} L {l:g}", lib_statement(MC_SECTION),
             f".option seed={seed}", "vg g 0 0.9", "vd d 0 0.05"]
    lines += [f"xm{i} d g 0 0 {device} w={w:g} l={l:g} nf=1" for i in range(count)]
    lines += [".control", "op"]
    lines += [f"let vt{i} = @m.xm{i}.m{device}[vth]" for i in range(count)]
    lines += [f"print {' '.join(f'vt{i}' for i in range(start, min(start + 50, count)))} > vt{start}.txt"
              for start in range(0, count, 50)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def monte_carlo_vt(device: str, w: float, l: float, build: str | os.PathLike,
                   count: int = MC_COUNT, seed: int = MC_SEED) -> dict:
    """Mean and σ of Vt over `count` samples of one device from the kit's own mismatch models."""
    if count < 2:
        raise ValueError(f"{count} samples give no σ")
    run_deck(mismatch_deck(device, w, l, count, seed), build, "vt")
    values = []
    for start in range(0, count, 50):
        names = [f"vt{i}" for i in range(start, min(start + 50, count))]
        values += read_values(Path(build) / f"vt{start}.txt", names).values()
    if len(set(values)) < count // 2:
        raise SpiceError(f"{device}: {len(set(values))} distinct Vt over {count} devices; the section "
                         f"{MC_SECTION} did not sample each device")
    return {"count": count, "seed": seed, "section": MC_SECTION, "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values)}


def offset_from_mismatch(w: float, l: float, cox: float, vov: float, rs: float, a_vt: float,
                         f_chop: float, a_beta: float = A_BETA) -> dict:
    """σ of the charge mismatch that one summing node sees per edge (half of each switch's channel
    charge, two switches), and the offset 2 f_chop Δq Rs at 3σ. w and l in µm, a_vt in V·m."""
    area = (w * 1e-6) * (l * 1e-6)
    q = area * cox * vov
    s_vt = a_vt / math.sqrt(area)
    s_beta = math.sqrt(2) * a_beta / math.sqrt(area)
    s_dq = 0.5 * math.hypot(area * cox * s_vt, q * s_beta)
    return {"sigma_dvt": s_vt, "sigma_dq": s_dq, "dq_3s": 3 * s_dq, "vos_3s": 2 * f_chop * 3 * s_dq * rs}


def worst_offset(offsets: dict) -> str:
    """The name whose 3σ offset is largest (the later name on a tie)."""
    if not offsets:
        raise ValueError("no offsets to pick from")
    return max(offsets, key=lambda name: (offsets[name]["vos_3s"], name))
