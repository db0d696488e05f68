"""Tests of the DEM generator's bench (benches/dem_logic.sh): the RTL, copies with known bugs,
and inputs that must fail."""
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dem_gen.sv"
WORK = ROOT / "build" / "test_dem_logic"

CODE_REG = "always_ff @(posedge clk or negedge rst_n) begin"
STATE_REG = "always_ff @(negedge clk or negedge rst_n) begin"
R_OUT = "assign r = state[LEAP-1:0];"

# name: (text in the RTL, its replacement)
BUGS = {
    "code_on_falling_edge": (CODE_REG, CODE_REG.replace("posedge clk", "negedge clk")),
    "r_on_rising_edge": (STATE_REG, STATE_REG.replace("negedge clk", "posedge clk")),
    "popcount_drops_d8": ("k <= 8; k++", "k < 8; k++"),
    "state_not_reset": ("if (!rst_n) state <= SEED;", "if (1'b0) state <= SEED;"),
    "slices_equal": (R_OUT, "assign r = {8{state[0]}};"),
    "slices_biased": (R_OUT, "assign r = state[LEAP-1:0] | state[2*LEAP-1:LEAP];"),
    "seed_zero": ("SEED = 23'h5A3C96;", "SEED = 23'h000000;"),
}


def run_bench(name, text):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    rtl = folder / "dem_gen.sv"
    if text is not None:
        rtl.write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    return subprocess.run(["bash", "benches/dem_logic.sh", str(rtl)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def runs():
    source = RTL.read_text()
    texts = {"real": source}
    for name, (old, new) in BUGS.items():
        assert source.count(old) == 1, f"{name}: the RTL no longer holds {old!r}"
        texts[name] = source.replace(old, new)
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(run_bench, name, text) for name, text in texts.items()}
        return {name: job.result() for name, job in done.items()}


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["failures", "unknown_outputs"]
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in lines}


def failed_checks(result):
    found = re.search(r"checks failed: code (\d+), r (\d+), repeated states (\d+), copies (\d+), "
                      r"means (\d+)", result.stderr)
    assert found, result.stderr
    return dict(zip(["code", "r", "repeat", "copy", "mean"], map(int, found.groups())))


def test_real_rtl_passes(runs):
    assert figures(runs["real"]) == {"failures": 0, "unknown_outputs": 0}


def test_code_on_the_falling_edge_fails_every_hold_check(runs):
    # d moves between the rising and the falling edge, one bit at a time: each clock's code
    # changes at the falling edge, before the edge that should register it
    result = runs["code_on_falling_edge"]
    assert failed_checks(result) == {"code": 65538, "r": 0, "repeat": 0, "copy": 0, "mean": 0}
    assert figures(result) == {"failures": 65538, "unknown_outputs": 0}


def reference_r(clocks, seed=0x5A3C96):
    """r[8:1] of clocks 0..clocks after reset, from x^23 + x^18 + 1 one bit a step."""
    bits = [(seed >> j) & 1 for j in reversed(range(23))]
    for n in range(23, 8 * (clocks + 1) + 23):
        bits.append(bits[n - 23] ^ bits[n - 18])
    return [bits[8 * c + 15: 8 * c + 23] for c in range(clocks + 1)]


def r_changes(clocks):
    """Clocks after which r differs from the clock before."""
    r = reference_r(clocks)
    return sum(r[c] != r[c + 1] for c in range(clocks))


def test_window_figures_match_a_count_made_here(runs):
    # the bench's worst copy and mean deviations over clocks 1..4160, counted with Python integers
    window, shifts = 4096, 32
    r = reference_r(window + 2 * shifts)
    slices = {k: int("".join(str(r[c][8 - k]) for c in range(window + 2 * shifts, 0, -1)), 2)
              for k in range(1, 9)}

    def part(k, start):
        return (slices[k] >> start) & ((1 << window) - 1)

    copy = max(abs(window - bin(part(j, shifts) ^ part(k, shifts + s)).count("1") - window // 2)
               for j in range(1, 9) for k in range(j + 1, 9) for s in range(-shifts, shifts + 1))
    mean = max(abs(bin(part(k, shifts)).count("1") - window // 2) for k in range(1, 9))
    found = re.search(r"worst: copy (\d+), mean (\d+)", runs["real"].stderr)
    assert found, runs["real"].stderr
    assert (int(found[1]), int(found[2])) == (copy, mean)


def test_r_on_the_rising_edge_fails_before_each_falling_edge_that_moves_it(runs):
    # r already holds the next clock's bits when checked before the falling edge
    result = runs["r_on_rising_edge"]
    moves = r_changes(65538)
    assert 65000 < moves < 65538
    assert failed_checks(result) == {"code": 0, "r": moves, "repeat": 0, "copy": 0, "mean": 0}


def test_popcount_without_d8_fails_on_the_half_of_the_patterns_with_d8(runs):
    # 65538 clocks of the 256 patterns, 128 of them with d8 set, checked after and before an edge
    result = runs["popcount_drops_d8"]
    assert failed_checks(result) == {"code": 2 * 128 * 256, "r": 0, "repeat": 0, "copy": 0,
                                     "mean": 0}


def test_state_without_reset_leaves_the_eight_r_bits_unknown(runs):
    assert figures(runs["state_not_reset"])["unknown_outputs"] == 8


def test_equal_slices_are_caught_as_copies(runs):
    checks = failed_checks(runs["slices_equal"])
    assert checks["copy"] >= 28     # every pair at shift 0 at least
    assert checks["r"] > 0


def test_biased_slices_are_caught_by_their_means(runs):
    # each bit the OR of two: ones three quarters of the time
    checks = failed_checks(runs["slices_biased"])
    assert checks["mean"] == 8


def test_zero_seed_is_caught_by_every_sequence_check(runs):
    # the register stays at zero: 2^16 states seen, all but the first again; every slice the
    # same constant, so every pair agrees at every shift (28 pairs, 65 shifts)
    checks = failed_checks(runs["seed_zero"])
    assert checks["repeat"] == 65535
    assert checks["copy"] == 28 * 65
    assert checks["mean"] == 8
    assert checks["r"] > 0


def no_figure(result):
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_rtl_fails_without_a_figure():
    no_figure(run_bench("missing", None))


def test_garbled_rtl_fails_without_a_figure():
    source = RTL.read_text()
    no_figure(run_bench("garbled", source[: len(source) // 2]))


def test_outputs_known_before_reset_fail_without_a_figure():
    # an initial value hides what reset sets, so the reset test cannot run
    source = RTL.read_text()
    old = "logic [DEGREE-1:0] state;"
    assert source.count(old) == 1
    no_figure(run_bench("initialised", source.replace(old, "logic [DEGREE-1:0] state = SEED;")))
