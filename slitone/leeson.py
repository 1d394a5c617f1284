"""Leeson phase-noise estimate."""
import math

BOLTZMANN = 1.380649e-23


def carrier_power(swing_vpp, tank_resistance):
    """Return the power a differential swing delivers into the tank resistance, in W."""
    if swing_vpp <= 0 or tank_resistance <= 0:
        raise ValueError("swing and tank resistance must be positive")
    return (swing_vpp / 2) ** 2 / (2 * tank_resistance)


def noise_factor(tank_noise_density, tank_resistance, temperature):
    """Return the total tank noise current power over that of the tank resistance alone."""
    if tank_noise_density <= 0 or tank_resistance <= 0:
        raise ValueError("noise density and tank resistance must be positive")
    return tank_noise_density ** 2 / (4 * BOLTZMANN * temperature / tank_resistance)


def leeson_ratio(f0, offset, loaded_q, factor, power, temperature, flicker_corner=0.0):
    """Return the single-sideband noise to carrier ratio at an offset, as a power ratio."""
    for name, value in (("f0", f0), ("offset", offset), ("loaded Q", loaded_q),
                        ("noise factor", factor), ("power", power), ("temperature", temperature)):
        if not value > 0:
            raise ValueError(f"{name} must be positive")
    if flicker_corner < 0:
        raise ValueError("flicker corner must not be negative")
    thermal = 2 * factor * BOLTZMANN * temperature / power
    resonator = 1 + (f0 / (2 * loaded_q * offset)) ** 2
    return thermal * resonator * (1 + flicker_corner / offset)


def modulation_ratio(sensitivity, voltage_density, offset):
    """Return the sideband ratio that a noise voltage on a tuning node gives by frequency modulation."""
    if offset <= 0:
        raise ValueError("offset must be positive")
    deviation = abs(sensitivity) * abs(voltage_density)
    return (deviation / offset) ** 2 / 2


def dbc(ratio):
    """Return a power ratio in dB."""
    if not ratio > 0:
        raise ValueError("a ratio must be positive")
    return 10 * math.log10(ratio)


def tank_from_impedance(frequencies, real, imaginary):
    """Return the peak frequency, peak resistance and phase-slope Q of a tank impedance sweep."""
    if not len(frequencies) == len(real) == len(imaginary) or len(frequencies) < 5:
        raise ValueError("an impedance sweep needs at least 5 equal-length points")
    magnitude = [math.hypot(r, x) for r, x in zip(real, imaginary)]
    peak = max(range(len(magnitude)), key=magnitude.__getitem__)
    if peak in (0, len(magnitude) - 1):
        raise ValueError("the impedance peak lies at the edge of the sweep")
    phase = [math.atan2(x, r) for r, x in zip(real, imaginary)]
    slope = (phase[peak + 1] - phase[peak - 1]) / (frequencies[peak + 1] - frequencies[peak - 1])
    return frequencies[peak], magnitude[peak], frequencies[peak] / 2 * abs(slope)
