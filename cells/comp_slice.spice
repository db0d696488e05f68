* comp_slice: one flash comparator with its comparator-offset DEM gates.
*
* StrongARM latch with two NMOS input pairs and a NAND SR output stage.
*   pair A compares inp with tp, pair B compares tn with inn (design review R1), so that at the
*   slice's own threshold each pair is balanced: inp = tp and inn = tn when inp - inn = tp - tn.
*   Decision: out = 1 when (inp - inn) > (tp - tn), in both DEM states.
* DEM gates (twelve transmission gates, all switched by r / rb):
*   - crossover A (4 TGs): r = 0: inp -> ga1, tp -> ga2;  r = 1: tp -> ga1, inp -> ga2
*   - crossover B (4 TGs): r = 0: tn -> gb1, inn -> gb2;  r = 1: inn -> gb1, tn -> gb2
*   - output crossover (4 TGs): r = 0: q -> out, qb -> outb;  r = 1: qb -> out, q -> outb
*   ga1 and gb1 drain into xp (the "positive" side), ga2 and gb2 into xn. With r = 1 every
*   input device sees the other input, so its offset enters the threshold with the opposite
*   sign; the latch decides the inverse and the output crossover restores the logical sense.
*   The mean of the two states' thresholds holds no input-device, latch or SR offset.
* Timing: clkc low = reset (all four latch nodes precharged to vdd, the SR holds);
*   clkc high = evaluate: the side with more gate drive discharges first, its latch output
*   (op for the positive side) falls and sets the SR. r / rb change only while clkc is low.
* Port order fixed by the plan, section 4.
*
* Sizes: L = 0.13 um unless noted. as/ad/ps/pd from the kit's single-finger rule
* (diffusion 0.34 um) or its two-finger rule (shared drain 0.38 um).
.subckt comp_slice vdd vss clkc r rb inp inn tp tn out outb

* ---- input crossover A (pair A: inp against tp) ----
* The gates sit at 0.5..0.9 V, through mid-rail: TGs with L = 0.3 um keep a conducting half at
* slow_cold (lower Vth than minimum length); 1.5 um each charges the 30 fF input gate in
* well under 1 ns after r changes.
xna1 inp rb ga1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa1 inp r  ga1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna2 tp  rb ga2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa2 tp  r  ga2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna3 tp  r  ga1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa3 tp  rb ga1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna4 inp r  ga2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa4 inp rb ga2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- input crossover B (pair B: tn against inn) ----
* Same TGs as crossover A, for equal gate-node RC on all four input devices.
xnb1 tn  rb gb1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb1 tn  r  gb1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb2 inn rb gb2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb2 inn r  gb2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb3 inn r  gb1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb3 inn rb gb1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb4 tn  r  gb2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb4 tn  rb gb2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- StrongARM core ----
* Tails, one per pair so that each pair's gm does not depend on the other pair's common mode
* (the pairs sit at 0.7 V +-175 mV at the outer slices); 2 um for about 3 ns at slow_cold.
xta sa clkc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtb sb clkc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Input devices: 3.5 um x 0.5 um = 1.75 um^2, Vt sigma 2.9 mV each, raw offset sigma about
* 6 mV on inp - inn (design review R2); L = 0.5 um lowers Vth for the 0.7 V common mode at
* slow_cold (R3). Two fingers share the drain, halving the xp / xn junction load.
xa1 xp ga1 sa vss sg13_lv_nmos w=3.5u l=0.5u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xa2 xn ga2 sa vss sg13_lv_nmos w=3.5u l=0.5u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xb1 xp gb1 sb vss sg13_lv_nmos w=3.5u l=0.5u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xb2 xn gb2 sb vss sg13_lv_nmos w=3.5u l=0.5u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
* Cross-coupled pair: 1 um NMOS and PMOS, small for fast regeneration; their offset is
* divided by the input pair's gain and removed by DEM in the mean.
xn1 op on xp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 on op xn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Reset switches: 0.6 um PMOS precharge the four nodes to vdd within the 33 ns reset.
xr1 op clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2 on clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3 xp clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr4 xn clkc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- NAND SR output stage: q = nand(op, qb), qb = nand(on, q) ----
* op low (positive decision) sets q. 0.8 um NMOS (two in series) and 0.8 um PMOS drive the
* output crossover and about 25 fF of load in well under 1 ns.
xsp1 q  op vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsp2 q  qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsn1 q  op s1  vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsn2 s1 qb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsp3 qb on vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsp4 qb q  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsn3 qb on s2  vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsn4 s2 q  vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* ---- output crossover (q / qb swing rail to rail, so minimum-length TGs) ----
* 0.8 um NMOS and 1.2 um PMOS: about 3 kohm into 25 fF, under 0.1 ns.
xno1 q  rb out  vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpo1 q  r  out  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno2 qb rb outb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpo2 qb r  outb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno3 qb r  out  vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpo3 qb rb out  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno4 q  r  outb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpo4 q  rb outb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ---- wire loads, equal on both sides of every matched node ----
* wire load, estimate; removed when drawn
xcw1 xp vss cparasitic c=1f
* wire load, estimate; removed when drawn
xcw2 xn vss cparasitic c=1f
* wire load, estimate; removed when drawn
xcw3 op vss cparasitic c=1.5f
* wire load, estimate; removed when drawn
xcw4 on vss cparasitic c=1.5f
* wire load, estimate; removed when drawn
xcw5 ga1 vss cparasitic c=1f
* wire load, estimate; removed when drawn
xcw6 ga2 vss cparasitic c=1f
* wire load, estimate; removed when drawn
xcw7 gb1 vss cparasitic c=1f
* wire load, estimate; removed when drawn
xcw8 gb2 vss cparasitic c=1f
* wire load, estimate; removed when drawn
xcw9 q vss cparasitic c=1.5f
* wire load, estimate; removed when drawn
xcw10 qb vss cparasitic c=1.5f
.ends comp_slice
