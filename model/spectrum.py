"""SNDR and SFDR of a coherent single-tone record."""
import math

import numpy as np


class SpectrumError(ValueError):
    pass


def check_record(values, cycles):
    """The record as a float array, refused unless it is a coherent tone record."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record holds a value that is not a number") from None
    if values.ndim != 1 or values.size < 64:
        raise SpectrumError(f"{values.size} samples: a record needs at least 64")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a sample is not a finite number")
    count = values.size
    if not (isinstance(cycles, (int, np.integer)) and 0 < cycles < count / 2):
        raise SpectrumError(f"{cycles} cycles in {count} samples lies outside (0, fs/2)")
    if math.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} samples is not coherent (common factor)")
    return values


def power_bins(values, cycles):
    """Power of each bin from DC to fs/2 of the mean-free record (rectangular window)."""
    values = check_record(values, cycles)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    if power[cycles] <= 0:
        raise SpectrumError("the record holds no tone")
    return power


def sndr_db(values, cycles):
    """Tone power over everything else but DC, in dB."""
    power = power_bins(values, cycles)
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        raise SpectrumError("the record holds no noise or distortion")
    return 10 * math.log10(power[cycles] / rest)


def sfdr_db(values, cycles):
    """Tone power over the largest other bin but DC, in dB."""
    power = power_bins(values, cycles)
    spurs = np.delete(power, [0, cycles])
    return 10 * math.log10(power[cycles] / max(spurs.max(), 1e-300))


def amplitude(values, cycles):
    """Peak amplitude of the tone."""
    power = power_bins(values, cycles)
    return 2 * math.sqrt(power[cycles]) / len(values)
