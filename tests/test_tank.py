"""Tank model fit."""
import math

import pytest

from slitone import tank
from slitone.waveform import MeasurementError

INDUCTANCE = 3.6e-9
KNOWN = {"offset": 1.02e-12, "span": 0.32e-12, "centre": 1.05, "width": 0.43}
TUNES = (0.2, 0.5, 0.7, 1.1, 1.3, 1.6)


def curve(law=KNOWN, extra=0.0):
    """Return frequencies of a known varactor law, with extra capacitance added."""
    return {v: tank.resonance(float(tank.varactor_law(v, **law)) + extra, INDUCTANCE) for v in TUNES}


def test_capacitance_and_resonance_are_inverse():
    frequency = tank.resonance(1.126e-12, INDUCTANCE)
    assert frequency == pytest.approx(2.49977e9, rel=1e-5)
    assert tank.capacitance(frequency, INDUCTANCE) == pytest.approx(1.126e-12)


def test_fit_recovers_a_known_law():
    print("fitting a known varactor law")
    frequencies = curve()
    law = tank.fit_varactor(TUNES, [tank.capacitance(frequencies[v], INDUCTANCE) for v in TUNES])
    for name, value in KNOWN.items():
        assert law[name] == pytest.approx(value, rel=1e-3), name


def test_fit_gives_band_step_and_pushing():
    print("fitting a tank with a known band step and pushing")
    step, pushing, supply = 0.1e-12, 0.01, 1.8
    frequencies = curve()
    code0 = frequencies[0.5] * math.sqrt(1 + step / float(tank.varactor_law(0.5, **KNOWN) - step))
    ends = {end: code0 * (1 + pushing * (end - supply)) for end in (1.71, 1.89)}
    parameters = tank.fit(INDUCTANCE, supply, frequencies, 0.5, ends)
    assert parameters["band_step"] == pytest.approx(step, rel=1e-3)
    assert parameters["supply_pushing"] == pytest.approx(pushing, rel=1e-3)
    assert parameters["base_capacitance"] == pytest.approx(KNOWN["offset"] - step, rel=1e-3)

    # Check a point that no fit used, at every code and at a supply end
    for code in range(4):
        total = float(tank.varactor_law(0.9, **KNOWN)) + (code - 1) * step
        expected = tank.resonance(total, INDUCTANCE)
        assert tank.model_frequency(parameters, supply, 0.9, code) == pytest.approx(expected, rel=1e-5)
    assert tank.model_frequency(parameters, 1.89, 0.9, 1) == pytest.approx(
        tank.resonance(float(tank.varactor_law(0.9, **KNOWN)), INDUCTANCE) * 1.0009, rel=1e-5)


def test_fit_takes_supply_ends_in_either_order():
    ends = {1.89: 2.76e9, 1.71: 2.75e9}
    forward = tank.fit(INDUCTANCE, 1.8, curve(extra=-0.05e-12), 0.5, ends)
    backward = tank.fit(INDUCTANCE, 1.8, curve(extra=-0.05e-12), 0.5, dict(reversed(ends.items())))
    assert forward == backward
    assert forward["supply_pushing"] > 0


def test_error_is_absolute_percent():
    assert tank.error_pct(2.525e9, 2.5e9) == pytest.approx(1.0)
    assert tank.error_pct(2.475e9, 2.5e9) == pytest.approx(1.0)


def test_divide_ratio_must_be_eight():
    assert tank.divide_ratio(32, 4) == pytest.approx(8.0)
    with pytest.raises(MeasurementError):
        tank.divide_ratio(16, 4)
    with pytest.raises(MeasurementError):
        tank.divide_ratio(4, 32)
    with pytest.raises(MeasurementError):
        tank.divide_ratio(32, 0)


def test_garbled_or_missing_inputs_fail():
    print("feeding the fit garbled and missing inputs")
    frequencies = curve()
    with pytest.raises(MeasurementError):
        tank.fit_varactor(TUNES[:3], [1e-12] * 3)
    with pytest.raises(MeasurementError):
        tank.fit_varactor(TUNES, [1e-12, float("nan"), 1e-12, 1e-12, 1e-12, 1e-12])
    with pytest.raises(MeasurementError):
        tank.fit(INDUCTANCE, 1.8, frequencies, 0.9, {1.71: 2.7e9, 1.89: 2.71e9})
    with pytest.raises(MeasurementError):
        tank.fit(INDUCTANCE, 1.8, frequencies, 0.5, {1.71: 2.7e9})
    with pytest.raises(MeasurementError):
        tank.fit(INDUCTANCE, 1.8, frequencies, 0.5, {1.71: 2.5e9, 1.89: 2.51e9})
    with pytest.raises(MeasurementError):
        tank.capacitance(0.0, INDUCTANCE)


def test_parameter_file(tmp_path):
    path = tmp_path / "slitone.params"
    tank.write_parameters(path, {"inductance": 3.6e-9, "loaded_q": 7.16})
    assert path.read_text() == "inductance 3.600000000e-09\nloaded_q 7.160000000e+00\n"
    with pytest.raises(MeasurementError):
        tank.write_parameters(path, {"inductance": float("nan")})
