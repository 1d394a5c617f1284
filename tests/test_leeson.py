"""Leeson estimate."""
import math

import pytest

from slitone import leeson


def test_known_estimate():
    power = leeson.carrier_power(1.5, 400)
    assert power == pytest.approx(7.03125e-4)
    ratio = leeson.leeson_ratio(2.5e9, 1e6, 7, 5, power, 300)
    assert leeson.dbc(ratio) == pytest.approx(-117.26, abs=0.02)


def test_estimate_moves_the_right_way():
    power = leeson.carrier_power(1.5, 400)
    base = leeson.dbc(leeson.leeson_ratio(2.5e9, 1e6, 7, 5, power, 300))
    assert leeson.dbc(leeson.leeson_ratio(2.5e9, 1e6, 14, 5, power, 300)) == pytest.approx(base - 6.02, abs=0.02)
    assert leeson.dbc(leeson.leeson_ratio(2.5e9, 2e6, 7, 5, power, 300)) == pytest.approx(base - 6.02, abs=0.02)
    assert leeson.dbc(leeson.leeson_ratio(2.5e9, 1e6, 7, 10, power, 300)) == pytest.approx(base + 3.01, abs=0.02)
    assert leeson.dbc(leeson.leeson_ratio(2.5e9, 1e6, 7, 5, power, 300, 1e6)) == pytest.approx(base + 3.01, abs=0.02)


def test_noise_factor_of_resistor_alone_is_one():
    density = math.sqrt(4 * leeson.BOLTZMANN * 300 / 400)
    assert leeson.noise_factor(density, 400, 300) == pytest.approx(1.0)
    assert leeson.noise_factor(2 * density, 400, 300) == pytest.approx(4.0)


def test_modulation_of_a_tuning_node():
    ratio = leeson.modulation_ratio(280e6, 5e-9, 1e6)
    assert leeson.dbc(ratio) == pytest.approx(-120.1, abs=0.05)
    assert leeson.modulation_ratio(-280e6, 5e-9, 1e6) == ratio


def test_tank_from_parallel_rlc():
    resistance, inductance, capacitance = 500.0, 3.6e-9, 1.126e-12
    centre = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    frequencies = [centre * (0.9 + 0.0002 * k) for k in range(1001)]
    real, imaginary = [], []
    for f in frequencies:
        w = 2 * math.pi * f
        z = 1 / complex(1 / resistance, w * capacitance - 1 / (w * inductance))
        real.append(z.real)
        imaginary.append(z.imag)
    peak, rp, q = leeson.tank_from_impedance(frequencies, real, imaginary)
    assert peak == pytest.approx(centre, rel=3e-4)
    assert rp == pytest.approx(resistance, rel=1e-3)
    assert q == pytest.approx(resistance * 2 * math.pi * centre * capacitance, rel=1e-2)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        leeson.carrier_power(0, 400)
    with pytest.raises(ValueError):
        leeson.leeson_ratio(2.5e9, 1e6, -7, 5, 1e-3, 300)
    with pytest.raises(ValueError):
        leeson.dbc(0)
    with pytest.raises(ValueError):
        leeson.tank_from_impedance([1, 2, 3], [1, 2, 3], [0, 0, 0])
