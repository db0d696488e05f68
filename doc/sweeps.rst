Runs outside CI
===============

The design review's sweeps (``make sweeps`` and ``make crossings``), with their results as run,
failures too. All are schematic-level runs of the project's own benches through ``signoff sim``.

IBIAS +-10 % (design review R4)
-------------------------------

``signoff sim signoff/paudem.toml ota_loop --corner C --at ibias=9u,11u`` (each OTA's own bias
changed together), schematic:

=========  ======  ===========  ========  =====================  ======================
corner     IBIAS   dc_gain_db   pm_deg    sat_margin_mv (>=50)   OTA1 stage-1 CM, OTA2 out CM (V)
=========  ======  ===========  ========  =====================  ======================
slow_cold  9 uA    60.0         68.4      134.5                  0.502, 0.693
slow_cold  11 uA   59.5         68.8      108.4                  0.518, 0.691
fast_hot   9 uA    56.8         60.7      75.4                   0.361, 0.707
fast_hot   11 uA   56.1         61.6      66.1                   0.383, 0.704
=========  ======  ===========  ========  =====================  ======================

Both stages keep a defined common mode and every amplifier device stays at least 66 mV into
saturation; the rows hold, with thin margins at fast_hot (0.7 deg of phase margin at 9 uA). The
larger OTA draws 526 uW at fast_hot with 11 uA, over the plan's 0.5 mW budget for one OTA (a
budget, not a row).

The same runs with the OTA of design review R11 (cross-coupled first-stage pair, retuned
compensation; the commit that adds the crossings below), with ``--out build/sweeps/ibias_slow_cold``
and ``--out build/sweeps/ibias_fast_hot``, schematic:

=========  ======  ===========  ========  =============  ======================
corner     IBIAS   dc_gain_db   pm_deg    sat_margin_mv  ota_power_uw (larger)
=========  ======  ===========  ========  =============  ======================
slow_cold  9 uA    67.4         69.8      134.5          321
slow_cold  11 uA   66.1         66.0      108.4          389
fast_hot   9 uA    62.5         64.6      71.8           434
fast_hot   11 uA   61.2         65.5      72.4           524
=========  ======  ===========  ========  =============  ======================

Comparator delay at fast and hot with the lowest supply (design review R3)
--------------------------------------------------------------------------

``signoff sim signoff/paudem.toml comparator_delay --corner fast_hot --at vdd=1.08`` (then
``make crossing``; ``make crossings`` now runs it at the crossing fast_hot_low, below), schematic, run with the delay deck one edit before the committed one (that
edit only added the guard that prints the delay when no decision was wrong): ``delay_ns`` 0.926,
worst slice 1, no wrong decision. The row's limit is 3 ns.

Modulator with VCM 25 mV high, and at -3 and 0 dBFS (design review R6, R7)
---------------------------------------------------------------------------

``signoff sim signoff/paudem.toml modulator --corner slow_cold --at vcm_shift=0.025``, and the
same with ``--at amp=0.566`` (-3 dBFS) and ``--at amp=0.8`` (0 dBFS), schematic, 2026-12-20, run
with the bench's limit then at 110 minutes. These runs used the first bench (phases from a
standard-cell generator, DAC units with gating logic), since replaced; they have not been run
again. All three finished their 288 clocks. signoff's post step failed on each ("287 whole clocks in the table, 288 needed", a fault of the measurement,
since fixed); the figures below are ``benches/tracking.py`` as fixed, run again on each run's
table. Tracking and codes are the modulator rows' figures (limits 10 % FS at typical, 7 codes).

==================  ===============  ==========  ========  ===============
run (slow_cold)     track_error_pct  codes_seen  power_mw  ref_span_v (V)
==================  ===============  ==========  ========  ===============
VCM + 25 mV         5.89             7           0.796     0.799
-3 dBFS             4.69             7           0.790     0.799
0 dBFS              6.47             7           0.790     0.799
==================  ===============  ==========  ========  ===============

At 0 dBFS the loop still tracks within 6.5 % of full scale at slow_cold: no clipping that the
8-sample mean shows (a spectrum, with the model, would show distortion that this cannot).

Crossings of the specification's ranges (design review R3, R11)
----------------------------------------------------------------

``make crossings``, that is ``signoff sim sweeps/crossings.toml ota_loop ota_cmfb ota_startup
comparator_delay --corner slow_hot,fast_hot_low,slow_cold_bcs,fast_hot_wcs -j 2 --out
build/sweeps/crossings``, schematic, on the cells of the commit that adds this section.
``sweeps/crossings.toml`` includes ``signoff/paudem.toml`` (and through it the locked limits,
whose rows then judge the crossings as corners) and adds four corners:

=============  =======  =======  ======  ========
crossing       process  vdd (V)  temp    passives
=============  =======  =======  ======  ========
slow_hot       ss       1.08     85 C    wcs
fast_hot_low   ff       1.08     85 C    bcs
slow_cold_bcs  ss       1.08     -40 C   bcs
fast_hot_wcs   ff       1.32     85 C    wcs
=============  =======  =======  ======  ========

OTA of design review R11 at the three corners (``signoff sim signoff/paudem.toml ota_loop ota_cmfb
ota_startup --corner typical,slow_cold,fast_hot -j 2 --out build/ota/corners``) and at the four
crossings (``make crossings``). Aims of R11: dc_gain_db 57 or more, pm_deg 63 or more.
``sat_margin_mv`` is the least Vds - Vdsat of the OTAs' amplifier and bias devices; ``settle_us``
has a 2 us row; GBW is OTA1 / OTA2.

=============  ===========  ======  =========  =========  =============  =========  ============
corner         dc_gain_db   pm_deg  cm_pm_deg  settle_us  sat_margin_mv  GBW (MHz)  power (uW)
=============  ===========  ======  =========  =========  =============  =========  ============
typical        65.0         69.1    108.2      0.52       110.1          71 / 162   419
slow_cold      66.7         68.3    101.5      0.89       121.1          74 / 169   355
fast_hot       61.8         65.2    111.0      0.68       77.6           71 / 162   479
slow_hot       59.7         70.3    104.0      0.83       74.2           55 / 125   360
fast_hot_low   60.9         65.3    109.5      0.61       76.9           70 / 158   382
slow_cold_bcs  65.8         66.6    102.3      0.86       121.1          90 / 205   353
fast_hot_wcs   62.5         70.8    110.3      0.68       64.3           58 / 134   483
=============  ===========  ======  =========  =========  =============  =========  ============

Every OTA row holds at every corner and crossing with the R11 aims. Integrator 2's loop
unity-gain frequency in its integrating phase is 27.6 MHz at slow_hot (33.6 at fast_hot, 44.4 at
slow_cold), about 6 % under the previous OTA's.

The previous OTA (commit 69302c9), ``signoff sim sweeps/crossings.toml ota_loop --corner
slow_hot,fast_hot_low,slow_cold_bcs,fast_hot_wcs -j 2``, schematic: dc_gain_db 55.7 / 55.6 / none /
56.7 and pm_deg 66.4 / 61.4 / none / 67.3, sat_margin_mv 73.9 / 72.6 / none / 41.5 (the first
stage's load); at slow_cold_bcs the bench found no operating point (gmin and source stepping
failed). At fast_hot_low its OTA2 output common mode ends p1 11.5 mV low (ota_startup's window is
10 mV), from the bench's deck with that OTA's netlist, run in ngspice with the common modes
printed at the bench's sample times; at fast_hot it was 9.9 mV. ``doc/failures.rst`` has the causes and fixes.

comparator_delay at the crossings on the extracted array, with the slice whose latch was resized
for raw offset (latch NMOS 12 um x 0.3 um, PMOS 2 um x 0.26 um) as drawn by ``layout/flash.py``
(``sweeps/crossings.toml`` includes ``signoff/paudem.toml``, which lists the array's layout):
``signoff sim sweeps/crossings.toml comparator_delay --corner
slow_hot,fast_hot_low,slow_cold_bcs,fast_hot_wcs -j 2 --out build/sweeps/cross_dl2`` on
2026-12-21, commit 2113d44 with the GDS rebuilt:

=============  ========  ===========  ===============  ==============  ============  ============
crossing       delay_ns  worst slice  decision_errors  slice_power_uw  gate_drop_mv  regen_1mv_ns
=============  ========  ===========  ===============  ==============  ============  ============
slow_hot       2.38      8            0                9.76            583           2.68
fast_hot_low   1.63      8            0                10.55           430           1.55
slow_cold_bcs  2.74      8            0                9.28            560           2.27
fast_hot_wcs   1.17      8            0                16.05           459           1.21
=============  ========  ===========  ===============  ==============  ============  ============

The row (3 ns) holds at all four crossings, slow_cold_bcs with the least margin (2.74 ns).

``make crossings`` again on a clean clone of commit 96c71f6 (2026-12-22: the array as it now
stands, with its latch PMOS as two fingers and the new track order, and p2e in the OTA benches),
extracted array: comparator_delay 2.33 / 1.57 / 1.15 ns at slow_hot / fast_hot_low /
fast_hot_wcs, and at slow_cold_bcs no figure: the bench made no wrong decision, but one of its
measures failed, so it printed nothing else (trip points of slice 8 344.8 / 343.7 mV and of
slice 1 -339.7 / -344.5 mV, smaller pair's share 13.5 to 16.4 %). The cause is not traced; the
delay row is not shown at that crossing for this array. OTA rows in the same run: dc_gain_db
59.7 / 60.9 / 65.8 / 62.5 and pm_deg 76.4 / 68.8 / 73.1 / 75.7 at slow_hot / fast_hot_low /
slow_cold_bcs / fast_hot_wcs, cm_pm_deg 103.6 / 109.5 / 101.8 / 110.3, ota_startup 0.87 us at
slow_hot and 0.61 us at fast_hot_low (the other two had not ended when this was written).

The same run with the latch before that resize (NMOS 12 um x 0.18 um, PMOS 2 um x 0.13 um;
``--out build/sweeps/cross_dl``, commit fa14c15) held 2.25 / 1.28 / 0.92 ns at slow_hot,
fast_hot_low and fast_hot_wcs and failed at slow_cold_bcs: slice 8 at r = 0, with y2 10 mV from
its threshold, decided wrong in clock 8 and its outputs moved only in a later clock, so no delay
was printed; its held pair-B gate (the 0.525 V tap) fell by up to 554 mV as the tails turned on.
What the bcs passives changed in slice 8 was not traced. The slice before the array was drawn
(commit 69302c9, schematic) failed the same crossing with 4 wrong decisions at slices 1 and 8.

Loop model: level, DEM drop against raw offset, overload (design review R2, R7, R13)
------------------------------------------------------------------------------------

``make sweeps`` runs the model bench at the three corners with three samples each, takes the
parameters of the run with the lowest SNDR, and runs the model's sweeps and plots on them
(``make model-sweeps model-plots``). Recorded here: the model bench runs of commit e649ab8
(``signoff sim signoff/paudem.toml model --corner typical,slow_cold,fast_hot --samples 3``,
2026-12-21), lowest SNDR at fast_hot sample 1 (66.95 dB), then ``make model-sweeps model-plots
MODEL_PARAMS=build/mdl/all/spec/model/fast_hot_sample_1/model.params``. All figures are the
model's, with that run's block parameters (OTAs, DACs and slices from the schematic), each SNDR
averaged over the eight noise and DEM seed pairs.

SNDR and SFDR against input level (offsets as measured, DEM running), ``doc/model_sndr_level.png``:

======  ========  ========
dBFS    SNDR dB   SFDR dB
======  ========  ========
-60     12.9      24.7
-48     25.1      39.5
-36     38.6      55.4
-30     44.7      62.5
-24     50.6      67.8
-18     56.7      74.3
-12     62.2      73.0
-9      64.8      72.0
-6      67.0      72.9
-3      69.5      76.3
0       54.5      58.4
======  ========  ========

Peak SNDR 69.5 dB at -3 dBFS; at 0 dBFS the first integrator clips at its measured swing
(0.81 V differential at fast_hot) and SNDR falls to 54.5 dB. The -6 dBFS point here is 0.401 V
peak (0.8 x 10^(-6/20)), the bench's 0.4 V.

DEM drop against raw offset sigma (the sample's offsets scaled; raw sigma 3.21 mV as measured;
offset-free SNDR 67.00 dB), DEM running and held:

=============  ===========  ============
raw sigma mV   drop on dB   drop held dB
=============  ===========  ============
1.0            -0.06        0.02
2.0            -0.00        0.01
3.0            -0.06        0.04
4.0            -0.07        -0.03
5.0            0.08         0.06
6.0            0.04         0.07
8.0            0.05         0.11
10.0           -0.07        0.07
12.0           -0.04        0.07
15.0           -0.11        0.27
=============  ===========  ============

Up to 15 mV of raw sigma (4.7 times this sample's) the drop stays within 0.3 dB, with DEM
running or held, close to the seeds' scatter: in this second-order, 9-level loop the
comparators' offsets enter at the quantizer and are shaped with the quantization error, which
fits what was measured; the cause was not separated further. The row's three-times case (9.6 mV here) is far inside the
1 dB. The design review's estimate of 0.8 to 1.9 dB at 24 to 30 mV was not run here.

Overload: 300 clocks at +3 dBFS in a -6 dBFS run (``model/sweeps.py overload``): y1 and y2 clip
at 0.81 and 0.78 V during the burst (0.25 and 0.34 V at -6 dBFS before it) and are back within
20 % of their earlier ranges 7 clocks after it ends.

The same parameters with every DAC unit set to the mean of the sample's units (a scratch model
run, eight seed pairs): SNDR 68.95 dB, SFDR 87.43 dB, against 66.95 and 72.95 dB with the units
as measured. The DAC units' mismatch, which the thermometer DAC passes to the output as
distortion (no unit shuffling), sets the SFDR here and costs this sample 2 dB of SNDR.

Threshold at slow_cold and fast_hot (design review R17)
-------------------------------------------------------

``make threshold-corners`` runs the threshold bench's 30 samples at slow_cold and fast_hot on the
extracted array (about 8 minutes a sample; CI takes its 30 samples at typical). Not yet run whole:
the runs below are 10 samples at each corner with the same seeds (``signoff sim
signoff/paudem.toml comparator_threshold --corner slow_cold,fast_hot --samples 10 -j 3``), on the
array as it now stands (latch PMOS as two fingers, the new track order, the modulator's clkc
timing) with the 3 fF kick caps, and at slow_cold with 10 fF kick caps, the first attempt at
keeping both input pairs on through regeneration (``doc/failures.rst``; its tenth sample and its
fast_hot run were stopped when the attempt was dropped). Mean and sample sigma in mV:

==========================  =========  ==============  ==============  ===============
run                         samples    residual_mv     offset_mv       cm_shift_mv
==========================  =========  ==============  ==============  ===============
slow_cold, 3 fF             10         2.24, 0.99      0.19, 3.06      -19.65, 0.34
fast_hot, 3 fF              10         1.03, 0.44      2.01, 3.22      -13.62, 0.25
slow_cold, 10 fF            9          -7.06, 1.05     2.44, 5.45      -6.54, 0.99
==========================  =========  ==============  ==============  ===============

With 3 fF the residual's sigma is within the 3 mV row at both corners (the design review's five
samples on the array before its latch PMOS and track changes had given 2.3 mV at slow_cold). The
10 fF caps cut the threshold's following of y2's common mode to a third, but moved the residual
by about -9 mV in every sample and widened the raw offset's spread; the 3 fF caps stand. A
schematic run of the same change (5 samples at slow_cold) had shown no such shift (+2.85 mV mean
against +3.8 mV), so the shift comes with the drawn array's wiring; its cause is not traced.

Both input pairs through regeneration at slow_cold (design review R17)
----------------------------------------------------------------------

Three attempts (``doc/failures.rst``), measured first in a scratch deck of slice 8 and slice 1
on the schematic with the ladder (y2 at slice 8's threshold behind 1 kohm and 300 fF a side, the
modulator's clkc timing, one decision after the 40.7 ns reset; the trip interpolated between
decisions at +-6 mV, both DEM states, which agree within 0.1 mV). Share: the smaller pair's
current when the latch's outputs are vdd/2 apart; the common-mode shift is the trip's move for
25 mV of y2 common mode; the delay at 10 mV overdrive:

=====================================  =========  =========  ==================  ========  ==========
cell                                   corner     share %    gates A, B at       delay     cm shift
                                                             clkc + 0.4 ns (V)   (ns)      (mV)
=====================================  =========  =========  ==================  ========  ==========
as built, 3 fF kick caps from clkd     slow_cold  8.7        0.520, 0.356        1.226     -12.7
as built                               fast_hot   16.7       0.394, 0.220        0.750     -11.1
first attempt, 10 fF from clkd         slow_cold  40.9       0.618, 0.504        1.193     +5.15
first attempt                          fast_hot   39.5       0.490, 0.367        0.669     -4.91
second, 10 fF from a delayed clkd      slow_cold  40.2       0.650, 0.508        1.159     -19.4
second                                 fast_hot   38.9       0.504, 0.368        0.669     -14.5
third, clkd = and(e0b, e1b), 10 fF     slow_cold  40.2       0.609, 0.484 (*)    1.334     +3.0
third                                  fast_hot   39.0       0.504, 0.370        0.729     -6.35
=====================================  =========  =========  ==================  ========  ==========

(*) 0.4 ns after clkd, which then waits for the crossovers. The second attempt with 6 and 15 fF:
29 and 44.6 % with -20.2 and -19.1 mV at slow_cold; the third with 3, 6, 8 and 15 fF: 8.1, 29,
36.4 and 44.6 % with -14.2, -6.6, -1.9 and +15.4 mV at slow_cold.

The project's benches on the third attempt at slow_cold (``signoff sim signoff/paudem.toml
BENCH --corner slow_cold``, with ``--schematic`` for the schematic slice; 5 samples with
``--samples 5 -j 1``):

=======================================  ============  ===========  ============  ==============
run                                      delay_ns      share %      residual mV   raw offset mV
                                                                    (mean, sig.)  (sigma)
=======================================  ============  ===========  ============  ==============
as built, schematic                      1.358         18.3         --            --
third, schematic                         1.407         41.0         0.98, 0.46    4.65
third, extracted                         3.18 (miss)   38 to 39     3.12, 0.14    7.29
third, stronger enables, extracted       2.837         37.9         --            --
as built, extracted (10 samples above)   --            15.5         2.24, 0.99    3.06
=======================================  ============  ===========  ============  ==============

The share here is the delay bench's (the tail charge's, ``pair_share_min_pct``). The third
attempt's extracted common-mode shift is +3.5 mV (sigma 1.4) against -19.65 mV as built. Both
extracted versions of the third attempt stop the 4-clock modulator at slow_cold in the supply
ramp, so none was kept.

