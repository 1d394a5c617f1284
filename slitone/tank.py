"""Tank model fit."""
import math

import numpy

from slitone.waveform import MeasurementError

DIVIDE_RATIO = 8
DIVIDE_TOLERANCE = 0.01
CENTRES = numpy.arange(0.0, 2.0001, 0.01)
WIDTHS = numpy.arange(0.05, 1.5001, 0.01)
REFINE_STEPS = 40


def capacitance(frequency, inductance):
    """Return the capacitance that resonates with an inductance at a frequency, in F."""
    if not frequency > 0 or not inductance > 0:
        raise MeasurementError("frequency and inductance must be positive")
    return 1 / (inductance * (2 * math.pi * frequency) ** 2)


def resonance(capacitance, inductance):
    """Return the resonant frequency of an inductance and a capacitance, in Hz."""
    if not capacitance > 0 or not inductance > 0:
        raise MeasurementError("capacitance and inductance must be positive")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def varactor_law(tune, offset, span, centre, width):
    """Return the tank capacitance of the smooth varactor law at one or more tuning voltages."""
    return offset + span / 2 * (1 + numpy.tanh((numpy.asarray(tune, dtype=float) - centre) / width))


def linear_part(tune, capacitances, centre, width):
    """Return offset, span and the squared residual for a fixed centre and width."""
    shape = (1 + numpy.tanh((tune - centre) / width)) / 2
    matrix = numpy.column_stack([numpy.ones_like(tune), shape])
    solution, _, _, _ = numpy.linalg.lstsq(matrix, capacitances, rcond=None)
    residual = capacitances - matrix @ solution
    return solution[0], solution[1], float(residual @ residual)


def fit_varactor(tunes, capacitances):
    """Fit offset + span/2 (1 + tanh((v - centre)/width)) to capacitances against tuning voltage.

    Offset and span are solved exactly for each centre and width, which are searched on a grid
    and then refined, so the fit needs no starting guess.
    """
    tune = numpy.asarray(tunes, dtype=float)
    value = numpy.asarray(capacitances, dtype=float)
    if tune.shape != value.shape or tune.ndim != 1 or tune.size < 5:
        raise MeasurementError("the varactor fit needs at least 5 tuning points with one capacitance each")
    if not numpy.all(numpy.isfinite(tune)) or not numpy.all(numpy.isfinite(value)) or numpy.any(value <= 0):
        raise MeasurementError("the varactor fit got a value that is not a positive number")
    if numpy.unique(tune).size != tune.size:
        raise MeasurementError("the varactor fit got the same tuning voltage twice")

    # Search the grid in scaled units, so that the residual is not swamped by picofarads
    scale = float(value.mean())
    scaled = value / scale
    best = min(((linear_part(tune, scaled, c, w)[2], c, w) for c in CENTRES for w in WIDTHS))
    _, centre, width = best

    # Refine centre and width by halving the step about the best point
    step = [CENTRES[1] - CENTRES[0], WIDTHS[1] - WIDTHS[0]]
    for _ in range(REFINE_STEPS):
        trials = [(centre + i * step[0], width + j * step[1]) for i in (-1, 0, 1) for j in (-1, 0, 1)]
        trials = [(c, w) for c, w in trials if w > 0]
        residual, centre, width = min((linear_part(tune, scaled, c, w)[2], c, w) for c, w in trials)
        step = [s / 2 for s in step]
    offset, span, _ = linear_part(tune, scaled, centre, width)
    return {"offset": offset * scale, "span": span * scale, "centre": centre, "width": width}


def between(low, high, point):
    """Return the straight-line value at point between (x, y) pairs low and high."""
    (x0, y0), (x1, y1) = low, high
    if x1 == x0:
        raise MeasurementError("two supply runs at the same voltage")
    return y0 + (y1 - y0) * (point - x0) / (x1 - x0)


def divide_ratio(tank_cycles, divided_cycles):
    """Return tank cycles over div8 cycles in the same span, after checking that it is 8."""
    if not tank_cycles > 0 or not divided_cycles > 0:
        raise MeasurementError("the tank or div8 did not run, so there is no divide ratio")
    ratio = tank_cycles / divided_cycles
    if abs(ratio - DIVIDE_RATIO) > DIVIDE_TOLERANCE:
        raise MeasurementError(f"the divider divides by {ratio:.4f}, not by {DIVIDE_RATIO}")
    return ratio


def fit(inductance, supply, curve, band, supply_ends):
    """Return the frequency parameters of the model.

    curve maps tuning voltage to frequency at code 1 and the corner's supply. band is the
    tuning voltage of the band and supply runs, which must be one of the curve's. supply_ends
    maps supply voltage to frequency at code 0 and that tuning voltage.
    """
    if len(curve) < 5:
        raise MeasurementError("the tuning curve needs at least 5 points")
    if band not in curve:
        raise MeasurementError(f"the band runs at {band} V have no code 1 point to step from")
    if len(supply_ends) != 2:
        raise MeasurementError("the supply term needs exactly two supply runs")
    (low, f_low), (high, f_high) = sorted(supply_ends.items())
    if not low <= supply <= high:
        raise MeasurementError(f"the corner's supply {supply} V lies outside the supply runs")

    # Take code 0 at the corner's supply between the two supply runs
    code0 = between((low, f_low), (high, f_high), supply)
    pushing = (f_high - f_low) / (high - low) / code0
    step = capacitance(curve[band], inductance) - capacitance(code0, inductance)
    if not step > 0:
        raise MeasurementError("code 1 does not run below code 0, so there is no band step")

    # Fit the varactor law to the code 1 curve
    tunes = sorted(curve)
    law = fit_varactor(tunes, [capacitance(curve[v], inductance) for v in tunes])
    return {
        "inductance": inductance,
        "base_capacitance": law["offset"] - step,
        "band_step": step,
        "varactor_span": law["span"],
        "varactor_centre": law["centre"],
        "varactor_width": law["width"],
        "supply_reference": supply,
        "supply_pushing": pushing,
    }


def model_frequency(parameters, supply, tune, code):
    """Return the model's frequency, as model/slitone.sv computes it, in Hz."""
    high, low = code >> 1 & 1, code & 1
    total = (parameters["base_capacitance"] + parameters["band_step"] * (2 * high + low)
             + varactor_law(tune, 0.0, parameters["varactor_span"], parameters["varactor_centre"],
                            parameters["varactor_width"]))
    pushing = 1 + parameters["supply_pushing"] * (supply - parameters["supply_reference"])
    return pushing * resonance(float(total), parameters["inductance"])


def error_pct(model, transistors):
    """Return the model's frequency error against the transistors, in absolute percent."""
    if not model > 0 or not transistors > 0:
        raise MeasurementError("a frequency to compare is not positive")
    return abs(model - transistors) / transistors * 100


def write_parameters(path, parameters):
    """Write plain name and value lines for the model's +params file."""
    lines = []
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"parameter {name} is not a finite number")
        lines.append(f"{name} {value:.9e}\n")
    path.write_text("".join(lines))
