# PAUDEM

PAUDEM is analog IP for the fast analog input of a microcontroller: a 9-level, second-order,
fully differential switched-capacitor delta-sigma modulator on IHP SG13G2 (1.2 V core devices).
It samples at 16 MHz with an oversampling ratio of 32 (250 kHz band), targets 64 dB SNDR at
-6 dBFS with full scale at 0.8 V differential peak, and its flash comparators use
comparator-offset dynamic element matching (DEM): under a pseudo-random bit from the DEM
generator, transmission gates swap each comparator's inputs and outputs, so each static offset
averages out of its threshold. Every analog block is on transistors (schematic level with
junction areas), the DEM generator is synthesisable SystemVerilog co-simulated with the
transistors, each transistor row of the specification has its bench, and the flash array (eight
slices and the ladder) is drawn by `layout/flash.py`, signed off in `signoff/flash.toml`, and
simulated extracted in every comparator bench and in the whole modulator. The real-number model,
the logic's own bench and flow, and two planted faults are not built yet (`signoff/pending`).

## Block diagram

```
            +-----------------+      +-----------------+              y2   +---------------------+
 inp, inn ->| integrator 1    | y1   | integrator 2    |------------------>| flash: 8 comp_slice |--> d1..d8
            | Cs 1 pF, Ci 4 pF|----->| Cs 1 pF,Ci 0.5pF|                   | (StrongARM, SR, 12  |    (thermo-
            | OTA1 (ibias1)   |      | OTA2 (ibias2),  |<-- tc (0.7 V) ----| DEM gates) + ladder |     meter
            +-----------------+      | CM from ladder  |                   | (rppd, reflp/refln) |     code)
                    ^                +-----------------+                   +---------------------+
                    | DAC1                 ^ DAC2                              ^ r1..r8, rb1..rb8  |
                    | 8 x 125 fF a side    | 8 x 62.5 fF a side                |                   |
                    +----------------------+------------ d1..d8 -------------+-------------------+
                                                                   |       |
                              refp, refn (0.8 V full scale)        |  dem_gen (rtl/dem_gen.sv):
                                                                   |  LFSR (degree 23) -> r[8:1],
                                                                   |  popcount -> code[3:0]
```

Loop: y1 += g1 (u - v), y2 += g2 (y1 - f v), v = (m - 4) x 0.2 V for m ones among d1..d8, with
g1 = 1/4, g2 = 2, f = 1/2 and a quantizer gain of 2: STF = z^-2, NTF = (1 - z^-1)^2. Clock
phases p1e, p1, clkc, p2 (with complements) are the user's, as the datasheet (`doc/datasheet.rst`)
states with the levels; the benches drive them from pulse sources behind 200 ohm.

## Results

Figures from the schematic come from one run, but for the comparator rows (named below):
`bash .ci/run` on a clean clone of commit 7e1b8e1 on 2026-12-21 (`signoff run signoff/paudem.toml`, 8 cores, with one other two-run job on the
machine), report `build/signoff/paudem/report.json`. That run ended SIGNOFF FAIL: the three
modulator runs had not finished after the bench's 41 minutes (they are now in
`signoff/pending`), so make stopped before `signoff/flash.toml`. The schematic has no wire-load
estimates in the comparator slice any more (the array is drawn); the drawn array's figures are
extracted, from `signoff/flash.toml`'s bench as noted. No figure comes from the model, which is
not built yet.

| row (figure) | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| modulator_tracking, modulator_codes, power (modulator) | <= 10 % FS, >= 7 codes, <= 5 mW | time-out | time-out | time-out | pending (run time) |
| comparator_delay (comparator_delay.delay_ns), schematic | <= 3 ns | 0.96 | 1.36 | 0.81 | met (runs named below) |
| array_delay (the same bench on the extracted array) | <= 3 ns | 1.54 | 2.47 | 1.22 | met (runs named below) |
| threshold_residual (sigma of 30 samples), schematic | <= 3 mV | 0.47 mV | | | met (run named below) |
| comparator_offset (raw, sigma of 30 samples; reported), schematic | | 4.96 mV | | | 5 mV aimed for (design review R10): met, thinly |
| ladder_tap_error (sigma of 30 samples; reported) | | 0.14 mV | | | |
| ota_dc_gain (ota_loop.dc_gain_db) | >= 55 dB | 65.0 | 66.7 | 61.8 | met, 2 dB over at every corner and crossing |
| ota_phase_margin (ota_loop.pm_deg) | >= 60 deg | 69.1 | 68.3 | 65.2 | met, 3 deg over at every corner and crossing |
| cmfb_phase_margin (ota_cmfb.cm_pm_deg) | >= 45 deg | 108.2 | 101.5 | 111.0 | met |
| ota_startup (ota_startup.settle_us) | <= 2 us | 0.52 | 0.89 | 0.68 | met |
| sndr, dem_offset_drop, model_agreement, stretch rows | | | | | model not built (pending) |
| logic_bench, logic_reset, flow rows | | | | | not built (pending) |

The comparator rows and array_delay come from the slice whose latch was resized for raw offset
(design review R10), in runs of 2026-12-21: `signoff sim signoff/paudem.toml
comparator_threshold --corner typical --samples 30` (threshold_residual, comparator_offset,
ladder_tap_error; schematic), `signoff sim signoff/paudem.toml comparator_delay --corner CORNER`
(schematic, no wrong decision), and `signoff run signoff/flash.toml` (SIGNOFF PASS: DRC clean,
LVS matched, extraction 34472 um^2 and 5452 fF of wiring, array_delay at the three corners with
no wrong decision, the planted layout fault caught by LVS). The delay runs also print: the held
gates fall by up to 526 / 462 / 593 mV in evaluation (as before the resize) and regenerate at
1 mV in 1.06 / 1.46 / 1.03 ns (typical / slow_cold / fast_hot; extracted 1.63 / 2.35 / 1.30 ns);
slice power 5.7 / 4.3 / 7.9 uW (schematic). Printed by the CI run of commit 7e1b8e1: smallest
OTA saturation margin 110 / 121 / 78 mV; slice 8's threshold moves -12.8 mV for +25 mV of y2
common mode in mismatch sample 1. The crossings (slow and hot, fast and hot at 1.08 V, passives
against transistors) are in `doc/sweeps.rst` (`make crossings`; not rerun with the resized
latch).

The last modulator figures are those of the design before this change (commit 69302c9, CI run of
2026-12-21): tracking 4.78 % FS at typical, 7 codes at every corner, 0.91 mW.

![codes against input, typical](doc/modulator_typical.png)

The plot (generated by `doc/plot_modulator.py`) shows the code level v[n], the input two clocks
earlier and the 8-sample mean of the codes over the measured clocks, from the schematic of commit
69302c9 at typical.

## Commands

The main job, the modulator at typical (prints its power, on-die REFP - REFN, the tracking error
and the codes seen, in about 25 minutes; the per-clock table is left in the run folder as
`modulator.txt`):

    make main

What CI runs, the project's tests and then `signoff run signoff/paudem.toml` and
`signoff run signoff/flash.toml` (the drawn array: DRC, LVS, extraction, array_delay) whole:

    make check

One bench at one corner: `make sim BENCH=ota_loop CORNER=slow_cold` (benches: comparator_delay,
comparator_threshold, ota_loop, ota_cmfb, ota_startup, modulator; corners: typical, slow_cold,
fast_hot; any other name stops with an error that lists the right ones). `make pilot` times a
32-clock modulator run at slow_cold; `make sweeps` and `make crossings` run the design review's
sweeps outside CI (`doc/sweeps.rst` has their results).

## Run time of the modulator bench (design review R8, R9)

The 288-clock modulator run is the longest. With the design of commit 69302c9 the three runs took
1633 s (typical), 1593 s (slow_cold) and 1550 s (fast_hot) in a clean-clone CI run of commit
ba9d7bb (5.4 to 5.7 s a clock, 8 runs sharing 8 cores), and the bench's `minutes` was set to 41.
With the resized comparator slice and the OTA of this commit, all three runs were stopped by that
limit (41 minutes, more than 8.5 s a clock) in the CI run of commit 7e1b8e1, whose spec check took
2928 s; the cause is not profiled yet (design review R9). A modulator run with the extracted
array in place of the flash schematic, at typical on an earlier layout, had not finished after
40 minutes either, when it was stopped. The other benches take 1 to 8 minutes a run.

## Tools

The project needs, on the machine: `signoff` (the project's sign-off; it builds nothing and
judges the benches against the locked limits), ngspice 45 with its XSPICE code models and the
ivlng bridge for d_cosim, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with
pytest, KLayout with its Python module (`PYTHON_EXE`, for `layout/flash.py`), Magic and Netgen
(signoff's DRC, LVS and extraction), and GNU make. `.ci/run` installs what comes from the package registries (make, pytest)
and stops with a clear message if a machine tool is missing. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list, which CI prints.

## Layout of the project

- `cells/`: one subcircuit a file: the leaf cells `ota`, `dac`, `comp_slice`, `ladder`, and the
  levels above, `integrator`, `flash` and the top `paudem`, which the decks include.
- `rtl/dem_gen.sv`: the DEM generator.
- `benches/`: the ngspice decks, the bench part `dem_cosim.spice` (the DEM generator in Icarus
  through d_cosim, driving the slices through kit cells), and `tracking.py` (the modulator's
  tracking measurement).
- `signoff/`: `paudem.toml` (cells, benches, settings), `paudem.limits.toml` and
  `flash.limits.toml` (the locked limits, equal copies; the flash array's configuration comes
  with its layout), `pending`.
- `tests/`: tests of the project's own measurement code, with their inputs in `tests/cases/`.
- `doc/`: datasheet, design review table, failure notes, sweep results.
