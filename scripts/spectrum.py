#!/usr/bin/env python3
# SNDR of a coherent tone

import sys

import numpy


def read_samples(path):
    """Samples of a file, one number a line."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")
    samples = []
    for number, line in enumerate(lines, 1):
        try:
            value = float(line)
        except ValueError:
            raise ValueError(f"{path}, line {number}: '{line}' is not a number")
        if not numpy.isfinite(value):
            raise ValueError(f"{path}, line {number}: '{line}' is not finite")
        samples.append(value)
    return numpy.array(samples)


def sndr_db(samples, cycles):
    """SNDR over the whole Nyquist band, the tone in one bin, DC left out."""
    count = len(samples)
    if count < 16 or count % 2:
        raise ValueError(f"{count} samples: an even count of at least 16 is needed")
    if not 0 < cycles < count // 2:
        raise ValueError(f"{cycles} cycles do not fit below Nyquist in {count} samples")
    spectrum = numpy.abs(numpy.fft.rfft(samples - numpy.mean(samples))) ** 2

    # Count each bin below Nyquist twice, as its negative frequency folds onto it
    spectrum[1:count // 2] *= 2
    spectrum[0] = 0.0
    signal = spectrum[cycles]
    rest = numpy.sum(spectrum) - signal

    # A word that never moves has no tone, and its SNDR is far below any limit
    floor = 1e-30 * max(numpy.sum(spectrum), 1e-30)
    return 10 * numpy.log10(max(signal, floor) / max(rest, floor))


def main(arguments):
    if len(arguments) != 2:
        print("usage: spectrum.py SAMPLES CYCLES", file=sys.stderr)
        return 2
    path, cycles = arguments
    try:
        samples = read_samples(path)
        if not cycles.isdigit():
            raise ValueError(f"'{cycles}' is not a count of cycles")
        print(f"sndr_db = {sndr_db(samples, int(cycles)):.4f}")
    except ValueError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
