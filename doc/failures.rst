Design failures
===============

Each design failure met on the way: what failed, its cause, its fix. Newest last.

OTA and integrator
------------------

- **OTA DC gain 54.8 dB at typical (first cut).** Cause: the kit's NMOS has a low gm/gds (about
  25) in the second stage and in the first stage's loads. Fix: rppd source degeneration of the
  first stage's NMOS loads; input pair and PMOS load at L = 1 um (58.3 dB at typical).
- **First-stage load only 20 mV into saturation at fast_hot.** Cause: the first stage's common
  mode falls to 0.37 V there, with 0.2 V of degeneration. Fix: 0.16 V of degeneration and twice
  the width (72 mV margin).
- **No operating point at slow_cold in the static loop bench** (gmin and source stepping failed,
  the AC gain read -80 dB). Cause: the open high-gain loops of the static bench. Fix: ``.nodeset``
  starting guesses in the bench.
- **OTA2 bandwidth short** (92 MHz GBW after the input pair change, then 59.6 deg of phase
  margin, then 21 MHz loop unity gain in the integrating phase). Fix: 120 uA in the second stage,
  Miller cap 0.23 pF with a 3.4 kohm nulling resistor.
- **Output common mode 10.5 mV off at fast_hot.** Cause: channel-length modulation mismatch
  between the PMOS load and its bias replica. Fix: a series rppd in the replica branch (7 kohm,
  OTA1 only).
- **OTA2 output common mode drooped 20 mV in the hold phase at fast_hot (start-up missed).**
  Cause: the continuous common-mode loop gain was only about 3: 100 fF of sense capacitance
  against about 1 pF of gates. Fix: sense capacitors of 300 fF (output CMFB) and 40 fF (first
  stage), at some cost in phase margin.
- **Common-mode phase margins read 470 deg.** Cause: below about 100 Hz leakage sets the loop
  gain of the capacitive CMFB nodes, and the sweep started there. Fix: the sweep starts at 1 kHz.
- **A switched-capacitor CMFB acting through both stages is positive feedback** (two inverting
  stages turn the capacitive sense around), so the plan's first option for design review R4
  could not be used. Fix: its second option, a CMFB of its own on the first stage, holding that
  stage's common mode at the gate voltage of a replica of the second-stage NMOS.
