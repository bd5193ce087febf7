"""Sampling bench distortion."""
import math
import os
import sys
from pathlib import Path

import numpy as np

HARMONICS = range(2, 10)


class SampleError(RuntimeError):
    pass


def read_samples(path):
    """(cycles, values) from the file that benches/sample.sp writes."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no sample file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 4 or lines[0][0] != "cycles" or lines[0][2] != "samples":
        raise SampleError(f"{path}: the first line is not 'cycles M samples N'")
    try:
        cycles, count = int(lines[0][1]), int(lines[0][3])
        values = np.array([float(line[0]) for line in lines[1:] if len(line) == 1])
    except ValueError as err:
        raise SampleError(f"{path}: {err}") from None
    if len(values) != len(lines) - 1:
        raise SampleError(f"{path}: a sample line holds more than one number")
    if len(values) != count:
        raise SampleError(f"{path}: {len(values)} samples, {count} expected")
    return cycles, values


def folded_bin(harmonic, cycles, count):
    """The bin that a harmonic of a coherent tone lands in after sampling."""
    position = harmonic * cycles % count
    return min(position, count - position)


def _spectrum(values, cycles):
    """Power in each bin of a checked coherent record, and the bins of harmonics 2 to 9."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 16:
        raise SampleError(f"{count} samples: too few for a spectrum")
    if not np.all(np.isfinite(values)):
        raise SampleError("a sample is not a finite number")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise SampleError(f"{cycles} cycles in {count} samples is not a coherent record")
    bins = {h: folded_bin(h, cycles, count) for h in HARMONICS}
    if 0 in bins.values() or cycles in bins.values() or len(set(bins.values())) != len(bins):
        raise SampleError(f"harmonics of {cycles} cycles in {count} samples share a bin")
    power = np.abs(np.fft.rfft(values)) ** 2
    if power[cycles] <= 0:
        raise SampleError("the record holds no tone")
    return power, bins


def harmonic_levels(values, cycles):
    """Each harmonic (2 to 9) in dBc, read in the bin it folds into."""
    power, bins = _spectrum(values, cycles)
    return {h: 10 * math.log10(max(power[b], 1e-300) / power[cycles]) for h, b in bins.items()}


def distortion(values, cycles):
    """(thd_db, sfdr_db, amplitude) of a coherent record holding `cycles` periods of one tone.

    THD sums harmonics 2 to 9; SFDR is the tone over the largest other bin but DC.
    """
    power, bins = _spectrum(values, cycles)
    tone = power[cycles]
    harmonic = sum(power[b] for b in bins.values())
    spurs = np.delete(power, [0, cycles])
    thd_db = 10 * math.log10(max(harmonic, 1e-300) / tone)
    sfdr_db = 10 * math.log10(tone / max(spurs.max(), 1e-300))
    amplitude = 2 * math.sqrt(tone) / len(values)
    return thd_db, sfdr_db, amplitude


def main(argv):
    path = argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "sample.txt"
    print(f"sample: reading {path}")
    try:
        cycles, values = read_samples(path)
        thd_db, sfdr_db, amplitude = distortion(values, cycles)
    except SampleError as err:
        print(f"sample: {err}", file=sys.stderr)
        return 1
    print(f"sample: {len(values)} samples, {cycles} cycles")
    print(f"amplitude_v = {amplitude:.5f}")
    print(f"thd_db = {thd_db:.2f}")
    print(f"sfdr_db = {sfdr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
