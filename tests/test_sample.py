"""Tests of the sampling bench's distortion measurement."""
import math
from pathlib import Path

import numpy as np
import pytest

from benches import sample

CASES = Path(__file__).parent / "cases"
COUNT, CYCLES, AMPLITUDE = 64, 31, 0.4456


def record(levels_dbc, count=COUNT, cycles=CYCLES):
    """A sampled tone whose harmonic h sits at levels_dbc[h], each with its own phase."""
    phase = 2 * np.pi * cycles * np.arange(count) / count
    values = AMPLITUDE * np.sin(phase)
    for h, level in levels_dbc.items():
        values += AMPLITUDE * 10 ** (level / 20) * np.sin(h * phase + 0.3 * h)
    return values


def expected_thd(levels_dbc):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_dbc.values()))


def test_known_harmonics_give_their_thd():
    levels = {2: -80.0, 3: -70.0, 5: -76.0, 9: -85.0}
    thd_db, sfdr_db, amplitude = sample.distortion(record(levels), CYCLES)
    print(f"thd {thd_db:.3f} dB, expected {expected_thd(levels):.3f} dB")
    assert thd_db == pytest.approx(expected_thd(levels), abs=0.1)
    assert sfdr_db == pytest.approx(70.0, abs=0.1)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-3)


def test_each_harmonic_read_in_its_folded_bin():
    # near fs/2 the third harmonic of 31 cycles in 64 lands in bin 29, the second in bin 2
    assert sample.folded_bin(3, CYCLES, COUNT) == 29
    assert sample.folded_bin(2, CYCLES, COUNT) == 2
    levels = {2: -81.0, 3: -69.0, 4: -90.0, 5: -75.0, 7: -84.0}
    found = sample.harmonic_levels(record(levels), CYCLES)
    for h, level in levels.items():
        assert found[h] == pytest.approx(level, abs=0.1), h


def test_doubled_harmonic_moves_thd_beyond_tolerance():
    levels = {3: -70.0, 5: -76.0}
    doubled = {3: -70.0 + 20 * math.log10(2), 5: -76.0}
    thd_db = sample.distortion(record(doubled), CYCLES)[0]
    assert thd_db == pytest.approx(expected_thd(doubled), abs=0.1)
    assert abs(thd_db - expected_thd(levels)) > 4


def test_tone_outside_the_harmonic_bins_is_not_distortion():
    phase = 2 * np.pi * np.arange(COUNT) / COUNT
    values = record({3: -70.0}) + AMPLITUDE * 10 ** (-60 / 20) * np.sin(30 * phase)
    thd_db, sfdr_db, _ = sample.distortion(values, CYCLES)
    assert thd_db == pytest.approx(-70.0, abs=0.1)
    assert sfdr_db == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("high, low", [(2, 3), (3, 2)])
def test_sfdr_takes_the_larger_spur_in_either_order(high, low):
    values = record({high: -65.0, low: -72.0})
    assert sample.distortion(values, CYCLES)[1] == pytest.approx(65.0, abs=0.1)


def test_wrong_cycle_count_is_refused_or_shows():
    values = record({3: -70.0})
    with pytest.raises(sample.SampleError):
        sample.distortion(values, 32)          # not coherent with 64
    _, sfdr_db, amplitude = sample.distortion(values, 29)   # bin 29 holds the third harmonic
    assert sfdr_db < -60
    assert amplitude < 0.01 * AMPLITUDE


@pytest.mark.parametrize("values", [np.zeros(COUNT), np.full(8, 0.1),
                                    np.r_[record({}), np.nan][1:]])
def test_bad_records_are_refused(values):
    with pytest.raises(sample.SampleError):
        sample.distortion(values, CYCLES)


def test_file_round_trip_and_main(tmp_path, capsys):
    levels = {3: -70.0, 5: -76.0}
    path = tmp_path / "sample.txt"
    path.write_text(f"cycles {CYCLES} samples {COUNT}\n"
                    + "".join(f"{v:.12e}\n" for v in record(levels)))
    assert sample.main(["sample.py", str(path)]) == 0
    out = capsys.readouterr().out
    thd = float(out.split("thd_db = ")[1].split()[0])
    assert thd == pytest.approx(expected_thd(levels), abs=0.1)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(sample.SampleError):
        sample.read_samples(tmp_path / "missing.txt")
    with pytest.raises(sample.SampleError):
        sample.read_samples(CASES / "sample_garbled.txt")
    short = tmp_path / "short.txt"
    short.write_text(f"cycles {CYCLES} samples {COUNT}\n"
                     + "".join(f"{v:.12e}\n" for v in record({})[:COUNT - 1]))
    with pytest.raises(sample.SampleError):
        sample.read_samples(short)
    headless = tmp_path / "headless.txt"
    headless.write_text("0.1\n0.2\n")
    with pytest.raises(sample.SampleError):
        sample.read_samples(headless)
    assert sample.main(["sample.py", str(tmp_path / "missing.txt")]) != 0
    assert sample.main(["sample.py", str(CASES / "sample_garbled.txt")]) != 0
