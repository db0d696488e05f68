.subckt comp_slice vdd vss clkc r rb inp inn tp tn out outb

* clkd: tails, precharge and kick caps
xck1n ck1 clkc vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ drives the 10 um clkd inverter
xck1p ck1 clkc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives the 10 um clkd inverter
xck2n clkd ck1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ tails, resets, kick caps, 36 fF of wiring
xck2p clkd ck1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ tails, resets, kick caps, 36 fF of wiring

* tg enables: e0 = nor(r, clkc), e1 = nor(rb, clkc)
xe0n1 e0 r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ four tg gates off in 0.1 ns
xe0n2 e0 clkc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ four tg gates off in 0.1 ns
xe0p1 e0m r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ rises in the reset, untimed
xe0p2 e0 clkc e0m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ rises in the reset, untimed
xe1n1 e1 rb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xe0n1
xe1n2 e1 clkc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xe0n2
xe1p1 e1m rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xe0p1
xe1p2 e1 clkc e1m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xe0p2
xe0bn e0b e0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ falls in the reset, untimed
xe0bp e0b e0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ pmos tg halves off as the tails start
xe1bn e1b e1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as xe0bn
xe1bp e1b e1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ as xe0bp

* crossover a: inp and tp onto ga1 / ga2
xna1 inp e0 ga1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ narrow: its turn-off charge sets the residual
xpa1 inp e0b ga1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ l=0.3u: a half conducts at slow_cold
xna2 tp e0 ga2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xna1
xpa2 tp e0b ga2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xpa1
xna3 tp e1 ga1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xna1
xpa3 tp e1b ga1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xpa1
xna4 inp e1 ga2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xna1
xpa4 inp e1b ga2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xpa1

* crossover b: tn and inn onto gb1 / gb2
xnb1 tn e0 gb1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xna1
xpb1 tn e0b gb1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xpa1
xnb2 inn e0 gb2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xna1
xpb2 inn e0b gb2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xpa1
xnb3 inn e1 gb1 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xna1
xpb3 inn e1b gb1 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xpa1
xnb4 tn e1 gb2 vss sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xna1
xpb4 tn e1b gb2 vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as xpa1

* kick caps: clkd lifts the held gates as the tails pull the sources down
xcn1 clkd ga1 cap_cmim w=1.41u l=1.41u   $ 3 fF: faster at slow_cold; more costs raw offset; plus on clkd
xcn2 clkd ga2 cap_cmim w=1.41u l=1.41u   $ as xcn1
xcn3 clkd gb1 cap_cmim w=1.41u l=1.41u   $ as xcn1
xcn4 clkd gb2 cap_cmim w=1.41u l=1.41u   $ as xcn1

* tails, one a pair
xta sa clkd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ a switch: the pair sets the current
xtb sb clkd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xta

* input pairs: a inp against tp, b tn against inn
xa1 xp ga1 sa vss sg13_lv_nmos w=14u l=0.5u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u   $ 7 um2: 1.5 mV vt sigma; l=0.5u: lower vth
xa2 xn ga2 sa vss sg13_lv_nmos w=14u l=0.5u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u   $ as xa1
xb1 xp gb1 sb vss sg13_lv_nmos w=14u l=0.5u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u   $ as xa1
xb2 xn gb2 sb vss sg13_lv_nmos w=14u l=0.5u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u   $ as xa1

* latch
xn1 op on xp vss sg13_lv_nmos w=12u l=0.3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u   $ 3.6 um2; l=0.3u: its length spread cancels
xn2 on op xn vss sg13_lv_nmos w=12u l=0.3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u   $ as xn1
xp1 op on vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u   $ l=0.26u: less offset from length spread; 2u: holds the winner; ng=2: symmetric about its drain
xp2 on op vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u   $ as xp1

* precharge
xr1 op clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ to vdd well within the reset
xr2 on clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as xr1
xr3 xp clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as xr1
xr4 xn clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as xr1

* buffers to the sr stage
xbn1 n1 op vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ drives xbn3 / xbp3 and their lanes
xbp1 n1 op vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ small on op, the same every clock
xbn2 n2 on vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ as xbn1
xbp2 n2 on vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ as xbp1
xbn3 ops n1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ drives a 2 um nand input and its lane
xbp3 ops n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives a 2 um nand input and its lane
xbn4 ons n2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ as xbn3
xbp4 ons n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xbp3

* nand sr: q = nand(ops, qb), qb = nand(ons, q)
xsp1 q ops vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ q: 28 fF of wiring and the output gates
xsp2 q qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ as xsp1
xsn1 q ops s1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ two in series, as fast as xsp1
xsn2 s1 qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xsn1
xsp3 qb ons vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ as xsp1
xsp4 qb q vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   $ as xsp1
xsn3 qb ons s2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xsn1
xsn4 s2 q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as xsn1

* output crossover: q / qb swing rail to rail, minimum length
xno1 q rb out vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ about 3 kohm into the dac gates
xpo1 q r out vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ about 3 kohm into the dac gates
xno2 qb rb outb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ as xno1
xpo2 qb r outb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ as xpo1
xno3 qb r out vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ as xno1
xpo3 qb rb out vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ as xpo1
xno4 q r outb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ as xno1
xpo4 q rb outb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ as xpo1

.ends comp_slice
