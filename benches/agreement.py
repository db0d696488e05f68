#!/usr/bin/env python3
"""The agreement bench: the transistor modulator against the loop model, at a DC input.

    python3 benches/agreement.py        (under signoff, at typical with nominal devices)

The transistor run is benches/modulator.sp as it stands, with the sine off and a 0.2 V
differential DC input; its codes are read as benches/tracking.py reads them, and its on-die
refp - refn is the one it prints. The model is fed from nominal block runs only
(benches/model_blocks.py, no searches): each slice's threshold is its tap pair at the
operating point, and the noise is off (the transistors are silent in transient). The model
then runs the same clocks: as many start-up clocks as the transistor run had whole clocks
before its 256 measured ones, then 256. Prints

    mean_code_error_pct   |mean code (transistors) - mean code (model)| in % of full scale
                          (a code step is 0.2 V, full scale 0.8 V)
and both mean codes. Any failed run or missing figure exits with status 1 and prints nothing.
"""
import os
import re
import subprocess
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

DC_INPUT = 0.2                   # V, differential
CODE_STEP_PCT = 0.2 / 0.8 * 100  # one code in % of full scale
MEASURED = tracking.MEASURED_CLOCKS


def transistor_run(folder):
    """Mean code over the measured clocks, the start-up clocks before them, on-die refp - refn."""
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
    measured = codes[-MEASURED:]
    return sum(measured) / MEASURED, len(codes) - MEASURED, span


def nominal_parameters(folder, span):
    """Model parameters from nominal block runs: OTAs, DACs, the slices' taps (no search)."""
    folder = Path(folder)
    ota = blocks.otas(folder / "otas")
    dac = blocks.dacs(folder / "dacs")
    taps = blocks.taps(folder / "taps")
    values = {"vref": span, "cs1": dac["cs1"], "ci1": dac["ci1"], "cs2": dac["cs2"],
              "ci2": dac["ci2"], "a0_1": ota["a0_1"], "a0_2": ota["a0_2"], "fu1": ota["fu1"],
              "fu2": ota["fu2"], "swing1": ota["swing1"], "swing2": ota["swing2"],
              "sigma_in": 0.0}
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
        values = {}
        blocks_dir = run_dir / "blocks"
        tr_mean, start, span = transistor_run(run_dir / "transistors")
        values = nominal_parameters(blocks_dir, span)
        base = run_dir / "ideal.params"
        base.write_text(loop.ideal_params(9))
        params = run_dir / "model.params"
        loop.write_params(base, params, **values)
        model_mean = loop.mean_code(params, run_dir / "model_build", DC_INPUT,
                                    clocks=MEASURED, start=start)
    except (BlockError, ModelError, KeyError, ValueError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"transistor_mean_code = {tr_mean:.5f}")
    print(f"model_mean_code = {model_mean:.5f}")
    print(f"startup_clocks = {start}")
    print(f"ref_span_v = {span:.5f}")
    print(f"mean_code_error_pct = {abs(tr_mean - model_mean) * CODE_STEP_PCT:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
