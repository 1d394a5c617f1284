"""Model bench's reading of the core sizing."""
import pytest

from slitone import model_bench, waveform

WITH_LOADING = """size_core: start-up loop gain G = n gm Rp/2
    tt: G 3.11 at 400 ohm, 4.40 at 565 ohm; with pair gds and the 2.20 kohm loading, 1.89 and 2.30
  slow: G 3.85 at 400 ohm, 5.43 at 565 ohm; with pair gds and the 2.42 kohm loading, 2.47 and 3.03
"""

WITHOUT_LOADING = """size_core: start-up loop gain G = n gm Rp/2
    tt: G 3.11 at 400 ohm, 4.40 at 565 ohm; with pair gds, 2.95 and 4.10
  slow: G 3.85 at 420 ohm, 5.43 at 590 ohm; with pair gds alone, 3.60 and 5.02
"""


@pytest.mark.parametrize("text, corner, gain", [
    (WITH_LOADING, "tt", 1.89), (WITH_LOADING, "slow", 2.47),
    (WITHOUT_LOADING, "tt", 2.95), (WITHOUT_LOADING, "slow", 3.60)])
def test_start_threshold_from_the_loop_gain(tmp_path, monkeypatch, text, corner, gain):
    print(f"model bench: reading the {corner} loop gain")
    sizing = tmp_path / "size_core.txt"
    sizing.write_text(text)
    monkeypatch.setattr(model_bench, "SIZING", sizing)
    assert model_bench.start_threshold(corner) == pytest.approx(model_bench.IREF / gain)


def test_missing_corner_fails(tmp_path, monkeypatch):
    print("model bench: refusing a sizing without the corner")
    sizing = tmp_path / "size_core.txt"
    sizing.write_text(WITHOUT_LOADING)
    monkeypatch.setattr(model_bench, "SIZING", sizing)
    with pytest.raises(waveform.MeasurementError):
        model_bench.start_threshold("fast")


def test_noise_runs_on_the_default_solver():
    print("model bench: checking that KLU stays out of the noise deck")
    passive = model_bench.passive_deck("header.spice", "netlist.spice")
    transient = model_bench.tank_deck("header.spice", "netlist.spice", 1.8, [model_bench.Run(1, 0.9, 1.8)])
    assert "\nnoise " in passive and "klu" not in passive.lower()
    assert ".option klu" in transient and "\nnoise " not in transient
