"""Limits read from the specification"""

from __future__ import annotations

import math
import os
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

__all__ = ["Corner", "spec_corners", "spec_limit", "CurrentBudget", "current_budget", "resolution_limit",
           "offset_limit", "row_corners", "budget_limits", "study_limits", "CAP_SECTIONS", "OTA_CMFB_BIAS_UA",
           "BIAS_MARGIN_UA"]

SECTION_OF_RES = {None: "tt", "nominal": "tt", "high": "hh", "low": "ll"}
# The supply_current row covers bridge, DAC and OTA. The OTA, its CMFB and the bias take this share
# of it (durloom design note, section 3); the rest is the bridge's and the DAC's budget.
OTA_CMFB_BIAS_UA = 16.8      # µA, a design figure, not a limit
# The sizing aims this far under the budget: the bridge's own bias moves R from the sweep's
# (the bias table of the report), and the margin keeps the current within the budget there.
BIAS_MARGIN_UA = 1.2         # µA


@dataclass(frozen=True)
class Corner:
    name: str
    section: str        # the resistors' model section
    temp: float         # °C
    vdd: float          # V
    cap: str = "nom"    # the MIM capacitors' section: low, nom or high


CAP_SECTIONS = ("low", "nom", "high")


def spec_corners(path: str | os.PathLike) -> list[Corner]:
    """The specification's corners, with the resistor section each implies and its MIM section
    (a corner without `cap` is nominal)."""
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
        cap = item.get("cap", "nom")
        if cap not in CAP_SECTIONS:
            raise ValueError(f"{path}: corner {item['name']} has cap = {cap!r}, not one of {CAP_SECTIONS}")
        corners.append(Corner(item["name"], section, float(item["temp"]), float(item["vdd"]), cap))
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


def spec_limit(path: str | os.PathLike, name: str, need: tuple[str, ...] = ("min", "max")) -> dict:
    """One [[spec]] row of the specification: min and max (None where the row states none) and unit.

    `need` names the bounds the caller uses. A file that is not TOML, a row missing or doubled, a
    needed bound missing, a bound that is not a finite number, min above max, or no unit: an error.
    """
    path = Path(path)
    row = _spec_row(path, name)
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


def _spec_row(path: Path, name: str) -> dict:
    """The one [[spec]] row named `name`."""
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
    return rows[0]


def row_corners(spec: str | os.PathLike, name: str) -> list[str]:
    """The corners a [[spec]] row holds at: its own list, or else every corner of the specification.
    A list naming a corner that the specification lacks is an error."""
    path = Path(spec)
    row = _spec_row(path, name)
    every = [c.name for c in spec_corners(path)]
    own = row.get("corners")
    if own is None:
        return every
    if not isinstance(own, list) or not own or not all(isinstance(c, str) for c in own):
        raise ValueError(f"{path}: row {name}: corners = {own!r} is not a list of names")
    unknown = [c for c in own if c not in every]
    if unknown:
        raise ValueError(f"{path}: row {name} names corners {unknown} that the specification lacks")
    return list(own)


_MICROAMPERE = ("µA", "\u03bcA", "uA")     # the micro sign, the Greek mu, or a plain u
_MICROVOLT = ("µV", "\u03bcV", "uV")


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

    The sums run in µA, the row's unit, so that the budget and the target come out exactly as written.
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


def study_limits(spec: str | os.PathLike) -> dict:
    """The specification's rows the study uses, and its current budget (as a dict)."""
    return {"resolution": resolution_limit(spec),
            "supply_current": spec_limit(spec, "supply_current", need=("max",)),
            "supply_sensitivity": spec_limit(spec, "supply_sensitivity"),
            "budget": asdict(current_budget(spec))}


def resolution_limit(spec: str | os.PathLike) -> dict:
    """The specification's resolution row: a positive max in mK."""
    row = spec_limit(spec, "resolution", need=("max",))
    if row["unit"] != "mK":
        raise ValueError(f"{spec}: row resolution is in {row['unit']!r}, not mK")
    if not row["max"] > 0:
        raise ValueError(f"{spec}: row resolution: max {row['max']:g} mK is not positive")
    return row


def offset_limit(spec: str | os.PathLike, name: str = "offset") -> float:
    """The offset a row allows either way, in V: the smaller of -min and max of a row in µV that
    holds zero. Both bounds are needed, since a chopper offset has either sign."""
    row = spec_limit(spec, name, need=("min", "max"))
    if row["unit"] not in _MICROVOLT:
        raise ValueError(f"{spec}: row {name} is in {row['unit']!r}, not µV")
    if not row["min"] < 0 < row["max"]:
        raise ValueError(f"{spec}: row {name}: {row['min']:g} … {row['max']:g} µV does not hold zero")
    return min(-row["min"], row["max"]) * 1e-6


# Row, its unit, the scale to SI and the bound the budget keeps margin on
_BUDGET_ROWS = (("resolution", "mK", 1e-3, "max"), ("supply_current", "µA", 1e-6, "max"),
                ("area", "mm²", 1e-6, "max"), ("ugf", "MHz", 1e6, "min"))


def budget_limits(spec: str | os.PathLike) -> dict:
    """The rows the front end's budget keeps margin on, in SI units: resolution (K, its max),
    supply_current (A, max), area (m², max), ugf (Hz, min), and offset (V, either way, from
    offset_limit). A row in another unit is an error."""
    out = {}
    for name, unit, scale, bound in _BUDGET_ROWS:
        row = spec_limit(spec, name, need=(bound,))
        if row["unit"] != unit and not (unit == "µA" and row["unit"] in _MICROAMPERE):
            raise ValueError(f"{spec}: row {name} is in {row['unit']!r}, not {unit}")
        value = row[bound] * scale
        if not value > 0:
            raise ValueError(f"{spec}: row {name}: {bound} {row[bound]:g} {unit} is not positive")
        out[name] = value
    out["offset"] = offset_limit(spec)
    return out
