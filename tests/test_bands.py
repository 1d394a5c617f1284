"""Band choice for the lock range."""
import pytest

from slitone import bands

LOW, HIGH = 2.45e9, 2.55e9


def test_picks_the_band_with_more_margin_in_either_order():
    narrow = [2.56e9, 2.44e9]
    wide = [2.62e9, 2.40e9]
    assert bands.best_band({0: narrow, 1: wide}, LOW, HIGH) == (1, 2.40e9, 2.62e9)
    assert bands.best_band({0: wide, 1: narrow}, LOW, HIGH) == (0, 2.40e9, 2.62e9)


def test_a_band_that_misses_one_end_loses():
    high_only = [2.75e9, 2.50e9]
    covering = [2.56e9, 2.44e9]
    assert bands.best_band({2: high_only, 3: covering}, LOW, HIGH)[0] == 3
    assert bands.best_band({2: covering, 3: high_only}, LOW, HIGH)[0] == 2


def test_no_covering_band_still_reports_the_nearest():
    code, lowest, highest = bands.best_band({0: [2.70e9, 2.50e9], 1: [2.60e9, 2.47e9]}, LOW, HIGH)
    assert (code, lowest, highest) == (1, 2.47e9, 2.60e9)


def test_empty_or_broken_data_fails():
    with pytest.raises(bands.BandError):
        bands.best_band({}, LOW, HIGH)
    with pytest.raises(bands.BandError):
        bands.best_band({0: [2.5e9]}, LOW, HIGH)
    with pytest.raises(bands.BandError):
        bands.best_band({0: [2.5e9, 0.0]}, LOW, HIGH)
