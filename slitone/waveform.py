"""Waveform measurements from crossings."""
import pathlib

import numpy


class MeasurementError(ValueError):
    """A waveform that cannot give the asked figure."""


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With no names, every column is returned.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    header = lines[0].split()
    names = header[1:] if names is None else names
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    try:
        data = numpy.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has ragged rows")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in [header[0], *names]}


def check_trace(time, value):
    """Return the trace as arrays after checking that it can be measured."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 4:
        raise MeasurementError("a trace needs equal time and value arrays of at least 4 points")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(value)):
        raise MeasurementError("a trace holds a value that is not finite")
    step = numpy.diff(time)
    if numpy.any(step < 0):
        raise MeasurementError("time must not fall from point to point")

    # Drop the repeated time points that ngspice writes at some breakpoints
    keep = numpy.concatenate(([True], step > 0))
    return time[keep], value[keep]


def rising_crossings(time, value, level=0.0):
    """Return the interpolated times at which the trace rises through level."""
    time, value = check_trace(time, value)
    above = value > level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_crossings(time, value, level=0.0):
    """Return the interpolated times at which the trace falls through level."""
    time, value = check_trace(time, value)
    return rising_crossings(time, -value, -level)


def pulse_span(time, value, level):
    """Return the start and end of the one pulse above level in a trace."""
    rises = rising_crossings(time, value, level)
    falls = falling_crossings(time, value, level)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasurementError(f"{rises.size} rises and {falls.size} falls, not one whole pulse")
    return float(rises[0]), float(falls[0])


def window(time, value, start, stop):
    """Return the part of a trace between start and stop."""
    time, value = check_trace(time, value)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the trace")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


def frequency(time, value, start, stop, level=0.0):
    """Return the frequency from rising crossings within a window, in Hz."""
    edges = rising_crossings(*window(time, value, start, stop), level)
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising crossings between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_swings(time, value, level=0.0):
    """Return the middle time and peak-to-peak value of each whole cycle."""
    time, value = check_trace(time, value)
    edges = rising_crossings(time, value, level)
    if edges.size < 2:
        raise MeasurementError("fewer than two rising crossings, so no whole cycle")
    middles, swings = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        if numpy.count_nonzero(inside) < 2:
            raise MeasurementError("a cycle holds fewer than two points, so the step is too coarse")
        middles.append(0.5 * (first + last))
        swings.append(value[inside].max() - value[inside].min())
    return numpy.array(middles), numpy.array(swings)


def peak_to_peak(time, value, start, stop):
    """Return the largest minus the smallest value within a window."""
    _, inside = window(time, value, start, stop)
    return float(inside.max() - inside.min())


def swing(time, value, start, stop, level=0.0):
    """Return the mean peak-to-peak value of the whole cycles within a window."""
    return float(cycle_swings(*window(time, value, start, stop), level)[1].mean())


def modulation(time, value, start, stop, level=0.0):
    """Return the depth of the per-cycle swing's modulation within a window, as a fraction.

    The depth is (largest - smallest) / (largest + smallest) of the whole cycles' swings, the
    modulation index of an envelope that moves between the two.
    """
    swings = cycle_swings(*window(time, value, start, stop), level)[1]
    if swings.size < 2 or not swings.max() > 0:
        raise MeasurementError(f"fewer than two swinging cycles between {start:g} and {stop:g} s")
    return float((swings.max() - swings.min()) / (swings.max() + swings.min()))


def settle_time(time, value, start, final_start, fraction=0.9, level=0.0):
    """Return the time from start until every later cycle swings above fraction of the final swing."""
    time, value = check_trace(time, value)
    return settle_to(time, value, start, swing(time, value, final_start, time[-1], level), fraction, level)


def settle_to(time, value, start, final, fraction=0.9, level=0.0):
    """Return the time from start until every later cycle swings above fraction of a given final swing."""
    if not final > 0:
        raise MeasurementError(f"a final swing of {final:g} gives no settling threshold")
    middles, swings = cycle_swings(time, value, level)
    low = numpy.nonzero(swings < fraction * final)[0]
    if low.size == 0:
        return float(max(middles[0], start) - start)
    if low[-1] + 1 >= middles.size:
        raise MeasurementError("the swing never stays above its settling threshold")
    return float(middles[low[-1] + 1] - start)
