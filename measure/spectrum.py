import math

import numpy as np


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or samples.size % 2:
        raise ValueError(f"record of {samples.size} samples, need an even count "
                         "of at least 8")
    if not np.isfinite(samples).all():
        raise ValueError("record holds a sample that is not finite")

    # one-sided mean-square power per bin, so the Nyquist bin is not doubled
    power = np.abs(np.fft.rfft(samples) / samples.size) ** 2
    power[1:-1] *= 2
    return power


def _tone_and_rest(samples, tone_bin):
    power = power_spectrum(samples)
    half = power.size - 1
    if not 1 <= tone_bin < half:
        raise ValueError(f"tone bin {tone_bin} lies outside 1 to {half - 1}")

    rest = power.copy()
    rest[0] = 0.0
    rest[tone_bin] = 0.0
    if power[tone_bin] <= rest.max():
        largest = int(np.argmax(rest))
        raise ValueError(f"bin {largest} is at least as large as the tone bin "
                         f"{tone_bin}")
    if rest.max() == 0.0:
        raise ValueError("record holds nothing but the tone and DC")
    return power[tone_bin], rest


def sfdr_db(samples, tone_bin):
    tone, rest = _tone_and_rest(samples, tone_bin)
    return 10 * math.log10(tone / rest.max())


def sndr_db(samples, tone_bin):
    tone, rest = _tone_and_rest(samples, tone_bin)
    return 10 * math.log10(tone / rest.sum())


def harmonic_bin(order, tone_bin, points):
    folded = (order * tone_bin) % points
    return min(folded, points - folded)


def harmonics_dbc(samples, tone_bin, orders):
    tone, rest = _tone_and_rest(samples, tone_bin)
    points = 2 * (rest.size - 1)
    levels = {}
    for order in orders:
        place = harmonic_bin(order, tone_bin, points)
        if place in (0, tone_bin):
            raise ValueError(f"harmonic {order} of bin {tone_bin} aliases onto "
                             f"bin {place}")
        # an exactly empty bin would print as -inf
        levels[order] = 10 * math.log10(max(rest[place], 1e-30 * tone) / tone)
    return levels


def amplitude(samples, place):
    # peak amplitude of the component in one bin, from the one-sided power
    power = power_spectrum(samples)
    if not 1 <= place < power.size - 1:
        raise ValueError(f"bin {place} lies outside 1 to {power.size - 2}")
    return math.sqrt(2 * power[place])
