* comp_slice: one flash comparator with its comparator-offset DEM gates.
*
* StrongARM latch with two NMOS input pairs and a NAND SR output stage.
*   pair A compares inp with tp, pair B compares tn with inn (design review R1), so that at the
*   slice's own threshold each pair is balanced: inp = tp and inn = tn when inp - inn = tp - tn.
*   Decision: out = 1 when (inp - inn) > (tp - tn), in both DEM states.
* DEM gates (twelve transmission gates):
*   - crossover A (4 TGs): r = 0: inp -> ga1, tp -> ga2;  r = 1: tp -> ga1, inp -> ga2
*   - crossover B (4 TGs): r = 0: tn -> gb1, inn -> gb2;  r = 1: inn -> gb1, tn -> gb2
*   - output crossover (4 TGs): r = 0: q -> out, qb -> outb;  r = 1: qb -> out, q -> outb
*   ga1 and gb1 drain into xp (the "positive" side), ga2 and gb2 into xn. With r = 1 every
*   input device sees the other input, so its offset enters the threshold with the opposite
*   sign; the latch decides the inverse and the output crossover restores the logical sense.
*   The mean of the two states' thresholds holds no input-device, latch or SR offset.
* Input crossovers sample: their TGs are enabled by r / rb only while clkc is low
*   (e0 = nor(r, clkc), e1 = nor(rb, clkc)), so the four gates hold their sampled voltages
*   while the latch evaluates. When clkc rises the common source nodes fall by up to 0.8 V and
*   kick the gates through Cgs; with the TGs open that kick is the same on both gates of a
*   pair and never reaches y2 or the taps. With the TGs conducting (the first cut) the kick
*   recovered through y2 (eight slices, 0.3 pF) on one gate and through a tap on the other,
*   and the threshold moved by 10 to 15 mV in both DEM states. What remains (+5.5 mV at
*   slice 8, +1.8 mV at slice 4, typical, nominal devices, the same in both DEM states, so
*   not removed by DEM) is the TGs' own turn-off charge and the start of the kick splitting
*   differently into y2 and into a tap; it depends on the two source impedances (0.5 pF of
*   tap decoupling moved it to +10.8 mV).
* Timing: clkc low = reset (the four latch nodes precharged to vdd, the SR holds, the input
*   gates track their inputs); clkc high = evaluate: the tails and the reset switches follow
*   clkc through two inverters (clkd), so the input TGs open about when the tails conduct;
*   the side with more gate drive discharges first, its latch output (op for the positive
*   side) falls and, through two inverters, sets the SR. r / rb change only while clkc is low.
* Port order fixed by the plan, section 4.
*
* Sizes: L = 0.13 um unless noted. as/ad/ps/pd from the kit's single-finger rule
* (diffusion 0.34 um) or its two-finger rule (shared drain 0.38 um).
.subckt comp_slice vdd vss clkc r rb inp inn tp tn out outb

* ---- clock and TG enables ----
* clkd: two inverters (0.5 / 0.8 um, then 1 / 1.5 um for the 10 fF of tails and reset gates).
* Four inverters (tails on only after both TG halves are off) were tried: the nominal residual
* at typical grew from 5.5 to 5.7 mV and the outer slices missed their 10 mV decisions at
* slow_cold, so two stay.
xck1n ck1  clkc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck1p ck1  clkc vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xck2n clkd ck1  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck2p clkd ck1  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* e0 = nor(r, clkc): 1 um NMOS pull the four NMOS TG gates (30 fF) off in under 0.1 ns;
* 1 um series PMOS, whose rising edge comes during the reset and is not timed.
xe0n1 e0  r    vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe0n2 e0  clkc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe0p1 e0m r    vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe0p2 e0  clkc e0m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1n1 e1  rb   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1n2 e1  clkc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1p1 e1m rb   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1p2 e1  clkc e1m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* e0b / e1b: inverters, 0.6 um NMOS and 1.2 um PMOS: the rising edge turns the PMOS TG
* halves off within about 0.1 ns, about when clkd turns the tails on.
xe0bn e0b e0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xe0bp e0b e0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xe1bn e1b e1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xe1bp e1b e1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ---- input crossover A (pair A: inp against tp) ----
* The gates sit at 0.5..0.9 V, through mid-rail: TGs with L = 0.3 um keep a conducting half at
* slow_cold (lower Vth than minimum length); 1.5 um each settles the 30 fF input gate within
* the 1.5 ns between r settling and clkc.
xna1 inp e0 ga1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa1 inp e0b ga1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna2 tp  e0 ga2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa2 tp  e0b ga2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna3 tp  e1 ga1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa3 tp  e1b ga1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xna4 inp e1 ga2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa4 inp e1b ga2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- input crossover B (pair B: tn against inn) ----
* Same TGs as crossover A, for equal gate-node RC on all four input devices.
xnb1 tn  e0 gb1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb1 tn  e0b gb1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb2 inn e0 gb2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb2 inn e0b gb2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb3 inn e1 gb1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb3 inn e1b gb1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb4 tn  e1 gb2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb4 tn  e1b gb2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- StrongARM core ----
* Tails, one per pair so that neither pair steals the other's current through a shared
* source; 2 um each for about 1 ns at typical.
xta sa clkd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtb sb clkd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
xr1 op clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2 on clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3 xp clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr4 xn clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- buffers between the latch and the SR stage ----
* A NAND's input capacitance depends on the SR state; loading op / on with it directly gave
* the latch a hysteresis of more than 10 mV (the previous decision was kept at 10 mV overdrive).
* Two small inverters a side: the first (0.5 um) loads op / on with a state-independent 2 fF,
* since op / on and the inverter restart from the same reset state every clock.
xbn1 n1 op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 n1 op vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn2 n2 on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp2 n2 on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* second inverter: 0.8 um NMOS / 1.2 um PMOS drive the NAND input quickly
xbn3 ops n1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbp3 ops n1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xbn4 ons n2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xbp4 ons n2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ---- NAND SR output stage: q = nand(ops, qb), qb = nand(ons, q) ----
* ops low (positive decision) sets q. 0.8 um NMOS (two in series) and 0.8 um PMOS drive the
* output crossover and about 25 fF of load in well under 1 ns.
xsp1 q  ops vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsp2 q  qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsn1 q  ops s1  vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsn2 s1 qb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsp3 qb ons vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsp4 qb q  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsn3 qb ons s2  vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsn4 s2 q  vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* ---- output crossover, switched by r / rb (q / qb swing rail to rail: minimum-length TGs) ----
* 0.8 um NMOS and 1.2 um PMOS: about 3 kohm into 25 fF, under 0.1 ns.
xno1 q  rb out  vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpo1 q  r  out  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno2 qb rb outb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpo2 qb r  outb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno3 qb r  out  vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpo3 qb rb out  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno4 q  r  outb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpo4 q  rb outb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends comp_slice
