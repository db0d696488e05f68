PAUDEM datasheet
================

PAUDEM is a 9-level, second-order, fully differential switched-capacitor delta-sigma modulator on
IHP SG13G2 (1.2 V core devices, sg13_lv). It samples at 16 MHz with an oversampling ratio of 32
(250 kHz band) and targets 64 dB SNDR at -6 dBFS; full scale is 0.8 V differential peak. Its flash
quantizer uses comparator-offset dynamic element matching (DEM): transmission-gate crossovers swap
each comparator's inputs and outputs under a pseudo-random bit, so each static offset averages out
of the threshold. Its output is the thermometer code d1..d8; the DEM generator (synthesisable
SystemVerilog, ``rtl/dem_gen.sv``) makes the DEM bits and registers the code's popcount.

Status: every analog block on transistors at schematic level with junction areas, but for the
flash array (eight slices and the ladder), which is drawn and simulated from its extraction
(capacitance only) in the comparator, modulator and agreement benches. The DEM generator is
taken through the kit's stock OpenROAD flow. SNDR, SFDR and the DEM rows come from the
real-number model with parameters from block runs at the same corner and mismatch sample. Every
row of the specification is met in the CI run below; the SNDR stretch goal (70 dB) is not, and
neither are two targets of the project's own (integrator 2's settling, both input pairs on at
slow_cold), listed in ``signoff/pending`` with their figures.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - pin
     - type
     - function
   * - vdd, vss
     - supply
     - 1.2 V core supply and ground
   * - inp, inn
     - analog in
     - differential input around vcm; full scale 0.8 V differential peak; sampled on p1e's fall
   * - refp, refn
     - analog in
     - DAC references 1.0 V and 0.2 V (full scale refp - refn), each decoupled on die with
       4.8 pF; the benches feed each from behind 50 ohm
   * - reflp, refln
     - analog in
     - ladder references 0.9 V and 0.5 V; about 110 uA through the ladder
   * - vcm
     - analog in
     - 0.6 V: input common mode, the first integrator's output common mode, DAC reset level
   * - vcmi
     - analog in
     - 0.25 V: the OTAs' input (summing-node) common mode
   * - ibias1, ibias2
     - bias
     - 10 uA each, drawn out of the pin, for OTA1 and OTA2
   * - p1e, p1eb, p1, p1b, p2, p2b, p2e, clkc
     - clock in
     - the phases and complements (timing below), rail to rail; p2e (the summing-node switches,
       NMOS only) has no complement
   * - r1..r8, rb1..rb8
     - digital in
     - DEM bit of slice k and its complement; each from its own driver (an sg13g2_buf_4 in the
       benches), r and rb crossing together; each pin carries up to 42 fF of wiring in the drawn
       array and about 8 fF of gates (``flash_wiring``)
   * - d1..d8, db1..db8
     - digital out
     - thermometer code (d_k = 1 when y2 is above slice k's threshold) and complements, for the
       DACs and the DEM generator; valid only from clkc's rise plus the comparator delay (about
       11 ns) to p2's fall (61 ns): from r's step (about 61.8 ns) until the next decision the
       output crossover shows the held decision swapped, so about half the bits read inverted.
       The product's output is ``code``, registered on p2's rise
   * - y1p, y1n, y2p, y2n
     - analog out
     - integrator outputs, for observation only: do not load
   * - dem_gen: clk, rst_n, d[8:1], r[8:1], code[3:0]
     - logic
     - clk is p2; r steps on its fall; code (ones among d) is registered on its rise; rst_n
       asynchronous, active low, to a fixed non-zero seed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 1.2 V (1.08 to 1.32 V)
   * - temperature
     - -40 to 85 C
   * - clock
     - 16 MHz, phases p1e, p1, clkc, p2, p2e with complements (timing below)
   * - input common mode
     - 0.6 V (VCM)
   * - DAC references
     - REFP 1.0 V, REFN 0.2 V (full scale REFP - REFN = 0.8 V), each from a source behind 50 ohm,
       decoupled on die (4.8 pF each)
   * - ladder references
     - REFLP 0.9 V, REFLN 0.5 V, separate from the DAC's
   * - summing-node common mode
     - VCMI 0.25 V
   * - bias
     - two 10 uA inputs, IBIAS1 (integrator 1) and IBIAS2 (integrator 2), each drawn out of its pin

Clock timing (one 62.5 ns period)
---------------------------------

=========================  ===========  =====================================================
event                      time (ns)    what happens
=========================  ===========  =====================================================
p1e rises, p1 rises        0.0, 0.3     integrators sample; DAC units reset to VCM
clkc rises                 8.0          comparators decide on y2; d valid within 3 ns, until
                                        p2 falls
p1e falls, p1 falls        29.5, 29.8   bottom-plate sampling: the early phase opens first;
                                        clkc falls with p1: comparators reset, SR holds
p2 rises, p2e rises        31.3, 31.3   integration; DAC units to REFP or REFN by d; the
                                        DEM generator registers code
p2e falls                  60.7         the summing-node switches open first: the DAC and
                                        bottom-plate switches' charge stays off Ci
p2 falls                   61.0         the DEM generator steps r; d no longer valid (from
                                        about 61.8 ns d reads swapped until the next clkc)
=========================  ===========  =====================================================

The phases and their complements come from the user's clock circuit, not from the IP. Times
above are 50 % points. The figures on this sheet were simulated with every phase and complement
driven from behind 200 ohm (an inv_8-class driver) with 0.2 ns edges, into the IP's own switch
load: 1.5 ns of non-overlap between p1 falling and p2 rising and between p2 falling and p1e
rising, p1e leading p1 by 0.3 ns on both edges, p2e rising with p2 and falling 0.3 ns before
it, each complement switching with its phase. No
narrower non-overlap, slower edge or weaker driver has been simulated.

The DEM bits step after p2 falls, while nothing uses d, and must reach the slices within 2.0 ns:
the DEM generator's routed output (``dem_flow``, 5 % derate) needs 0.83 ns from p2's fall at the
slow corner and 0.35 ns at the fast one, inside a 1.55 ns budget at its pins that leaves 0.45 ns
for the r / rb drivers (an sg13g2_buf_4 into the array's 51 fF: 0.42 ns at the slow corner,
derated). After a DEM swap each slice's held gates take the other input through
their transmission gates, which at 1.08 V and -40 C needs several nanoseconds: clkc must not rise
earlier than 8.0 ns into the clock (at 2.0 ns the modulator lost track at slow_cold,
``doc/failures.rst``). The transistor benches co-simulate the RTL with the 0.83 ns delay; the
comparator benches use the same clkc (8.0 ns rise, a 40.7 ns reset before each decision), with
r changing only twice in a run.

Loop
----

Feedback (Boser-Wooley) form: y1 += g1 (u - v), y2 += g2 (y1 - f v), v = Q(y2), with g1 = 1/4
(Cs 1 pF, Ci 4 pF), g2 = 2 (Cs 1 pF, Ci 0.5 pF), f = 1/2 (DAC2 units of 62.5 fF) and a quantizer
gain of 2 (levels 0.2 V apart, thresholds at y2 = +-50, 150, 250, 350 mV): STF = z^-2,
NTF = (1 - z^-1)^2. The output is the thermometer code d1..d8 (m ones, v = (m - 4) x 0.2 V); the
DEM generator registers its popcount as a 4-bit code.

Flash quantizer
---------------

Eight comparator slices and a ladder of 16 equal rppd units (4 um x 3.2 um, 225 ohm at typical,
245 ohm at wcs) from REFLN to REFLP, with one dummy unit at each end. Slice k compares
y2p - y2n with t_k - t_(9-k) = (2k - 9) x 50 mV, taps t_k at the top of unit 2k - 1; the centre
tap tc (0.7 V) sets the second integrator's output common mode. The ladder draws about 110 uA; the
worst tap's Thevenin resistance is 0.89 kohm (0.97 kohm at wcs); 12.8 um^2 a unit keeps a unit's
sheet mismatch near 0.4 %. With 50 ohm reference sources the ends drop 5.5 mV each, so
t8 - t1 is 340.6 mV at typical and the thresholds follow the taps. Each slice's input gates are
held (their transmission gates off) while it decides, so a decision puts no kickback on the taps; the taps
recharge the held gates through about 6 kohm after clkc falls, within the reset.

Results
-------

From one run: the clean-clone CI run of commit c295985 on 2026-12-22 (``bash .ci/run``: the
project's tests, ``signoff run signoff/paudem.toml``, ``signoff run signoff/flash.toml``). Source:
*extracted*, the flash array from its layout (capacitance only) with the rest schematic;
*schematic*, every block from its cell with junction areas (the OTA benches with the extracted
array on y2); *model*, the loop model with block parameters from that corner and mismatch sample
(three samples a corner, the worst given); *RTL* and *routed*, the DEM generator. Noise in the
model rows is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 28

   * - figure
     - limit
     - typical
     - slow_cold
     - fast_hot
     - source
   * - tracking error of the 8-sample code mean, 256 clocks, -6 dBFS at 125 kHz (% FS)
     - <= 10 (typical)
     - 4.00
     - 5.93
     - 5.31
     - extracted, DEM bits stepping
   * - codes 1 to 7 seen
     - 7
     - 7
     - 7
     - 7
     - extracted
   * - power, supply, references and phase loads (mW)
     - <= 5 (typical)
     - 1.10
     - 0.91
     - 1.30
     - extracted
   * - y2's movement in the last 10 ns of p2, against its step (%)
     - 2 (project target, unmet)
     - 3.50
     - 11.60
     - 2.39
     - extracted; ``signoff/pending``
   * - y2's shift at clkc from its end-of-p2 value, largest / mean (mV)
     - <= 3 (project)
     - 1.05 / 0.44
     - 2.42 / 1.00
     - 2.58 / 1.06
     - extracted
   * - mean code, transistors against model, 0.13 V DC (% FS)
     - <= 0.5
     - 0.000
     -
     -
     - extracted against model, nominal devices
   * - code histograms, transistors against model, 0.13 V DC (%)
     - <= 25 (project)
     - 8.20
     -
     -
     - extracted against model, nominal devices
   * - SNDR, 250 kHz band, -6 dBFS (dB)
     - >= 64
     - 68.2
     - 68.7
     - 67.0
     - model
   * - SNDR, stretch (dB)
     - >= 70
     - 68.2
     - 68.7
     - 67.0
     - model; missed at 5 of 9 samples
   * - SFDR, stretch (dB)
     - >= 72
     - 73.1
     - 73.3
     - 72.9
     - model
   * - SNDR loss, offsets scaled to 9.57 mV rms, DEM running (dB)
     - <= 1
     - 0.05
     - 0.07
     - 0.13
     - model (largest of three; nine from -0.49 to 0.13)
   * - the same, DEM bit held (dB)
     - reported
     - 0.41
     - 0.22
     - 0.27
     - model (largest of three)
   * - comparator delay, 10 mV overdrive, worst slice, both DEM states (ns)
     - <= 3
     - 1.48
     - 2.45
     - 1.16
     - extracted
   * - threshold shift for 25 mV of y2 common mode, slice 8 / slice 1 (mV)
     - reported
     - -15.1 / 15.2
     - -19.6 / 19.6
     - -13.5 / 13.4
     - extracted
   * - smaller input pair's share of the tail charge at regeneration, outer slices (%)
     - reported
     - 20.2
     - 15.5
     - 23.8
     - extracted
   * - residual threshold error of slice 8, sigma of 30 samples (mV)
     - <= 3
     - 0.56
     -
     -
     - extracted
   * - raw comparator offset of slice 8, sigma of 30 samples (mV)
     - reported
     - 2.90
     -
     -
     - extracted
   * - ladder tap error of slice 8's tap pair, sigma of 30 samples (mV)
     - reported
     - 0.14
     -
     -
     - extracted
   * - OTA DC gain in the integrators, lower (dB)
     - >= 55
     - 65.0
     - 66.7
     - 61.8
     - schematic, extracted array on y2
   * - integrator loop phase margin, worst of both phases and both flash states (deg)
     - >= 60
     - 74.1
     - 79.4
     - 67.9
     - schematic, extracted array on y2
   * - CMFB phase margin, worst (deg)
     - >= 45
     - 108.2
     - 100.9
     - 111.0
     - schematic, extracted array on y2
   * - start-up, supply ramp end to output CM within 10 mV (us)
     - <= 2
     - 0.52
     - 0.87
     - 0.68
     - schematic, extracted array on y2
   * - DEM generator bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - RTL (Icarus)
   * - DEM generator flow: violations, setup and hold slack (ns)
     - 0, >= 0, >= 0
     - 0, 0.72, 0.12
     -
     -
     - routed, slow and fast corners, 5 % derate
   * - flash array delay (ns); area (um^2)
     - <= 3
     - 1.48
     - 2.46
     - 1.16
     - extracted; 35653 um^2, DRC clean, LVS matched
   * - y2p / y2n wiring in the array (fF), their difference (%)
     - <= 5 (project)
     - 330.0 / 318.7, 3.53
     -
     -
     - extracted (``flash_wiring``)

The planted faults were caught in the same run: a Miller capacitor on the wrong node
(ota_phase_margin), the LFSR's feedback tap one bit off (logic_bench), DAC unit 5 with a fixed
125 fF instead of the cell's unit (sndr: 41.01 to 41.21 dB at the nine corners and samples), and a missing via
to a ladder tap (LVS, ``signoff/flash.toml``).

Loop model
----------

``model/paudem_model.sv`` is a real-number SystemVerilog model of the loop, run in Icarus
(``model/model.py`` drives it and computes the spectra). It follows the loop's charge equations:
each integrator with its OTA's finite gain (the leakage from charge conservation with the summing
node at -y/A0), linear settling over the 29.7 ns integrating phase with the integrator's measured
loop unity-gain frequency, and clipping at its measured output swing; eight comparators with
their measured tap pairs and trip points in both DEM states, the DEM bits from the same LFSR as
``rtl/dem_gen.sv``; both DACs with every unit's measured p- and n-side capacitance and the on-die
refp - refn; input-referred noise as seeded white noise. The number of levels, the oversampling
ratio, the input level and frequency, DEM on or held and the offsets' scale are its parameters.

The model bench (``benches/model.py``) fills the model's parameters from block runs at its
corner and mismatch sample, in about nine minutes:

- each OTA in its integrator (the circuit of ``ota_loop``, the extracted flash array on y2),
  nulled for the sample's offset: DC gain and loop unity-gain frequency in the integrating
  phase, output swing (where the incremental gain has halved), input-referred noise density
  (``.noise``), and slew rate (0.4 V steps at the OTA's input, the slope from 20 % to 60 % of the
  output's step); the model slews, then settles linearly;
- the eight comparator slices on the schematic (``cells/comp_slice.spice``, one deck, each on its
  own y2, one ladder): trip points in both DEM states by a search, the tap pairs, the delay at
  10 mV overdrive;
- both DACs and the integrators' capacitors by AC, and on-die refp - refn while the DACs switch.

Noise is an estimate, since ngspice has no periodic noise analysis and its devices are silent in
transient: kT/C of the first integrator's sampling and DAC capacitors, 4 k T (Cs + Cdac) / Cs^2 a
sample, and OTA1's ``.noise`` density carried to the input by (Cs + Cdac + Cp) / Cs: its white
part sampled over the loop's noise bandwidth (pi / 2) fu, its flicker excess in the band spread
as white noise of the same in-band power. The comparator slices are schematic here, not the
extracted array: the extracted array's offsets read low (each finger its own device, and the
kit draws a length spread for each), and the schematic's are larger, so offsets three times the
schematic's are the harder case.

The DEM rows scale each sample's eight measured offsets to an rms of 9.57 mV, three times the
sigma of slice 8's raw offset on the extracted array (3.19 mV, 30 samples at typical, clean-clone
CI run of commit ef7a911), and print the rms tested.

The agreement bench (``benches/agreement.py``) runs the transistor modulator at typical with
nominal devices and a 0.13 V differential DC input (mean code 4.65, between two code levels),
and the model fed from nominal block runs only, over the same 256 clocks. Two figures:

- ``mean_code_error_pct``, the mean codes' difference in % of full scale (at most 0.5 %):
  integrator 1's charge balance sets the mean code, so this checks Cs1 against DAC1 and the
  reference span;
- ``histogram_distance_pct``, the total variation distance between the two code histograms
  (at most 25 %, a row of the project's own): the spread of the idle pattern, set by integrator
  2's gain, DAC2, the quantizer's step and the settling, so this checks the loop's dynamics. A
  model with integrator 2's Cs doubled gives 82 %, correct models with their parameters
  perturbed 1.2 to 12.1 % (``tests/test_agreement.py``). It is blind to changes that keep the
  pattern's spread: Cs2 halved gives about 5 %, Ci2 doubled 17.6 %.

SNDR and SFDR use a coherent tone at 30.76 kHz (bin 63 of 2^15 samples after 512 start-up
samples), a Hann window and the 250 kHz band; each SNDR is taken from the in-band noise power
averaged over eight noise and DEM seed pairs, the same pairs with and without offsets.

DEM generator
-------------

``rtl/dem_gen.sv``: a degree-23 LFSR (x^23 + x^18 + 1) stepped eight times a clock on p2's fall,
its eight newest bits the DEM bits r[8:1]; each slice sees the sequence decimated by 8, offsets of
one m-sequence at least 2^20 - 1 clocks apart; and the registered popcount of d as a 4-bit code.
``dem_logic`` checks it in Icarus against a bit-serial reference: every d pattern on the right
edge, r over 65538 clocks on the right edge, no repeated state within 2^16 clocks, no two slices
alike or shifted copies within +-32 clocks over a 4096-clock window (5 sigma of a fair coin), each
slice's ones within 4 sigma of half, and a reset asserted and released between clock edges from
an unknown start. ``dem_flow`` takes it through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2
platform) with the slow and fast corners and a 5 % derate.

Changes from the published loop
-------------------------------

The technique was published for a 3.3 V, 33-level, single-ended-comparator audio loop at
3.072 MHz ("A dynamic element matching technique for reduced-distortion multibit quantization in
delta-sigma ADCs", Fogleman, Galton and Jensen). PAUDEM differs as follows.

- Fully differential comparators, with a crossover inside each of the two input pairs and one on
  the SR outputs (twelve transmission gates a slice, against the published two crossovers): a
  fully differential slice needs every input device's offset to change sign with the DEM bit.
- Input pairs paired so that each is balanced at its own threshold (pair A: y2p against tap k;
  pair B: tap 9-k against y2n). With the other pairing each pair sees the whole threshold, the two
  DEM states hand the decision to different devices, and the residual is a sum of four offsets.
- Input devices sized for a raw offset sigma of 6 mV or less rather than kept minimum: DEM turns
  the offsets' tones into noise, but that noise still adds to the quantization noise before
  shaping, so DEM serves the tones and the thresholds' mean, not the offsets' power.
- Comparator common mode at 0.7 V, with the second integrator's output common mode taken from the
  ladder's centre tap: at 1.08 V and -40 C the inner slices would otherwise decide too slowly,
  and the outer thresholds would follow a common-mode error.
- Nine levels at 16 MHz and OSR 32 instead of 33 levels at audio rates; 1.2 V supply.

What the technique buys in this loop, from the model (``doc/sweeps.rst``): with nine levels and
second-order shaping the comparators' offsets are shaped with the quantization error, so with
the offsets as drawn, or scaled up to 15 mV of raw sigma, the SNDR with the DEM bit held is
within 0.3 dB of the SNDR with it running, and no offset spur shows in the band. DEM keeps each
threshold's mean at its tap whatever the offsets; its margin against larger offsets (the
published loop's 33 levels, or minimum-size comparators) was not run here.

Main curves
-----------

.. image:: model_spectrum.png

The model's output spectrum at -6 dBFS (30.76 kHz) with the comparator offsets scaled to three
times the measured ones, DEM running and held, one noise and DEM seed pair, with the block
parameters of the model bench run with the lowest SNDR (fast_hot, sample 1, of the model bench
runs of commit e649ab8). The two traces lie on each other: in this second-order 9-level loop the
comparators' offsets enter at the quantizer and are shaped with its error, so at this size they
leave no spur in the band for the DEM to remove. The band's largest spurs are the DAC units'
harmonics: with every unit set to the mean of this sample's units the model gives 87.4 dB SFDR
and 69.0 dB SNDR against 72.9 and 67.0 dB as drawn (a scratch model run on the same parameters,
eight seed pairs). Generated by ``doc/plot_model.py`` (``make sweeps``).

.. image:: model_sndr_level.png

The model's SNDR and SFDR against input level, same parameters, offsets as measured, DEM
running, eight seed pairs a point: 67.0 dB at -6 dBFS, 69.5 dB at -3 dBFS, 54.5 dB at 0 dBFS where
the first integrator clips (``doc/sweeps.rst``). Generated by ``doc/plot_model.py``.

.. image:: modulator_typical.png

Codes against input on transistors at typical (-6 dBFS, 125 kHz), with the flash array extracted,
the rest schematic and the DEM bits stepping: the code level, the input two clocks earlier and
the 8-sample mean of the codes over the 256 measured clocks, from the modulator run at typical of
the clean-clone CI run of commit c295985 on 2026-12-22 (tracking error 4.00 % of full scale).
Generated by ``doc/plot_modulator.py``.

Flash layout
------------

.. image:: flash_layout.png

The flash array as drawn by ``layout/flash.py`` (``make gds``): eight slices side by side between
two dummy slices, each slice a left half and its mirror image (the input devices a1 and b1 whole
in the left half, a2 and b2 their images; latch, buffers, SR stage and output gates towards the
axis), an N row and a P row around one channel of Metal3 tracks; op and on cross over at the
axis (each net's left lanes on the other's right-half track), and q and qb each take a low track
for their NMOS lanes (beside the input pairs' tracks, clear of their spans) and one at the
channel's head for their PMOS lanes, joined by one lane; the kick caps cn1 and cn3 over the input
pairs (their Metal5 bottom plates on the held gates' tracks, one TopMetal1 bar to clkd), cn2 and
cn4 their images; the ladder's 16 units and two end dummies in one row under the slices, and the
tap buses between. Below, one slice magnified four times. Generated by ``doc/plot_layout.py``.

From the clean-clone CI run of commit c295985 (``signoff run signoff/flash.toml``, extracted,
capacitance only; the latch NMOS at 12 um x 0.3 um, the latch PMOS at 2 um x 0.26 um in two
fingers about a shared drain): area 35653 um^2; DRC clean (the kit's KLayout deck), LVS matched
(the dummy slices dropped as shorted devices), and the planted layout fault caught by LVS. The
tracks of a slice's channel run tp, free, inp, vss, inn, free, tn, so y2p and y2n carry 330.0 and
318.7 fF of wiring (3.5 %); r carries up to 42.4 fF (slice 2) and rb up to 40.7 fF (slice 5),
2.5 fF of it to clkc (``flash_wiring``). Wiring of slice 4 in the extracted netlist of the CI run
of commit c1a8809 (the sum of the extracted capacitors on each net, fF): held gates ga1 17.38,
ga2 17.34, gb1 17.76, gb2 17.81; xp 18.61, xn 18.61; op 26.92, on 26.82; q 27.72, qb 22.90;
clkd 35.20; ck1 17.19.

The row array_delay (``comparator_delay`` on the extracted array, the DACs that load d and db
from their schematic, clkc rising 8.0 ns into the clock after a 40.7 ns reset) is met at all
three corners in that run: all decisions at 10 mV overdrive are right at each corner. Delay
(clkc to the later of d and db, worst slice, both DEM states) 2.46 ns at slow_cold, 1.48 ns at
typical and 1.16 ns at fast_hot; the held gates fell by up to 320, 394 and 464 mV; regeneration
at 1 mV took 2.28, 1.61 and 1.33 ns; the flash drew 9.5, 12.1 and 16.1 uW a slice (from the
bench's supply current).
