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
- **OTA margins thin at fast_hot and short at the crossings** (design review R11). DC gain 56.5 dB
  and phase margin 61.2 deg at fast_hot; at the crossings 55.6 dB (slow_hot, fast_hot_low),
  61.4 deg (fast_hot_low), the first stage's load 41.5 mV into saturation (fast_hot_wcs), and no
  operating point for ``ota_loop`` at slow_cold_bcs. Cause: the kit's NMOS output conductance in
  both stages (gm/gds about 25 at L = 0.5 um, 34 at L = 1 um). Fix: a cross-coupled NMOS pair
  (0.15/2.4 um) on the first stage's outputs, whose negative conductance cancels about half of
  that stage's output conductance, with its share of the current drawn in the load replica too;
  0.14 V of degeneration instead of 0.16 V; nulling resistors 2.9 kohm (OTA1) and 4.2 kohm (OTA2),
  OTA2's Miller cap 0.25 pF.
- **Longer second-stage NMOS (L = 1 um) tried and dropped**: 2 dB of gain only, 10 deg of phase
  margin lost (four times the gate on the Miller node), and its lower threshold took the first
  stage's common mode 34 mV down, to 8 mV of saturation margin at fast_hot_wcs.
- **Longer input pair (L = 2 um) tried and dropped**: 0.1 dB of gain, 4 deg of phase margin lost.
- **Cross-coupled pair too strong, then too large**: at 0.5/4 um it cancelled about 94 % of the
  first stage's conductance at typical (82 dB, close to latching); at 1/16 um its gate on the
  Miller node cost 9 deg of phase margin. 0.15/2.4 um cancels about 40 to 55 %.
- **Second-stage current 9 % low with the cross-coupled pair.** Cause: the pair's current left the
  loads while their replica (the CMFB1 bias) still carried its full share, so the first stage's
  common mode settled about 10 mV low. Fix: half a cross device in the replica branch.
- **ota_startup missed at fast_hot (2.80 us) and at the crossing fast_hot_low (2.80 us, with the
  previous OTA too)**: OTA2's output common mode 10.2 to 10.9 mV low at the end of p1 (previous
  OTA: 11.5 mV at fast_hot_low, 9.9 mV at fast_hot). Causes: charge from the CMFB1 switches at the control node kicks
  the first stage's common mode when p2 opens, the common-mode loop (about 3 MHz) is still
  recovering at the end of p1, and the second stage multiplies the kick through CMFB2's hold
  (about x3.7); and the output common mode follows the supply through the channel-length
  modulation of the vbpr replica (about 10 mV from 1.08 to 1.32 V). Fix: CMFB1 sense capacitors of
  60 fF instead of 40 fF, smaller NMOS switches at the CMFB1 control node (0.3/0.26 um), and the
  vbpr replica 3 % narrower, which centres the error over the corners and crossings.
- **80 fF CMFB1 sense capacitors cost 3 deg of OTA2's phase margin** (63.7 deg at fast_hot); 60 fF
  kept. A 0.27 pF Miller cap in OTA2 won it back but cut integrator 2's loop bandwidth by 12 %;
  0.25 pF kept (6 % less than before).
- **Integrator 2 short of phase margin with the drawn flash on y2.** The OTA benches had loaded
  y2 with 8 x 20 fF a side, an estimate from before the array existed. With the extracted array
  itself on y2 (its held gates and 330 / 319 fF of wiring, both clkc states) and the 20 fF route,
  integrator 2 in p1 with the gates tracking gave 57.5 / 63.4 / 52.1 deg at typical / slow_cold
  / fast_hot (``signoff sim signoff/paudem.toml ota_loop``, schematic OTAs, extracted array)
  against the 60 deg row. Cause: in p1 integrator 2's summing node carries only Ci2 and the OTA's
  input, so its feedback factor is about 2.6 times that of p2, and the array's 0.6 to 0.75 pF
  lowers the second pole. Fix: OTA2's Miller cap 338 fF (ccw 15u, was 254 fF) and its second
  stage 140 uA (n5 14, was 120 uA): 73.3 / 78.6 / 67.2 deg, and at least 67.9 deg at the four
  crossings. Dropped: a larger nulling resistor (rzl 20u with ccw 14u, n5 16), 52.0 deg at
  slow_cold held, the zero lifting the lightly loaded crossover to 206 MHz; the second stage's
  current alone (n5 20), 63.1 deg at fast_hot for about 245 uW more.
- **With OTA2's second stage at 160 uA (n5 16) the modulator stopped in its supply ramp at
  slow_cold** ("timestep too small" at 123.5 ns). Cause: the larger second stage; the earlier
  cells and n5 14 with ccw 15u pass the ramp in 4-clock runs. Fix: n5 14.
- **No operating point at slow_cold with the comparators' gates held** in the static OTA benches
  (gmin and source stepping failed; the transient operating point left y2 at 25 mV). Cause: the
  held gates have no DC path. Fix: ``.option rshunt=1e12`` (1 pS a node) in the static benches;
  the tracking state's figures moved by less than 0.01 deg.
- **``ota_cmfb`` took 5.9 minutes with two extracted arrays.** Cause: each AC analysis solves the
  operating point again, about 20 s with gmin stepping. Fix: one copy with both OTAs' loops
  split (2.1 minutes).
- **``ota_startup`` stopped at 105 ns** ("timestep too small" at vdd) with KLU and reltol 1e-3 in
  the supply ramp. Fix: the default solver.
- **y2's slow rising steps at slow_cold were put down to OTA2's output PMOS losing headroom**
  (y2 moved 12.9 mV in the last 10 ns of p2 on a 213.8 mV step, 9.9 % against the 2 % target;
  64-clock modulator run at slow_cold). Not headroom: in a cut of the same deck the output PMOS
  stays at least 69 mV above Vdsat on the worst rising step and nothing slews. OTA2 with 25 % more
  loop bandwidth in p2 left the tail as it was (10.9 mV); Cs2's switches to vicm twice as wide cut
  its size by 35 % but not its speed; the array behind an ideal buffer changed nothing. Cause,
  from a cut deck of integrator 2 and its load at slow_cold (plain ngspice, pole-zero and step
  runs): integrator 2's own closed-loop pole in p2, slowed by the left-half-plane zero of OTA2's
  nulling resistor, at about beta wu / (1 + beta wu / wz), near 22 MHz (a 7.2 ns time constant,
  6.24 % in the cut deck), with beta about 0.17 in p2: Ci2 0.5 pF against Cs2 1 pF, DAC2 0.5 pF
  and about 1 pF of summing-node parasitic. The common modes, tc, vcm and the references have
  settled by 8 ns into p2. In the cut deck a 216 fF Miller cap (ccw 12u) gives 4.8 ns and
  2.28 %, a 24 um nulling resistor 7.9 ns and 6.75 %, a 10 um one 6.6 ns and 5.76 %, and ccw
  12u with rzl 12u 4.4 ns and 2.04 %; each speeds p1 as well, where beta is about 2.6 times
  larger and the phase margin is already the least (67.9 deg at fast_hot). Fix: open.
- **OTA2 with a 294 fF Miller cap and a 22 um nulling resistor** (to speed integrator 2 up):
  47.6 deg in p1 with the gates held at slow_cold and y2 still 11.8 % off at the end of p2,
  though y2's shift at clkc fell to 1.40 mV (from 3.02 mV). Cause: the lower zero leaves no
  margin at slow_cold's resistor corner. Dropped. OTA2 with a 255 fF Miller cap: 55 deg at
  fast_hot and a stop in the supply ramp at slow_cold (123.5 ns). Dropped.
- **OTA2 with a 216 fF Miller cap and a 12 um nulling resistor, with a p1-only summing-node
  load** (to speed integrator 2 in p2 and keep p1's margin: 1.2 pF from each summing node to vcmi
  through an NMOS on p1, floating in p2, which lowers p1's feedback factor to about 0.21 against
  0.17 in p2). Integrator 2's margin in p1 67.1 / 71.5 / 78.7 deg at fast_hot / typical /
  slow_cold (``ota_loop``, schematic OTAs, extracted array; 46.3 deg at fast_hot without the
  load), and y2's settling 3.54 % at slow_cold (13.02 % before) and 1.40 % at typical
  (64-clock modulator runs, y2's figures by ``benches/tracking.py``). But y2's shift at clkc rose
  from 1.85 to 8.49 mV at slow_cold and to 9.29 mV at typical. Cause: with the smaller Miller cap
  OTA2 answers the flash's DEM swap about 3.3 ns into p1 with a larger, slower swing (y2 dips
  31 mV and overshoots into clkc), whatever the p1 load (0.6, 0.9 and 1.2 pF gave 8.5 to 8.7 mV);
  a 0.9 pF load with a 13.5 um Miller cap gave 7.20 % and 5.58 mV. Without the load, and with
  0.6 pF and 13.5 um, the modulator stopped in the slow_cold supply ramp (83.1 ns). Dropped:
  settling and the shift at clkc trade through OTA2's Miller cap while the DEM swap kicks y2.
- **Part of OTA2's Miller cap switched in for p1 only** (122 fF joined to the nulling node by an
  NMOS on p1, held at the first stage's reference in p2): 57.7 deg at slow_cold with the gates
  held (crossover 172 MHz), against the 60 deg row. Cause: the switch at the first stage's
  output level (0.51 V at slow_cold, vgs 0.57 V) has about 15 kohm on, which adds to the
  nulling resistor. Dropped.
- **A later clkc did not cut y2's shift at clkc.** 64-clock modulator runs at fast_hot with clkc
  rising 8, 11 and 14 ns into the clock (``signoff sim signoff/paudem.toml modulator --corner
  fast_hot --at clocks=64 --at tclkc=...``, schematic OTAs, extracted array; y2's figures read
  by ``benches/tracking.py`` from each run's table, since the rows are void on 64 clocks): largest
  shift 5.14 / 5.81 / 5.28 mV, mean 1.89 / 2.35 / 1.98 mV. Cause: y2 is still from about 4 ns
  into p1; its shift from the end of p2 is a step of about -1.75 mV per code above 4 of the code
  applied in that p2 (least-squares slope -1.66 mV per code), so it is set at p2's fall, not by
  a recovery that a later decision would wait out: DAC2's p2 switches opened together with
  integrator 2's summing-node switches, whose channel still carried their code-dependent charge
  onto Ci2. Fix: clkc stays at 8.0 ns, and an early phase p2e drives
  the summing-node switches alone (NMOS, rising with p2 and falling 0.3 ns before it). In 64-clock
  runs at each corner (the same command) the largest shift fell from 5.14 / 3.33 / 1.85 mV to 1.77 / 0.84 / 2.34 mV at fast_hot /
  typical / slow_cold and the slope from -1.89 to +0.06 mV per code at fast_hot. What is left
  follows y2's own step (0.6 to 0.9 % of it): integrator 2's settling carried past p2, the larger
  part at slow_cold.

Comparator slice, ladder and flash
----------------------------------

- **Hysteresis in the SR stage**: at 10 mV overdrive the slice kept its previous decision. Cause:
  the NAND inputs' capacitance depends on the SR state and loaded the latch's outputs directly.
  Fix: two inverters a side between the latch and the SR stage.
- **Kickback through the DEM gates**: the threshold was 10 to 15 mV off in both DEM states
  (residual +14.7 mV at typical). Cause: the pairs' source node falls about 0.8 V when clkc rises
  and kicks the gates through Cgs; with the input crossover still conducting, the kick recovered
  through y2 on one gate and through a tap on the other. Fix: the input crossovers' gates are
  enabled by nor(r, clkc) and nor(rb, clkc), so the input gates are isolated while the latch
  evaluates (about 5.5 mV remains, see the README's open items).
- **Tap decoupling made the residual worse** (0.5 pF a tap moved it from 5.5 to 10.8 mV): reverted.
- **Later tail turn-on made it worse** (four inverters instead of two: 5.7 mV, and the outer slices
  missed their 10 mV decisions at slow_cold): reverted.
- **The first threshold bench was wrong at slow_cold** (slice 1 more than 10 mV off). Cause: a
  decision started from a long reset's operating point differs from a clocked one. Fix: each
  decision in the search follows a 34.7 ns reset as in the modulator; the plain bisection (60
  decisions) became a regula-falsi search on the latch's early differential (about 24).
- **The delay bench placed y2 at the ideal thresholds**, and the ladder's drop through its
  references' 50 ohm ate the 10 mV overdrive at slices 1 and 8. Fix: y2 is placed at the measured
  taps +-10 mV.
- **A 20 ps step in the delay bench's transient** took over 15 minutes; it now uses 1 ns with the
  simulator's own step control.
- **Comparator benches on the old clkc timing** (rising 2.0 ns into the clock, a 34.7 ns reset)
  after the modulator moved clkc to 8.0 ns (a 40.7 ns reset). Fix: the delay, threshold and model
  slice decks on the modulator's timing; the delay is unchanged within 0.01 ns, and the held
  gates' largest fall at slow_cold reads 320 mV against 551 mV (extracted array).
- **The threshold shift with y2's common mode, taken from clocks in sequence, was wrong at
  slow_cold** (slice 1 at r = 1 read -428.9 mV against about -340 mV; slice 8's two decisions at
  +-1 mV both read "below"). Cause: each decision at slow_cold carries part of the clock before
  it, by more than the 2 mV between the two points. Fix: single decisions after an evaluation and
  the 40.7 ns reset, as the threshold bench takes them.
- **The outer slices decided on one input pair at slow_cold.** With y2 at slice 8's threshold,
  0.4 ns after clkc pair A's held gates had fallen from 0.875 to 0.518 V and pair B's from 0.529
  to 0.356 V, so pair B carried 4.1 uA against pair A's 40 uA at regeneration (9 % of the tail
  current; scratch deck of one slice 8 and one slice 1 on the schematic at slow_cold), and the
  threshold followed y2's common mode by -19.6 mV for 25 mV (extracted, 10 samples). Cause: the
  tails pull the sources down and the drains fall, and both drag the floating gates with them;
  the 3 fF kick caps from clkd made up a third of it. First attempt: 10 fF kick caps (2.58 um a
  side); in the scratch deck pair B's gates stay at 0.50 V and the smaller pair's share is 41 %
  at slow_cold, 40 % at typical and fast_hot (3 fF: 9, 13, 17 %; 6 fF: 31 %; 15 fF: 45 %; 20 fF:
  47 %, with regeneration slowing beyond 10 fF). On the schematic the common-mode shift fell
  from -13.6 / -11.8 / -11.0 mV to +5 / -1.8 / -4.8 mV (slow_cold / typical / fast_hot) and the
  delay from 1.36 to 1.30 ns at slow_cold. Not kept: on the extracted array at slow_cold slice 8's
  residual moved to -7.1 mV in every sample (+2.2 mV with 3 fF) and the raw offset's sample
  sigma grew from 3.1 to 5.5 mV (``doc/sweeps.rst``), and the delay bench at slow_cold made
  a wrong decision. Cause not traced; first suspect: the
  input gates' PMOS halves still turning off as clkd kicks, so part of the kick leaves through
  them into y2 and the taps, by an amount that follows each net's impedance. Next attempt: the
  kick from a delayed clkd. The 3 fF caps stand; the outer slices still decide mostly on one
  pair at slow_cold.
- **Second attempt: the kick caps from a delayed clkd** (clkk, two inverters after clkd, 0.6 / 1
  and 1.6 / 3 um; a scratch deck of slice 8 and slice 1 on the schematic with the ladder, y2 at
  slice 8's threshold behind 1 kohm and 300 fF a side, one decision after the 40.7 ns reset). At
  slow_cold clkk rose 297 ps after clkc, 110 ps after the crossovers' enables. With 10 fF the
  smaller pair's current at regeneration rose from 8.7 to 40.2 % (16.7 to 38.9 % at fast_hot),
  but the threshold still followed y2's common mode by -19.4 / -14.5 mV for 25 mV at slow_cold
  / fast_hot (-12.7 / -11.1 mV with 3 fF from clkd), and the smaller pair's share of the tail
  charge reached only 29.5 %. Cause: the pairs set the decision in the first few hundred
  picoseconds after the tails start, before the delayed kick lands. Dropped.
- **The crossovers' PMOS halves conduct for about 0.5 ns of each evaluation in the drawn array.**
  The enables e0b and e0 carry 69 and 59 fF of extracted wiring; with those loads in the scratch
  deck at slow_cold, e0b rises 725 ps after clkc and clkd 210 ps after it. This explains the
  first attempt's shift on the extracted array: part of the 10 fF kick leaves through the PMOS
  halves into y2 and the taps (y2's kick 9.7 mV against 5.3 mV with 3 fF). Open.
- **Third attempt: clkd = and(e0b, e1b)**, a NAND in place of the clkc inverter (NMOS 3.2 um each
  in series, PMOS 2 um; the enables' NOR NMOS 2 um and their inverters' PMOS 2.4 um), with 10 fF
  kick caps, so that the tails and the kick wait until the crossovers are off. Schematic at
  slow_cold: share 41.0 %, common-mode shift +2.8 mV for 25 mV (-14.0 before), delay 1.41 ns
  (1.36 before), residual 0.98 mV mean, sigma 0.46 mV, raw offset sigma 4.65 mV (5 samples,
  ``comparator_threshold --schematic``). Drawn (DRC and LVS clean, 36577 um2 against 35653) and
  extracted at slow_cold: share 38 %, shift +3.5 mV (sigma 1.4), residual 3.12 mV mean, sigma
  0.14 mV, but the raw offset's sigma 7.29 mV against 3.06 mV and the delay 3.18 ns against the
  3 ns row (slice 1, r = 1, falling). With the enables' inverters' PMOS at 6 um and the NOR NMOS
  at 4 um the extracted delay is 2.84 ns. Both versions stop the extracted 4-clock modulator at
  slow_cold in the supply ramp ("timestep too small" at 82.3 and 82.7 ns); the NAND with 3 fF
  and the inverter with 10 fF pass the ramp, and the NAND with 3 fF moves slice 8's residual to
  +6.2 / +6.6 mV (2 samples). Dropped; open: the ramp stop, the raw offset's spread, and the
  enables' wiring, which runs across the whole slice (shorter enables would let the NAND wait
  less). The 3 fF kick caps from clkd stand.

Clock generator, DEM generator and DAC
--------------------------------------

- **No operating point for the clock generator at slow_cold** (gmin and source stepping failed,
  nodes at NaN). Cause: the loop of two NORs through drivers and delay chains gives the solver no
  starting point at -40 C. Fix: a ``.nodeset`` inside the subcircuit for the state with ck low.
- **p1 only 0.2 ns after p1e in the first clock generator** (0.18 ns at fast_hot; 0.05 ns between
  p1e's and p1's falling 10/90 % points), which puts bottom-plate sampling at risk. Fix: a
  dlygate4sd1_1 and an inv_1 in the p1 and p1b paths (0.37 ns at typical); clkc's delay cell
  became a dlygate4sd3_1 (2.05 ns after p1e at typical).
- **The DAC check read 894 uV of error at the end of p1 at slow_cold.** Cause: the sample point was
  already inside p1's falling edge and saw the gate turning off. Fix: sample 1 ns before p1 falls,
  while p1e still holds the top plate (4 uV).
- **The DEM generator's state stayed unknown in a scratch Icarus test.** Cause: the test bench
  initialised rst_n to 0 in its declaration, which makes no edge for the asynchronous reset; the
  RTL was right. Fix: drive rst_n to 0 as an event; the reset test (``dem_logic``) does.
- **The first cut of the reset test read 12 unknown outputs on the correct RTL.** Cause: Icarus
  13's ``$isunknown`` returns 1 for a known vector shifted by a variable amount (``r >> i``), which
  the test used to pick each output bit. Fix: each bit compared with 0 and with 1 (``!==``); the
  test now reads 0, and 8 with the LFSR's reset taken out, 4 with the code's made synchronous.
- **The model's check of its DEM bits against the RTL read r as unknown.** Cause: the same: rst_n
  low from time 0 with no edge. Fix: the test bench drives a falling edge on rst_n.

Modulator bench
---------------

- **No operating point for the whole top** (gmin stepping failed, then "timestep too small").
  Cause: the summing nodes and the CMFB nodes hold only capacitors, and the latches and the clock
  generator's loops give the solver no starting point. Fix: the supplies, references and common
  modes ramp up from 0 in 200 ns and the transient starts from all nodes at 0 V (``uic``), so the
  run includes the circuit's own start-up; the DEM generator leaves reset at 300 ns.
- **The 288-clock run would have taken about 3 hours.** Causes: about 1100 PSP devices at about
  0.1 s of CPU per accepted time point; signoff's relative tolerance of 1e-4; a 0.5 ns largest
  step; and the XSPICE devices, which lower the truncation-error tolerance of the whole circuit
  from 7 to 1 (2.3 times the time points). Fix: relative tolerance 1e-3 in the deck, largest
  step 2 ns, and the simulator's default truncation-error tolerance of 7 kept for the XSPICE run
  (``set xtrtol=7``): about 83 minutes at slow_cold (the pilot). Tried and dropped: the KLU
  solver (no gain), trapezoidal integration (the Icarus shim stops on the solver's time
  reversal), relative tolerance 3e-3 and charge tolerance 1e-13 (both stop with "timestep too
  small" within 3 clocks), and a truncation-error tolerance of 20 (a quarter faster, but
  "timestep too small" after 23 clocks at slow_cold).
- **The 288-clock run stopped with "timestep too small" at 8.82 us (clock 141) at typical** (CI
  run on a clean clone, 2026-12-20), after the loop had worked for 107 measured clocks: codes 1 to
  7 all appeared and the 8-sample mean tracked the input within 5.8 % of full scale over them
  (benches/tracking.py on the partial table; not the row, which needs 256 clocks). Cause, from a
  rerun of that deck (commit 27fe267; a scratch copy whose only changes save every node from 8.74
  us on) at typical (`signoff sim`, 2026-12-21): it stopped again at 8.81773 us, to the digit. The
  last accepted step was 62 ps; the next failed to converge at every size down to 2.5e-21 s, so
  this is a Newton failure at one time point, not a collapse of the truncation-error step. The
  point is 0.36 ns after clkc crossed mid-supply, while all eight latches regenerated at once
  (seven resolving at up to 9 V/ns on their buffers' inputs, slice 5 at about 5 mV of overdrive
  with op and on still 37 mV apart at 0.7 V), with every held input gate kicked about 0.3 V down
  to 0.25-0.46 V and the pairs' sources at 5 to 16 mV. ngspice names no node for a
  non-convergence, and the device whose evaluation failed was not identified. Fix: the bench of
  the last note ran all 288 clocks at each corner; in the circuit, each held gate now takes 3 fF
  from clkd, which lifts it as the tails pull the sources down (design review R14).
- **The tracking measurement failed on finished runs** ("287 whole clocks in the table, 288
  needed" at slow_cold). Cause: it counted clocks from the first whole one, and the 200 ns supply
  ramp leaves the first one or two malformed. Fix: the last 256 whole clocks are the measured
  ones, and the clocks lost to the ramp count as start-up (a test keeps both cases).
- **The 288-clock run took 22 s a clock** (about 105 minutes at slow_cold and fast_hot in the CI
  run of 2026-12-20, which took 117 of CI's 120 minutes). Cause: device evaluation of about 1264
  PSP devices; the bench's standard-cell phase generator (128 devices, delay chains and NOR
  loops) gave most of the rejected time points, and 256 of the DACs' 384 devices were gating
  logic (design review R9). Fix: phases from pulse sources of the one clock period behind
  200 ohm with 0.2 ns edges, started once the supply is up (the IP's user supplies the phases; the datasheet gives their
  timing); DAC units switched through series pairs, 12 devices a unit; KLU. The three corners
  then took 1433 to 1480 s each (about 5 s a clock), run side by side with ``signoff sim``
  on 2026-12-21.

- **The DEM bits never stepped in the transistor modulator runs** up to commit 0a1babd, the
  clean-clone CI run of commit c1a8809 included: r1..r8 stayed at 0 V, so those runs had the DEM
  bit held. Cause: the reset source rose once from 0, so rst_n was low from time 0 with no falling
  edge; the asynchronous reset never acted, the LFSR stayed unknown, and the co-simulation's
  unknown outputs reached the drivers as 0. Nothing failed: the modulator works with the bit held.
  Found when the agreement bench's first transistor run logged "mismatched XSPICE/co-simulator
  input counts: 10/0" (its own fault: it included ``benches/dem_cosim.spice`` whose
  ``$ROOT`` path ngspice does not expand, so the logic was never loaded) and a cut copy of the CI
  deck, with the path right, still showed r at 0 over 14 clocks. Fix: the reset is an event
  after the supply ramp (high at 160 ns, low at 200 ns, high before the first p2), r toggles in
  the cut deck; the deck now voids its run unless every r_k crosses mid-supply at least 16 times
  in the measured clocks (``dem_bits_stepping``), and the agreement bench inlines the bench part
  with a link to the compiled logic.
- **With the DEM bits stepping, the modulator lost track at slow_cold**: tracking error 68.5 %
  of full scale, codes scattered about 4 whatever the input (codes 1 to 7 still seen), in the
  clean-clone CI run of commit 17ccb90 (stopped by hand after it). Cause: a DEM swap puts the
  other input on each held gate (up to a few hundred mV on the outer slices) through the
  tracking transmission gates, and at 1.08 V and -40 C their resistance with the input pairs'
  gate capacitance leaves too much of the step when clkc rose 2.0 ns into the clock, about
  1.5 ns after the bits settle. The comparator benches hold r still around their decisions and
  did not see it. Fix: clkc rises 8.0 ns into the clock (falls at 29.8 ns as before). 80-clock
  runs (``signoff sim signoff/paudem.toml modulator --at clocks=80``): tracking over the 48
  measured clocks 4.3 / 4.6 / 3.9 % at typical / slow_cold / fast_hot with clkc at 8 ns, 59.5 %
  at slow_cold with it at 2 ns.
- **A plain 1-bit Icarus module gave constant outputs through d_cosim** in a scratch test while
  looking for the cause above. Cause: the module had no timescale (1 s units). Fix: none needed
  in the project: ``rtl/dem_gen.sv`` has ``timescale 1ns / 1ps``.
- **The modulator stopped in its supply ramp at slow_cold again** ("timestep too small" at
  121.8 ns, vdd near 0.88 V), in a clean-clone CI run of commit 48b4a96 and in a 4-clock run of
  the same deck, after the co-simulation's 8 fF load estimate on r and rb left (the drawn array
  carries their real load). The same 4-clock run passed with the estimate back, and with a
  100 ns ramp, at all three corners; OTA2 at n5 16, or at ccw 13u, or with twice-wide Cs2
  switches had stopped there too. Cause: as before, a Newton failure while the latches and logic
  come up with the supply, device not identified. Fix: a 100 ns supply ramp (the phases still
  start at 250 ns).

Flash layout
------------

- **Extracted thresholds 100 to 200 mV off, in opposite directions in the two DEM states** (the
  first drawn array: one slice cell, one channel of tracks between its NMOS and PMOS rows; 45 wrong
  decisions of 272 in ``signoff sim signoff/flash.toml comparator_delay --corner typical``).
  Cause: the matched nodes' wiring differed (op 23 fF against on 30 fF) and the held input gates'
  tracks ran beside switching ones (xn beside ga1), so the layout added an offset that changes
  sign with r: DEM sees it as a device offset, but each state must hold the 10 mV overdrive.
  Fix: each slice drawn as a left half and its mirror image, the clock inverter (too narrow to
  halve) on the axis, and each matched pair's tracks between quiet tracks that span it.
- **Adjacent tracks at minimum space coupled 4 to 12 fF** (ck1 to clkd 12 fF, op to on 4 fF).
  Cause: tracks 0.21 um apart over 40 um of overlap. Fix: 0.5 um track pitch, related devices
  moved towards the axis, and no inverter's input beside its output.
- **Still 9 wrong decisions at typical after the mirror**: r = 1 misses its 10 mV rising
  decisions at slices 2 to 8, r = 0 its falling ones at slices 6 and 7. Cause: the held gates of
  a pair still differ by up to 3 % (gb1 23.9 fF, gb2 24.7 fF): their tracks are neighbours, not
  mirror images, and the lanes that cross them differ; the clkc kick through the input devices
  divides by that capacitance. Not fixed.
- **Extracted delay 2.0 to 2.9 ns at typical against 1.03 ns on the schematic.** Cause: 23 to
  38 fF of wiring on op / on, q / qb, ck1 and clkd against estimates of 1 to 2 fF: every net
  crosses one channel of 34 tracks (17 um) between the rows. Not fixed: it needs a compact core
  with local wiring (shared diffusion, Metal1 between neighbours) or the clock inverters and the
  SR stage sized for the drawn load.

- **Held gates 24 to 25 fF and xp / xn 22 fF in the mirrored slice.** Cause: each input pair's
  two devices were interleaved finger by finger across both halves, so ga1, ga2, gb1, gb2, xp and
  xn each spanned the whole 79 um slice. Fix: each input device drawn whole in its own half (a1
  and b1 left, a2 and b2 their images), the latch, buffers, SR stage and output gates between the
  input pairs and the axis, a pair's two nets on one track as mirror images: held gates 14 fF,
  xp / xn 8 fF (extracted, slice 4).
- **op / on still 20 fF after that.** Cause: quiet tracks (tn, r) 0.29 um from op over its 20 um
  span took 5 fF each. Fix: a free track on each side of op, on, q and qb, with the same kind of
  quiet track beyond it on both sides of a pair: op / on 16 fF.
- **Swapping the SR stage's devices to part q's lane from qb's** cut the q-qb coupling from 9.5
  to 2.2 fF but put the ops lane beside q's: ops / ons rose from 5 to 11 fF, q / qb stayed at
  31 fF. Dropped.
- **gb1 and gb2 still differ by 1.3 % (14.03 and 14.22 fF).** Cause: the mirror swaps the
  gates' source nets (inp with tp, inn with tn), but those four nets lie on tracks at fixed
  heights, so an image lane ends on another track than its original; tp and tn also spanned
  unequal lengths (fixed: they now span the slice). Not fixed: it needs inp and tp (and inn and
  tn) to change tracks at the axis.
- **The comparator-delay bench could not run on the extracted array** after the slice was
  resized: the DACs that load d / db were not in signoff/flash.toml (unknown subcircuit), and
  the held-gate loop named its nodes through the hierarchy (``xflash.xs{k}.ga1``), which the
  extracted array's flat names (``xs1_ga1``) do not match. Fix: the dac listed in
  signoff/flash.toml without a layout (so its schematic is simulated); the held gates copied to
  plain vectors by name before the loop.
- **2 wrong decisions of 272 at typical with the resized slice drawn** (slice 8 rising at r = 0,
  slice 1 falling at r = 1: the latch's xp side lost at both ends of the ladder, where one pair
  works at a low common mode and the other carries the decision). Cause: op took 2.08 fF from
  clkd and on 1.18 fF (extracted, slice 4): op's track lay 1.5 um over clkd's with only a part-
  filled track between, on's beside r; clkd rises as the latch starts. Fix: op and on each
  between two quiet full tracks (vss, r, vdd), r between them: 1.27 and 1.16 fF.
- **Still 1 wrong decision at typical after that** (slice 8 rising at r = 1: now the xp side
  wins). Cause, from the extracted netlist (sums of its coupling capacitors, slice 4): xn
  20.05 fF against xp 19.75 fF (xn-op 3.11, xp-on 2.73), op 27.55 against on 26.79, and ck1,
  which falls as clkc rises, 2.37 fF on op against 1.98 on on; op and on lie on tracks of
  their own at different heights, so their lanes cross different tracks. Drawing the clock
  inverter as mirror halves instead of whole on the axis left ck1 at 2.40 against 2.02 fF:
  dropped. Fix: op and on cross over at the axis, each net's left lanes on the other's
  right-half track (op up a free track and a Metal2 jog, on down the other free track to its own
  lane): op 27.69 against on 27.59 fF, xp and xn 19.61 each, ck1 2.19 on both; no wrong
  decision at slow_cold or typical.
- **LVS lost the kick caps' nets** after the slice put the caps' plus terminal (top plate) on
  clkd. Fix: each held gate on its cap's bottom plate (Metal5), with the via in the plate's
  margin on the gate's own track; one TopMetal1 bar over the two top plates of each half down to
  clkd.
- **The slow_cold delay run stopped at the bench's 15 minutes** with other runs on the machine
  (the DACs' loads made the deck larger). Fix: 30 minutes for the bench in signoff/flash.toml.
- **Extracted delay 4.14 ns at slow_cold** (2.23 ns at typical) against about 2.2 ns on the
  schematic. Cause: the later of d and db comes about 1.1 ns after the first, the SR stage's
  second transition: q and qb carry 35 fF of wiring each, 11 fF of it between them, as both
  cross the axis (cross-coupled NAND halves) and reach the output gates of both halves. Fix: q
  and qb split between a low track for their NMOS lanes and one at the channel's head for their
  PMOS lanes, one lane joining the two (q 27.7, qb 22.9 fF, 4.4 between them), and the SR stage
  (2u / 1.6u), the buffers (ops 1.6u / 2u, n1 0.8u / 1.2u) and the clock inverters (ck1
  1.6u / 2u, clkd 4u / 6u) sized for the drawn load: 2.62 ns at slow_cold, 1.35 ns at typical.
- **q and qb's low tracks at the channel's foot** (three new tracks under e0) cut q to 23.3 fF,
  but moved every other track up 1.5 um: held gates 17.1 to 18.9 fF, xp / xn 19.8 to 22.4 fF,
  op 28.2 to 30.0 fF. Fix: the low tracks shared with xp / xn and ga1 / ga2, whose spans end
  before the SR stage's.
- **q's low track on the ga1 / ga2 track and qb's on the gb1 / gb2 track** (a free track
  between them, inp beside qb's): q-qb 5.8 fF and qb 2.9 fF into inp, against 4.4 fF and none
  with the two on the xp / xn and ga1 / ga2 tracks (where q takes 3.0 fF from sb). Dropped.
- **The three 288-clock modulator runs timed out at the bench's 41 minutes** in the clean-clone
  CI run of commit 7e1b8e1 (2026-12-21), after the comparator slice was resized (four times the
  input area, 12 um latch NMOS, 3 fF kick caps from clkd, a larger SR stage) and the OTAs gained
  their cross-coupled pairs; the previous design's runs took 23 to 27 minutes in the same kind of
  run, and one other two-run job shared the machine this time. Cause: the machine's load, not
  the deck: the next clean-clone CI run (commit dd41d7d, same circuit) finished all three within
  the 41 minutes, and a 32-clock run of that deck at typical took 196 s (6.1 s a clock; 21069
  Newton iterations, 5931 time points, 3670 equations; `signoff sim signoff/paudem.toml modulator
  --corner typical --at clocks=32`, 2026-12-21). With the extracted array in place of the flash
  schematic the same 32 clocks took 330 s: about as many iterations (19974), 5368 equations, and
  1.7 times the device evaluation a step, since Magic extracts each finger as a device and the
  two dummy slices are simulated too (1120 MOS in the extracted array). Fix: the bench's minutes
  from the extracted runs (69, 1.5 times the slowest of the CI run of commit c1a8809).
- **Comparator resize for raw offset and the held gates' kick** (schematic, slice 8, typical,
  scratch runs of `comparator_threshold` with one device shifted by 10 mV, 2026-12-21):

  - Wider input TGs (2.5 um, with 9.4 um inputs) left slice 8 7.5 mV off in both DEM states, and
    slices 1 and 8 decided wrong at 10 mV at slow_cold. Cause: the TGs' turn-off charge splits
    differently on the gate fed from y2 and the gate fed from a tap. Fix: TGs kept at 1.5 um.
  - Kick caps of 12 fF balanced the two pairs but raised the latch NMOS's share of the trip
    error from 6.0 to 15.1 mV per 10 mV. Cause: the pre-latch gain (the pair's gm/Id times the
    fall of xp / xn) is highest near threshold, so strong inversion weights the latch more.
    Fix: 3 fF kick caps; raw offset sigma 5.98 mV in the CI run of 7e1b8e1, against the 5 mV
    aimed for (open).
  - Without kick caps the 14 um inputs missed the delay row (3.16 ns at slow_cold, gates falling
    to 0.06 V). Cause: the kick grows with gate area. Fix: the 3 fF kick caps.
  - A wider latch NMOS raised its own weight (4, 8, 16 um: 6.0, 7.2, 8.6 mV per 10 mV). Cause:
    it engages earlier in the integration. Fix: area from length, 12 um x 0.18 um.
  - Latch NMOS at L = 0.26 or 0.4 um gave no operating point with clkc high. Fix: the threshold
    bench's operating point with clkc low (as the delay bench's already was); L = 0.26, 0.3 and
    0.4 um then ran (next note).
  - Kick caps with their plus terminal on the held gate gave a NaN operating point in 1 of 6
    samples. Cause: cap_cmim's series resistor on its plus terminal makes a floating node pair.
    Fix: plus terminal on clkd.
  - Whole DAC cells as the delay bench's output load ran 3 times slower and failed an operating
    point. Cause: their series nodes float with the phase switches off. Fix: the decision
    switches alone, far sides on their references (`benches/dac_gates.spice`).
  - Current-limited tails (1 um and 0.5 um at L = 0.5 um) left the residual at 7.5 mV and the
    slow_cold errors as they were. Reverted.
- **Raw offset sigma 5.98 mV against 5 mV (design review R10)** (schematic, slice 8, typical,
  scratch runs of `comparator_threshold` at the nominal sample, one device's gate behind a 10 mV
  source or its length 2 nm longer, 2026-12-21). Besides the threshold spread that scales with
  area, the kit draws a length spread of 2 nm a device whatever its size. With the latch NMOS at
  12 um x 0.18 um a 10 mV threshold shift moved the offset by 8.95 mV (input device of pair A
  11.95, of pair B 6.64, latch PMOS 0.46, precharge and TG devices under 0.1), and 2 nm of length
  by -1.42 mV (latch NMOS), +1.28 mV (input device) and -0.89 mV (latch PMOS at 0.13 um, through
  the capacitance and threshold it puts on op / on). These weights, with each sample's device
  parameters as drawn (read back from the simulator), predicted 5.36 mV over the 30 seeds of an
  earlier threshold run that measured 5.92 mV (the slice before its SR stage was resized;
  correlation 0.92 sample by sample, about 2 mV rms left unexplained). Fix: latch NMOS
  12 um x 0.3 um (3.6 um^2; 8.9 mV for 10 mV, +0.12 mV for 2 nm), latch PMOS 2 um x 0.26 um
  (-0.43 mV for 2 nm): raw sigma 4.96 mV over the 30 samples (`signoff sim
  signoff/paudem.toml comparator_threshold --corner typical --samples 30`), residual 0.47 mV;
  comparator_delay 1.36 ns and the held gates' fall 462 mV at slow_cold, as before, but slower
  at typical and fast_hot (0.96 and 0.81 ns against 0.75 and 0.59; regeneration at 1 mV 1.06 and
  1.03 ns against 0.75 and 0.66; extracted 1.54 and 1.22 ns against 1.35 and 0.94). The margin
  is thin: sample 28 alone gives 13.3 mV, where the weights predict 0.6 mV. Tried on the way:

  - Latch NMOS at 12 um x 0.4 um: 9.9 mV for 10 mV, and its length spread back with the other
    sign (+1.01 mV for 2 nm); no better than 0.3 um, with more gate on op / on.
  - Latch NMOS at 12 um x 0.6 um: the search found no trip point at slice 8 (ten tries without
    convergence). Dropped.
  - Latch PMOS 1 um x 0.26 um (with a 16 um x 0.3 um latch NMOS): comparator_delay 1.79 ns at
    slow_cold, regeneration at 1 mV 1.94 ns. Cause: the weak PMOS lets the winner sag before it
    restores it. Fix: 2 um kept.
  - Input devices 24 um x 0.3 um (same area): latch weight down to 8.65 mV and the input's
    length spread to 0.49 mV for 2 nm, but the held gates fell by 495 mV at slow_cold (462 mV
    before) and the delay rose to 1.63 ns (regeneration 2.09 ns). Cause: a wider device puts
    more overlap capacitance on its held gate and more drain capacitance on xp / xn. Dropped.
  - Input devices 17.5 um x 0.4 um, or 16.8 um x 0.6 um with 4.3 fF kick caps: their length
    spread weighed as much as at 0.5 um (1.18 and 1.44 mV for 2 nm); the latter's gates fell by
    472 mV at slow_cold. Dropped.
- **The modulator run with the extracted array stopped at slow_cold** with "timestep too small"
  at 161.8 ns, in the 200 ns supply ramp (vdd near 0.87 V), after 24 s; typical and fast_hot
  finished (scratch runs of `signoff sim signoff/paudem.toml modulator`, 2026-12-21). Cause: a
  Newton failure during the ramp, device not identified; no node of the extracted netlist is
  joined by capacitors alone. The same deck cut to 8 clocks passed the ramp with `rshunt=1e12`,
  without KLU, or with reltol 1e-4, and stopped again as it was. Fix: `rshunt=1e12` in the
  modulator deck (1 pS a node: 1 pA at 1 V, which moves a held gate of 30 fF by
  1 uV in a 30 ns evaluation).
- **With the resized latch, the extracted modulator stopped at typical** with "timestep too
  small" at 109.3 ns in the supply ramp (vdd near 0.66 V), in the clean-clone CI run of commit
  05d9a91 (2026-12-21). The CI deck cut to 6 clocks stopped there again as it was, with itl4 100,
  without KLU, with gmin 1e-11, and without rshunt; it passed with reltol 1e-4 (twice the run
  time), with a 0.5 ns largest step, and with a ramp of 150 ns or 100 ns in place of 200 ns, and
  the 150 ns and 100 ns ramps passed at slow_cold and fast_hot too. Cause: a Newton failure while
  the latches and logic come up with the supply, device not identified. Fix: a 150 ns supply
  ramp (the phases still start at 250 ns).
- **y2's wiring unequal in the array, 317 fF on y2p and 430 fF on y2n (36 %).** Cause: inn's
  track ran between the two tap tracks (order inp, tp, inn, tn), inp's beside a held-gate track.
  Fix: tracks tp, free, inp, vss, inn, free, tn: 330 / 319 fF (3.5 %, ``flash_wiring``).
- **The first fix of y2's balance loaded y2 more**: inp and inn side by side between the taps
  measured 441 / 431 fF, 167 fF of it between inp and inn, which OTA2's differential output sees
  twice; a vss track between them gave 443 / 432 fF, still beside the taps. Fix: a free track
  between each input and its tap (above).
- **rb coupled 23 fF of its 55.6 fF to clkc** on the adjacent track. Fix: rb between free tracks:
  40.7 fF in all, 2.5 fF to clkc.
- **The latch PMOS p1 was placed m0 and its image p2 r180**, so their currents ran in opposite
  directions. Fix: each drawn as two fingers about a shared drain (layout and cell), so each is
  symmetric within itself.
- **The 10 fF kick caps of the attempt above did not fit the 3 fF caps' placement**: their
  bottom plates merged (16 capacitors in the layout against 32) and the top-metal bars came
  within 1.64 um of their images (TM1.b). Fix: the caps' pitch and the top-metal bar follow the
  caps' side (kept, with the 3 fF caps drawn as before).

Loop model and its bench
------------------------

- **A short model record gave 72 dB where the ideal loop gives 76 dB.** Cause: a tone at bin 16
  of 8192 samples makes the quantization error periodic, so its power falls on the harmonics.
  Fix: an odd tone bin, coprime with the record (63 of 32768, 30.76 kHz).
- **The DEM drop scattered to -0.18 dB in the model's first sweep.** Cause: with no input noise
  every seed gives the same offset-free record, so averaging over seeds did nothing for it. Fix:
  the sweep's parameters carry input noise; the bench always does (the measured estimate).
- **OTA1's gain read 36 dB in the model bench at slow_cold, sample 2** (67 dB at the other
  samples). Cause: the bench's loop rig sets the summing nodes' DC level through chokes, so the
  OTA runs open loop at DC, and the sample's input offset (1.8 mV) drove its outputs towards a
  rail. Fix: each OTA is nulled first (a DC sweep of its input source, the input that zeroes its
  output held through the AC and .noise runs); the three samples then read 66.7 to 67.1 dB.
- **The drop with offsets is negative at some corners and samples** (to -0.41 dB, slow_cold
  sample 1, offsets three times the measured): the offset-laden loop's SNDR is higher than the
  offset-free one's. Cause: not a failure of the model; the drawn offsets, with DEM running,
  dither the codes and lower the DAC units' harmonics (that sample has the lowest SFDR, 73 dB)
  by more than their noise costs. signoff fails a lone maximum met only by being negative, so
  the bench lists its two drops as printed (``as_printed``); the row's limit is unchanged.
- **The agreement row could not fail.** Cause: its 0.2 V input is exactly code 5, so integrator
  1's charge balance forced the mean code, and a model with integrator 2's Cs doubled (codes
  alternating 4 and 6) agreed to 0.000 %. Fix: a 0.13 V input (mean code 4.65), and the distance
  between the two code histograms as a second figure and a project row, which the model with
  Cs2 doubled fails at 82 % (``tests/test_agreement.py``).
- **A 2 pi slip in the model's settling passed every model test.** Cause: no test had a known
  settling answer. Fix: known-answer tests of one and three time constants, and of slewing then
  linear settling; copies of the model with the time constant at 1/fu and at 2 pi/fu fail them.
- **The DEM drop multiplied each sample's offsets by 3** (an eight-slice rms of 3.0 to 3.8 mV
  before scaling), where the row asks for three times the extracted sigma. Fix: each sample's
  eight offsets scaled to an rms of 3 x 3.19 mV; the bench prints the rms it tested.
- **The OTAs' slew rate was never measured.** Fix: a slew run in the model bench's block runs
  (0.4 V steps at each OTA's input in its integrator), used by the model.
- **The first slew window (10 % to 40 % of the step) read 38.9 V/us at fast_hot** where the
  steepest slope was about 61 V/us. Cause: the window took in the OTA's slow start after the
  step. Fix: 20 % to 60 % (59.9 V/us); each step must settle within 2 % before the next, since a
  test showed that a ramp that never settled could pass.
- **The model's slice runs ended before their decision** once the slice deck moved to the
  modulator's clkc timing (decision at 44 ns against the 41 ns run). Fix: the block run's
  decision time and length follow the deck.
