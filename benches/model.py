#!/usr/bin/env python3
"""The model bench: block runs at this corner and sample (benches/model_blocks.py) fill the
loop model's parameter file, model.params in the run folder, and the model (model/model.py) gives
the figures at -6 dBFS, each from the in-band noise power averaged over the model's eight noise
and DEM seeds. Run under signoff; a failed block or model run prints no figure.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model_blocks as blocks   # noqa: E402
import model as loop            # noqa: E402

K_BOLTZMANN = 1.380649e-23
OSR = 32
FS = 16e6
BAND = FS / (2 * OSR)
# summing-node parasitics (F), estimate: switches, wires and the OTA's input pair; the loop
# bandwidth fu is measured with them, so they only set the leakage's second-order part
CP = {1: 0.3e-12, 2: 0.2e-12}


def noise_sigma(ota, dac, temp_c):
    """Input-referred noise, V rms a sample, and its parts (V^2 a sample), white at the input.
    An estimate (ngspice has no periodic noise analysis), from
      - kT/C of the first integrator's sampling and DAC capacitors, 4 k T (cs1 + cdac1) / cs1^2
        (a switch and capacitor sample kT/C whatever the switch's resistance);
      - OTA1's input-referred density S(f) from .noise, carried to the input by
        k1 = (cs1 + cdac1 + cp1) / cs1: its white part S_w sampled over the loop's noise
        bandwidth (pi / 2) fu1, and its excess over S_w in the band (flicker), spread as white
        noise of OSR times that power."""
    freq, density = ota["noise1"]
    cdac1 = sum(dac[f"c1p_{k}"] + dac[f"c1n_{k}"] for k in blocks.SLICES) / 2
    cs1 = dac["cs1"]
    white_band = (freq >= 2e6) & (freq <= 8e6)
    if white_band.sum() < 2:
        raise blocks.BlockError("noise: too few points between 2 and 8 MHz")
    white = float(np.mean(density[white_band]))
    inband = (freq >= 1e3) & (freq <= BAND)
    excess = np.clip(density[inband] - white, 0, None)
    flicker = float(np.trapezoid(excess, freq[inband]))
    k1 = (cs1 + cdac1 + CP[1]) / cs1
    ota_var = k1 ** 2 * (white * math.pi / 2 * ota["fu1"] + OSR * flicker)
    ktc_var = 4 * K_BOLTZMANN * (temp_c + 273.15) * (cs1 + cdac1) / cs1 ** 2
    return math.sqrt(ota_var + ktc_var), ota_var, ktc_var


def parameters(ota, sl, dac, sigma, slew):
    """The model's parameters from the block runs (SI units, differential volts)."""
    values = {"vref": dac["ref_span"],
              "cs1": dac["cs1"], "ci1": dac["ci1"], "cs2": dac["cs2"], "ci2": dac["ci2"],
              "cp1": CP[1], "cp2": CP[2],
              "a0_1": ota["a0_1"], "a0_2": ota["a0_2"], "fu1": ota["fu1"], "fu2": ota["fu2"],
              "swing1": ota["swing1"], "swing2": ota["swing2"], "sigma_in": sigma,
              "sr1": slew["sr1"], "sr2": slew["sr2"]}
    for k in blocks.SLICES:
        values[f"tap{k}"] = sl["taps"][k] / 1000
        values[f"trip0_{k}"] = sl["trip0"][k] / 1000
        values[f"trip1_{k}"] = sl["trip1"][k] / 1000
        values[f"delay{k}"] = sl["delay_ns"][k] * 1e-9
        for d in (1, 2):
            for side in "pn":
                values[f"c{d}{side}_{k}"] = dac[f"c{d}{side}_{k}"]
    return {name: float(value) for name, value in values.items()}


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not run_dir.is_dir():
        print("model: SIGNOFF_DIR is not a folder (run under signoff)", file=sys.stderr)
        return 1
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        ota = blocks.otas(run_dir / "otas")
        slew = blocks.slews(run_dir / "slews", {k: ota[f"null{k}"] for k in (1, 2)})
        dac = blocks.dacs(run_dir / "dacs")
        sl = blocks.slices(run_dir / "slices")
        sigma, ota_var, ktc_var = noise_sigma(ota, dac, temp_c)
        base = run_dir / "ideal.params"
        base.write_text(loop.ideal_params(9))
        params = run_dir / "model.params"
        loop.write_params(base, params, **parameters(ota, sl, dac, sigma, slew))
        result = loop.figures(params, run_dir / "model_build")
    except (blocks.BlockError, loop.ModelError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    offsets = [(sl["trip0"][k] - sl["trip1"][k]) / 2 for k in blocks.SLICES]
    residuals = [(sl["trip0"][k] + sl["trip1"][k]) / 2 - sl["taps"][k] for k in blocks.SLICES]
    print(f"ota1_gain_db = {20 * math.log10(ota['a0_1']):.2f}")
    print(f"ota2_gain_db = {20 * math.log10(ota['a0_2']):.2f}")
    print(f"fu1_mhz = {ota['fu1'] / 1e6:.2f}")
    print(f"fu2_mhz = {ota['fu2'] / 1e6:.2f}")
    print(f"sr1_v_per_us = {slew['sr1'] / 1e6:.2f}")
    print(f"sr2_v_per_us = {slew['sr2'] / 1e6:.2f}")
    print(f"swing1_v = {ota['swing1']:.4f}")
    print(f"swing2_v = {ota['swing2']:.4f}")
    print(f"sigma_in_uv = {sigma * 1e6:.2f}")
    print(f"noise_inband_uv = {math.sqrt((ota_var + ktc_var) / OSR) * 1e6:.2f}")
    print(f"ota_noise_inband_uv = {math.sqrt(ota_var / OSR) * 1e6:.2f}")
    print(f"ktc_noise_inband_uv = {math.sqrt(ktc_var / OSR) * 1e6:.2f}")
    print(f"ref_span_v = {dac['ref_span']:.5f}")
    print(f"slice_offset_rms_mv = {math.sqrt(sum(o * o for o in offsets) / 8):.3f}")
    print(f"slice_offset_max_mv = {max(abs(o) for o in offsets):.3f}")
    print(f"slice_residual_max_mv = {max(abs(r) for r in residuals):.3f}")
    print(f"slice_delay_max_ns = {max(sl['delay_ns'].values()):.3f}")
    print(f"search_rounds = {sl['rounds']}")
    # the offsets' rms in the DEM test: three times the extracted raw-offset sigma
    print(f"dem_test_rms_mv = {result['dem_test_rms_mv']:.3f}")
    print(f"dem_test_scale = {result['dem_test_scale']:.3f}")
    # the measured comparators, DEM on
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    # SNDR with offset-free comparators less SNDR in the DEM test, DEM on, then held
    print(f"dem_drop_db = {result['dem_drop_db']:.3f}")
    print(f"held_drop_db = {result['held_drop_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
