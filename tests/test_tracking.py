"""Tests of the modulator bench's tracking measurement (benches/tracking.py).

Known answers are computed here by hand from the definitions; waveforms are made here, and the
two garbled tables are in tests/cases/.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tracking  # noqa: E402

CASES = ROOT / "tests" / "cases"
FS, F_IN, AMPLITUDE = 16e6, 125e3, 0.4   # the bench's clock and -6 dBFS sine
PERIOD = 1 / FS
VDD = 1.2


def sine(n):
    return AMPLITUDE * math.sin(2 * math.pi * F_IN * n / FS)


def boxcar_gain(average=8):
    """Amplitude of an 8-sample mean of the sine, relative to the sine."""
    x = math.pi * F_IN / FS
    return math.sin(average * x) / (average * math.sin(x))


# ---- the averaging and the worst pick, on clock samples ----

def test_exact_delayed_copy_tracks_perfectly():
    u = [sine(n) for n in range(300)]
    v = [0.0, 0.0] + u[:-2]
    assert tracking.tracking_error_pct(u, v, 41) < 1e-9


def test_factor_of_two_is_caught_with_its_known_size():
    u = [sine(n) for n in range(300)]
    v = [0.0, 0.0] + [2 * x for x in u[:-2]]
    # the error is the averaged sine itself: 0.4 V x boxcar gain of 0.8 V full scale
    expected = 100 * AMPLITUDE * boxcar_gain() / 0.8
    assert tracking.tracking_error_pct(u, v, 41) == pytest.approx(expected, rel=2e-3)
    assert expected > 45


def test_swapped_sign_is_caught_with_its_known_size():
    u = [sine(n) for n in range(300)]
    v = [0.0, 0.0] + [-x for x in u[:-2]]
    expected = 200 * AMPLITUDE * boxcar_gain() / 0.8
    assert tracking.tracking_error_pct(u, v, 41) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("shift", [1, 3])
def test_one_clock_shift_is_caught_with_its_known_size(shift):
    u = [sine(n) for n in range(300)]
    v = [0.0] * shift + u[:-shift]
    # mean of a sine minus the mean one clock later: 2 sin(pi f / fs) of the averaged amplitude
    expected = 100 * AMPLITUDE * boxcar_gain() * 2 * math.sin(math.pi * F_IN / FS) / 0.8
    assert tracking.tracking_error_pct(u, v, 41) == pytest.approx(expected, rel=2e-2)
    assert expected > 2  # far above the exact copy's zero


@pytest.mark.parametrize("early, late", [(0.2, 0.1), (0.1, 0.2)])
def test_worst_is_found_whichever_comes_first(early, late):
    u = [0.0] * 200
    v = [0.0] * 200
    v[60] = early * 8   # one clock off by this much moves the 8-sample mean by `early`
    v[150] = late * 8
    assert tracking.tracking_error_pct(u, v, 41) == pytest.approx(100 * max(early, late) / 0.8)


def test_too_few_clocks_fail():
    with pytest.raises(tracking.MeasureError):
        tracking.tracking_error_pct([0.0] * 5, [0.0] * 5, 9)


def test_codes_seen_counts_only_codes_1_to_7():
    assert tracking.codes_seen([0, 8, 8, 0]) == 0
    assert tracking.codes_seen([1, 2, 3, 4, 5, 6, 7, 7, 0, 8]) == 7
    assert tracking.codes_seen([3, 4, 4, 5]) == 3


def test_levels_are_0_2_volt_a_code_about_code_4():
    assert tracking.levels([0, 4, 8, 5]) == pytest.approx([-0.8, 0.0, 0.8, 0.2])


# ---- from waveforms: edges, sampling instants, decoding ----

STEP = 0.5e-9


def waveform_table(path, codes, inputs, clocks, vdd=VDD, garbage_input=0.35):
    """A table as the deck writes it: p1e high 0..29.5 ns, p2 high 31.3..61 ns in each clock.

    Clock n's input is inputs[n] only from 20 to 40 ns (around p1e's falling edge) and
    garbage_input elsewhere; clock n's code is on d1..d8 only while p2 is high, all zeros
    otherwise: a measurement on the wrong edge reads the wrong values.
    """
    rows = ["time p1e p2 d1 d2 d3 d4 d5 d6 d7 d8 inp inn"]
    points = int(round(clocks * PERIOD / STEP))
    for i in range(-10, points + 1):
        t = i * STEP
        n, phase = divmod(t, PERIOD)
        n = int(n)
        if n < 0:  # the table starts 5 ns before the first clock, as the deck's does
            rows.append(" ".join(f"{x:.6g}" for x in [t + 5e-9] + [0.0] * 10 + [0.6, 0.6]))
            continue
        t += 5e-9
        p1e = vdd if phase < 29.5e-9 else 0.0
        p2 = vdd if 31.3e-9 <= phase < 61e-9 else 0.0
        code = codes[n] if (p2 and n < len(codes)) else 0
        bits = [vdd if k <= code else 0.0 for k in range(1, 9)]
        u = inputs[n] if (20e-9 <= phase < 40e-9 and n < len(inputs)) else garbage_input
        rows.append(" ".join(f"{x:.6g}" for x in [t, p1e, p2, *bits, 0.6 + u / 2, 0.6 - u / 2]))
    path.write_text("\n".join(rows) + "\n")


def test_clock_samples_take_the_right_edges(tmp_path):
    codes = [n % 9 for n in range(12)]
    inputs = [0.01 * n - 0.05 for n in range(12)]
    table = tmp_path / "t.txt"
    waveform_table(table, codes, inputs, 12)
    u, m = tracking.clock_samples(tracking.read_table(table), VDD)
    assert m == codes[:len(m)] and len(m) >= 11
    assert u == pytest.approx(inputs[:len(u)], abs=1e-6)


def test_levels_that_follow_the_input_two_clocks_late_give_zero(tmp_path):
    clocks = 300
    codes = [abs((n // 8) % 16 - 8) for n in range(clocks)]  # 8, 7, .. 0, 1, .. 8, each 8 clocks
    inputs = [(codes[n + 2] - 4) * 0.2 if n + 2 < clocks else 0.0 for n in range(clocks)]
    table = tmp_path / "t.txt"
    waveform_table(table, codes, inputs, clocks)
    error, seen = tracking.figures(tracking.read_table(table), VDD)
    assert error == pytest.approx(0.0, abs=1e-4)
    assert seen == 7
    # the same input one clock later: the 8-sample mean moves by (u[k] - u[k-8]) / 8, one code
    # (0.2 V) over 8 here,
    # 3.125 % FS
    late = [0.0] + inputs[:-1]
    waveform_table(table, codes, late, clocks)
    error, _ = tracking.figures(tracking.read_table(table), VDD)
    assert error == pytest.approx(100 * 0.2 / 8 / 0.8, rel=1e-3)


def ideal_loop(clocks):
    """The ideal loop: g1 = 1/4, g2 = 2, f = 1/2, 9 levels, thresholds +-50..350 mV."""
    y1 = y2 = 0.0
    u_all, codes = [], []
    for n in range(clocks):
        u = sine(n)
        m = sum(y2 > (2 * k - 9) * 0.05 for k in range(1, 9))
        v = (m - 4) * 0.2
        y1, y2 = y1 + 0.25 * (u - v), y2 + 2 * (y1 - 0.5 * v)
        u_all.append(u)
        codes.append(m)
    return u_all, codes


def test_ideal_loop_meets_the_row_and_shows_codes_1_to_7(tmp_path):
    u, codes = ideal_loop(300)
    table = tmp_path / "t.txt"
    waveform_table(table, codes, u, 300)
    error, seen = tracking.figures(tracking.read_table(table), VDD)
    assert 1 < error < 10  # quantization noise, shaped, through an 8-sample mean: a few % FS
    assert seen == 7
    # and the same loop read with the wrong sign fails the row by far
    waveform_table(table, [8 - c for c in codes], u, 300)
    error, _ = tracking.figures(tracking.read_table(table), VDD)
    assert error > 50


# ---- garbled or missing input fails ----

def test_garbled_table_fails():
    with pytest.raises(tracking.MeasureError, match="not a number"):
        tracking.read_table(CASES / "tracking_garbled.txt")


def test_missing_column_fails():
    with pytest.raises(tracking.MeasureError, match="d8"):
        tracking.read_table(CASES / "tracking_missing_column.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(tracking.MeasureError):
        tracking.read_table(tmp_path / "none.txt")


def test_short_run_fails(tmp_path):
    u, codes = ideal_loop(100)
    table = tmp_path / "t.txt"
    waveform_table(table, codes, u, 100)
    with pytest.raises(tracking.MeasureError, match="whole clocks"):
        tracking.figures(tracking.read_table(table), VDD)


def test_comparator_output_between_levels_fails(tmp_path):
    table = tmp_path / "t.txt"
    waveform_table(table, [4] * 12, [0.0] * 12, 12, vdd=VDD)
    text = table.read_text().splitlines()
    # put d1 at mid-supply everywhere
    rows = [text[0]] + [" ".join(w if i != 3 else "0.6" for i, w in enumerate(line.split())) for line in text[1:]]
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(tracking.MeasureError, match="between levels"):
        tracking.clock_samples(tracking.read_table(table), VDD)


def test_script_exits_non_zero_and_prints_no_figure_on_a_bad_table(tmp_path):
    env = dict(os.environ, SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "tracking.py"),
                          str(CASES / "tracking_garbled.txt")], capture_output=True, text=True, env=env)
    assert run.returncode == 1
    assert "track_error_pct" not in run.stdout
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "tracking.py")],
                         capture_output=True, text=True, env=env)
    assert run.returncode == 1 and "can't read" in run.stderr


def test_clocks_lost_to_the_supply_ramp_count_as_start_up(tmp_path):
    # 286 whole clocks (two lost to the ramp) are measured: the last 256 of them
    u, codes = ideal_loop(286)
    table = tmp_path / "t.txt"
    waveform_table(table, codes, u, 286)
    error, seen = tracking.figures(tracking.read_table(table), VDD)
    assert error < 10 and seen == 7
    # 280 leave too little start-up before the measured clocks
    waveform_table(table, codes[:280], u[:280], 280)
    with pytest.raises(tracking.MeasureError, match="284 needed"):
        tracking.figures(tracking.read_table(table), VDD)


# ---- y2: settling in p2 and the shift at clkc's rise ----

P2_UP, P2_DOWN, CLKC_UP, CLKC_DOWN, KICK_AT = 31.3e-9, 61e-9, 8.0e-9, 29.8e-9, 0.3e-9


def pulse(t, up, down, edge=0.2e-9):
    """0 to 1 and back with linear edges whose midpoints are up and down."""
    def ramp(x):
        return min(1.0, max(0.0, x / edge + 0.5))
    return ramp(t - up) - ramp(t - down)


def y2_table(path, steps, kicks, tau, step=0.1e-9):
    """y2 = y2p - y2n over len(steps) clocks: kicks[n] added at 0.3 ns of clock n (before clkc
    rises at 8.0 ns), then in p2 an exponential approach, time constant tau, by steps[n];
    y2 holds after p2. The shift at clkc in clock n is kicks[n], for n >= 1."""
    clocks = len(steps)
    rows = ["time p1e p2 clkc d1 d2 d3 d4 d5 d6 d7 d8 inp inn y2p y2n"]
    base = 0.0
    points = int(round(PERIOD / step))
    for n in range(clocks):
        for i in range(points):
            phase = i * step
            y = base + (kicks[n] if phase >= KICK_AT else 0.0)
            if phase >= P2_UP:
                y += steps[n] * (1 - math.exp(-(min(phase, P2_DOWN) - P2_UP) / tau))
            p1e = VDD * pulse(phase, -1e-9, 29.5e-9)
            p2 = VDD * pulse(phase, P2_UP, P2_DOWN)
            clkc = VDD * pulse(phase, CLKC_UP, CLKC_DOWN)
            row = [n * PERIOD + phase + 5e-9, p1e, p2, clkc] + [0.0] * 8 + [0.6, 0.6, 0.7 + y / 2, 0.7 - y / 2]
            rows.append(" ".join(f"{x:.9g}" for x in row))
        base += kicks[n] + steps[n] * (1 - math.exp(-(P2_DOWN - P2_UP) / tau))
    path.write_text("\n".join(rows) + "\n")


def y2_of(path, **kw):
    return tracking.y2_figures(tracking.read_table(path), VDD, start=4, measured=256, ramp=0, **kw)


def test_y2_settling_known_answer(tmp_path):
    tau, size = 5e-9, 0.2
    table = tmp_path / "t.txt"
    y2_table(table, [size * (-1) ** n for n in range(24)], [0.0] * 24, tau)
    got = y2_of(table)
    span = P2_DOWN - P2_UP
    move = size * (math.exp(-(span - 10e-9) / tau) - math.exp(-span / tau))
    assert got["y2_settle_mv"] == pytest.approx(1e3 * move, rel=1e-2)
    assert got["y2_settle_pct"] == pytest.approx(100 * move / (size * (1 - math.exp(-span / tau))), rel=1e-2)
    assert got["y2_step_mv"] == pytest.approx(1e3 * size * (1 - math.exp(-span / tau)), rel=1e-3)
    assert got["y2_clkc_shift_mv"] == pytest.approx(0.0, abs=1e-6)
    # twice the time constant: about 6 times the movement
    y2_table(table, [size * (-1) ** n for n in range(24)], [0.0] * 24, 2 * tau)
    assert y2_of(table)["y2_settle_mv"] > 5 * 1e3 * move


@pytest.mark.parametrize("pattern", [(0.001, -0.003), (-0.003, 0.001)])
def test_y2_clkc_shift_largest_and_mean_in_either_order(tmp_path, pattern):
    table = tmp_path / "t.txt"
    # 25 clocks: 24 with a clkc after p2, the last 20 measured, 10 of each kick
    kicks = [pattern[n % 2] for n in range(25)]
    y2_table(table, [0.1 * (-1) ** n for n in range(25)], kicks, 3e-9)
    got = y2_of(table)
    assert got["y2_clkc_shift_mv"] == pytest.approx(3.0, rel=1e-3)
    assert got["y2_clkc_shift_mean_mv"] == pytest.approx(2.0, rel=1e-3)


def test_y2_kick_after_clkc_is_no_shift(tmp_path):
    # the same kicks 2 ns after clkc rises: the decision has been taken
    global KICK_AT
    saved, KICK_AT = KICK_AT, 10e-9
    try:
        table = tmp_path / "t.txt"
        y2_table(table, [0.1 * (-1) ** n for n in range(24)], [0.004] * 24, 3e-9)
    finally:
        KICK_AT = saved
    assert y2_of(table)["y2_clkc_shift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("small_first", [True, False])
def test_y2_settle_pct_judges_only_clocks_with_a_large_step(tmp_path, small_first):
    # a 10 mV step with a slow tail is left out of the share, but not of the movement
    table = tmp_path / "t.txt"
    steps = [0.2 * (-1) ** n for n in range(24)]
    steps[12 if small_first else 20] = 0.01
    y2_table(table, steps, [0.0] * 24, 5e-9)
    got = y2_of(table)
    span = P2_DOWN - P2_UP
    share = (math.exp(-(span - 10e-9) / 5e-9) - math.exp(-span / 5e-9)) / (1 - math.exp(-span / 5e-9))
    assert got["y2_settle_pct"] == pytest.approx(100 * share, rel=1e-2)
    assert got["y2_settle_mv"] == pytest.approx(200 * share * (1 - math.exp(-span / 5e-9)), rel=1e-2)


def test_y2_missing_column_fails(tmp_path):
    table = tmp_path / "t.txt"
    waveform_table(table, [4] * 12, [0.0] * 12, 12)
    with pytest.raises(tracking.MeasureError, match="clkc"):
        y2_of(table)


def test_y2_too_few_clocks_fail(tmp_path):
    table = tmp_path / "t.txt"
    y2_table(table, [0.1] * 10, [0.0] * 10, 3e-9)
    with pytest.raises(tracking.MeasureError, match="16 needed"):
        y2_of(table)


def test_script_without_y2_columns_prints_nothing(tmp_path):
    u, codes = ideal_loop(300)
    table = tmp_path / "t.txt"
    waveform_table(table, codes, u, 300)
    env = dict(os.environ, SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "tracking.py"), str(table)],
                         capture_output=True, text=True, env=env)
    assert run.returncode == 1 and "=" not in run.stdout
