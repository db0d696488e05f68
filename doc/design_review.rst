Design review
=============

The plan was reviewed before any design work in separate passes, each hunting one kind of failure
(ordinary operation; limits, errors and mode changes; the budgets) by reading and hand calculation
with small ideal-loop runs. A second round (R9 to R14) read the first circuit's netlists, benches
and CI figures and profiled its modulator run. A second reading of the plan and the specification
found two more cases (S1, S2 below); nothing was simulated for those readings. The table keeps each
failing case, its severity, the fix and the test or run that covers it. A line that says "in CI"
names the clean-clone CI run of commit ef7a911 (2026-12-21), whose figures the README and the
datasheet give, unless it names another run. A third round (R15 to R23) read the built netlists, benches,
layout, logic and model with every row met, running short decks where a case needed a figure;
its rows name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Slice 8 at its threshold with the pairing y2p + tap(9-k) against y2n + tap(k): each pair sees
       350 mV, the two DEM states hand the decision to different devices and the residual is the
       sum of four offsets (sigma about 22 mV against 3 mV).
     - blocks threshold_residual
     - Pair A compares y2p with tap k, pair B tap 9-k with y2n, each balanced at its own
       threshold; a crossover inside each pair (``cells/comp_slice.spice``).
     - ``comparator_threshold``: slice 8 (the rows) and slice 4 (printed), residual against raw
       offset, 30 fixed-seed samples at typical in CI.
   * - R2
     - Minimum-size comparator inputs give a raw offset sigma of 22 to 80 mV; DEM whitens the
       offsets but keeps their power, which adds to the quantization error before shaping
       (3.5 dB loss at 3 sigma).
     - blocks dem_offset_drop
     - Input devices sized for a raw sigma of 6 mV or less (L of at least 0.25 um).
     - Row comparator_offset (``comparator_threshold``); row dem_offset_drop (``model``, three
       samples at each corner in CI); ``make sweeps`` runs the model's loss against raw sigma
       (``doc/sweeps.rst``).
   * - R3
     - At slow_cold the inner slices (4, 5) trip with every gate near threshold: 3 to 35 ns
       before regeneration, while a bench timing only slice 8 would pass.
     - blocks comparator_delay
     - Comparator common mode VCMQ = 0.7 V; input L of at least 0.25 um; the delay bench steps
       y2 through every threshold +-10 mV in both DEM states and prints the worst with its slice.
     - ``comparator_delay`` at every corner in CI; ``make crossings`` runs it at fast and hot
       with 1.08 V, and at the other crossings (outside CI).
   * - R4
     - A plain-mirror OTA with CMFB on the second stage only: at slow_cold a 10 % tail-to-load
       mismatch drives the first stage to the rail and no operating point exists.
     - blocks ota_dc_gain, ota_startup
     - VCMI = 0.25 V; both stages' common mode defined (``cells/ota.spice``).
     - ``ota_loop`` prints each stage's common mode and the smallest saturation margin at every
       corner; ``make sweeps`` runs it with IBIAS at -10 % and +10 % at slow_cold and fast_hot.
   * - R5
     - A ladder fed from REFP and REFN drops on-die REFP - REFN by 2.5 to 3.1 % through the 50 ohm
       sources, which the model would not see (0.88 % of full scale in the agreement row).
     - blocks model_agreement
     - Separate ladder references REFLP and REFLN; the model takes on-die REFP - REFN from the
       loaded top.
     - The modulator bench prints ``ref_span_v`` (on-die REFP - REFN); ``agreement`` at 0.2 V
       DC in CI feeds the model the on-die span of its own transistor run.
   * - R6
     - The outer slices' thresholds follow y2's common-mode error (about twice the error); +50 mV
       at slow_cold takes the quantizer gain past the loop's stable bound.
     - costs margin; blocks beyond 45 mV
     - OTA2's CMFB target is the ladder's centre tap; the modulator measures after 32 start-up
       clocks.
     - ``comparator_threshold`` prints ``cm_shift_mv`` (threshold shift with y2's common mode
       25 mV off); ``make sweeps`` runs ``modulator`` with VCM 25 mV off.
   * - R7
     - With g1 = 1/2 the first integrator clips above -4 dBFS at slow_cold, and an unclipped model
       diverges after overload where the transistors recover.
     - costs margin; blocks full scale
     - g1 = 1/4 (Ci1 = 4 pF), g2 = 2 (Ci2 = 0.5 pF), DAC2 of 62.5 fF units.
     - ``make sweeps`` runs ``modulator`` at -3 and 0 dBFS at slow_cold; the model clips each
       integrator at the swing its bench measures, and ``make sweeps`` runs its recovery from a
       +3 dBFS burst (``doc/sweeps.rst``).
   * - R8
     - The 288-clock transistor run was estimated at 10 to 98 minutes; four of them and the
       agreement command overrun the 30-minute CI aim.
     - blocks the CI aim
     - A timed 32-clock pilot set each long bench's minutes at first; long runs start first
       (the locked rows' order). The phase generator of kit cells that this plan chose was
       dropped under R9.
     - ``make pilot``; the full runs' times are in the README with the run that made them;
       ``agreement`` feeds the model from nominal block runs only, no searches.
   * - R9
     - The 288-clock modulator run took 22 s a clock (105 minutes at slow_cold and fast_hot) and
       stopped with "timestep too small" at clock 141 at typical; CI took 117 of its 120 minutes
       with the modulator rows unmet. The standard-cell phase generator caused most of the
       rejected time points, and 256 of the DACs' 384 devices were gating logic.
     - blocks modulator_tracking, modulator_codes, power; CI's limit
     - Phases from pulse sources of the one clock period behind 200 ohm with 0.2 ns edges,
       started once the supply is up (the IP's user supplies the phases; the datasheet states
       their timing); DAC units of series switch pairs, 12 devices a unit; KLU. The stop at
       typical was a Newton failure while all eight latches regenerated with their held gates
       kicked (``doc/failures.rst``). The time-outs in the CI run of commit 7e1b8e1 were the
       machine's load (the next clean-clone run finished them). With the extracted array in the
       deck a clock costs about 1.7 times the schematic's (each finger a device, the dummy slices
       simulated); the deck's supply ramp needed 1 pS a node and 150 ns instead of 200 ns
       (``doc/failures.rst``). In the clean-clone CI run of
       commit c1a8809 the three runs took 2752 / 2608 / 2704 s (typical / slow_cold / fast_hot),
       9.1 to 9.6 s a clock with eight runs sharing 8 cores, with no "timestep too small"; the
       bench's minutes is now 69, 1.5 times the slowest. In CI, with the DEM bits stepping (they
       had been held by a reset that never acted, ``doc/failures.rst``) and clkc at 8 ns, the
       three runs took 2500 / 2499 / 2520 s and the agreement run 2521 s.
     - ``modulator`` at the three corners in CI; the README records each corner's run time and
       CI's wall time from the run that made them.
   * - R10
     - Raw comparator offset sigma 9.0 mV at slice 8 against 6 mV planned; slice 8's pairs are
       unbalanced (pair B's gates at 0.525 V), so pair A's mismatch dominates.
     - blocks dem_offset_drop
     - Input devices 14 um x 0.5 um (four times the area); latch NMOS 12 um x 0.3 um and latch
       PMOS 2 um x 0.26 um, the lengths where the kit's spread of 2 nm a device weighs least
       (``doc/failures.rst``). Raw sigma 4.96 mV at slice 8 on the schematic (30 samples at
       typical, ``signoff sim signoff/paudem.toml comparator_threshold --corner typical --samples
       30`` on 2026-12-21), against the 5 mV aimed for; 5.98 mV with the latch NMOS at 0.18 um
       and the PMOS at 0.13 um (CI run of commit 7e1b8e1). On the extracted array 3.19 mV (CI run
       of commit c1a8809), not comparable: each finger is extracted as its own device, and the
       kit draws its length spread for each device whatever its size.
     - Row comparator_offset (printed, 30 samples at typical in CI); row dem_offset_drop
       (``model``, three samples at each corner in CI).
   * - R11
     - OTA margins at fast_hot: DC gain 1.5 dB and phase margin 1.2 deg over the rows (0.7 deg
       with the bias 10 % low); the crossings were not run.
     - blocks ota_dc_gain, ota_phase_margin at a crossing
     - A cross-coupled NMOS pair on the first stage's outputs cancels about half of its output
       conductance (DC gain 59.7 dB or more); nulling resistors and OTA2's Miller cap retuned
       (phase margin 65.2 deg or more); see ``doc/failures.rst``.
     - ``ota_loop``, ``ota_cmfb``, ``ota_startup`` at the three corners in CI; ``make crossings``
       runs them at the four crossings (``doc/sweeps.rst``).
   * - R12
     - Comparator delay 2.34 ns at slow_cold on the schematic, before drawn wiring, the R10
       resizing and the series-switch DAC's decision gates (about 8 fF more a bit) load it.
     - blocks comparator_delay once extracted
     - The delay bench loads d and db with both DACs' decision-switch gates (plus a 10 fF wire
       estimate); the SR stage, its buffers and the clock inverters were sized for the drawn
       load. Schematic 0.75 / 1.36 / 0.59 ns (typical / slow_cold / fast_hot, CI run of commit
       7e1b8e1); extracted array 1.35 / 2.62 / 0.94 ns (``signoff run signoff/flash.toml`` on
       that run's clone). With the latch of R10: schematic 0.96 / 1.36 / 0.81 ns (``signoff sim
       signoff/paudem.toml comparator_delay``, 2026-12-21), extracted 1.54 / 2.47 / 1.22 ns
       (``signoff run signoff/flash.toml``, 2026-12-21), no wrong decision; comparator_delay on the
       extracted array in the clean-clone CI run of commit c1a8809: 1.53 / 2.47 / 1.22 ns.
     - ``comparator_delay`` at the three corners in CI; ``array_delay`` on the extracted array in
       CI (``signoff run signoff/flash.toml``).
   * - R13
     - The DEM drop from one 2^15-sample model record is noisy: with the same seed in both runs,
       one changed decision decorrelates the quantization noise, and the drop scatters with a
       sigma of about 0.4 dB, so nine figures (three samples at three corners) would all pass
       with a probability of about 0.3.
     - blocks dem_offset_drop by chance
     - The model bench takes each SNDR from the in-band noise power averaged over eight noise and
       DEM seed pairs, the same pairs in the offset-free and the offset runs
       (``model/model.py``). The nine drops in CI still spread from -0.41 to +0.17 dB: part of it
       is the seeds' scatter, part the offsets' dither lowering the DAC units' harmonics
       (``doc/failures.rst``); the largest, 0.17 dB, is well clear of 1 dB.
     - Row dem_offset_drop (``model``); ``make sweeps`` runs the drop against raw sigma
       (``doc/sweeps.rst``).
   * - R14
     - While a slice evaluates, its four held input gates float on about 30 fF and fall by 0.30
       to 0.41 V when the tails turn on, so the pairs evaluate near cut-off: small decisions
       regenerate slowly and the latch's mismatch weighs more.
     - costs comparator_offset and dem_offset_drop margin
     - 3 fF from clkd onto each held gate lifts it as the tails pull the sources down, with the
       larger input devices of R10. Regeneration at 1 mV now takes 0.75 / 1.30 / 0.66 ns on the
       schematic (typical / slow_cold / fast_hot, CI run of commit 7e1b8e1) and 1.23 / 2.52 / 0.93 ns
       extracted (``signoff run signoff/flash.toml`` on that run's clone). Not met:
       the held gates still fall by up to 0.53 / 0.46 / 0.59 V (schematic) from before clkc to
       their lowest in evaluation (a figure that includes the regeneration's own coupling). With
       the latch of R10 (runs named under R12) the gates fall by no more (526 / 462 / 593 mV,
       schematic), and regeneration at 1 mV takes 1.06 / 1.46 / 1.03 ns on the schematic and
       1.63 / 2.35 / 1.30 ns extracted. In CI (extracted array): falls of up to 397 / 551 /
       467 mV, regeneration at 1 mV in 1.63 / 2.35 / 1.30 ns. Still not met: the gates fall by
       up to 0.55 V. comparator_delay on the extracted array held at the four crossings
       (``doc/sweeps.rst``, slow_cold_bcs 2.74 ns, commit 2113d44), which the latch before R10
       failed; on the array as it now stands it printed no figure at slow_cold_bcs (one measure
       failed, no wrong decision; commit 96c71f6), not traced. The same
       held gates must also settle after each DEM swap: clkc rises 8.0 ns into the clock for
       that (``doc/failures.rst``).
     - ``comparator_delay`` prints ``gate_drop_mv`` and ``regen_1mv_ns`` at the three corners in
       CI, and on the extracted array in ``signoff/flash.toml``.
   * - R15
     - The OTA benches loaded y2 with an estimate (8 x 20 fF a side) where the drawn array loads
       it with its held gates and about 320 fF of wiring a side: integrator 2's phase margin in
       p1 with the gates tracking fell to 57.5 / 63.4 / 52.1 deg (typical / slow_cold /
       fast_hot) against the 60 deg row, met only on the estimate. In a 64-clock modulator run
       y2 still moved up to 6 mV in the last 10 ns of p2, and at clkc stood up to 6.1 mV off its
       end-of-p2 value.
     - blocks ota_phase_margin
     - The three OTA benches and the model bench's OTA runs load y2 with the array itself (its
       extraction, through the configuration's layout key) in both states, gates tracking and
       held, plus the y2 route; the y1 route's 20 fF is in ``cells/paudem.spice``. OTA2: Miller
       cap 338 fF, second stage 140 uA (``doc/failures.rst``): 74.1 / 79.4 / 67.9 deg and 65.0 /
       66.7 / 61.8 dB (clean-clone CI runs of commits eb0d4ee and c295985), at least 67.9 deg and 59.7 dB at
       the four crossings (``sweeps/crossings.toml`` on the OTA change before it merged).
       y2's shift at clkc was a step of about -1.75 mV per code above 4, set at p2's fall by
       DAC2's switches through integrator 2's still-closed summing-node switches; an early
       phase p2e for those switches (falling 0.3 ns before p2) removed it: 1.05 / 2.42 /
       2.58 mV largest at typical / slow_cold / fast_hot against 3.68 / 2.46 / 5.43 mV before
       (288-clock modulator runs of the clean-clone CI run of commit c295985, schematic OTAs,
       extracted array), now the project's row
       ``y2_clkc_shift`` (at most 3 mV at every corner). Not met: y2's settling, 3.50 / 11.60 /
       2.39 % of its step in the last 10 ns of p2 against the plan's 2 %, after four recorded
       attempts (``doc/failures.rst``): integrator 2's closed-loop pole in p2, slowed by the
       nulling resistor's zero; a faster OTA2 loses p1's margin, and with a p1-only load that
       keeps it, y2's answer to the DEM swap reaches clkc (8.5 mV). It stays in
       ``signoff/pending``.
     - ``ota_loop``, ``ota_cmfb``, ``ota_startup`` at three corners in CI, with the extracted
       array on y2; the crossings with ``make crossings``; the modulator prints
       ``y2_settle_mv``, ``y2_settle_pct``, ``y2_clkc_shift_mv`` and ``y2_clkc_shift_mean_mv``
       at every corner in CI, and the row ``y2_clkc_shift`` holds the largest shift.
   * - R16
     - The array's track order (inp, tp, inn, tn) ran inn between the two tap tracks: 430 fF of
       wiring on y2n against 317 fF on y2p, so OTA2's outputs saw unequal loads.
     - costs margin
     - Tracks tp, free, inp, vss, inn, free, tn: 330 / 319 fF (3.5 %). A folded array would not
       halve y2's wiring here (its tracks run through each slice's own channel), only the taps'
       buses (55 to 203 fF today, an estimated 40 to 60 fF folded); not drawn.
     - ``flash_wiring`` in ``signoff/flash.toml`` prints each net's extracted wiring; its row
       ``y2_wiring_balance`` holds y2p against y2n within 5 %.
   * - R17
     - At slow_cold the outer slices decided on one input pair: the held gates of pair B fell to
       0.36 V within 0.4 ns of clkc, so it carried a tenth of the tail current, and the threshold
       followed y2's common mode by about -20 mV for 25 mV.
     - threshold_residual in doubt at slow_cold
     - Not met after three recorded attempts (``doc/failures.rst``, ``doc/sweeps.rst``); the
       3 fF kick caps from clkd stand. First, 10 fF kick caps: the smaller pair's share 41 %
       against 9 % at slow_cold (schematic) and slice 8's common-mode shift -6.5 mV against
       -19.6 mV (extracted), but its residual moved to about -7 mV in every sample and the raw
       offset's spread widened (3.1 to 5.5 mV). Second, the kick from a delayed clkd: share 40 %,
       but the threshold still follows y2's common mode (-19.4 mV at slow_cold, schematic),
       since the pairs decide before the late kick lands. Third, clkd as and(e0b, e1b), so the
       tails and the kick wait for the crossovers, with 10 fF: share 38 % and shift +3.5 mV on
       the extracted array at slow_cold, but the raw offset's sigma 7.29 mV, the delay 3.18 ns
       (2.84 ns with stronger enables) and a stop in the modulator's supply ramp at slow_cold.
       The drawn enables' 60 to 70 fF of wiring keep the crossovers' PMOS halves on for about
       0.5 ns of each evaluation, which explains the first attempt's extracted shift. With the
       3 fF caps the residual's sigma is 0.99 mV at slow_cold and 0.44 mV at fast_hot (10
       samples each, extracted), within the 3 mV row.
     - ``comparator_delay`` prints ``s8_cm_shift_mv``, ``s1_cm_shift_mv`` and
       ``pair_share_min_pct`` at every corner in CI; ``make threshold-corners`` runs the
       threshold bench's 30 samples at slow_cold and fast_hot (``doc/sweeps.rst``; 10 samples
       run so far).
   * - R18
     - The agreement input, 0.2 V, is exactly code 5: integrator 1's charge balance forces the
       mean code, so a model with integrator 2's Cs doubled still agreed to 0.000 %.
     - the row cannot fail
     - A 0.13 V input (mean code 4.65), and a second figure set by the loop's dynamics: the
       distance between the model's and the transistors' code histograms over the same clocks,
       a project row (``agreement_histogram``, at most 25 %). The model with Cs2 doubled gives
       82 %; perturbed correct models 1.2 to 12.1 %.
     - ``agreement`` in CI; ``tests/test_agreement.py`` (the model with Cs2 doubled fails the
       row, DAC2 units 1 % off pass it).
   * - R19
     - d1..d8 read swapped from r's step (about 61.8 ns) until the next decision, but the
       datasheet said d was valid until the next clkc: a user latching d at p1e's rise reads
       about half the bits wrong.
     - wrong datasheet
     - The datasheet's pin and timing tables give d's window (clkc + 3 ns to p2's fall, about 11
       to 61 ns) and name the code registered on p2's rise as the product's output.
     - The datasheet's pin and timing tables.
   * - R20
     - The comparator benches reset for 34.7 ns and decided 2.0 ns into the clock, ``ota_startup``
       sampled at 2.0 ns, and the flow's constraints had d valid from 5.0 ns and held to 2.0 ns
       into the next clock, after the modulator moved clkc to 8.0 ns.
     - the benches measured another timing
     - clkc at 8.0 ns with a 40.7 ns reset in the comparator and model slice decks, sampling at
       8.0 ns in ``ota_startup``, d's window 11.0 to 61.0 ns in ``flow/dem_gen.sdc``.
     - The comparator and start-up benches at three corners in CI; ``dem_flow``.
   * - R21
     - r and rb carried 41 and 56 fF of extracted wiring, 23 fF of rb's coupled to clkc, against
       the constraints' and the datasheet's 8 fF.
     - stale constraint
     - rb between free tracks (40.7 fF, 2.5 fF to clkc); the constraints take the drivers' share
       from the extracted load (largest r 42.4 fF and 8 fF of gates: 0.42 ns for an sg13g2_buf_4
       at the slow corner, derated, within a 0.45 ns share), so r must reach the pins 1.55 ns
       after p2's fall.
     - ``flash_wiring`` prints r's and rb's largest wiring; ``dem_flow`` in CI.
   * - R22
     - The latch PMOS p1 was placed m0 and its image p2 r180: currents in opposite directions, a
       systematic mismatch.
     - costs raw offset
     - Each drawn as two fingers about a shared drain, in the layout and the cell.
     - LVS in ``signoff/flash.toml``; comparator_offset (``comparator_threshold``, 30 samples at
       typical in CI).
   * - R23
     - The model: a 2 pi slip in the settling passed every model test; slew was never measured;
       the DEM drop multiplied each sample's offsets by 3 instead of scaling them to three times
       the extracted sigma. (Its noise half, kT/C and OTA noise from ``.noise`` without double
       counting, belongs with the noise work and is not repaired here.)
     - untested equations
     - Known-answer settling tests (one and three time constants, slewing then settling); slew
       measured in the block runs (0.4 V steps at each OTA's input, 20 % to 60 % of the step)
       and used by the model; each sample's offsets scaled to an rms of 3 x 3.19 mV, printed as
       ``dem_test_rms_mv``. The model's OTA runs carry the extracted array on y2 (R15).
     - ``tests/test_model.py``, ``tests/test_model_blocks.py``; the model bench's prints in CI.
   * - R24
     - The residual, raw offset and tap error rows named no slice and read as the array's; they
       are slice 8's.
     - misleads a user
     - The datasheet and README name slice 8.
     - ``comparator_threshold``, 30 samples at typical in CI.
   * - S1
     - The DEM bits have 2.0 ns from p2's fall to the next decision window, but the flow is only
       asked for 16 MHz: r arriving 5 ns late at the slow corner would still show tens of ns of
       setup slack, while every slice whose bit changed sends an inverted decision to the DACs.
     - wrong codes at the slow corner
     - The DEM flow must hold p2's fall to r and rb at the slices within 2.0 ns at the slow
       corner, with real load and derate, counted in setup slack; co-simulation then uses the
       routed delay.
     - ``dem_flow`` in CI: the SDC requires r at the block's pins 1.6 ns after p2's fall, leaving
       0.4 ns for the r / rb drivers (an sg13g2_buf_4 takes 0.36 ns at the slow corner with
       8 fF), counted in setup slack; rb's driver path is taken as equal to r's. The transistor
       benches co-simulate the RTL with the routed 0.83 ns (slow corner).
   * - S2
     - One 10 uA bias port feeding two OTAs each designed for 10 uA gives each about 5 uA: OTA2
       settles for 2.1 time constants instead of 4.2, and OTA benches fed 10 uA each would not
       show it.
     - SNDR of a different circuit
     - The top has two bias ports, ``ibias1`` and ``ibias2``, each 10 uA for one OTA; the OTA
       benches and the modulator bench feed each OTA its own 10 uA.
     - ``ota_loop``, ``ota_cmfb``, ``ota_startup`` and ``modulator`` each sink 10 uA from each
       OTA's own bias pin.

Also recorded, not serious: the plan's leakage formula g/A0 understates the integrators' leakage,
still under 0.1 dB of SQNR; the first integrator's hold phase has less phase margin than its
integrating phase, so ``ota_loop`` takes the phase margin at the worse of the two.
