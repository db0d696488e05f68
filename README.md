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
simulated extracted in every comparator bench and in the whole modulator. A real-number
SystemVerilog model of the loop (`model/`) takes its parameters from block runs at each corner
and mismatch sample and gives the SNDR, SFDR and DEM rows; it agrees with the transistors on the
mean code at a DC input. The DEM generator has its own Icarus bench and reset test and goes
through the kit's stock OpenROAD flow (`flow/`). Four planted faults (circuit, model, layout,
logic) are in `tests/faults/`.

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
phases p1e, p1, clkc, p2 and p2e (each with its complement, except p2e) are the user's, as the
datasheet (`doc/datasheet.rst`) states with the levels; the benches drive them from pulse sources
behind 200 ohm.

## Results

The figures come from one run unless named otherwise: `bash .ci/run` on a clean clone of commit
c295985 on 2026-12-22 (8 cores, no other job on the machine), which runs the project's tests,
then `signoff run signoff/flash.toml` beside `signoff run signoff/paudem.toml`; reports in
`build/signoff/paudem/report.json` and `build/signoff/flash/report.json`. That run passed (exit 0, 5595 s): SIGNOFF PASS for `signoff/paudem.toml` (spec 19 of 19, faults 3 of 3) and for `signoff/flash.toml` (DRC, LVS, extraction, spec 3 of 3, fault 1 of 1); `signoff/pending` lists two targets of the project's own that are not met. The flash
array (eight slices, their DEM gates and the ladder) is simulated from its extraction
(capacitance only) in every comparator, OTA, modulator and agreement run and in the model
bench's OTA runs; the OTAs, integrators and DACs are schematic with junction areas; the model's
rows come from the model with parameters from block runs at that corner and sample (the
comparator slices from their cell, not the extracted array: see the datasheet).

| row (figure) | limit | typical | slow_cold | fast_hot | source, status |
|---|---|---|---|---|---|
| modulator_tracking (modulator.track_error_pct) | <= 10 % FS | 4.00 % | 5.93 % | 5.31 % | extracted array, DEM bits stepping, met (the row holds typical; all three printed) |
| modulator_codes (modulator.codes_seen) | >= 7 | 7 | 7 | 7 | extracted array, met |
| power (modulator.power_mw) | <= 5 mW | 1.10 mW | 0.91 mW | 1.30 mW | extracted array, met (the row holds typical) |
| model_agreement (agreement.mean_code_error_pct) | <= 0.5 % FS | 0.000 % | | | transistors (extracted array) against the model from nominal block runs, 0.13 V DC: mean codes 4.6523 and 4.6523, met |
| agreement_histogram (agreement.histogram_distance_pct, project row) | <= 25 % | 8.20 % | | | the same run: codes 3 / 4 / 5 / 6 seen 13 / 100 / 106 / 37 times on transistors, 6 / 100 / 127 / 23 in the model, met |
| comparator_delay (comparator_delay.delay_ns) | <= 3 ns | 1.48 | 2.45 | 1.16 | extracted array, met, no wrong decision |
| threshold_residual (slice 8, sigma of 30 samples) | <= 3 mV | 0.56 mV | | | extracted array, met (mean 1.38 mV; slice 4's is printed and feeds no row, the other slices' thresholds are not searched) |
| comparator_offset (raw, slice 8, sigma of 30 samples; reported) | | 2.90 mV | | | extracted array (each finger drawn as its own device: see below) |
| ladder_tap_error (slice 8's tap pair, sigma of 30 samples; reported) | | 0.14 mV | | | extracted array |
| ota_dc_gain (ota_loop.dc_gain_db) | >= 55 dB | 65.0 | 66.7 | 61.8 | schematic, extracted array on y2 in both its states, met |
| ota_phase_margin (ota_loop.pm_deg) | >= 60 deg | 74.1 | 79.4 | 67.9 | schematic, extracted array on y2 in both its states, met |
| cmfb_phase_margin (ota_cmfb.cm_pm_deg) | >= 45 deg | 108.2 | 100.9 | 111.0 | schematic, extracted array on y2, met |
| ota_startup (ota_startup.settle_us) | <= 2 us | 0.52 | 0.87 | 0.68 | schematic, extracted array on y2, met |
| sndr (model.sndr_db, worst of 3 samples) | >= 64 dB | 68.2 | 68.7 | 67.0 | model, met; worst fast_hot sample 1 (66.99 dB) |
| sndr_stretch (stretch) | >= 70 dB | 68.2 | 68.7 | 67.0 | model, missed at 5 of 9 samples (printed, gates nothing) |
| sfdr_stretch (model.sfdr_db, stretch) | >= 72 dB | 73.1 | 73.3 | 72.9 | model, met |
| dem_offset_drop (model.dem_drop_db, worst of 3) | <= 1 dB | 0.05 | 0.07 | 0.13 | model, each sample's offsets scaled to 9.57 mV rms, met (9 values from -0.49 to 0.13) |
| held_bit_drop (model.held_drop_db; reported) | | 0.41 | 0.22 | 0.27 | model, the largest of 3 samples |
| logic_bench (dem_logic.failures) | 0 | 0 | | | RTL in Icarus, met |
| logic_reset (dem_logic.unknown_outputs) | 0 | 0 | | | RTL in Icarus, met |
| flow_violations (dem_flow.violations) | 0 | 0 | | | routed, stock ORFS flow, met |
| flow_setup_slack (dem_flow.setup_slack_ns) | >= 0 ns | 0.72 | | | slow and fast corners, 5 % derate, met (includes p2's fall to r at the pins within 1.55 ns) |
| flow_hold_slack (dem_flow.hold_slack_ns) | >= 0 ns | 0.12 | | | slow and fast corners, 5 % derate, met |
| array_delay (the delay bench, `signoff/flash.toml`) | <= 3 ns | 1.48 | 2.46 | 1.16 | extracted array, met, no wrong decision; DRC clean, LVS matched, planted layout fault caught by LVS |
| y2_wiring_balance (flash_wiring.y2_imbalance_pct, project row) | <= 5 % | 3.53 % | | | extracted: y2p 330.0 fF, y2n 318.7 fF, met |
| y2_clkc_shift (modulator.y2_clkc_shift_mv, project row) | <= 3 mV | 1.05 | 2.42 | 2.58 | extracted array, largest over 255 clocks (mean 0.44 / 1.00 / 1.06 mV), met |

Also printed by that run, with no row yet: y2's movement in the last 10 ns of p2, 6.52 / 14.58 /
6.42 mV, 3.50 / 11.60 / 2.39 % of its step (typical / slow_cold / fast_hot; the target is 2 %,
in `signoff/pending` after four recorded attempts). The threshold of slice 8
moves -15.1 / -19.6 / -13.5 mV for +25 mV of y2 common mode (slice 1 by the same with the other
sign) and the smaller input pair of an outer slice carries 20.2 / 15.5 / 23.8 % of the tail
charge up to regeneration (extracted); the held gates fall by up to 394 / 320 / 464 mV in
evaluation and regenerate at 1 mV in 1.61 / 2.28 / 1.34 ns; slice power 12.1 / 9.5 / 16.1 uW;
smallest OTA saturation margin 110 / 121 / 78 mV; the modulator's on-die REFP - REFN 0.799 V at
each corner, every DEM bit stepping (`dem_bits_stepping = 8`). The model bench's block runs gave
input-referred in-band noise of 68.8 / 59.3 / 91.1 uV (largest of three samples), OTA2 loop
unity-gain frequencies of 25.3 to 31.4 MHz in its integrating phase, and the OTAs' slew rates; the
DEM test's offsets are scaled to 9.57 mV rms, three times the sigma of slice 8's raw offset in the
CI run of commit ef7a911 (3.19 mV; this run measured 2.90 mV, so the test is about 10 % harder
than the row asks). The offset and residual on the extracted array are not the schematic's: Magic
extracts each finger of the input devices (four of 3.5 um) and of the latch NMOS (six of 2 um) as
its own device, and the kit draws its length spread (2 nm) for each device whatever its size, so
the extracted array's modelled offset is smaller than that of the same devices drawn whole.

Transistor modulator runs before commit 17ccb90, the CI run of commit c1a8809 among them, ran
with the DEM bits held at 0: the DEM generator was never reset (`doc/failures.rst`). The figures
above are the first with the bits stepping.

The raw offset aimed for in design review R10 (5 mV) was met on the schematic before the array
was drawn into the top: 4.96 mV at slice 8, with threshold_residual 0.47 mV (`signoff sim
signoff/paudem.toml comparator_threshold --corner typical --samples 30`, branch commit c7d33c1
with the flash schematic, 2026-12-21). The crossings (slow and hot, fast and hot at 1.08 V, passives
against transistors) are in `doc/sweeps.rst`: the OTA rows hold at all four; comparator_delay on
the extracted array as it now stands holds at three and printed no figure at slow_cold_bcs (one
measure failed, no wrong decision; not traced). The model's sweeps (SNDR against level, the DEM drop against raw offset,
overload recovery) are there too.

![codes against input, typical](doc/modulator_typical.png)

The plot (generated by `doc/plot_modulator.py`) shows the code level v[n], the input two clocks
earlier and the 8-sample mean of the codes over the measured clocks, from the modulator run at
typical in the CI run named above (extracted flash array, DEM bits stepping).

## Commands

The main job, the modulator at typical (builds the DEM generator's co-simulation and the flash
array's layout first, says which clock it has reached every 32 clocks, and prints its power,
on-die REFP - REFN, the tracking error, the codes seen and y2's settling, in about 45 minutes; the
per-clock table is left in `build/main/spec/modulator/typical/modulator.txt`):

    make main

What CI runs, the project's tests and then `signoff run signoff/paudem.toml` and
`signoff run signoff/flash.toml` (the drawn array: DRC, LVS, extraction, array_delay) whole:

    make check

One bench at one corner: `make sim BENCH=ota_loop CORNER=slow_cold` (benches: comparator_delay,
comparator_threshold, ota_loop, ota_cmfb, ota_startup, modulator, model, agreement; corners:
typical, slow_cold, fast_hot; any other name stops with an error that lists the right ones).
`make logic` runs the DEM generator's bench and reset test, `make flow` its flow. `make pilot`
times a 32-clock modulator run at slow_cold; `make sweeps` and `make crossings` run the design
review's sweeps outside CI, the model's sweeps and plots among them, and `make threshold-corners
JOBS=N` the threshold bench's 30 samples at slow_cold and fast_hot (`doc/sweeps.rst` has their
results); `make model-sweeps model-plots MODEL_PARAMS=FILE` runs the model's alone on a
parameter file that the model bench wrote. Every target that runs a bench builds what the bench
needs (the co-simulation's logic, the array's layout).

## Run time (design review R8, R9)

In the CI run named under Results (8 cores, nothing else on the machine) the whole of CI took
5595 s (93 minutes; CI's limit is 120): `signoff/paudem.toml`'s spec check 4352 s and its three
planted faults 1195 s, with `signoff/flash.toml` (1342 s of spec) beside it. `make signoff` runs
the top's configuration with one job more than the cores, so each of the three faults reruns its
bench on three; the model's fault (nine model runs) took 20 minutes where it took 35 on two
cores a fault (clean-clone CI run of commit eb0d4ee, 6936 s in all). In the run named above the
three 288-clock modulator runs took 52 to 54 minutes each and the agreement bench 55 (its block
runs, then the same deck at a DC input), all four started together; the delay bench 21 to 22
minutes a corner beside them; the 30 threshold samples ended within the first hour. The extracted array costs about 1.7 times the schematic flash's time a step: Magic
extracts each finger as a device and the two dummy slices are simulated too, 1120 MOS in the
array.

## Tools

The project needs, on the machine: `signoff` (the project's sign-off; it builds nothing and
judges the benches against the locked limits), ngspice 45 with its XSPICE code models and the
ivlng bridge for d_cosim, Icarus Verilog (the RTL, its bench and the loop model), the IHP SG13G2
kit under `PDK_ROOT`, Python 3 with NumPy and pytest (matplotlib for the plots), KLayout with its
Python module (`PYTHON_EXE`, for `layout/flash.py`), Magic and Netgen (signoff's DRC, LVS and
extraction), OpenROAD and Yosys with OpenROAD-flow-scripts in `FLOW_HOME` (the DEM generator's
flow), and GNU make. `.ci/run` installs what comes from the package registries (make, pytest)
and stops with a clear message if a machine tool is missing. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list, which CI prints.

## Layout of the project

- `cells/`: one subcircuit a file: the leaf cells `ota`, `dac`, `comp_slice`, `ladder`, and the
  levels above, `integrator`, `flash` and the top `paudem`, which the decks include.
- `rtl/dem_gen.sv`: the DEM generator; `flow/`: its stock ORFS flow script, configuration and
  SDC.
- `model/`: the real-number loop model (`paudem_model.sv`), its driver and spectrum code
  (`model.py`) and sweeps (`sweeps.py`).
- `benches/`: the ngspice decks, the bench part `dem_cosim.spice` (the DEM generator in Icarus
  through d_cosim, driving the slices through kit cells, inside the wrapper `dem_cosim_top.sv`
  that reports progress), `tracking.py` (the modulator's tracking and y2 measurements),
  `wiring.py` (the drawn array's extracted wiring, for `signoff/flash.toml`), the model bench (`model.py`, its block runs in `model_blocks.py` with
  their circuit parts `model_slices.spice` and `model_dac.spice`), the agreement bench
  (`agreement.py`) and the DEM generator's bench (`dem_logic.sh` and its test benches).
- `signoff/`: `paudem.toml` (cells, benches, settings), `paudem.limits.toml` and
  `flash.limits.toml` (the locked limits, equal copies; the flash array's configuration comes
  with its layout), `pending`.
- `tests/`: tests of the project's own measurement code, with their inputs in `tests/cases/`,
  and the planted faults in `tests/faults/`.
- `doc/`: datasheet, design review table, failure notes, sweep results.
