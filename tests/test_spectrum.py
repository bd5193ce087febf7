"""SNDR and SFDR of coherent records with known answers."""
import math

import numpy as np
import pytest

from model import spectrum

N = 1 << 14
CYCLES = N // 2 - 5           # odd, coherent, near fs/2
SPUR = 1001


def tone(peak=1.0, cycles=CYCLES, n=N, phase=0.3):
    return peak * np.sin(2 * np.pi * cycles * np.arange(n) / n + phase)


def test_sine_with_gaussian_noise_gives_its_sndr():
    rng = np.random.default_rng(7)
    sigma = 1e-3
    values = tone() + rng.normal(0, sigma, N)
    want = 10 * math.log10(0.5 / sigma ** 2)
    print(f"sndr {spectrum.sndr_db(values, CYCLES):.3f} dB, expected {want:.3f} dB")
    assert spectrum.sndr_db(values, CYCLES) == pytest.approx(want, abs=0.1)


def test_sine_with_one_harmonic_gives_exact_sndr_and_sfdr():
    values = tone() + tone(0.01, SPUR)
    assert spectrum.sndr_db(values, CYCLES) == pytest.approx(40.0, abs=1e-6)
    assert spectrum.sfdr_db(values, CYCLES) == pytest.approx(40.0, abs=1e-6)
    assert spectrum.amplitude(values, CYCLES) == pytest.approx(1.0, rel=1e-9)


def test_halved_noise_or_doubled_tone_moves_sndr_by_6_db():
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-3, N)
    base = spectrum.sndr_db(tone() + noise, CYCLES)
    assert spectrum.sndr_db(tone(2.0) + noise, CYCLES) == pytest.approx(base + 6.02, abs=0.01)
    assert spectrum.sndr_db(tone() + noise / 2, CYCLES) == pytest.approx(base + 6.02, abs=0.01)


def test_tone_in_another_bin_is_not_the_signal():
    values = tone() + np.random.default_rng(1).normal(0, 1e-3, N)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(values, CYCLES + 1)          # even count: not coherent
    assert spectrum.sndr_db(values, CYCLES - 2) < 0
    assert spectrum.sfdr_db(values, CYCLES - 2) < 0


def test_dc_offset_is_not_noise():
    values = tone() + np.random.default_rng(2).normal(0, 1e-3, N)
    assert spectrum.sndr_db(values + 0.3, CYCLES) == pytest.approx(
        spectrum.sndr_db(values, CYCLES), abs=1e-9)


@pytest.mark.parametrize("values, cycles", [
    ([], 1), (np.ones(10), 3), (["x"] * 1024, 31),
    (np.where(np.arange(N) == 5, np.nan, tone()), CYCLES), (tone(), 0), (tone(), N // 2 + 1),
    (tone(n=1024, cycles=32), 32), (np.zeros(1024), 31), (tone(n=1024, cycles=31), 31.0),
    (np.stack([tone(n=1024, cycles=31)] * 2), 31)])
def test_garbled_or_missing_record_fails(values, cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(values, cycles)


def test_pure_tone_has_no_noise_to_measure():
    values = np.sin(2 * np.pi * 31 * np.arange(1024) / 1024)
    power = spectrum.power_bins(values, 31)
    assert power[1:].sum() - power[31] < 1e-20 * power[31]
