#!/usr/bin/env python3
"""Plot the modulator bench's codes against its input (generator of doc/modulator_typical.png).

    python3 doc/plot_modulator.py RUN_FOLDER/modulator.txt "caption naming the run" OUT.png

Reads the table the modulator deck writes, samples it a clock at a time as benches/tracking.py
does, and draws the input u[n - 2] (the loop's delay), the fed-back level v[n] and the 8-sample
mean of v, over the measured clocks.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tracking  # noqa: E402


def main(table, caption, out, vdd=1.2):
    u, m = tracking.clock_samples(tracking.read_table(table), vdd)
    v = tracking.levels(m)
    start = len(v) - tracking.MEASURED_CLOCKS
    delay, average = tracking.LOOP_DELAY, tracking.AVERAGE
    clocks = range(start, len(v))
    mean = [sum(v[n - average + 1:n + 1]) / average for n in clocks]
    figure, axes = plt.subplots(figsize=(8, 3.6), dpi=100)
    axes.step(list(clocks), [v[n] for n in clocks], where="mid", color="0.7", label="v[n], code level")
    axes.plot(list(clocks), [u[n - delay] for n in clocks], color="C0", label="u[n-2], input")
    axes.plot(list(clocks), mean, color="C3", label="mean of v over 8 clocks")
    axes.set_xlabel("clock")
    axes.set_ylabel("differential level (V)")
    axes.set_title(caption, fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3])
