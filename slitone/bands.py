"""Band choice for the lock range."""


class BandError(ValueError):
    """Band data that cannot give a lock range."""


def lock_margin(frequencies, low, high):
    """Return how far a band's span reaches past both ends of the target, in Hz."""
    return min(max(frequencies) - high, low - min(frequencies))


def best_band(bands, low, high):
    """Return the code whose span covers low to high with most margin, and that span.

    bands maps a code to the frequencies measured across the tuning range.
    """
    if not bands:
        raise BandError("no band was measured")
    for code, frequencies in bands.items():
        if len(frequencies) < 2:
            raise BandError(f"band {code} has fewer than two tuning points")
        if any(not f > 0 for f in frequencies):
            raise BandError(f"band {code} holds a frequency that is not positive")
    code = max(sorted(bands), key=lambda c: lock_margin(bands[c], low, high))
    return code, min(bands[code]), max(bands[code])
