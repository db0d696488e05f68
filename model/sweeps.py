"""Sweeps of the real-number loop model, outside CI.

    python3 model/sweeps.py level PARAMS BUILD_DIR [SEEDS]     SNDR against input level
    python3 model/sweeps.py drop PARAMS BUILD_DIR [SEEDS]      DEM drop against raw offset sigma
    python3 model/sweeps.py overload PARAMS BUILD_DIR          recovery after a +3 dBFS burst
    python3 model/sweeps.py worst RUN_FOLDER...                the model bench run with the lowest
                                                               SNDR: its params file
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

LEVELS_DBFS = list(range(-60, 1, 3))
RAW_SIGMAS = [0.0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 8e-3, 10e-3, 12e-3, 15e-3]
BURST_START, BURST_LEN, BURST_DBFS, RUN_DBFS = 2048, 300, 3.0, -6.0
OVERLOAD_CLOCKS = 8192


def level(params_file, build_dir, seeds):
    """SNDR (seed-averaged, scale 1, DEM on) at each input level."""
    print(f"# SNDR against input level, model, {params_file}, scale 1, DEM on, "
          f"{len(seeds)} seeds, made by model/sweeps.py level")
    print("# dbfs amp_v sndr_db sfdr_db")
    rows = []
    for dbfs in LEVELS_DBFS:
        amp = model.amplitude(dbfs)
        f = model.averaged(params_file, build_dir, seeds, amp=amp, dem=1, scale=1)
        rows.append((dbfs, amp, f["sndr_db"], f["sfdr_db"]))
        print(f"{dbfs:4d} {amp:.5f} {f['sndr_db']:.2f} {f['sfdr_db']:.2f}", flush=True)
    peak = max(rows, key=lambda r: r[2])
    print(f"peak_sndr_db = {peak[2]:.2f} at {peak[0]} dBFS")
    return rows


def drop(params_file, build_dir, seeds):
    """SNDR loss against offset-free comparators, DEM on and held, with the params file's offsets
    scaled so that their raw sigma runs from 0 to 15 mV."""
    sigma = model.raw_sigma(params_file)
    if sigma <= 0:
        sys.exit(f"{params_file}: no raw comparator offset to scale (trip0 = trip1 on every slice)")
    print(f"# DEM drop against raw offset sigma, model, {params_file} (raw sigma {sigma * 1e3:.3f} mV "
          f"at scale 1), -6 dBFS, {len(seeds)} seeds, made by model/sweeps.py drop")
    free = model.averaged(params_file, build_dir, seeds, amp=0.4, dem=1, scale=0)["sndr_db"]
    print(f"# offset-free SNDR {free:.2f} dB")
    print("# raw_sigma_mv scale drop_on_db drop_held_db")
    rows = []
    for target in RAW_SIGMAS[1:]:
        s = target / sigma
        on = model.averaged(params_file, build_dir, seeds, amp=0.4, dem=1, scale=s)["sndr_db"]
        held = model.averaged(params_file, build_dir, seeds, amp=0.4, dem=0, scale=s)["sndr_db"]
        rows.append((target, s, free - on, free - held))
        print(f"{target * 1e3:5.1f} {s:.3f} {free - on:.2f} {free - held:.2f}", flush=True)
    return rows


def overload(params_file, build_dir):
    """A -6 dBFS run with BURST_LEN clocks at +3 dBFS: the clocks after the burst until y1 and y2
    stay within 20 % of the ranges they had at -6 dBFS before it (the input noise makes new peaks
    up to about 5 % above the old ones long after the burst)."""
    trace = Path(build_dir) / "overload_trace.txt"
    model.run(params_file, build_dir, n=OVERLOAD_CLOCKS, amp=model.amplitude(RUN_DBFS), fin_bin=15,
              dem=1, scale=1, burst_start=BURST_START, burst_len=BURST_LEN,
              burst_amp=model.amplitude(BURST_DBFS), trace=trace)
    rows = np.array([[float(x) for x in (l.split()[0], l.split()[4], l.split()[5])]
                     for l in trace.read_text().splitlines() if not l.startswith("#")])
    y1, y2 = np.abs(rows[:, 1]), np.abs(rows[:, 2])
    before = slice(model.SKIP, BURST_START)
    lim1, lim2 = y1[before].max(), y2[before].max()
    end = BURST_START + BURST_LEN
    outside = np.nonzero((y1[end:] > lim1 * 1.2) | (y2[end:] > lim2 * 1.2))[0]
    print(f"# overload, model, {params_file}: {BURST_LEN} clocks at {BURST_DBFS:+g} dBFS from clock "
          f"{BURST_START} in a {RUN_DBFS:g} dBFS run, made by model/sweeps.py overload")
    print(f"# -6 dBFS ranges before the burst: |y1| {lim1:.3f} V, |y2| {lim2:.3f} V; in the burst "
          f"|y1| {y1[BURST_START:end].max():.3f} V, |y2| {y2[BURST_START:end].max():.3f} V")
    if len(outside) == 0:
        recovery = 0
    elif outside[-1] == len(y1) - end - 1:
        print(f"recovery_clocks = none within {len(y1) - end} clocks")
        return None
    else:
        recovery = int(outside[-1]) + 1
    print(f"recovery_clocks = {recovery}")
    return recovery


def worst(folders):
    """The params file of the model bench run (signoff run folder) with the lowest sndr_db."""
    found = []
    for folder in folders:
        log = Path(folder) / "command.log"
        values = [l.split("=")[1] for l in log.read_text().splitlines()
                  if l.startswith("sndr_db = ")] if log.is_file() else []
        if len(values) != 1:
            sys.exit(f"{folder}: no single sndr_db in its command.log")
        found.append((float(values[0]), Path(folder) / "model.params"))
    if not found:
        sys.exit("worst: no run folders")
    return min(found)[1]


def main(argv):
    if len(argv) >= 2 and argv[0] == "worst":
        print(worst(argv[1:]))
        return
    if len(argv) < 3 or argv[0] not in ("level", "drop", "overload"):
        sys.exit(__doc__)
    seeds = model.SEEDS[:int(argv[3])] if len(argv) > 3 else model.SEEDS
    if argv[0] == "level":
        level(argv[1], argv[2], seeds)
    elif argv[0] == "drop":
        drop(argv[1], argv[2], seeds)
    else:
        overload(argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv[1:])
