#!/usr/bin/env python3
"""Mean code and power of a modulator transient, from the records that bench/modulator.sp writes."""

import argparse
import math
import sys
from pathlib import Path

LEVELS = 7  # comparators, so the code runs from 0 to 7


class RecordError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} fields where the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(columns, name, path):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise RecordError(f"{path}: no column {name}")


def decisions(columns, path, bits=LEVELS):
    """Thermometer codes sampled just before each rising clock edge that follows the release of reset."""
    time = column(columns, "time", path)
    clock = column(columns, "clk", path)
    reset = column(columns, "rst", path)
    outputs = [column(columns, f"q{k}", path) for k in range(bits)]
    high = max(clock)
    if high <= 0:
        raise RecordError(f"{path}: the clock never rises")
    threshold = high / 2
    released = next((n for n in range(1, len(time)) if reset[n - 1] >= threshold > reset[n]), None)
    if released is None:
        raise RecordError(f"{path}: reset is never released")
    codes, bubbles = [], 0
    for n in range(released + 1, len(time)):
        if clock[n - 1] < threshold <= clock[n]:
            levels = [output[n - 1] >= threshold for output in outputs]
            count = sum(levels)
            if levels != [True] * count + [False] * (bits - count):
                bubbles += 1
            codes.append(count)
    return codes, bubbles


def mean_level(codes, settle, count, bits=LEVELS):
    """Mean of v = (2c - 7)/7 over count clocks after settle clocks, in units of full scale."""
    if len(codes) < settle + count:
        raise RecordError(f"{len(codes)} clocks recorded, {settle + count} needed")
    window = codes[settle:settle + count]
    return sum(2 * code - bits for code in window) / (bits * count)


def finite(word, where):
    """The number that a record's word holds, or RecordError if it is none or not finite."""
    try:
        value = float(word)
    except ValueError:
        raise RecordError(f"{where}: {word} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {word} is not a finite number")
    return value


def read_power(path):
    """Sum of the average power that each listed source delivers, in W."""
    total, sources = 0.0, []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RecordError(f"{path}:{number}: expected 'source watts'")
        watts = finite(words[1], f"{path}:{number}")
        sources.append(words[0])
        total += watts
    if not sources:
        raise RecordError(f"{path}: no source listed")
    if len(set(sources)) != len(sources):
        raise RecordError(f"{path}: a source is listed twice")
    return total


def read_dc_input(path, full_scale):
    """Ideal mean level of a DC input, from the file of one number in volts that the bench writes."""
    words = Path(path).read_text().split()
    if len(words) != 1:
        raise RecordError(f"{path}: expected one DC input in volts")
    volts = finite(words[0], str(path))
    if abs(volts) > full_scale:
        raise RecordError(f"{path}: {words[0]} V is not inside full scale")
    return volts / full_scale


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="wrdata file with time, clk, rst and q0 to q6")
    parser.add_argument("supply", help="one line a source: name and average delivered power in W")
    ideal = parser.add_mutually_exclusive_group(required=True)
    ideal.add_argument("--target", type=float, help="ideal mean level, in units of full scale")
    ideal.add_argument("--dc-input", help="file holding the bench's DC input in volts")
    parser.add_argument("--full-scale", type=float, default=0.4, help="differential full scale in volts")
    parser.add_argument("--settle", type=int, default=32)
    parser.add_argument("--count", type=int, default=256)
    args = parser.parse_args(argv)
    try:
        target = args.target if args.dc_input is None else read_dc_input(args.dc_input, args.full_scale)
        codes, bubbles = decisions(read_table(args.codes), args.codes)
        level = mean_level(codes, args.settle, args.count)
        power = read_power(args.supply)
    except (OSError, RecordError) as error:
        print(f"mean_code: {error}", file=sys.stderr)
        return 1
    print(f"mean_level = {level:.6f}")
    print(f"dc_error_signed_pct = {100 * (level - target):.4f}")
    print(f"dc_error_pct = {100 * abs(level - target):.4f}")
    print(f"bubbles = {bubbles}")
    print(f"power_uw = {power * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
