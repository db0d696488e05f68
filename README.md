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
phases p1e, p1, clkc, p2 (with complements) come from one master clock; timing and levels are in
the datasheet (`doc/datasheet.rst`).

## Results

RESULTS_TABLE

## Commands

The main job, the modulator at typical (prints its power, on-die REFP - REFN, the tracking error
and the codes seen; the per-clock table is left in the run folder as `modulator.txt`):

    make main

What CI runs, the project's tests and then `signoff run signoff/paudem.toml` whole:

    make check

One bench at one corner: `make sim BENCH=ota_loop CORNER=slow_cold` (benches: comparator_delay,
comparator_threshold, ota_loop, ota_cmfb, ota_startup, modulator; corners: typical, slow_cold,
fast_hot; any other name stops with an error that lists the right ones). `make pilot` times a
32-clock modulator run at slow_cold; `make sweeps` and `make crossing` run the design review's
sweeps outside CI (`doc/sweeps.rst` has their results).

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
- `benches/`: the ngspice decks, the bench parts `clockgen.spice` (phases from one master clock
  through kit standard cells) and `dem_cosim.spice` (the DEM generator in Icarus through d_cosim,
  driving the slices through kit cells), and `tracking.py` (the modulator's tracking measurement).
- `signoff/`: `paudem.toml` (cells, benches, settings), `paudem.limits.toml` (the locked limits,
  an equal copy), `pending`.
- `tests/`: tests of the project's own measurement code, with their inputs in `tests/cases/`.
- `doc/`: datasheet, design review table, failure notes, sweep results.
