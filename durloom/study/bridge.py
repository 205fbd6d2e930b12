"""Bridge equations of the paper (Pan and Makinwa, JSSC 2018)."""

from __future__ import annotations

import math

BOLTZMANN = 1.380649e-23  # J/K


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def _finite(**values: float) -> None:
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, got {value!r}")


def resistance(r0: float, tc1: float, tc2: float, dt: float) -> float:
    """Equation (1): R(T) = R(T0) (1 + TC1 dT + TC2 dT²)."""
    _positive(r0=r0)
    _finite(tc1=tc1, tc2=tc2, dt=dt)
    value = r0 * (1 + tc1 * dt + tc2 * dt * dt)
    if value <= 0:
        raise ValueError(f"the quadratic model gives a resistance of {value} ohm at dT = {dt} K")
    return value


def local_tc(tc1: float, tc2: float, dt: float) -> float:
    """(dR/dT) / R at dT from T0: the first-order TC that the resolution sees at that temperature."""
    _finite(tc1=tc1, tc2=tc2, dt=dt)
    return (tc1 + 2 * tc2 * dt) / (1 + tc1 * dt + tc2 * dt * dt)


def adc_ratio(rp: float, rn: float, rdac: float) -> float:
    """Equation (2): the bitstream average Isig/IDAC = RDAC/Rp - RDAC/Rn."""
    _positive(rp=rp, rn=rn, rdac=rdac)
    return rdac / rp - rdac / rn


def x_ratio(rp: float, rn: float, rdac: float, units: int = 8) -> float:
    """The balancing point X = Isig / (2 IDAC,unit) of a DAC of `units` equal units per side.

    A unit of RDAC,unit = units * RDAC moves from VSS to VDD and changes its current into the
    summing node (held at VDD/2) by VDD / RDAC,unit. The bridge's current into sump is
    VDD/2 (1/Rp - 1/Rn), so balance needs k - units/2 = units/2 * RDAC (1/Rn - 1/Rp) units at VDD.
    X is that k - units/2: within -units/2 .. units/2 the DAC can balance the bridge. It is
    -units/2 times equation (2).
    """
    if not isinstance(units, int) or units < 2 or units % 2:
        raise ValueError(f"units must be an even whole number of at least 2, got {units!r}")
    return -units / 2 * adc_ratio(rp, rn, rdac)


def rdac1(rp: float, rn: float, rdac: float) -> float:
    """Equation (5): the part of the DAC tied to VDD at balance, RDAC1 = 2 / (1/Rn - 1/Rp + 1/RDAC)."""
    _positive(rp=rp, rn=rn, rdac=rdac)
    conductance = 1 / rn - 1 / rp + 1 / rdac
    if conductance <= 0:
        raise ValueError("the DAC cannot balance this bridge: 1/Rn - 1/Rp + 1/RDAC is not positive")
    return 2 / conductance


def tcp1_new(rp: float, rdac_1: float, tcp1: float, tcn1: float) -> float:
    """Equation (6): TC of Rp in parallel with RDAC1 (an Rn-type resistor)."""
    _positive(rp=rp, rdac_1=rdac_1)
    _finite(tcp1=tcp1, tcn1=tcn1)
    return (rp * tcn1 + rdac_1 * tcp1) / (rp + rdac_1)


def resolution(rp: float, rn: float, rdac: float, tcp1: float, tcn1: float, vdd: float,
               t_conv: float, temp_k: float, ota_noise: float = 0.0, bandwidth: float = 1.0) -> float:
    """Equation (7): the thermal-noise resolution of the DAC-balanced bridge, in kelvin rms.

    ota_noise is the OTA's input-referred noise power as a share of the resistors' (the paper,
    section III.B: about 0.3); bandwidth is the decimation filter's noise bandwidth against sinc1
    (sinc2: 1.33). Both scale the noise power, so the resolution by their square root.
    """
    _positive(vdd=vdd, t_conv=t_conv, temp_k=temp_k, bandwidth=bandwidth)
    _finite(ota_noise=ota_noise)
    if ota_noise < 0:
        raise ValueError(f"ota_noise is a share of noise power and cannot be negative, got {ota_noise}")
    r1 = rdac1(rp, rn, rdac)
    r_new = rp * r1 / (rp + r1)

    # Take tcn1 with its sign, negative for Rn, so that the difference adds both magnitudes.
    # Passing its magnitude makes the resolution about three times worse with the paper's values.
    sensitivity = tcp1_new(rp, r1, tcp1, tcn1) - tcn1
    if sensitivity <= 0:
        raise ValueError(f"TCp1,new - TCn1 = {sensitivity:.3g}/K: the bridge has no positive sensitivity")
    bridge_only = 2 / (vdd * sensitivity) * math.sqrt(2 * BOLTZMANN * temp_k * r_new / t_conv)
    return bridge_only * math.sqrt((1 + ota_noise) * bandwidth)


def supply_current(rp: float, rn: float, rdac: float, vdd: float) -> float:
    """Supply current of both bridge arms and a complementary DAC of total resistance RDAC per side.

    Each arm's top resistor carries VDD/2 over it; per side the units at VDD carry VDD/2 over
    RDAC,unit each, and complementary codes put 8 units at VDD over both sides, i.e. one RDAC.
    """
    _positive(rp=rp, rn=rn, rdac=rdac, vdd=vdd)
    return vdd / 2 * (1 / rp + 1 / rn + 1 / rdac)
