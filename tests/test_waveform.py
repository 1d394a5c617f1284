"""Crossing, swing and settling measurements."""
import math

import numpy
import pytest

from slitone import waveform

STEP = 2e-12


def sine(frequency, amplitude, duration, phase=0.0):
    time = numpy.arange(0, duration + STEP / 2, STEP)
    return time, amplitude * numpy.sin(2 * math.pi * frequency * time + phase)


def test_frequency_of_known_sine():
    time, value = sine(2.5e9, 0.6, 20e-9, 0.3)
    assert waveform.frequency(time, value, 2e-9, 20e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_tells_half_and_double():
    time, value = sine(1.25e9, 0.6, 20e-9)
    assert waveform.frequency(time, value, 2e-9, 20e-9) == pytest.approx(1.25e9, rel=1e-4)
    time, value = sine(5e9, 0.6, 20e-9)
    assert waveform.frequency(time, value, 2e-9, 20e-9) == pytest.approx(5e9, rel=1e-4)


def test_rising_crossings_not_falling():
    time, value = sine(1e9, 1.0, 5e-9, 0.1)
    offset = 0.1 / (2 * math.pi) * 1e-9
    rising = waveform.rising_crossings(time, value)
    falling = waveform.rising_crossings(time, -value)
    assert rising == pytest.approx([k * 1e-9 - offset for k in range(1, 6)], abs=1e-14)
    assert falling == pytest.approx([(k + 0.5) * 1e-9 - offset for k in range(5)], abs=1e-14)


def test_swing_of_known_sine():
    time, value = sine(2.5e9, 0.6, 10e-9)
    assert waveform.swing(time, value, 1e-9, 10e-9) == pytest.approx(1.2, rel=2e-3)


def test_modulation_of_a_known_envelope():
    # A 2.5 GHz tone whose envelope moves 30% each way at 160 MHz, and the same moving 15%
    time = numpy.arange(0, 60e-9 + STEP / 2, STEP)
    for depth in (0.3, 0.15):
        envelope = 0.8 * (1 + depth * numpy.sin(2 * math.pi * 160e6 * time))
        value = envelope * numpy.sin(2 * math.pi * 2.5e9 * time)
        assert waveform.modulation(time, value, 10e-9, 60e-9) == pytest.approx(depth, abs=0.01)


def test_modulation_of_a_steady_tone_is_nil():
    time, value = sine(2.5e9, 0.6, 30e-9)
    assert waveform.modulation(time, value, 5e-9, 30e-9) == pytest.approx(0.0, abs=1e-3)


def test_modulation_needs_whole_cycles_inside_the_trace():
    time, value = sine(2.5e9, 0.6, 30e-9)
    with pytest.raises(waveform.MeasurementError):
        waveform.modulation(time, value, 20e-9, 40e-9)
    with pytest.raises(waveform.MeasurementError):
        waveform.modulation(time, 0 * value + 0.1, 5e-9, 30e-9)


def test_settle_time_of_rising_envelope():
    time = numpy.arange(0, 100e-9, STEP)
    start, tau = 10e-9, 5e-9
    envelope = numpy.where(time > start, 1 - numpy.exp(-(time - start) / tau), 0)
    value = 0.5 * envelope * numpy.sin(2 * math.pi * 2.5e9 * time)
    expected = tau * math.log(10)
    measured = waveform.settle_time(time, value, start, 80e-9)
    assert measured == pytest.approx(expected, abs=0.5e-9)


def test_settle_time_counts_a_late_dip():
    time, value = sine(2.5e9, 0.5, 100e-9)
    value = numpy.where((time > 60e-9) & (time < 62e-9), 0.2 * value, value)
    assert waveform.settle_time(time, value, 0.0, 80e-9) == pytest.approx(62e-9, abs=0.5e-9)


def test_settle_fails_when_it_never_settles():
    time = numpy.arange(0, 50e-9, STEP)
    value = numpy.sin(2 * math.pi * 2.5e9 * time) * numpy.where(time < 49.5e-9, 0.1, 1.0)
    with pytest.raises(waveform.MeasurementError):
        waveform.settle_time(time, value, 0.0, 49.7e-9)


def test_settle_to_a_given_final_swing():
    # A sine that settles to 1.0 Vpp is judged against a steady 1.2 Vpp, so its 0.9 of 1.2 comes later
    time = numpy.arange(0, 100e-9, STEP)
    value = 0.5 * (1 - numpy.exp(-time / 5e-9)) * numpy.sin(2 * math.pi * 2.5e9 * time)
    assert waveform.settle_to(time, value, 0.0, 1.0) == pytest.approx(5e-9 * math.log(10), abs=0.5e-9)
    with pytest.raises(waveform.MeasurementError):
        waveform.settle_to(time, value, 0.0, 1.2)
    with pytest.raises(waveform.MeasurementError):
        waveform.settle_to(time, value, 0.0, 0.0)


def test_too_few_crossings_fail():
    time, value = sine(1e8, 1.0, 10e-9)
    with pytest.raises(waveform.MeasurementError):
        waveform.frequency(time, value, 0, 10e-9)


def test_flat_trace_fails():
    time = numpy.arange(0, 10e-9, STEP)
    with pytest.raises(waveform.MeasurementError):
        waveform.swing(time, numpy.zeros_like(time), 0, 10e-9)


def test_not_finite_trace_fails():
    time, value = sine(2.5e9, 0.6, 10e-9)
    value[100] = math.nan
    with pytest.raises(waveform.MeasurementError):
        waveform.frequency(time, value, 0, 10e-9)


def test_window_outside_trace_fails():
    time, value = sine(2.5e9, 0.6, 10e-9)
    with pytest.raises(waveform.MeasurementError):
        waveform.frequency(time, value, 5e-9, 20e-9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n")
    data = waveform.read_wrdata(path, ["v(b)"])
    assert list(data["v(b)"]) == [2, 4, 6]
    assert list(data["time"]) == [0, 1e-12, 2e-12]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(waveform.MeasurementError):
        waveform.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 x\n 2e-12 3\n")
    with pytest.raises(waveform.MeasurementError):
        waveform.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    with pytest.raises(waveform.MeasurementError):
        waveform.read_wrdata(path, ["v(b)"])


def test_repeated_time_points_are_dropped():
    time, value = sine(2.5e9, 0.6, 10e-9)
    time = numpy.insert(time, 1000, time[1000])
    value = numpy.insert(value, 1000, value[1000])
    assert waveform.frequency(time, value, 1e-9, 10e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_falling_time_fails():
    time, value = sine(2.5e9, 0.6, 10e-9)
    time[1000] = time[998]
    with pytest.raises(waveform.MeasurementError):
        waveform.frequency(time, value, 1e-9, 10e-9)


def pulse(start, stop, end=400e-9, step=10e-12):
    time = numpy.arange(0, end + step / 2, step)
    return time, 1.8 * ((time > start) & (time < stop))


def test_pulse_span_of_known_pulse():
    time, value = pulse(60e-9, 316e-9)
    start, stop = waveform.pulse_span(time, value, 0.9)
    assert start == pytest.approx(60e-9, abs=20e-12)
    assert stop == pytest.approx(316e-9, abs=20e-12)


def test_pulse_span_needs_one_pulse():
    time, value = pulse(60e-9, 316e-9)
    with pytest.raises(waveform.MeasurementError):
        waveform.pulse_span(time, 0 * value, 0.9)
    twice = numpy.maximum(value, pulse(330e-9, 350e-9)[1])
    with pytest.raises(waveform.MeasurementError):
        waveform.pulse_span(time, twice, 0.9)
    with pytest.raises(waveform.MeasurementError):
        waveform.pulse_span(time, 1.8 - value, 0.9)
