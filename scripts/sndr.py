#!/usr/bin/env python3
"""SNDR in the signal band of a coherent tone, from a record of output codes (0 to 7, one a clock)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

LEVELS = 7
SAMPLES = 16384
TONE_BIN = 53     # 20.703 kHz at 6.4 MHz
BAND_BIN = 256    # 100 kHz
SIGNAL_HALF_WIDTH = 2
CODES = {str(code) for code in range(LEVELS + 1)}


class RecordError(Exception):
    pass


def read_record(path, samples=SAMPLES, levels=False):
    """Output levels v = (2c - 7)/7 of a code record, or the levels themselves with levels=True."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(lines, start=1):
        word = line.strip()
        if levels:
            try:
                value = float(word)
            except ValueError:
                raise RecordError(f"{path}:{number}: {word!r} is not a level") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {word!r} is not a finite level")
        else:
            if word not in CODES:
                raise RecordError(f"{path}:{number}: {word!r} is not a code from 0 to {LEVELS}")
            value = (2 * int(word) - LEVELS) / LEVELS
        values.append(value)
    if len(values) != samples:
        raise RecordError(f"{path}: {len(values)} samples, expected {samples}")
    return np.array(values)


def hann(samples):
    # Periodic window, so a coherent tone leaks into its two neighbouring bins and no further.
    return 0.5 * (1.0 - np.cos(2.0 * np.pi * np.arange(samples) / samples))


def sndr_db(levels, tone_bin=TONE_BIN, band_bin=BAND_BIN):
    """Signal in tone_bin +-2 against every other bin from 2 to band_bin."""
    levels = np.asarray(levels, dtype=float)
    signal_bins = range(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    if signal_bins.start < 3 or signal_bins.stop > band_bin or 2 * band_bin >= len(levels):
        raise RecordError(f"tone bin {tone_bin} does not fit inside bins 2 to {band_bin}")
    power = np.abs(np.fft.rfft(levels * hann(len(levels)))) ** 2
    band = power[2:band_bin + 1]
    peak = 2 + int(np.argmax(band))
    if peak not in signal_bins:
        raise RecordError(f"largest in-band bin is {peak}, not the tone's bin {tone_bin}")
    signal = power[signal_bins.start:signal_bins.stop].sum()
    noise = band.sum() - signal
    if noise <= 0.0:
        raise RecordError("no noise in the band")
    return 10.0 * math.log10(signal / noise)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="one code a line, or one level a line with --levels")
    parser.add_argument("--levels", action="store_true", help="the record holds levels in units of full scale")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN)
    parser.add_argument("--band-bin", type=int, default=BAND_BIN)
    args = parser.parse_args(argv)
    try:
        levels = read_record(args.record, args.samples, args.levels)
        figure = sndr_db(levels, args.tone_bin, args.band_bin)
    except RecordError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
