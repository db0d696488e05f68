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
