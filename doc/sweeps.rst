Runs outside CI
===============

The design review's sweeps (``make sweeps`` and ``make crossing``), with their results as run,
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

Comparator delay at fast and hot with the lowest supply (design review R3)
--------------------------------------------------------------------------

``signoff sim signoff/paudem.toml comparator_delay --corner fast_hot --at vdd=1.08`` (the same
as ``make crossing``), schematic, run with the delay deck one edit before the committed one (that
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
