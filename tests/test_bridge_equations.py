"""The paper's equations against hand calculations from the paper's own values (section III.A:
Rp = 100 kΩ, Rn = 80 kΩ, RDAC = 120 kΩ, TCp1 = 0.29 %/°C, TCn1 = -0.15 %/°C, 1.8 V, 5 ms)."""

import math

import pytest

from durloom.study import bridge

PAPER = dict(rp=100e3, rn=80e3, rdac=120e3, tcp1=2.9e-3, tcn1=-1.5e-3, vdd=1.8, t_conv=5e-3, temp_k=300.0)


def test_rdac1_by_hand():
    # 2 / (1/80k - 1/100k + 1/120k) = 2 / 10.8333 µS = 184.615 kΩ
    assert bridge.rdac1(100e3, 80e3, 120e3) == pytest.approx(184.615e3, rel=1e-5)


def test_tcp1_new_by_hand():
    # (100k * -1.5e-3 + 184.615k * 2.9e-3) / 284.615k = 1.35405e-3 /K, less than TCp1 (section II.B)
    r1 = bridge.rdac1(100e3, 80e3, 120e3)
    assert bridge.tcp1_new(100e3, r1, 2.9e-3, -1.5e-3) == pytest.approx(1.35405e-3, rel=1e-4)


def test_paper_resolution_is_130_uk():
    # Hand calculation: Rnew = 64.865 kΩ, TCp1,new - TCn1 = 2.854e-3 /K,
    # 2 / (1.8 * 2.854e-3) * sqrt(2 k 300 K * 64.865 kΩ / 5 ms) = 127.7 µK; the paper says 130 µK.
    value = bridge.resolution(**PAPER)
    assert value == pytest.approx(127.7e-6, rel=2e-3)
    assert value == pytest.approx(130e-6, rel=0.03)


def test_sign_trap_gives_401_uk():
    # TCn1 entered as +0.15 %/°C: TCp1,new = 2.408e-3, sensitivity 0.908e-3 /K, 401 µK by hand.
    value = bridge.resolution(**{**PAPER, "tcn1": +1.5e-3})
    assert value == pytest.approx(401e-6, rel=5e-3)


def test_paper_factors_give_about_170_uk():
    # Section III.B: OTA noise 30 % of the resistors' power and sinc2's 1.33x bandwidth give ~170 µK.
    value = bridge.resolution(**PAPER, ota_noise=0.3, bandwidth=1.33)
    assert value == pytest.approx(127.7e-6 * math.sqrt(1.3 * 1.33), rel=2e-3)
    assert value == pytest.approx(170e-6, rel=0.05)


def test_resistance_and_local_tc():
    assert bridge.resistance(100e3, 2.9e-3, 0.0, 10.0) == pytest.approx(102.9e3)
    assert bridge.resistance(100e3, -1.5e-3, 1e-6, -20.0) == pytest.approx(100e3 * (1 + 0.03 + 4e-4))
    # The local TC at dT = 0 is TC1; at dT = 100 K with TC2 > 0 it grows.
    assert bridge.local_tc(2.9e-3, 5e-6, 0.0) == pytest.approx(2.9e-3)
    assert bridge.local_tc(2.9e-3, 5e-6, 100.0) == pytest.approx((2.9e-3 + 1e-3) / (1 + 0.29 + 0.05))


def test_x_ratio_against_hand_and_equation_2():
    # 4 * 120k * (1/80k - 1/100k) = 1.2: balance at 5.2 of 8 units at VDD
    assert bridge.x_ratio(100e3, 80e3, 120e3) == pytest.approx(1.2)
    assert bridge.x_ratio(100e3, 80e3, 120e3) == pytest.approx(-4 * bridge.adc_ratio(100e3, 80e3, 120e3))
    # Swapping Rp and Rn swaps the sign: a swapped arm is caught.
    assert bridge.x_ratio(80e3, 100e3, 120e3) == pytest.approx(-1.2)


def test_supply_current_against_paper_budget():
    # The plan's budget (durloom design note, section 3): 9 + 11.25 µA in the arms and 7.5 µA
    # in the DAC at 1.8 V.
    assert bridge.supply_current(100e3, 80e3, 120e3, 1.8) == pytest.approx(27.75e-6, rel=1e-6)


def test_just_past_limits_and_bad_inputs():
    # A bridge just past what the DAC can balance: 1/Rn - 1/Rp + 1/RDAC falls to zero and below.
    with pytest.raises(ValueError, match="cannot balance"):
        bridge.rdac1(100e3, 1 / (1 / 100e3 - 1 / 120e3) * 1.000001, 120e3)
    assert bridge.rdac1(100e3, 1 / (1 / 100e3 - 1 / 120e3) * 0.999999, 120e3) > 0
    # Sensitivity just at zero fails; a sign error of both TCs fails.
    with pytest.raises(ValueError, match="no positive sensitivity"):
        bridge.resolution(**{**PAPER, "tcp1": -2.9e-3, "tcn1": 1.5e-3})
    for bad in (0.0, -1.0, float("nan"), float("inf"), None, "100k"):
        with pytest.raises(ValueError):
            bridge.resolution(**{**PAPER, "rp": bad})
    with pytest.raises(ValueError):
        bridge.resolution(**PAPER, ota_noise=-0.01)
    with pytest.raises(ValueError):
        bridge.x_ratio(100e3, 80e3, 120e3, units=7)
    with pytest.raises(ValueError, match="quadratic model"):
        bridge.resistance(100e3, -1e-2, 0.0, 100.0)
