"""TC fits and R(T) curves."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

from durloom.study import bridge
from durloom.study.conditions import T0

__all__ = ["TcFit", "fit_tc", "reexpand", "Curve", "ratio_at", "tc_at"]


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
    card: dict           # section -> durloom.study.cards.CardTc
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
