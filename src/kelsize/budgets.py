"""Budget figures of a class-AB buffer loop, each a plain function of device-level quantities."""

import math


class BudgetError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BudgetError(f"{name} = {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{name} = {value!r} must be a positive number")


# stability
def pole_hz(conductance, capacitance):
    """Pole (Hz) of a node with the given small-signal conductance (S) and capacitance (F)."""
    _positive(conductance=conductance, capacitance=capacitance)
    return conductance / (2 * math.pi * capacitance)


def unity_gain_hz(a1, gm_out, load):
    """Unity-gain frequency (Hz) of a loop with its dominant pole at the output."""
    _positive(a1=a1, gm_out=gm_out, load=load)
    return a1 * gm_out / (2 * math.pi * load)


def crossing(transfer, low, high, per_decade=100):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain transfer(f) (complex).

    transfer takes an array of frequencies and gives the loop gain at each.
    transfer must be positive real at low frequency; its phase is followed continuously from low
    to the first frequency where |transfer| falls through 1, which must lie below high.
    """
    import numpy

    _positive(low=low, high=high)
    if not low < high:
        raise BudgetError(f"the frequency range {low:g}..{high:g} Hz is empty")
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    frequencies = numpy.logspace(math.log10(low), math.log10(high), count)
    values = numpy.broadcast_to(numpy.asarray(transfer(frequencies), dtype=complex), frequencies.shape)
    if not numpy.all(numpy.isfinite(values)):
        raise BudgetError("the loop gain is not finite over the frequency range")
    if values[0].real <= 0 or abs(values[0].imag) > abs(values[0].real):
        raise BudgetError(f"the loop gain at {low:g} Hz is not positive ({values[0]:.3g})")
    magnitude = numpy.abs(values)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(values)))
    below = numpy.nonzero(magnitude < 1)[0]
    if not len(below):
        raise BudgetError(f"the loop gain stays above 1 up to {high:g} Hz")
    index = int(below[0])
    if index == 0:
        raise BudgetError(f"the loop gain is below 1 already at {low:g} Hz")
    # interpolate in log frequency and log magnitude between the two grid points
    first, second = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = first / (first - second)
    unity = math.exp(math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1]))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return unity, 180.0 + angle


# gain
def gain_db(*stages):
    """Product of stage gains in dB."""
    for index, stage in enumerate(stages):
        _positive(**{f"stage{index + 1}": stage})
    return 20 * math.log10(math.prod(stages))


# speed
def settling_time(times, values, final, band):
    """Time (s) after which values stay inside final +- band, or None if the last value is outside.

    times rise; values are sampled at times.
    """
    _positive(band=band)
    if len(times) != len(values) or len(times) < 2:
        raise BudgetError("settling needs at least two samples, as many times as values")
    outside = [index for index, value in enumerate(values) if not abs(value - final) <= band]
    if not outside:
        return float(times[0])
    last = outside[-1]
    if last == len(values) - 1:
        return None
    # interpolate the last crossing into the band
    before, after = abs(values[last] - final), abs(values[last + 1] - final)
    share = (before - band) / (before - after) if before != after else 0.0
    return float(times[last] + share * (times[last + 1] - times[last]))


def turn_ons(times, currents, threshold):
    """Number of times currents rise through threshold (A)."""
    _positive(threshold=threshold)
    count, above = 0, False
    for value in currents:
        if not math.isfinite(value):
            raise BudgetError(f"current {value!r} is not finite")
        if value > threshold and not above:
            count += 1
        above = value > threshold
    return count


# offset
def pelgrom_sigma(a_vt, w, l, count=1):
    """VT sigma (V) of one device of area w * l * count (um2) with A_VT in V um."""
    _positive(a_vt=a_vt, w=w, l=l, count=count)
    return a_vt / math.sqrt(w * l * count)


def referred_sigma(terms):
    """Input-referred sigma (V) from (pair VT sigma in V, gm of the pair, gm of the input) terms."""
    total = 0.0
    for sigma, gm, gm_input in terms:
        if sigma < 0:
            raise BudgetError(f"sigma = {sigma!r} must not be negative")
        _positive(gm=gm, gm_input=gm_input)
        total += (sigma * gm / gm_input) ** 2
    return math.sqrt(total)


# worst point
def worst(values, sense):
    """The worst (key, value) of a mapping: the largest for sense 'max', the least for 'min'."""
    if sense not in ("max", "min"):
        raise BudgetError(f"sense {sense!r} must be 'max' or 'min'")
    if not values:
        raise BudgetError("no values to pick a worst from")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"value {value!r} at {key} is not a finite number")
    pick = max if sense == "max" else min
    key = pick(values, key=values.__getitem__)
    return key, values[key]


def meets(value, limit, sense):
    """True when value keeps limit: at most limit for 'max', at least for 'min'."""
    if sense == "max":
        return value <= limit
    if sense == "min":
        return value >= limit
    raise BudgetError(f"sense {sense!r} must be 'max' or 'min'")
