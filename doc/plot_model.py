#!/usr/bin/env python3
"""Plots of the real-number loop model (generator of doc/model_spectrum.png and
doc/model_sndr_level.png).

    python3 doc/plot_model.py spectrum PARAMS BUILD_DIR OUT.png
    python3 doc/plot_model.py level LEVEL_TABLE OUT.png

spectrum: the model's output spectrum at -6 dBFS with the offsets scaled three times, DEM running
and held (noise and DEM seeds the first pair of model/model.py's list). level: the table that
`python3 model/sweeps.py level` prints.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model  # noqa: E402

MADE_BY = "doc/plot_model.py"


def save(figure, out, note):
    figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, metadata={"Software": MADE_BY, "Description": note})


def spectrum(params_file, build_dir, out):
    p = model.read_params(params_file)
    fs, osr, levels = p["fs"], p["osr"], int(p["levels"])
    noise_seed, dem_seed = model.SEEDS[0]
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    for dem, colour, label in ((0, "C3", "DEM held"), (1, "C0", "DEM running")):
        codes = model.run(params_file, build_dir, n=model.N_FFT, skip=model.SKIP, amp=0.4,
                          fin_bin=model.FIN_BIN, dem=dem, scale=3, seed_noise=noise_seed,
                          seed_dem=dem_seed)
        x = model.to_volts(codes, levels)
        spec = model.power_spectrum(x)
        f = model.signal_figures(x, int(osr), model.FIN_BIN)
        freq = np.arange(len(spec)) * fs / len(x)
        axes.semilogx(freq[1:], 10 * np.log10(spec[1:] / 0.5 + 1e-30), color=colour, lw=0.6,
                      label=f"{label}: SNDR {f['sndr_db']:.1f} dB, SFDR {f['sfdr_db']:.1f} dB")
    axes.axvline(fs / (2 * osr), color="0.5", ls="--", lw=0.8)
    axes.set_xlim(fs / len(x), fs / 2)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS a bin, Hann)")
    axes.set_title(f"model output, -6 dBFS at {model.FIN_BIN * fs / model.N_FFT / 1e3:.2f} kHz, "
                   "offsets x3", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    save(figure, out, f"model (model/paudem_model.sv), params {params_file}; made by {MADE_BY}")


def level(table, out):
    lines = Path(table).read_text().splitlines()
    rows = np.array([[float(v) for v in l.split()[:4]] for l in lines
                     if l.strip() and not l.startswith("#") and "=" not in l])
    if len(rows) == 0:
        sys.exit(f"{table}: no rows")
    source = [l for l in lines if l.startswith("# SNDR")]
    params = source[0].split(", ")[2] if source else "?"
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(rows[:, 0], rows[:, 2], "o-", ms=3, color="C0", label="SNDR")
    axes.plot(rows[:, 0], rows[:, 3], "s--", ms=3, color="C2", label="SFDR")
    axes.axhline(64, color="C3", lw=0.8, ls=":", label="64 dB at -6 dBFS (row)")
    axes.set_xlabel("input level (dBFS, 0.8 V differential peak)")
    axes.set_ylabel("dB in the 250 kHz band")
    axes.set_title("model: SNDR and SFDR against input level", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    note = f"model, params {params}, scale 1, DEM on; table by model/sweeps.py level, plot by {MADE_BY}"
    save(figure, out, note)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "spectrum":
        spectrum(*sys.argv[2:])
    elif len(sys.argv) == 4 and sys.argv[1] == "level":
        level(*sys.argv[2:])
    else:
        sys.exit(__doc__)
