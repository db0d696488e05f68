PAUDEM datasheet
================

PAUDEM is a 9-level, second-order, fully differential switched-capacitor delta-sigma modulator on
IHP SG13G2 (1.2 V core devices, sg13_lv). It samples at 16 MHz with an oversampling ratio of 32
(250 kHz band) and targets 64 dB SNDR at -6 dBFS; full scale is 0.8 V differential peak. Its flash
quantizer uses comparator-offset dynamic element matching (DEM): transmission-gate crossovers swap
each comparator's inputs and outputs under a pseudo-random bit, so each static offset averages out
of the threshold.

Status: on transistors at schematic level with junction areas, but for the flash array, which is
drawn and simulated from its extraction (capacitance only) in the comparator and modulator
benches. The figures and the run that made each are
in the README's table of results; the real-number model is not built yet.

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
     - 16 MHz, phases p1e, p1, clkc, p2 with complements (timing below)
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
clkc rises                 2.0          comparators decide on y2; outputs valid within 3 ns
p1e falls, p1 falls        29.5, 29.8   bottom-plate sampling: the early phase opens first
p2 rises                   31.3         integration; DAC units to REFP or REFN by d
p2 falls                   61.0         the DEM generator steps r
=========================  ===========  =====================================================

The phases and their complements come from the user's clock circuit, not from the IP. Times
above are 50 % points. The figures on this sheet were simulated with every phase and complement
driven from behind 200 ohm (an inv_8-class driver) with 0.2 ns edges, into the IP's own switch
load: 1.5 ns of non-overlap between p1 falling and p2 rising and between p2 falling and p1e
rising, p1e leading p1 by 0.3 ns on both edges, each complement switching with its phase. No
narrower non-overlap, slower edge or weaker driver has been simulated.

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

Main curve
----------

.. image:: modulator_typical.png

Codes against input at typical (-6 dBFS, 125 kHz), with the flash array extracted and the rest
schematic: the code level, the input two clocks earlier and the 8-sample mean of the codes over
the 256 measured clocks, from the modulator run at typical of the clean-clone CI run of commit
c1a8809 on 2026-12-21 (tracking error 5.04 % of full scale). Generated by
``doc/plot_modulator.py``.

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

From ``signoff run signoff/flash.toml`` on 2026-12-21, on branch commit c7d33c1, whose layout
and cells main carries (the clean-clone CI run of commit c1a8809 gave the same area and delays)
(extracted, capacitance only; the slice
with the latch NMOS at 12 um x 0.3 um and the latch PMOS at 2 um x 0.26 um): area 34472 um^2
(flash.area_um2), 5452 fF of wiring (flash.wiring_fF); DRC clean (the kit's KLayout deck), LVS
matched (the dummy slices dropped as shorted devices), and the planted layout fault caught by
LVS. Wiring of slice 4 in that run's extracted netlist (the sum of the extracted capacitors on
each net, fF): held gates ga1 17.38, ga2 17.34, gb1 17.76, gb2 17.81; xp 18.61, xn 18.61; op
26.92, on 26.82; q 27.72, qb 22.90; clkd 35.20; ck1 17.19.

The row array_delay is met at all three corners in that run (``comparator_delay`` on the
extracted array, the DACs that load d and db from their schematic): all 272 decisions at 10 mV
overdrive are right at each corner. Delay (clkc to the later of d and db, worst slice, both DEM
states) 2.47 ns at slow_cold, 1.54 ns at typical and 1.22 ns at fast_hot; the held gates fell by
up to 550, 397 and 468 mV; regeneration at 1 mV took 2.35, 1.63 and 1.30 ns; the flash drew 9.4,
11.9 and 15.9 uW a slice (from the bench's supply current).
