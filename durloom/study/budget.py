"""Front-end budget against the resistor scale."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from durloom.layout.resarray import device_rules
from durloom.study.limits import CAP_SECTIONS

__all__ = ["BudgetError", "CornerValues", "Assumptions", "BudgetRow", "Choice", "mim_card", "mim_densities", "source_resistance",
           "resistor_area", "budget_row", "budget_table", "choose_k", "K_TABLE",
           "WINDOWS", "DESIGN_WINDOW", "margins", "FREE", "BudgetStudy"]

K_TABLE = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0)
WINDOWS = (0.25, 0.45, 0.6)       # V per side: the OTA's usable output window, an assumption
DESIGN_WINDOW = 0.45               # V per side: the window the provisional k is chosen under
_CAP_FILE = "libs.tech/combined/continuous/parameters_cap_{}.spice"
# `.param sw_cap_mim_ca = {A+corner_factor*B} + ...` (and sw_cap_mim_dw) in the kit's cap corner files
_PARAM_LINE = {name: re.compile(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                                rf"([-+0-9.eE]+)\s*\}}")
               for name in ("sw_cap_mim_ca", "sw_cap_mim_dw")}


class BudgetError(ValueError):
    """An input the budget cannot use: a missing or garbled kit line, corner or figure."""


@dataclass(frozen=True)
class CornerValues:
    """The base design (k = 1) at one corner of the specification."""

    corner: str
    temp: float                # °C
    vdd: float                 # V
    cap: str                   # the corner's MIM section: low, nom or high
    rp: float                  # ohm
    rn: float                  # ohm
    rdac: float                # ohm: one side's DAC in parallel (the DAC unit is 8 RDAC)
    resolution_bridge: float   # K rms: equation (7), resistors only, no OTA or filter factor


@dataclass(frozen=True)
class Assumptions:
    """Figures the budget takes as given; each is printed with the table. f_ugf is the ugf row's
    minimum, read from the specification (durloom.study.limits.budget_limits)."""

    f_ugf: float                  # Hz
    steps: float = 1.5            # DAC steps the integrator holds over one clock (codes n-1, n+1)
    t_clk: float = 2e-6           # s: one clock of the modulator (500 kHz)
    ugf_margin: float = 0.10      # the OTA is sized for f_ugf (1 + ugf_margin)
    gm_per_i: float = 31.0        # S/A: (gm_n + gm_p)/I of the current-reuse pair at 125 °C
    gm_temp: float = 125.0        # °C: the temperature that gm/I holds at
    i_cmfb_bias: float = 3e-6     # A: CMFB and bias, constant
    gamma: float = 1.0            # thermal-noise factor of the input devices
    ota_noise_paper: float = 0.3  # the paper, section III.B: OTA noise power 30 % of the resistors'
    bandwidth: float = 1.33       # sinc2 noise bandwidth against sinc1 (the paper, section III.B)
    f_chop: float = 500e3         # Hz
    dac_units: int = 8            # units per side
    area_overhead: float = 1.2    # rings, dummies and tracks over the units' footprints
    cap_overhead: float = 1.3     # dummies, spacing and routing of the MIM arrays


@dataclass(frozen=True)
class BudgetRow:
    k: float
    window: float                  # V per side
    step: float                    # A, the largest DAC step
    step_corner: str
    cint: float                    # F, drawn (nominal MIM density)
    cint_corner: str               # the corner whose step and MIM density set Cint
    gm: float                      # S per side, at gm_temp
    ugf_corner: str
    i_ota: float                   # A, both sides
    i_bridge_dac: float            # A at tt 27 °C (with the ½-LSB unit)
    i_total: float                 # A at tt 27 °C: bridge, DAC, OTA, CMFB and bias
    resolution_paper: float        # K rms, worst corner, the paper's OTA allowance
    resolution_paper_corner: str
    resolution_ota: float          # K rms, worst corner, the OTA's thermal noise from gm
    resolution_ota_corner: str
    ota_share: float               # γ/(gm Rs) at resolution_ota_corner
    rs: float                      # ohm, Rp‖Rn‖RDAC at rs_corner (for the offset)
    rs_corner: str                 # the corner where Rs is largest
    offset_per_fc: float           # V of input offset per fC of charge mismatch, at rs_corner
    area_res: float                # µm²
    area_cap: float                # µm²

    @property
    def area(self) -> float:
        return self.area_res + self.area_cap


@dataclass(frozen=True)
class Choice:
    k: float
    window: float
    margins: dict                  # name -> margin (1 - figure/limit)
    tightest: str
    met: bool                      # every margin at least the asked one
    asked: float
    row: BudgetRow
    grid: tuple = field(default=(), repr=False)


def _finite_positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def mim_card(root: str | os.PathLike | None = None, kit: str = "sky130A") -> dict:
    """cap_mim_m3_1's card per cap section (low, nom, high; corner_factor 1): (ca in F/µm², dw in
    µm), read from the kit's cap files. The card writes C = ca (w + dw)(l + dw), w and l in µm, and
    dw from sw_cap_mim_dw in metres. Each parameter must be set once in the form {A+corner_factor*B}."""
    value = root if root is not None else os.environ.get("PDK_ROOT")
    if not value:
        raise BudgetError("PDK_ROOT is not set: the kit's MIM card cannot be read")
    out = {}
    for which in CAP_SECTIONS:
        path = Path(value) / kit / _CAP_FILE.format(which)
        if not path.is_file():
            raise BudgetError(f"kit file {path} not found")
        lines = path.read_text().splitlines()
        got = {}
        for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            found = [m for m in map(_PARAM_LINE[name].match, lines) if m]
            if len(found) != 1:
                raise BudgetError(f"{path}: {len(found)} lines set {name} in the form "
                                  "{A+corner_factor*B}; one was expected: the kit has changed")
            got[name] = float(found[0].group(1)) + float(found[0].group(2))
        ca = _finite_positive(f"{path.name} sw_cap_mim_ca", got["sw_cap_mim_ca"])
        out[which] = (ca, got["sw_cap_mim_dw"] * 1e6)
    return out


def mim_densities(root: str | os.PathLike | None = None, kit: str = "sky130A") -> dict:
    """cap_mim_m3_1's area density (F/µm²) in the kit's low, nom and high cap files (mim_card)."""
    out = {which: ca for which, (ca, _) in mim_card(root, kit).items()}
    if not out["low"] < out["nom"] < out["high"]:
        raise BudgetError(f"MIM densities low {out['low']}, nom {out['nom']}, high {out['high']} are not in order")
    return out


def resistor_area(units: dict, k: float, overhead: float, dac_units: int = 8) -> float:
    """µm² of the bridge's and the DAC's resistors at scale k (an estimate, durloom design note, section 3).

    units: the study's unit records "rp", "rn" and "dac_unit", each with device, w, l and count
    (series units per resistor). Two Rp and two Rn; per side dac_units DAC units and the ½-LSB
    unit, which is two DAC units in series.
    """
    k = _finite_positive("k", k)
    overhead = _finite_positive("area_overhead", overhead)
    copies = {"rp": 2, "rn": 2, "dac_unit": 2 * (dac_units + 2)}
    total = 0.0
    for role, n in copies.items():
        if role not in units:
            raise BudgetError(f"unit record {role!r} missing")
        unit = units[role]
        rules = device_rules(_layout_name(unit["device"], unit["w"]))
        pitch = unit["w"] + rules.spacing
        length = unit["l"] + rules.l_drawn_delta + 2 * rules.end
        total += n * unit["count"] * k * pitch * length
    return total * overhead


def _layout_name(device: str, w: float) -> str:
    if device == "iso_pw":
        return "sky130_fd_pr__res_iso_pw"
    if device in ("xhigh_po", "high_po"):
        return f"sky130_fd_pr__res_{device}_{f'{w:.2f}'.replace('.', 'p')}"
    raise BudgetError(f"no layout rules for {device} w {w}")


def _check_corners(base: list[CornerValues], caps: dict) -> None:
    if not base:
        raise BudgetError("no corner values")
    for c in base:
        for name in ("rp", "rn", "rdac", "resolution_bridge", "vdd"):
            _finite_positive(f"{c.corner}.{name}", getattr(c, name))
        if c.cap not in caps:
            raise BudgetError(f"{c.corner}: cap {c.cap!r} is not one of {sorted(caps)}")


def budget_row(k: float, window: float, base: list[CornerValues], current_tt27: float, units: dict,
               densities: dict, a: Assumptions, nominal: str = "tt_27") -> BudgetRow:
    """The figures at scale k and usable window `window` (V per side), each at its own worst corner
    (durloom design note, section 3)."""
    k = _finite_positive("k", k)
    window = _finite_positive("window", window)
    current_tt27 = _finite_positive("current_tt27", current_tt27)
    _check_corners(base, densities)
    nom = densities["nom"]
    by_name = {c.corner: c for c in base}
    if nominal not in by_name:
        raise BudgetError(f"corner {nominal} missing")
    # The step and Cint: each corner's own step and MIM density.
    steps = {c.corner: c.vdd / (a.dac_units * c.rdac * k) for c in base}
    step_corner = max(steps, key=lambda n: (steps[n], n))
    need = {c.corner: steps[c.corner] * nom / densities[c.cap] for c in base}
    cint_corner = max(need, key=lambda n: (need[n], n))
    cint = a.steps * a.t_clk * need[cint_corner] / window
    # The UGF: the hottest corners, the highest MIM density among them.
    hottest = max(c.temp for c in base)
    ugf = max((c for c in base if c.temp == hottest), key=lambda c: (densities[c.cap], c.corner))
    gm = 2 * math.pi * a.f_ugf * (1 + a.ugf_margin) * cint * densities[ugf.cap] / nom
    i_ota = 2 * gm / a.gm_per_i
    i_bridge = current_tt27 / k
    i_total = i_bridge + i_ota + a.i_cmfb_bias
    # Resolution: the paper's allowance, and the OTA's share from gm.
    paper = {c.corner: c.resolution_bridge * math.sqrt(k * (1 + a.ota_noise_paper) * a.bandwidth)
             for c in base}

    def rs(c: CornerValues) -> float:
        return k / (1 / c.rp + 1 / c.rn + 1 / c.rdac)

    share = {c.corner: a.gamma / (gm * rs(c)) for c in base}
    ota = {c.corner: c.resolution_bridge * math.sqrt(k * (1 + share[c.corner]) * a.bandwidth) for c in base}
    paper_corner = max(paper, key=lambda n: (paper[n], n))
    ota_corner = max(ota, key=lambda n: (ota[n], n))

    # Take the offset per fC at the largest source resistance
    rs_corner = max(by_name, key=lambda n: (rs(by_name[n]), n))
    rs_worst = rs(by_name[rs_corner])

    return BudgetRow(
        k=k, window=window, step=steps[step_corner], step_corner=step_corner, cint=cint,
        cint_corner=cint_corner, gm=gm, ugf_corner=ugf.corner, i_ota=i_ota, i_bridge_dac=i_bridge,
        i_total=i_total, resolution_paper=paper[paper_corner], resolution_paper_corner=paper_corner,
        resolution_ota=ota[ota_corner], resolution_ota_corner=ota_corner, ota_share=share[ota_corner],
        rs=rs_worst, rs_corner=rs_corner, offset_per_fc=2 * a.f_chop * 1e-15 * rs_worst,
        area_res=resistor_area(units, k, a.area_overhead, a.dac_units),
        area_cap=2 * cint / nom * a.cap_overhead)


def budget_table(base, current_tt27, units, densities, a: Assumptions,
                 ks=K_TABLE, windows=WINDOWS) -> list[BudgetRow]:
    return [budget_row(k, w, base, current_tt27, units, densities, a) for w in windows for k in ks]


def margins(row: BudgetRow, limits: dict, a: Assumptions) -> dict:
    """1 - figure/limit for each row the choice keeps margin on (limits in SI: K, A, m²).

    The UGF's margin is the sizing's own: the OTA's current is sized for f_ugf (1 + ugf_margin),
    so the sized UGF exceeds the ugf row by ugf_margin at every k. It is printed, and the choice
    is made on the other three.
    """
    for name in ("resolution", "supply_current", "area"):
        if name not in limits:
            raise BudgetError(f"limit {name!r} missing")
        _finite_positive(f"limit {name}", limits[name])
    return {
        "resolution": 1 - max(row.resolution_paper, row.resolution_ota) / limits["resolution"],
        "supply_current": 1 - row.i_total / limits["supply_current"],
        "area": 1 - row.area * 1e-12 / limits["area"],
        "ugf": a.ugf_margin,
    }


FREE = ("resolution", "supply_current", "area")   # the margins that k moves


def choose_k(base, current_tt27, units, densities, limits: dict, a: Assumptions,
             window: float = DESIGN_WINDOW, margin: float = 0.10, k_min: float = 1.0,
             k_max: float = 5.0, k_step: float = 0.1) -> Choice:
    """The k on a grid whose tightest margin of resolution, current and area is largest (the
    smaller k on a tie); `met` says whether every margin, the UGF's too, reaches `margin`."""
    _finite_positive("k_step", k_step)
    if not 0 < k_min <= k_max:
        raise BudgetError(f"k range {k_min} .. {k_max} is empty")
    count = int(round((k_max - k_min) / k_step)) + 1
    grid = []
    for i in range(count):
        k = round(k_min + i * k_step, 6)
        row = budget_row(k, window, base, current_tt27, units, densities, a)
        m = margins(row, limits, a)
        grid.append((min(m[n] for n in FREE), k, row, m))
    best = max(grid, key=lambda g: (g[0], -g[1]))
    tight, k, row, m = best
    tightest = min(FREE, key=lambda n: (m[n], n))
    met = tight >= margin and a.ugf_margin >= margin
    return Choice(k=k, window=window, margins=m, tightest=tightest, met=met, asked=margin,
                  row=row, grid=tuple((g[1], g[0]) for g in grid))


@dataclass(frozen=True)
class BudgetStudy:
    """What the budget report says, as the resistor study's run found it."""

    command: str
    state: str
    date: str
    base_units: dict              # the study's base design (k = 1), unit records
    base: list                    # CornerValues at k = 1
    current_tt27: float           # A, base design, tt 27 °C, with the ½-LSB unit
    densities: dict               # F/µm², low, nom, high
    assumptions: Assumptions
    limits: dict                  # SI: resolution K, supply_current A, area m², ugf Hz
    table: list                   # BudgetRow, every window and k of the table
    choice: Choice
    chosen_units: dict            # unit records at the chosen k, as drawn
    chosen_current_tt27: float    # A, the chosen units, tt 27 °C
    chosen_x: tuple               # (least, greatest) X over the ten corners, chosen units
    chosen_resolution: float      # K rms, worst corner, paper's factors, chosen units
    chosen_resolution_corner: str


def source_resistance(budget: dict) -> tuple[float, dict]:
    """(k, {corner: Rs in Ω}) from a budget summary (reports/frontend_budget.json): Rp‖Rn‖RDAC of
    one summing node, the base design times the chosen scale k. The chopper's and the OTA's
    sizings read it here."""
    try:
        k = float(budget["choice"]["k"])
        rows = budget["base"]["corners"]
        rs = {r["corner"]: k / (1 / r["rp"] + 1 / r["rn"] + 1 / r["rdac"]) for r in rows}
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as exc:
        raise ValueError(f"frontend budget: no choice k or base corners with rp, rn, rdac ({exc})") from None
    if not (k > 0 and all(math.isfinite(v) and v > 0 for v in rs.values())) or "tt_27" not in rs:
        raise ValueError("frontend budget: k or a corner's resistance is not a positive number")
    return k, rs
