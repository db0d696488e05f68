# PAUDEM

PAUDEM is analog IP for the fast analog input of a microcontroller: a 9-level, second-order,
fully differential switched-capacitor delta-sigma modulator on IHP SG13G2 (1.2 V core devices).
It samples at 16 MHz with an oversampling ratio of 32 (250 kHz band), targets 64 dB SNDR at
-6 dBFS with full scale at 0.8 V differential peak, and its flash comparators use
comparator-offset dynamic element matching (DEM): under a pseudo-random bit from the DEM
generator, transmission gates swap each comparator's inputs and outputs, so each static offset
averages out of its threshold. This first cut has every analog block on transistors (schematic
level, junction areas and estimated wire loads), the DEM generator in synthesisable
SystemVerilog co-simulated with the transistors, and a bench for each transistor row of the
specification. The real-number model, the logic's own bench and flow, the drawn flash array and
the planted faults are not built yet (`signoff/pending`).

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

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads; nothing is extracted yet) and from one run: `bash .ci/run` on a clean clone of commit
ba9d7bb on 2026-12-21 (`signoff run signoff/paudem.toml`, 8 cores), whose report is
`build/signoff/paudem/report.json`. That run's verdict was SIGNOFF FAIL for one reason only:
three pending rows under stretch rows that fail nothing (sndr_stretch, sfdr_stretch,
held_bit_drop), which signoff asks to remove; the next commit moved them to a key of the
project's own and set the modulator bench's limit from 40 to 41 minutes, changing no deck, cell
or measurement. No figure here comes from the model, which is not built yet.

| row (figure) | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| modulator_tracking (modulator.track_error_pct) | <= 10 % FS | 4.78 | (5.27) | (5.91) | met (typical is the row) |
| modulator_codes (modulator.codes_seen) | >= 7 codes | 7 | 7 | 7 | met |
| power (modulator.power_mw) | <= 5 mW | 0.91 | (0.75) | (1.06) | met (typical is the row) |
| comparator_delay (comparator_delay.delay_ns) | <= 3 ns | 1.03 (slice 6) | 2.34 (slice 1) | 0.72 (slice 6) | met |
| threshold_residual (comparator_threshold.residual_mv, sigma of 30 samples) | <= 3 mV | 1.46 mV | | | met |
| comparator_offset (raw, sigma of 30 samples; reported) | | 9.0 mV | | | plan's 6 mV missed |
| ladder_tap_error (sigma of 30 samples; reported) | | 0.14 mV | | | |
| ota_dc_gain (ota_loop.dc_gain_db) | >= 55 dB | 58.3 | 59.7 | 56.5 | met |
| ota_phase_margin (ota_loop.pm_deg) | >= 60 deg | 65.5 | 68.7 | 61.2 | met |
| cmfb_phase_margin (ota_cmfb.cm_pm_deg) | >= 45 deg | 104.1 | 97.3 | 107.8 | met |
| ota_startup (ota_startup.settle_us) | <= 2 us | 0.49 | 0.89 | 0.68 | met |
| sndr, dem_offset_drop, model_agreement, stretch rows | | | | | model not built (pending) |
| logic_bench, logic_reset, flow rows | | | | | not built (pending) |

Figures in brackets were printed by the same run at corners where the row does not judge. Also
printed by that run: on-die REFP - REFN 0.799 V at each corner (design review R5); OTA GBW
70 MHz (OTA1) and 172 MHz (OTA2) at typical; smallest saturation margin of the OTA devices
110 / 121 / 72 mV (typical / slow_cold / fast_hot); larger OTA's power 420 / 353 / 480 uW;
comparator slice power 2.4 / 1.9 / 3.2 uW; slice 8's threshold moves -26.8 mV for +25 mV of y2
common mode in mismatch sample 1 (design review R6).

The whole modulator converts on transistors at each corner: 32 start-up clocks (the first four
with the phases held while the supply ramps), then 256 measured clocks of a -6 dBFS 125 kHz
sine, with the DEM generator co-simulated.

![codes against input, typical](doc/modulator_typical.png)

The plot (generated by `doc/plot_modulator.py`) shows the code level v[n], the input two clocks
earlier and the 8-sample mean of the codes over the measured clocks, from the schematic at
typical: `signoff sim signoff/paudem.toml modulator --corner typical` on 2026-12-21, which
printed the same figures as the CI run.

## Commands

The main job, the modulator at typical (prints its power, on-die REFP - REFN, the tracking error
and the codes seen, in about 25 minutes; the per-clock table is left in the run folder as
`modulator.txt`):

    make main

What CI runs, the project's tests and then `signoff run signoff/paudem.toml` whole:

    make check

One bench at one corner: `make sim BENCH=ota_loop CORNER=slow_cold` (benches: comparator_delay,
comparator_threshold, ota_loop, ota_cmfb, ota_startup, modulator; corners: typical, slow_cold,
fast_hot; any other name stops with an error that lists the right ones). `make pilot` times a
32-clock modulator run at slow_cold; `make sweeps` and `make crossings` run the design review's
sweeps outside CI (`doc/sweeps.rst` has their results).

## Run time of the modulator bench (design review R8, R9)

The 288-clock modulator run is the longest. In the CI run named above, the three modulator runs
started first, beside the other benches' runs on 8 cores, and took 1633 s at typical, 1593 s at
slow_cold and 1550 s at fast_hot (ngspice's elapsed time: 5.4 to 5.7 s a clock, over all 288
clocks); CI took 1647 s (27 minutes) in all. The bench's `minutes` is 41, 1.5 times the slowest.
The other benches take 1 to 5 minutes a run. A second clean-clone CI run, of commit 4bbc984 on
2026-12-21, printed the same figures to the digit and ended SIGNOFF OPEN (exit 0) in 1552 s; its
modulator runs took 1538 s (typical), 1510 s (slow_cold) and 1476 s (fast_hot).

## Tools

The project needs, on the machine: `signoff` (the project's sign-off; it builds nothing and
judges the benches against the locked limits), ngspice 45 with its XSPICE code models and the
ivlng bridge for d_cosim, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with
pytest, and GNU make. `.ci/run` installs what comes from the package registries (make, pytest)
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
