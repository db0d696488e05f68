* clockgen: the modulator's clock phases from one master clock, kit standard cells only (bench part).
*
* .subckt clockgen vdd vss ck p1e p1eb p1 p1b p2 p2b clkc
* ck: the 16 MHz master clock, driven by the bench through a kit cell (about 50 % duty).
* Target timing (the plan, section 3), from p1e's rise, period 62.5 ns:
*   p1e rises 0.0, falls 29.5; p1 rises 0.3, falls 29.8; clkc rises 2.0, falls with p1 (29.8);
*   p2 rises 31.3, falls 61.0. Each phase has its complement (clkc has none).
* Loads are the bench's (about 0.3 pF on p1, p1b, p2, p2b, 0.2 pF on p1e, p1eb and clkc).
*
* How it works: a two-NOR non-overlap generator. n1 (phase 1) = NOR(ck inverted, p2 delayed) and
* n2 (phase 2) = NOR(ck delayed, p1 delayed): each phase rises only after the other phase's
* loaded output has fallen and a delay of three dlygate4sd3_1 (about 1.2 ns at typical) has passed,
* so the non-overlap holds at every corner by construction, and stretches when the cells slow down.
* p1 is p1e through a delay cell and an inverter pair (about 0.4 ns later on both edges: the
* early phase opens first). clkc = p1 AND p1 delayed (4 x dlygate4sd3_1): it rises about
* 1.7 ns after p1 and falls right after p1.
* Duty: with a 50 % master the two phases would share the period equally; the plan gives p2
* (29.7 ns) 0.2 ns more than p1e (29.5 ns), so the ck edge that ends p2 is delayed by one
* dlygate4sd2_1 plus a buffer (about 0.3 ns) against the inverter on the edge that ends p1e.
* Drivers: each phase and its complement come from one internal node, the phase through
* inv_2 -> inv_8 and the complement through buf_2 -> inv_8 (one stage more, about 50 ps of skew);
* inv_8 (about 200 ohm) puts a 0.25 ns edge into 0.3 pF at typical.
* Measured at typical with the loads above (50 % points, from p1e's rise): p1e 0 / 29.6,
* p1 0.37 / 30.0, clkc 2.05 / 30.2, p2 31.47 / 61.08 ns; non-overlap of p1 and p2 (10 % points)
* 1.27 ns at typical, 1.73 ns at slow_cold, 1.03 ns at fast_hot.

.subckt clockgen vdd vss ck p1e p1eb p1 p1b p2 p2b clkc

* master clock: inverted for phase 1; delayed (sets the duty split) for phase 2
xckb ckb ck vdd vss sg13g2_inv_1            $ ends p1e on ck falling; smallest load on ck
xckd1 ckd1 ck vdd vss sg13g2_dlygate4sd2_1  $ 0.2 ns: p2 gets 0.2 ns more of the period than p1e
xckd2 ckd ckd1 vdd vss sg13g2_buf_1         $ 0.1 ns more, also sharpens the delay cell's edge

* non-overlap core
xn1 n1 ckb f2 vdd vss sg13g2_nor2_1         $ phase 1: ck high and p2 (delayed) low; drives two small cells
xn2 n2 ckd f1 vdd vss sg13g2_nor2_1         $ phase 2: ck low and p1 (delayed) low

* feedback delays: p2's loaded output falls -> 1.2 ns -> p1e may rise; the same for p1 -> p2
xf2a f2a p2 vdd vss sg13g2_dlygate4sd3_1    $ 0.4 ns each; three give the 1.5 ns gap with the NOR
xf2b f2b f2a vdd vss sg13g2_dlygate4sd3_1   $ and the driver (plan: p2 falls 61.0, p1e rises 62.5)
xf2c f2 f2b vdd vss sg13g2_dlygate4sd3_1
xf1a f1a p1 vdd vss sg13g2_dlygate4sd3_1    $ p1 falls 29.8, p2 rises 31.3
xf1b f1b f1a vdd vss sg13g2_dlygate4sd3_1
xf1c f1 f1b vdd vss sg13g2_dlygate4sd3_1

* p1e and p1eb drivers (0.2 pF each)
xa1e a1e n1 vdd vss sg13g2_inv_2            $ isolates n1 from the inv_8 gate (about 20 fF)
xd1e p1e a1e vdd vss sg13g2_inv_8           $ 0.2 pF in about 0.2 ns
xb1e b1e n1 vdd vss sg13g2_buf_2            $ complement path: one stage more than the phase
xd1eb p1eb b1e vdd vss sg13g2_inv_8         $ 0.2 pF

* p1 and p1b: p1e and p1eb through a short delay and an inverter pair each, about 0.4 ns later on
* both edges at typical (0.3 ns at fast_hot), so p1e's summing-node switch is off before p1's input
* switch starts to open, which happens near the top of p1's fall
xs1 s1 p1e vdd vss sg13g2_dlygate4sd1_1     $ 0.15 ns, the shortest kit delay cell
xa1 a1 s1 vdd vss sg13g2_inv_1              $ weak on purpose: 0.1 ns into the inv_8 gate
xd1 p1 a1 vdd vss sg13g2_inv_8              $ 0.3 pF in about 0.2 ns
xs1b s1b p1eb vdd vss sg13g2_dlygate4sd1_1  $ the same path for the complement
xa1b a1b s1b vdd vss sg13g2_inv_1
xd1b p1b a1b vdd vss sg13g2_inv_8           $ 0.3 pF

* p2 and p2b drivers (0.3 pF each)
xa2 a2 n2 vdd vss sg13g2_inv_2              $ isolates n2 from the inv_8 gate
xd2 p2 a2 vdd vss sg13g2_inv_8              $ 0.3 pF in about 0.2 ns
xb2 b2 n2 vdd vss sg13g2_buf_2              $ complement path: one stage more
xd2b p2b b2 vdd vss sg13g2_inv_8            $ 0.3 pF

* clkc = p1 AND (p1 delayed 1.6 ns): rises 1.7 ns after p1 with the gate and driver, falls with p1
xcd cd f1 vdd vss sg13g2_dlygate4sd3_1      $ 0.4 ns on top of p1's 1.2 ns feedback chain
xcn cn p1 cd vdd vss sg13g2_nand2_2         $ drives the inv_8 gate; p1 on input A ends clkc at once
xdc clkc cn vdd vss sg13g2_inv_8            $ 0.2 pF (eight slices' clock inputs) in about 0.15 ns

* internal wire loads
xcw1 n1 vss cparasitic c=2f                 $ wire load, estimate; removed when drawn
xcw2 n2 vss cparasitic c=2f                 $ wire load, estimate; removed when drawn
xcw3 f1 vss cparasitic c=2f                 $ wire load, estimate; removed when drawn
xcw4 f2 vss cparasitic c=2f                 $ wire load, estimate; removed when drawn

* start-up state for the operating point (ck low: phase 2 on). Without it the slow_cold operating
* point fails to converge (see the failure notes); the circuit itself has one DC state for each ck.
.nodeset v(ckb)={vdd} v(n1)=0 v(n2)={vdd} v(f1)=0 v(f2)={vdd} v(p1)=0 v(p2)={vdd}

.ends clockgen
