#!/usr/bin/env python3
"""Tracking and code figures of the modulator bench, from the waveforms its deck writes.

The modulator deck writes one table (ngspice `wrdata` with a single time column and vector
names): time, the phases p1e and p2, the comparator outputs d1..d8 and the input pins inp and
inn of the IP (after the source impedance). This script turns it into one sample a clock:

    u[n]  input inp - inn at the falling edge of p1e in clock n (the sampling instant, where the
          first integrator's top-plate switch opens)
    m[n]  ones among d1..d8 at the middle of p2 in clock n (the code the DACs use in that clock)
    v[n]  (m[n] - 4) x 0.2 V, the fed-back level

and prints

    track_error_pct  largest |mean(v[n-7..n]) - mean(u[n-7-D..n-D])| over the measured clocks,
                     in percent of full scale (0.8 V), with D = 2, the loop's delay (STF = z^-2)
    codes_seen       how many of the codes 1..7 appear in the measured clocks

and, from y2 = y2p - y2n with clkc (the comparators' decision edge):

    y2_settle_mv           largest movement (max - min) of y2 in the last 10 ns of p2
    y2_settle_pct          that movement against the clock's step (y2 at p2's fall less y2 at its
                           rise), the worst over the clocks whose step is at least a quarter of the
                           largest
    y2_clkc_shift_mv       largest |y2 at clkc's rise - y2 at the fall of p2 before it|
    y2_clkc_shift_mean_mv  the mean of that |shift|

Any missing file, column or clock, a value that is not a number, or too few clocks is an error
(exit status 1): the figures are never printed from a partial table.
"""
import math
import os
import sys

FULL_SCALE = 0.8       # V, differential peak (the specification)
LEVEL_STEP = 0.2       # V between adjacent codes: full scale / 4
LOOP_DELAY = 2         # clocks: v[n] carries u[n-2] (STF = z^-2)
AVERAGE = 8            # samples in the tracking average (the specification's row)
START_CLOCKS = 32      # start-up clocks before the measured ones
MEASURED_CLOCKS = 256
RAMP_CLOCKS = 4        # start-up clocks that the supply ramp may leave malformed
COLUMNS = ["p1e", "p2"] + [f"d{k}" for k in range(1, 9)] + ["inp", "inn"]
Y2_COLUMNS = ["clkc", "y2p", "y2n"]
SETTLE_WINDOW = 10e-9  # s before p2 falls
STEP_SHARE = 0.25      # clocks judged for settling: step at least this share of the largest
Y2_MIN_CLOCKS = 16


class MeasureError(Exception):
    """The table can't give the figures."""


def read_table(path):
    """Columns of a wrdata table with a header line of vector names, as a dict of lists."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} has no data")
    names = [name.lower() for name in lines[0]]
    # ngspice names node voltages v(name) in the header; keep the bare names.
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {word!r} is not finite")
            columns[name].append(value)
    if "time" not in columns:
        raise MeasureError(f"{path} has no time column")
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return columns


def crossings(time, wave, level, rising):
    """Times where wave crosses level in the given direction, linearly interpolated."""
    found = []
    for i in range(1, len(wave)):
        before, after = wave[i - 1] - level, wave[i] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def value_at(time, wave, when):
    """wave at time when, linearly interpolated; when must lie inside the table."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"no sample at {when:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return wave[low] + share * (wave[high] - wave[low])


def clock_samples(columns, vdd):
    """u[n] (V) and m[n] (0..8) for every whole clock in the table, oldest first.

    Clock n starts at the n-th rising edge of p1e. u is taken at the falling edge of p1e that
    follows it, the code at the middle of the p2 pulse that follows that.
    """
    time, half = columns["time"], vdd / 2
    starts = crossings(time, columns["p1e"], half, rising=True)
    samples = crossings(time, columns["p1e"], half, rising=False)
    p2_up = crossings(time, columns["p2"], half, rising=True)
    p2_down = crossings(time, columns["p2"], half, rising=False)
    u, m = [], []
    for start in starts:
        sample = next((t for t in samples if t > start), None)
        up = next((t for t in p2_up if sample is not None and t > sample), None)
        down = next((t for t in p2_down if up is not None and t > up), None)
        if down is None:
            break  # the last clock in the table is not whole
        u.append(value_at(time, columns["inp"], sample) - value_at(time, columns["inn"], sample))
        middle = (up + down) / 2
        bits = [value_at(time, columns[f"d{k}"], middle) for k in range(1, 9)]
        if any(abs(bit - half) < 0.25 * vdd for bit in bits):
            raise MeasureError(f"a comparator output is between levels at {middle:.4g} s")
        m.append(sum(bit > half for bit in bits))
    return u, m


def levels(codes):
    """Fed-back level of each code: (m - 4) x 0.2 V."""
    return [(code - 4) * LEVEL_STEP for code in codes]


def tracking_error_pct(u, v, first, delay=LOOP_DELAY, average=AVERAGE):
    """Largest |mean(v[n-7..n]) - mean(u[n-7-delay..n-delay])| for n from first on, in % FS.

    Both averages lie wholly at or after clock `first - average + 1 - delay`; the caller chooses
    first so that they lie in the measured clocks.
    """
    if len(u) != len(v):
        raise MeasureError("u and v differ in length")
    lowest = average - 1 + delay
    if first < lowest or first >= len(v):
        raise MeasureError(f"no clock to measure from {first} in {len(v)} clocks")
    worst = 0.0
    for n in range(first, len(v)):
        code_mean = sum(v[n - average + 1:n + 1]) / average
        input_mean = sum(u[n - average + 1 - delay:n + 1 - delay]) / average
        worst = max(worst, abs(code_mean - input_mean))
    return 100.0 * worst / FULL_SCALE


def codes_seen(codes):
    """How many of the codes 1..7 appear."""
    return len({code for code in codes if 1 <= code <= 7})


def window_span(time, wave, begin, end):
    """max - min of wave over [begin, end], the ends interpolated."""
    inside = [value_at(time, wave, begin), value_at(time, wave, end)]
    inside += [w for t, w in zip(time, wave) if begin < t < end]
    return max(inside) - min(inside)


def y2_clocks(columns, vdd):
    """(movement, step, shift) of y2 for every p2 pulse with a clkc rise after it, oldest first.

    movement: max - min of y2 in the last 10 ns of p2; step: y2 at p2's fall less y2 at its rise;
    shift: y2 at the next rise of clkc less y2 at p2's fall.
    """
    missing = [name for name in Y2_COLUMNS if name not in columns]
    if missing:
        raise MeasureError(f"the table lacks the columns {', '.join(missing)}")
    time, half = columns["time"], vdd / 2
    y2 = [p - n for p, n in zip(columns["y2p"], columns["y2n"])]
    p2_up = crossings(time, columns["p2"], half, rising=True)
    p2_down = crossings(time, columns["p2"], half, rising=False)
    clkc_up = crossings(time, columns["clkc"], half, rising=True)
    found = []
    for up in p2_up:
        down = next((t for t in p2_down if t > up), None)
        decide = next((t for t in clkc_up if down is not None and t > down), None)
        if decide is None:
            break
        if down - up < SETTLE_WINDOW:
            raise MeasureError(f"p2 at {up:.4g} s is shorter than the settling window")
        end = value_at(time, y2, down)
        found.append((window_span(time, y2, down - SETTLE_WINDOW, down),
                      end - value_at(time, y2, up),
                      value_at(time, y2, decide) - end))
    return found


def y2_figures(columns, vdd, start=START_CLOCKS, measured=MEASURED_CLOCKS, ramp=RAMP_CLOCKS):
    """The y2 figures (mV, %) over the measured clocks: the last `measured`, or in a shorter run
    all after the start-up clocks; at least 16 are needed."""
    found = y2_clocks(columns, vdd)
    first = max(len(found) - measured, start - ramp)
    used = found[first:]
    if len(used) < Y2_MIN_CLOCKS:
        raise MeasureError(f"{len(used)} clocks for the y2 figures, {Y2_MIN_CLOCKS} needed")
    largest_step = max(abs(step) for _, step, _ in used)
    if largest_step == 0:
        raise MeasureError("y2 does not step in p2")
    judged = [move / abs(step) for move, step, _ in used if abs(step) >= STEP_SHARE * largest_step]
    shifts = [abs(shift) for _, _, shift in used]
    return {"y2_settle_mv": 1e3 * max(move for move, _, _ in used),
            "y2_settle_pct": 100 * max(judged),
            "y2_step_mv": 1e3 * largest_step,
            "y2_clkc_shift_mv": 1e3 * max(shifts),
            "y2_clkc_shift_mean_mv": 1e3 * sum(shifts) / len(shifts),
            "y2_clocks": len(used)}


def figures(columns, vdd, start=START_CLOCKS, measured=MEASURED_CLOCKS, ramp=RAMP_CLOCKS):
    """The two figures from a whole table: the last `measured` whole clocks are the measured ones.

    The deck runs start + measured master-clock periods from a supply ramp, during which the first
    few phases may not form whole clocks; those count as start-up, so at least start - ramp whole
    clocks must come before the measured ones.
    """
    u, m = clock_samples(columns, vdd)
    if len(m) < start - ramp + measured:
        raise MeasureError(f"{len(m)} whole clocks in the table, {start - ramp + measured} needed")
    first_measured = len(m) - measured
    first = first_measured + AVERAGE - 1 + LOOP_DELAY
    return tracking_error_pct(u, levels(m), first), codes_seen(m[first_measured:])


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "modulator.txt")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("tracking: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        columns = read_table(path)
        settling = y2_figures(columns, vdd)
    except MeasureError as problem:
        print(f"tracking: {problem}", file=sys.stderr)
        return 1
    for name, value in settling.items():
        print(f"{name} = {value:.4f}" if name != "y2_clocks" else f"{name} = {value}")
    try:
        error, seen = figures(columns, vdd)
    except MeasureError as problem:
        print(f"tracking: {problem}", file=sys.stderr)
        return 1
    print(f"track_error_pct = {error:.4f}")
    print(f"codes_seen = {seen}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
