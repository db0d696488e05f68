"""Tests of the model bench's own measurements (benches/model_blocks.py, benches/model.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model_blocks as blocks   # noqa: E402
import model as bench_model     # noqa: E402  (model/model.py: the loop model's driver)

sys.path.remove(str(ROOT / "model"))
import importlib.util           # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)


def tanh_transfer(vin, gain, high, low):
    """A DC transfer that saturates at +high and -low."""
    out = np.where(vin >= 0, high * np.tanh(gain * vin / high), low * np.tanh(gain * vin / low))
    return out


def test_swing_known_answer():
    vin = np.linspace(-4e-3, 4e-3, 801)
    # tanh: the incremental gain halves where tanh = 1/sqrt(2)
    assert blocks.swing(vin, tanh_transfer(vin, 2000, 0.8, 0.8)) == pytest.approx(0.8 / math.sqrt(2), rel=0.01)


def test_swing_takes_the_smaller_side_in_both_orders():
    vin = np.linspace(-4e-3, 4e-3, 801)
    low_first = blocks.swing(vin, tanh_transfer(vin, 2000, 0.8, 0.4))
    high_first = blocks.swing(vin, tanh_transfer(vin, 2000, 0.4, 0.8))
    assert low_first == pytest.approx(0.4 / math.sqrt(2), rel=0.01)
    assert high_first == pytest.approx(0.4 / math.sqrt(2), rel=0.01)


def test_swing_fails_without_saturation():
    vin = np.linspace(-1e-3, 1e-3, 101)
    with pytest.raises(blocks.BlockError):
        blocks.swing(vin, 100 * vin)
    with pytest.raises(blocks.BlockError):
        blocks.swing(vin[:5], vin[:5])


def run_search(guess, value):
    gen = blocks._search(guess)
    y = next(gen)
    steps = 0
    while True:
        steps += 1
        try:
            y = gen.send(value(y))
        except StopIteration as stop:
            return stop.value, steps


@pytest.mark.parametrize("trip", [3.0, -47.5, 100.0])
def test_search_finds_a_linear_trip_point(trip):
    found, steps = run_search(0.0, lambda y: 4e-3 * (y - trip))
    assert found == pytest.approx(trip, abs=0.05)
    assert steps <= 12


def test_search_fails_without_a_bracket():
    with pytest.raises(blocks.BlockError):
        run_search(0.0, lambda y: 4e-3 * (y - 500.0))


def test_latch_value_sign_follows_the_dem_state():
    t0 = blocks.EVAL_AT
    t = np.linspace(0, t0 + 3e-9, 471)
    # after the decision's clkc edge the latch common mode falls; on - op grows positive
    cm = np.where(t < t0, 1.2, 1.2 - (t - t0) * 2e8)
    diff = np.where(t < t0, 0.0, (t - t0) * 1e8)
    table = {"time": t, "v(xm3.xs.op)": cm - diff / 2, "v(xm3.xs.on)": cm + diff / 2}
    plus = blocks._latch_value(table, 3, 1, 1.2)
    minus = blocks._latch_value(table, 3, -1, 1.2)
    # cm reaches 0.72 V 2.4 ns after the edge, when on - op is 0.24 V
    assert plus == pytest.approx(0.24, rel=0.02)
    assert minus == pytest.approx(-0.24, rel=0.02)


def test_crossing_direction():
    t = np.linspace(0, 10e-9, 101)
    v = np.where(t < 5e-9, 0.0, 1.2)
    assert blocks._crossing(t, v, 0.6, 0, rising=True) == pytest.approx(4.95e-9, abs=0.06e-9)
    with pytest.raises(blocks.BlockError):
        blocks._crossing(t, v, 0.6, 0, rising=False)


def test_figures_missing_or_garbled():
    log = "a = 1.5\nb = nan\nc = x1\n"
    assert blocks.figures(log, ["a"], "t") == {"a": 1.5}
    for name in ("b", "c", "d"):
        with pytest.raises(blocks.BlockError):
            blocks.figures(log, [name], "t")


def test_read_wrdata_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1 2\n2 3\n")
    assert list(blocks.read_wrdata(good)["v(a)"]) == [1, 2, 3]
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1 x\n2 3\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_wrdata(bad)
    with pytest.raises(blocks.BlockError):
        blocks.read_wrdata(tmp_path / "missing.txt")


def test_noise_known_answer():
    freq = np.logspace(3, 9, 121)
    white = 1e-16
    ota = {"noise1": (freq, np.full_like(freq, white)), "fu1": 40e6}
    dac = {"cs1": 1e-12}
    for k in blocks.SLICES:
        dac[f"c1p_{k}"] = dac[f"c1n_{k}"] = 125e-15
    sigma, ota_var, ktc_var = model_bench.noise_sigma(ota, dac, 27.0)
    k1 = (1e-12 + 1e-12 + model_bench.CP[1]) / 1e-12
    assert ota_var == pytest.approx(k1 ** 2 * white * math.pi / 2 * 40e6, rel=1e-6)
    assert ktc_var == pytest.approx(4 * 1.380649e-23 * 300.15 * 2e-12 / 1e-24, rel=1e-6)
    # flicker: a 1/f excess in the band adds OSR times its in-band power
    flicker = np.full_like(freq, white) + np.where(freq < 1e6, 1e-11 / freq, 0)
    ota["noise1"] = (freq, flicker)
    _, with_flicker, _ = model_bench.noise_sigma(ota, dac, 27.0)
    excess = 1e-11 * math.log(model_bench.BAND / 1e3)
    assert with_flicker - ota_var == pytest.approx(k1 ** 2 * 32 * excess, rel=0.05)


def slewed_step(t, edge, y0, step, sr, tau):
    """Slew at sr until the error is sr tau, then settle with tau (the model's step)."""
    t0 = abs(step) / sr - tau
    dt = np.clip(t - edge, 0, None)
    ramp = y0 + np.sign(step) * sr * dt
    tail = y0 + step - np.sign(step) * sr * tau * np.exp(-(dt - t0) / tau)
    return np.where(dt < t0, ramp, tail)


def two_edges(sr_up, sr_down, tau=3e-9):
    t = np.linspace(0, 122e-9, 6101)
    up = slewed_step(t, 2e-9, 0.0, 0.6, sr_up, tau)
    down = slewed_step(t, 62e-9, 0.6, -0.6, sr_down, tau)
    return t, np.where(t < 62e-9, up, down)


def test_slew_rate_known_answer():
    # 50 V/us with sr tau = 0.15 V: the ramp covers 20 to 60 % of the 0.6 V step
    t, v = two_edges(50e6, 50e6)
    assert blocks.slew_rate(t, v, blocks.SLEW_EDGES) == pytest.approx(50e6, rel=0.01)
    assert blocks.slew_rate(t, -v, blocks.SLEW_EDGES) == pytest.approx(50e6, rel=0.01)


@pytest.mark.parametrize("up, down", [(40e6, 80e6), (80e6, 40e6)])
def test_slew_rate_takes_the_slower_edge(up, down):
    t, v = two_edges(up, down)
    assert blocks.slew_rate(t, v, blocks.SLEW_EDGES) == pytest.approx(40e6, rel=0.01)


def test_slew_rate_garbled_waveforms_fail():
    t, v = two_edges(50e6, 50e6)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.slew_rate(t, bad, blocks.SLEW_EDGES)
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.slew_rate(t[::-1], v, blocks.SLEW_EDGES)
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.slew_rate(t[:5], v[:5], blocks.SLEW_EDGES)
    with pytest.raises(blocks.BlockError, match="does not move"):
        blocks.slew_rate(t, np.zeros_like(t), blocks.SLEW_EDGES)
    with pytest.raises(blocks.BlockError, match="no waveform"):
        blocks.slew_rate(t[t < 50e-9], v[t < 50e-9], blocks.SLEW_EDGES)
    # too slow to pass 60 % before the next edge
    slow_t, slow_v = two_edges(5e6, 50e6)
    with pytest.raises(blocks.BlockError, match="does not settle"):
        blocks.slew_rate(slow_t, slow_v, blocks.SLEW_EDGES)


def test_model_parameters_carry_the_slew_rates():
    ota = {"a0_1": 1e3, "a0_2": 1e3, "fu1": 4e7, "fu2": 3e7, "swing1": 0.8, "swing2": 0.8}
    dac = {"ref_span": 0.8, "cs1": 1e-12, "ci1": 4e-12, "cs2": 1e-12, "ci2": 0.5e-12}
    for d in (1, 2):
        for side in "pn":
            for k in blocks.SLICES:
                dac[f"c{d}{side}_{k}"] = 1e-13
    sl = {"taps": {k: 0.0 for k in blocks.SLICES}, "trip0": {k: 0.0 for k in blocks.SLICES},
          "trip1": {k: 0.0 for k in blocks.SLICES}, "delay_ns": {k: 1.0 for k in blocks.SLICES}}
    values = model_bench.parameters(ota, sl, dac, 1e-4, {"sr1": 55e6, "sr2": 99e6})
    assert (values["sr1"], values["sr2"]) == (55e6, 99e6)
