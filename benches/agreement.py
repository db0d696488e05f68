#!/usr/bin/env python3
"""The agreement bench: the transistor modulator against the loop model at a DC input, at
typical with nominal devices (run under signoff).

The transistor run is benches/modulator.sp with the sine off and a DC input between two code
levels; the model is fed from nominal block runs (no searches: each slice's threshold is its tap
pair), silent as the transistors are in transient, and runs the same clocks.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model_blocks as blocks   # noqa: E402
import model as loop            # noqa: E402
import tracking                 # noqa: E402
from model import ModelError    # noqa: E402
from model_blocks import BlockError  # noqa: E402

DC_INPUT = 0.13                  # V differential: mean code 4.65, off a level
LEVELS = 9
CODE_STEP_PCT = 0.2 / 0.8 * 100  # one code in % of full scale
MEASURED = tracking.MEASURED_CLOCKS


class AgreementError(Exception):
    """The code streams can't be compared."""


def code_histogram(codes, levels=LEVELS):
    """Each code's share of a code stream; a code that is not an integer from 0 to levels - 1
    fails."""
    if len(codes) == 0:
        raise AgreementError("no codes")
    counts = [0] * levels
    for code in codes:
        try:
            whole = int(code) == code and not isinstance(code, (bool, str))
        except (TypeError, ValueError, OverflowError):
            whole = False
        if not whole or not 0 <= code < levels:
            raise AgreementError(f"code {code!r} is not one of 0 to {levels - 1}")
        counts[int(code)] += 1
    return [count / len(codes) for count in counts]


def histogram_distance_pct(first, second, levels=LEVELS):
    """Total variation distance of two code streams' histograms, in %: half the summed
    |difference| of the codes' shares."""
    a, b = code_histogram(first, levels), code_histogram(second, levels)
    return 50.0 * sum(abs(x - y) for x, y in zip(a, b))


def mean_code_error_pct(first, second):
    """|difference of the mean codes| in % of full scale (a code is 0.2 V of 0.8 V)."""
    for codes in (first, second):
        code_histogram(codes)
    return abs(sum(first) / len(first) - sum(second) / len(second)) * CODE_STEP_PCT


def model_codes(params, build_dir, start, clocks=MEASURED, dc=DC_INPUT):
    """The model's codes over `clocks` clocks after `start` start-up clocks at a DC input, DEM
    on from the RTL's seed, the thresholds as measured."""
    return [int(code) for code in loop.run(params, build_dir, n=clocks, skip=start, dc=dc, dem=1,
                                           scale=1, seed_noise=1, seed_dem=loop.DEM_SEED_RTL)]


def transistor_run(folder):
    """Codes of the measured clocks, the start-up clocks before them, on-die refp - refn."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches/modulator.sp").read_text()
    for old, new in ((".param amp=0.4\n", ".param amp=0\n"),
                     (".param vdc=0\n", f".param vdc={DC_INPUT}\n")):
        if old not in text:
            raise BlockError(f"benches/modulator.sp: no line {old.strip()!r}")
        text = text.replace(old, new)
    vvp = ROOT / "build/rtl/dem_cosim.vvp"
    if not vvp.is_file():
        raise BlockError(f"{vvp} is missing (make rtl)")
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    # the bench part inline, its compiled logic by a link in the run folder (ngspice does not
    # expand $ROOT, which signoff replaces in decks); the flash comes from signoff's netlist
    cosim = (ROOT / "benches/dem_cosim.spice").read_text()
    if "$ROOT/build/rtl/dem_cosim.vvp" not in cosim:
        raise BlockError("benches/dem_cosim.spice: no $ROOT/build/rtl/dem_cosim.vvp")
    cosim = cosim.replace("$ROOT/build/rtl/dem_cosim.vvp", "./cosim.vvp")
    for old, new in ((".include benches/dem_cosim.spice\n", cosim + "\n"),
                     (".include cells/flash.spice\n", "")):
        if old not in text:
            raise BlockError(f"benches/modulator.sp: no line {old.strip()!r}")
        text = text.replace(old, new)
    body = "\n".join(text.splitlines()[1:]).replace(".end\n", "").rstrip()
    if body.endswith(".end"):
        body = body[:-4]
    log = blocks.ngspice(folder, "agreement: the modulator at a DC input", body, [blocks.STDCELLS])
    span = blocks.figures(log, ["ref_span_v"], folder)["ref_span_v"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        _, codes = tracking.clock_samples(tracking.read_table(folder / "modulator.txt"), vdd)
    except tracking.MeasureError as error:
        raise BlockError(f"agreement: {error}") from None
    if len(codes) < MEASURED + 8:
        raise BlockError(f"agreement: {len(codes)} whole clocks, {MEASURED + 8} needed")
    return codes[-MEASURED:], len(codes) - MEASURED, span


def nominal_parameters(folder):
    """Model parameters from nominal block runs: OTAs, DACs, the slices' taps (no search); the
    reference span comes from the transistor run."""
    folder = Path(folder)
    ota = blocks.otas(folder / "otas")
    slew = blocks.slews(folder / "slews", {k: ota[f"null{k}"] for k in (1, 2)})
    dac = blocks.dacs(folder / "dacs")
    taps = blocks.taps(folder / "taps")
    values = {"cs1": dac["cs1"], "ci1": dac["ci1"], "cs2": dac["cs2"],
              "ci2": dac["ci2"], "a0_1": ota["a0_1"], "a0_2": ota["a0_2"], "fu1": ota["fu1"],
              "fu2": ota["fu2"], "swing1": ota["swing1"], "swing2": ota["swing2"],
              "sr1": slew["sr1"], "sr2": slew["sr2"], "sigma_in": 0.0}
    for k in blocks.SLICES:
        for name in ("tap", "trip0_", "trip1_"):
            values[f"{name}{k}"] = taps[k] / 1000
        for d in (1, 2):
            for side in "pn":
                values[f"c{d}{side}_{k}"] = dac[f"c{d}{side}_{k}"]
    return {name: float(value) for name, value in values.items()}


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("agreement: SIGNOFF_DIR is not set (run under signoff)", file=sys.stderr)
        return 1
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    try:
        values = nominal_parameters(run_dir / "blocks")
        loop.build(run_dir / "model_build")
        transistors, start, span = transistor_run(run_dir / "transistors")
        values["vref"] = span
        base = run_dir / "ideal.params"
        base.write_text(loop.ideal_params(LEVELS))
        params = run_dir / "model.params"
        loop.write_params(base, params, **values)
        model = model_codes(params, run_dir / "model_build", start)
        mean_error = mean_code_error_pct(transistors, model)
        distance = histogram_distance_pct(transistors, model)
    except (AgreementError, BlockError, ModelError, KeyError, ValueError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for name, codes in (("transistors", transistors), ("model", model)):
        counts = " ".join(str(codes.count(m)) for m in range(LEVELS))
        print(f"codes 0 to 8, {name}: {counts}")
    print(f"transistor_mean_code = {sum(transistors) / len(transistors):.5f}")
    print(f"model_mean_code = {sum(model) / len(model):.5f}")
    print(f"startup_clocks = {start}")
    print(f"ref_span_v = {span:.5f}")
    print(f"sr1_v_per_us = {values['sr1'] / 1e6:.2f}")
    print(f"sr2_v_per_us = {values['sr2'] / 1e6:.2f}")
    # integrator 1's charge balance: Cs1 against DAC1 and the span
    print(f"mean_code_error_pct = {mean_error:.4f}")
    # the idle pattern's spread: integrator 2, the quantizer, the settling
    print(f"histogram_distance_pct = {distance:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
