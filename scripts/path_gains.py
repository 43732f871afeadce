#!/usr/bin/env python3
"""Loop path gains of a channel transient, fitted clock by clock from the record that bench/overload.sp writes."""

import argparse
import sys

import numpy as np

from mean_code import RecordError, column, read_table

LEVELS = 7
FULL_SCALE = 0.4  # differential, V


def clock_samples(columns, path, skip):
    """States at the end of each phase 1 and the decision that follows, one row a clock."""
    time = np.array(column(columns, "time", path))
    clock = np.array(column(columns, "clk", path))
    threshold = clock.max() / 2
    if threshold <= 0:
        raise RecordError(f"{path}: the clock never rises")
    rising = np.nonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))[0] + 1
    if len(rising) < skip + 8:
        raise RecordError(f"{path}: {len(rising)} clock edges, at least {skip + 8} needed")
    edges = time[rising]
    period = float(np.median(np.diff(edges)))

    # Phase 1 is clk high, so states are read a thirty-second of a period before it ends,
    # and the decision of that clock just before the next rising edge.
    state_times = edges[skip:-1] + period / 2 - period / 32
    decision_times = edges[skip + 1:] - period / 32

    def at(name, when):
        return np.interp(when, time, np.array(column(columns, name, path)))

    u = at("inp", state_times) - at("inn", state_times)
    x1 = at("xdut.x1p", state_times) - at("xdut.x1n", state_times)
    x2 = at("xdut.x2p", state_times) - at("xdut.x2n", state_times)
    held = at("xdut.xquant.sp", state_times) - at("xdut.xquant.sn", state_times)
    bits = np.array([at(f"q{k}", decision_times) >= threshold for k in range(LEVELS)])
    counts = bits.sum(axis=0)
    levels = FULL_SCALE * (2 * counts - LEVELS) / LEVELS
    return u, x1, x2, held, bits, levels


def fit(target, *inputs):
    """Least-squares gains of target on the inputs with an offset, and the rms residual."""
    matrix = np.column_stack([*inputs, np.ones_like(target)])
    gains, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ gains
    return gains[:-1], float(np.sqrt(np.mean(residual ** 2)))


def threshold(held, decision):
    """The held level that best separates a comparator's low decisions from its high ones."""
    if decision.all() or not decision.any():
        return None
    order = np.argsort(held)
    levels, ones = held[order], decision[order].astype(int)
    # Errors when the threshold sits below sample i: the lows above it plus the highs below it.
    errors = (np.sum(1 - ones) - np.cumsum(1 - ones) + (1 - ones)) + (np.cumsum(ones) - ones)
    best = int(np.argmin(errors))
    return float(levels[best] if best == 0 else 0.5 * (levels[best - 1] + levels[best]))


def path_gains(u, x1, x2, held, bits, levels):
    (a1_input, a1_dac), a1_rms = fit(np.diff(x1), u[:-1], -levels[:-1])
    (a2,), a2_rms = fit(np.diff(x2), x1[:-1])
    (alpha, summer_x1, summer_x2), summer_rms = fit(held, u, x1, x2)
    if abs(alpha) < 1e-6:
        raise RecordError("the held sum does not follow the input")

    # Quantizer gain: the ideal threshold spacing in y over the fitted spacing, both through alpha.
    places = [(k, threshold(held, bits[k])) for k in range(LEVELS)]
    places = [(k, place) for k, place in places if place is not None]
    if len(places) < 2:
        raise RecordError("fewer than two comparators change their decision")
    order, held_levels = zip(*places)
    spacing = np.polyfit(order, held_levels, 1)[0]
    quantizer_gain = alpha * 2 * FULL_SCALE / LEVELS / spacing

    return {
        "a1_input": a1_input,
        "a1_dac": a1_dac,
        "a2": a2,
        "alpha": alpha,
        "k1": summer_x1 / alpha,
        "k2": summer_x2 / alpha,
        "quantizer_gain": quantizer_gain,
        "comparators_seen": len(places),
        "a1_fit_rms_mv": 1e3 * a1_rms,
        "a2_fit_rms_mv": 1e3 * a2_rms,
        "summer_fit_rms_mv": 1e3 * summer_rms,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("states", help="wrdata file with time, clk, inp, inn, x1, x2, the summing node and q0 to q6")
    parser.add_argument("--skip", type=int, default=16, help="clock edges left out at the start (supply ramp and reset)")
    args = parser.parse_args(argv)
    try:
        gains = path_gains(*clock_samples(read_table(args.states), args.states, args.skip))
    except (OSError, RecordError) as error:
        print(f"path_gains: {error}", file=sys.stderr)
        return 1
    for name, value in gains.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
