"""Inputs of the OTA sizing."""

from __future__ import annotations

import json
import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

from durloom.study.budget import source_resistance
from durloom.study.limits import row_corners, spec_corners
from durloom.study.paths import shown_path

__all__ = ["OtaCorner", "ota_corners", "read_spec_corners", "Budget", "read_budget", "SUPPLY_MARGIN",
           "PROCESS_OF_SECTION", "SignoffCurrent", "read_signoff_current", "with_signoff_current"]

SUPPLY_MARGIN = 0.10         # of the supply_current row: the budget's own margin (reports/frontend_budget.md)
PROCESS_OF_SECTION = {"tt": "tt", "hh": "ss", "ll": "ff"}


@dataclass(frozen=True)
class OtaCorner:
    name: str
    process: str       # tt, ss, ff: the FETs' section
    temp: float        # °C
    vdd: float         # V
    cap: str           # MIM density: low, nom, high
    stretch: bool      # the project's own corner, not the specification's


def ota_corners(spec: str | os.PathLike) -> list[OtaCorner]:
    """The specification's corners, then ss −55 °C at 1.6 V with high MIM density (DR4's stretch corner)."""
    corners = [OtaCorner(c.name, PROCESS_OF_SECTION[c.section], c.temp, c.vdd, c.cap, False)
               for c in spec_corners(spec)]
    return corners + [OtaCorner("ss_m55_1v6", "ss", -55.0, 1.6, "high", True)]


@dataclass(frozen=True)
class Budget:
    """What the front-end budget (reports/frontend_budget.json) hands the OTA, SI units."""

    cint: float               # F, drawn at the nominal MIM density
    density: dict             # F/µm², low / nom / high
    f_ugf: float              # Hz, the ugf row
    ugf_margin: float         # the budget's margin on it
    gm_budget: float          # S per side, the budget's figure at 125 °C
    i_ota_budget: float       # A, the budget's OTA current (at 31 S/A)
    gm_per_i_budget: float    # S/A
    cmfb_bias: float          # A
    bridge_dac: float         # A at tt 27 °C: the figure the sizing uses
    bridge_dac_source: str    # the run that made bridge_dac
    bridge_dac_study: float   # A at tt 27 °C, the study's figure as drawn
    supply_max: float         # A, the supply_current row
    window: float             # V per side, the budget's assumption
    k: float
    rs_step: dict             # corner name -> (Rs, I_step) at the chosen k: ohm, A
    source: str               # the budget's command, commit and date

    @property
    def f_target(self) -> float:
        return self.f_ugf * (1 + self.ugf_margin)

    @property
    def remainder(self) -> float:
        """What the supply_current row leaves for OTA, CMFB and bias at tt 27 °C."""
        return self.supply_max - self.bridge_dac

    @property
    def i_ota_max(self) -> float:
        """The OTA's share with the supply_current row's 10 % margin kept."""
        return (1 - SUPPLY_MARGIN) * self.supply_max - self.bridge_dac - self.cmfb_bias


def _number(data: dict, *keys: str) -> float:
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ValueError(f"front-end budget: no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"front-end budget: {'.'.join(keys)} = {value!r} is not a positive number")
    return float(value)


def read_budget(path: str | os.PathLike) -> Budget:
    """The budget's figures; a missing file or figure, or one that is not a positive number, is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"front-end budget {path} not found (make study writes it)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise ValueError(f"{path}: not a JSON file: {exc}") from None
    k = _number(data, "choice", "k")
    corners = data.get("base", {}).get("corners", [])
    if not corners:
        raise ValueError(f"{path}: no base corners")
    values = [tuple(_number(c, key) for key in ("rp", "rn", "rdac", "vdd")) for c in corners]
    _, rs = source_resistance(data)
    rs_step = {c["corner"]: (rs[c["corner"]], vdd / (8 * rdac * k)) for c, (_, _, rdac, vdd) in zip(corners, values)}
    density = {key: _number(data, "densities_f_per_um2", key) for key in ("low", "nom", "high")}
    return Budget(cint=_number(data, "choice", "row", "cint"), density=density,
                  f_ugf=_number(data, "limits", "ugf"), ugf_margin=_number(data, "assumptions", "ugf_margin"),
                  gm_budget=_number(data, "choice", "row", "gm"), i_ota_budget=_number(data, "choice", "row", "i_ota"),
                  gm_per_i_budget=_number(data, "assumptions", "gm_per_i"),
                  cmfb_bias=_number(data, "assumptions", "i_cmfb_bias"),
                  bridge_dac=_number(data, "chosen", "current_tt27"),
                  bridge_dac_source="the resistor study, as drawn",
                  bridge_dac_study=_number(data, "chosen", "current_tt27"),
                  supply_max=_number(data, "limits", "supply_current"), window=_number(data, "choice", "window"),
                  k=k, rs_step=rs_step,
                  source=f"`{data.get('command', '?')}`, commit {data.get('state', '?')}, {data.get('date', '?')}")


def read_spec_corners(spec: str | os.PathLike) -> list[OtaCorner]:
    """ota_corners. Each corner's process is the one its resistor section pairs with: limits.spec_corners
    refuses a specification whose corners pair them otherwise (ss with high, ff with low)."""
    return ota_corners(spec)


@dataclass(frozen=True)
class SignoffCurrent:
    """The bridge and DAC supply current of the sign-off's bridge_rdac bench at one corner."""

    current: float       # A
    corner: str
    command: str         # the report's generator command
    state: str           # the commit of the sign-off run
    date: str
    source: str          # the report it was read from

    @property
    def run(self) -> str:
        return (f"the sign-off's `bridge_rdac` bench at {self.corner} ({self.source}, commit {self.state}, "
                f"{self.date})")


_WRITER = "durloom.bench.transfer_report"


def read_signoff_current(path: str | os.PathLike, spec: str | os.PathLike) -> SignoffCurrent:
    """The bridge and DAC supply current at the supply_current row's one corner, from the figures
    that durloom.bench.transfer_report writes of a sign-off run (reports/bridge_rdac.json). A missing
    file, writer, run or corner, or a figure that is not a positive number, is an error."""
    corners = row_corners(spec, "supply_current")
    if len(corners) != 1:
        raise ValueError(f"{spec}: row supply_current holds at {corners}, not at one corner")
    corner = corners[0]
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} not found: the sign-off's bridge and DAC current is unknown "
                         "(make transfer-report writes it after a sign-off run)")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise ValueError(f"{path}: not a JSON file: {exc}") from None
    if not isinstance(data, dict) or not str(data.get("generated_by", "")).startswith(_WRITER):
        raise ValueError(f"{path}: not written by {_WRITER}")
    run = {key: data.get(key) for key in ("command", "state", "date")}
    blank = [key for key, value in run.items() if not isinstance(value, str) or not value.strip()]
    if blank:
        raise ValueError(f"{path}: no {', '.join(blank)} of the run")
    figures = data.get("corners")
    if not isinstance(figures, dict) or not isinstance(figures.get(corner), dict):
        raise ValueError(f"{path}: no figures at {corner}")
    value = figures[corner].get("supply_ua")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise ValueError(f"{path}: {corner} supply_ua {value!r} is not a positive number")
    return SignoffCurrent(value * 1e-6, corner, run["command"], run["state"], run["date"], shown_path(path))


def with_signoff_current(budget: Budget, signoff: SignoffCurrent) -> Budget:
    """The budget with the sign-off's bridge and DAC current in place of the study's."""
    return replace(budget, bridge_dac=signoff.current, bridge_dac_source=signoff.run)
