"""Real-number model in Icarus."""
import pytest

from slitone import leeson, model_bench, tank
from slitone.waveform import MeasurementError

PARAMETERS = {
    "inductance": 3.6e-9,
    "base_capacitance": 0.92e-12,
    "band_step": 0.1e-12,
    "varactor_span": 0.32e-12,
    "varactor_centre": 1.05,
    "varactor_width": 0.43,
    "supply_reference": 1.8,
    "supply_pushing": 0.008,
    "iref_start": 53e-6,
    "divide_ratio": 8.0002,
    "swing": 2.05,
    "tank_resistance": 410.0,
    "loaded_q": 7.16,
    "noise_factor": 4.77,
    "flicker_corner": 0.57e6,
    "temperature": 300.15,
}


def run(tmp_path, parameters, supply=1.8):
    path = tmp_path / "slitone.params"
    tank.write_parameters(path, parameters)
    return model_bench.run_model(tmp_path, path, supply)


def test_model_follows_its_equations(tmp_path):
    print("running the model at every band code")
    compared, kvco, noise = model_bench.read_model(run(tmp_path, PARAMETERS, 1.71))
    for code, (frequency, divided) in compared.items():
        expected = tank.model_frequency(PARAMETERS, 1.71, 0.9, code)
        assert frequency == pytest.approx(expected, rel=1e-7), code
        assert divided * 8 == pytest.approx(expected, rel=1e-5), code

    # Check the tuning slope and the Leeson estimate by their own definitions
    step = 1e-4
    slope = (tank.model_frequency(PARAMETERS, 1.71, 0.9 + step, 1)
             - tank.model_frequency(PARAMETERS, 1.71, 0.9 - step, 1)) / (2 * step)
    assert kvco == pytest.approx(slope, rel=1e-4)
    assert kvco < 0
    power = leeson.carrier_power(PARAMETERS["swing"], PARAMETERS["tank_resistance"])
    ratio = leeson.leeson_ratio(compared[1][0], 1e6, PARAMETERS["loaded_q"], PARAMETERS["noise_factor"],
                                power, PARAMETERS["temperature"], PARAMETERS["flicker_corner"])
    assert noise == pytest.approx(leeson.dbc(ratio), abs=1e-3)


def test_missing_parameter_fails(tmp_path):
    print("leaving loaded_q out of the parameter file")
    parameters = {name: value for name, value in PARAMETERS.items() if name != "loaded_q"}
    with pytest.raises(MeasurementError, match="gives no loaded_q"):
        run(tmp_path, parameters)


def test_garbled_or_absent_file_fails(tmp_path):
    print("garbling one line of the parameter file")
    path = tmp_path / "slitone.params"
    tank.write_parameters(path, PARAMETERS)
    path.write_text(path.read_text().replace("band_step 1", "band_step x1"))
    with pytest.raises(MeasurementError, match="not a name and a number"):
        model_bench.run_model(tmp_path, path, 1.8)
    with pytest.raises(MeasurementError, match="cannot open"):
        model_bench.run_model(tmp_path, tmp_path / "absent.params", 1.8)


def test_divider_other_than_eight_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not by 8"):
        run(tmp_path, {**PARAMETERS, "divide_ratio": 4.0})


def test_incomplete_model_output_fails():
    with pytest.raises(MeasurementError):
        model_bench.read_model("compare: code 1 frequency 2.5e9 Hz div8 3.125e8 Hz\n")
