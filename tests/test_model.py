"""Tests of the real-number loop model (model/paudem_model.sv) and its spectrum code
(model/model.py). Known answers are worked out here from the loop's equations; the params files
are made here from model/ideal.params."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402

IDEAL = ROOT / "model" / "ideal.params"
FS_V = 0.8                      # full scale, V differential peak
SHORT, SHORT_BIN = 8192, 15     # short records: bin 15 is coprime with 8192


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.build(folder)
    return folder


def params(folder, name, **changes):
    return model.write_params(IDEAL, folder / name, **changes)


def trace(folder, params_file, **plusargs):
    """Run with +trace; return the trace's columns n, m, state, u, y1, y2."""
    out = folder / "trace.txt"
    model.run(params_file, folder, trace=out, **plusargs)
    rows = [l.split() for l in out.read_text().splitlines() if not l.startswith("#")]
    return rows


# ---- spectrum code on synthetic signals ----

def tone(n, fin_bin, amp):
    return amp * np.sin(2 * np.pi * fin_bin * np.arange(n) / n + 0.3)


def test_sine_power_is_its_lobe():
    f = model.signal_figures(tone(32768, 63, 0.5))
    assert f["signal_power"] == pytest.approx(0.5 ** 2 / 2, rel=1e-6)


def test_sine_plus_white_noise_gives_its_sndr():
    n, amp, sigma = 32768, 0.5, 1e-3
    rng = np.random.default_rng(7)
    spec = np.mean([model.power_spectrum(tone(n, 63, amp) + rng.normal(0, sigma, n))
                    for _ in range(32)], axis=0)
    f = model.figures_from_spectrum(spec, n, 63, n // 64)
    # white noise: 2 sigma^2 / n a bin; bins 0..512 less DC's 3 and the tone's 5
    expected = 10 * math.log10((amp ** 2 / 2) / (505 * 2 * sigma ** 2 / n))
    assert f["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert expected == pytest.approx(66.08, abs=0.01)


@pytest.mark.parametrize("h3_db, h5_db", [(-80, -85), (-85, -80)])
def test_largest_harmonic_sets_the_sfdr(h3_db, h5_db):
    n, amp = 32768, 0.5
    x = (tone(n, 63, amp) + tone(n, 3 * 63, amp * 10 ** (h3_db / 20))
         + tone(n, 5 * 63, amp * 10 ** (h5_db / 20)))
    f = model.signal_figures(x)
    assert f["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert f["sndr_db"] == pytest.approx(-10 * math.log10(1e-8 + 10 ** -8.5), abs=0.01)


def test_harmonic_out_of_band_is_not_counted():
    n, amp = 32768, 0.5
    x = tone(n, 63, amp) + tone(n, 9 * 63, amp * 1e-3)       # 277 kHz, beyond 250 kHz
    assert model.signal_figures(x)["sfdr_db"] > 150


def test_codes_scale_to_full_scale():
    assert list(model.to_volts([0, 4, 8, 5, 3], 9)) == [-1.0, 0.0, 1.0, 0.25, -0.25]
    assert list(model.to_volts([0, 2, 4, 3], 5)) == [-1.0, 0.0, 1.0, 0.5]


# ---- the loop's known answers ----

def test_ideal_loop_sqnr(build):
    codes = model.run(IDEAL, build, n=32768, skip=512, amp=0.4, fin_bin=63, dem=1, scale=1)
    f = model.spectrum_figures(codes)
    assert f["sndr_db"] == pytest.approx(75.7, abs=1.5)


def test_dc_input_gives_its_mean_code(build):
    # v = (m - 4) x 0.2 V; 0.05 % of full scale is 0.4 mV, 0.002 of a code
    assert model.mean_code(IDEAL, build, 0.2) == pytest.approx(5.0, abs=0.002)


def test_negative_dc_input_gives_its_mean_code(build):
    # -0.3 V: m = 2.5; over 256 clocks the loop's state bounds the error to a few 0.1 % of FS
    assert model.mean_code(IDEAL, build, -0.3) == pytest.approx(2.5, abs=0.02)


def test_finite_gain_leakage_from_charge(build):
    # with A0 = 100 on integrator 1 only, the mean of y2's steps forces mean y1 = v / 2, and
    # charge on integrator 1 gives (cs1 + cd1) / A0 x y1 = cs1 (u - v): v = u / (1 + 1 / A0)
    # (the g / A0 leakage would give u / (1 + 1 / (2 A0)), 0.005 of a code away)
    p = params(build, "a0.params", a0_1=100.0, cp1=0.2e-12)
    codes = model.run(p, build, n=8192, skip=512, dc=0.2, dem=1, scale=1)
    v = np.mean(codes - 4) * 0.2
    assert v == pytest.approx(0.2 / 1.01, abs=0.2e-3)


def test_input_noise_sets_the_sndr(build):
    # 1 mV rms white: 1/32 of it in the band, 3.1e-8 V^2, against 0.08 V^2 of signal: 64.1 dB;
    # with the quantization noise (about 76 dB), 63.85 dB
    p = params(build, "noise.params", sigma_in=1e-3)
    f = model.averaged(p, build, model.SEEDS[:4], n=SHORT, fin_bin=SHORT_BIN, amp=0.4, dem=1,
                       scale=1)
    assert f["sndr_db"] == pytest.approx(63.85, abs=0.6)


@pytest.mark.parametrize("swing1, swing2, column", [(0.1, 100, 4), (100, 0.2, 5)])
def test_clipping_holds_the_swings(build, swing1, swing2, column):
    p = params(build, "clip.params", swing1=swing1, swing2=swing2)
    rows = trace(build, p, n=2048, amp=0.8, fin_bin=5, dem=1, scale=1)
    y = np.array([float(r[column]) for r in rows])
    assert np.max(np.abs(y)) == pytest.approx(min(swing1, swing2), rel=1e-9)


def offsets(folder, name, pattern, held_state_only=False):
    p = model.read_params(IDEAL)
    ch = {}
    for k, os_ in enumerate(pattern, start=1):
        ch[f"trip0_{k}"] = p[f"tap{k}"] + os_
        ch[f"trip1_{k}"] = p[f"tap{k}"] + (os_ if held_state_only else -os_)
    return params(folder, name, **ch)


@pytest.mark.parametrize("offset", [0.06, -0.06])
def test_comparator_offset_sign_moves_the_histogram(build, offset):
    # slice 5 decides code 5 from 4: raised, codes 4 outnumber codes 5; lowered, the reverse
    pattern = [0.0] * 8
    pattern[4] = offset
    p = offsets(build, "slice5.params", pattern, held_state_only=True)
    args = dict(n=SHORT, skip=512, amp=0.4, fin_bin=SHORT_BIN, dem=1, scale=1)
    free = np.bincount(model.run(IDEAL, build, **args), minlength=9)
    moved = np.bincount(model.run(p, build, **args), minlength=9)
    shift = (moved[4] - free[4]) - (moved[5] - free[5])
    assert shift > 200 if offset > 0 else shift < -200


def test_offset_scale_and_dem_order(build):
    p = offsets(build, "offsets.params", [0.012, -0.009, 0.015, -0.011, 0.010, -0.014, 0.008, -0.013])
    args = dict(n=SHORT, fin_bin=SHORT_BIN, amp=0.4)
    seeds = model.SEEDS[:4]
    free = model.averaged(p, build, seeds, dem=1, scale=0, **args)
    on = model.averaged(p, build, seeds, dem=1, scale=3, **args)
    held = model.averaged(p, build, seeds, dem=0, scale=3, **args)
    assert free["sndr_db"] > on["sndr_db"] + 1 > held["sndr_db"] + 2
    assert on["sfdr_db"] > held["sfdr_db"] + 3


def test_scale_zero_is_offset_free(build):
    p = offsets(build, "offsets0.params", [0.03] * 8)
    args = dict(n=SHORT, skip=512, amp=0.4, fin_bin=SHORT_BIN, dem=1, scale=0)
    assert np.array_equal(model.run(p, build, **args), model.run(IDEAL, build, **args))


def test_slow_comparator_is_flagged(build):
    p = params(build, "slow.params", delay3=30e-9)
    log = []
    model.run(p, build, log=log, n=16, dc=0, dem=1, scale=1)
    assert "slow_comparators = 1" in log
    assert any(l.startswith("warning: comparator 3 delay 30 ns") for l in log)


# ---- the DEM bits against the RTL ----

def lfsr_states(seed, steps_a_clock, clocks):
    s, out = seed, []
    for _ in range(clocks):
        out.append(s)
        for _ in range(steps_a_clock):
            s = ((s << 1) | (((s >> 22) ^ (s >> 17)) & 1)) & 0x7FFFFF
    return out


def test_dem_bits_match_the_rtl(build):
    tb = build / "tb_dem.sv"
    tb.write_text("""`timescale 1ns / 1ps
module tb;
  logic clk = 1, rst_n = 1;
  logic [8:1] d = 0, r;
  logic [3:0] code;
  dem_gen dut(.clk(clk), .rst_n(rst_n), .d(d), .r(r), .code(code));
  initial begin
    #1 rst_n = 0;
    #4 rst_n = 1;
    for (int n = 0; n < 300; n++) begin
      #10 $display("r %h", r);
      clk = 0;
      #10 clk = 1;
    end
    $finish;
  end
endmodule
""")
    vvp = build / "tb_dem.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb), str(ROOT / "rtl" / "dem_gen.sv")],
                   check=True)
    res = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    rtl = [int(l.split()[1], 16) for l in res.stdout.splitlines() if l.startswith("r ")]
    rows = trace(build, IDEAL, n=300, dc=0.1, dem=1, scale=1)
    mine = [int(r[2], 16) & 0xFF for r in rows]
    assert len(rtl) == 300
    assert mine == rtl
    assert len(set(rtl)) > 150           # 300 random bytes: about 177 distinct


def test_dem_leap_follows_the_levels(build):
    p = build / "five.params"
    p.write_text(model.ideal_params(5))
    rows = trace(build, p, n=100, dc=0.1, dem=1, scale=1, seed_dem=12345)
    assert [int(r[2], 16) for r in rows] == lfsr_states(12345, 4, 100)


def test_held_dem_bit_stays(build):
    rows = trace(build, IDEAL, n=50, dc=0.1, dem=0, scale=1)
    assert {int(r[2], 16) for r in rows} == {model.DEM_SEED_RTL}


# ---- bad inputs must stop the run ----

def ideal_text():
    return IDEAL.read_text()


def test_missing_params_file_fails(build):
    with pytest.raises(model.ModelError, match="cannot open params file"):
        model.run(build / "none.params", build, n=4, dc=0, dem=1, scale=1)


@pytest.mark.parametrize("line, message", [
    ("a0_1 6o5", "not a number"),
    ("a0_1 1e9 1e9", "want 'name value'"),
    ("a0_1", "want 'name value'"),
    ("a0_1 1e9\ntap3 -0.15", "given twice"),
    ("a0_1 1e9\na0_3 1e9", "unknown parameter"),
])
def test_garbled_params_line_fails(build, line, message):
    text = ideal_text().replace("a0_1 1e9", line, 1)
    p = build / "garbled.params"
    p.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.run(p, build, n=4, dc=0, dem=1, scale=1)


@pytest.mark.parametrize("name", ["a0_1", "tap3", "trip1_8", "c2n_5", "sigma_in", "delay8"])
def test_missing_parameter_fails(build, name):
    lines = [l for l in ideal_text().splitlines() if not l.startswith(name + " ")]
    p = build / "missing.params"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match=f"'{name}' missing"):
        model.run(p, build, n=4, dc=0, dem=1, scale=1)


def test_missing_run_setting_fails(build):
    with pytest.raises(model.ModelError, match="no \\+scale"):
        model.run(IDEAL, build, n=4, dc=0, dem=1)


# ---- settling and slew of one integrating phase ----

TINT = 29.7e-9
E = math.e


def first_y1(folder, u, **changes):
    """y1 after the first clock from rest at a DC input u: the trace's second row."""
    p = params(folder, "step.params", **changes)
    rows = trace(folder, p, n=2, dc=u, dem=1, scale=1)
    assert int(rows[0][1]) == 4            # y2 = 0: code 4, the DACs' charge is zero
    return float(rows[1][4])


def charge_step(u, a0=1e9, cp=0.0):
    """y1's full step from rest, from integrator 1's charge: (ci + ctot / a0) y = cs u, with
    ctot = cs + cdac + ci + cp = 6 pF + cp."""
    cs, ci = 1e-12, 4e-12
    return cs * u / (ci + (cs + 1e-12 + ci + cp) / a0)


@pytest.mark.parametrize("a0, cp", [(1e9, 0.0), (100.0, 0.3e-12)])
def test_one_time_constant_of_settling(build, a0, cp):
    # fu = 1 / (2 pi tint): the phase is one time constant long; g1 = 1/4, so 0.05 (1 - 1/e)
    fu = 1 / (2 * math.pi * TINT)
    got = first_y1(build, 0.2, fu1=fu, a0_1=a0, cp1=cp)
    assert got == pytest.approx(charge_step(0.2, a0, cp) * (1 - 1 / E), rel=1e-6)
    if a0 > 1e8:
        assert got == pytest.approx(0.05 * (1 - 1 / E), rel=1e-6)


def test_settling_of_three_time_constants(build):
    fu = 3 / (2 * math.pi * TINT)
    got = first_y1(build, -0.2, fu1=fu)
    assert got == pytest.approx(-0.05 * (1 - E ** -3), rel=1e-6)


def test_slew_for_the_whole_phase(build):
    # tau = 2 ns, 1 V/us: sr tau = 2 mV against a 50 mV step; the slew lasts 48 ns > tint
    fu = 1 / (2 * math.pi * 2e-9)
    assert first_y1(build, 0.2, fu1=fu, sr1=1e6) == pytest.approx(1e6 * TINT, rel=1e-6)
    assert first_y1(build, -0.2, fu1=fu, sr1=1e6) == pytest.approx(-1e6 * TINT, rel=1e-6)


@pytest.mark.parametrize("u", [0.2, -0.2])
def test_slew_then_linear_settling(build, u):
    # tau = 10 ns, 2 V/us: slew until the error is sr tau = 20 mV, at t0 = 50 mV / sr - tau
    # = 15 ns, then the error decays from 20 mV for the remaining 14.7 ns
    tau, sr = 10e-9, 2e6
    step = charge_step(u)
    t0 = abs(step) / sr - tau
    expected = step - math.copysign(sr * tau * math.exp(-(TINT - t0) / tau), u)
    got = first_y1(build, u, fu1=1 / (2 * math.pi * tau), sr1=sr)
    assert got == pytest.approx(expected, rel=1e-6)
    assert abs(got) == pytest.approx(0.045401, abs=2e-6)
    # unlimited: the linear step
    linear = first_y1(build, u, fu1=1 / (2 * math.pi * tau), sr1=0)
    assert linear == pytest.approx(step * (1 - math.exp(-TINT / tau)), rel=1e-6)


def test_small_step_does_not_slew(build):
    # sr tau = 0.2 V, above the 50 mV step: the linear step
    tau = 10e-9
    got = first_y1(build, 0.2, fu1=1 / (2 * math.pi * tau), sr1=20e6)
    assert got == pytest.approx(charge_step(0.2) * (1 - math.exp(-TINT / tau)), rel=1e-6)


# ---- the DEM test's offset scale ----

def test_dem_test_scale_known_answer(build):
    # raw offsets +-2 mV on every slice: rms 2 mV, scaled to 3 x 3.19 mV
    p = offsets(build, "scale2.params", [0.002, -0.002] * 4)
    assert model.dem_test_scale(p) == pytest.approx(3 * 3.19 / 2, rel=1e-9)
    p = offsets(build, "scale8.params", [0.008, 0.0] * 4)
    assert model.dem_test_scale(p) == pytest.approx(3 * 3.19 / (8 / math.sqrt(2)), rel=1e-9)


def test_dem_test_scale_fails_without_offsets(build):
    with pytest.raises(model.ModelError, match="no raw comparator offset"):
        model.dem_test_scale(IDEAL)


def test_figures_run_the_dem_test_at_its_rms(build, monkeypatch):
    p = offsets(build, "scale5.params", [0.005, -0.004, 0.003, -0.006, 0.002, -0.001, 0.004, -0.005])
    calls = []

    def fake(params_file, build_dir, seeds=model.SEEDS, **kw):
        calls.append(kw)
        return {"sndr_db": 60.0 + kw["scale"], "sfdr_db": 70.0}
    monkeypatch.setattr(model, "averaged", fake)
    f = model.figures(p, build)
    rms = math.sqrt(np.mean(np.array([5, 4, 3, 6, 2, 1, 4, 5]) ** 2)) * 1e-3
    runs = sorted((c["dem"], c["scale"]) for c in calls)
    assert [dem for dem, _ in runs] == [0, 1, 1, 1]
    assert [scale for _, scale in runs] == pytest.approx([9.57e-3 / rms, 0, 1, 9.57e-3 / rms])
    assert f["dem_test_rms_mv"] == pytest.approx(9.57, rel=1e-9)
    assert f["dem_drop_db"] == pytest.approx(-9.57e-3 / rms, rel=1e-9)
