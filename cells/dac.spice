* dac: 9-level switched-capacitor feedback DAC of the PAUDEM modulator, fully differential.
*
* .subckt dac vdd vss refp refn vcm p1 p1b p2 p2b d1..d8 db1..db8 topp topn  cu=125f
* Eight units a side, each its own cap_cmim of cu (125 fF for DAC1, 62.5 fF for DAC2);
* w = l = sqrt(cu / 1.5 fF/um^2). The top plates (PLUS, the plate with the smaller parasitic) join
* the integrator's Cs top plates at topp / topn; the bottom plates (MINUS) are switched:
*   p1: every bottom plate to vcm (0.6 V) through a transmission gate;
*   p2: unit k's p-side bottom plate to refp (1.0 V) and its n-side one to refn (0.2 V) when
*       d_k = 1, the reverse when d_k = 0. PMOS-only switches to refp, NMOS-only to refn.
* So unit k moves +-(refp - refn) x cu = +-0.8 V x cu of differential charge onto topp - topn, and a
* code m (ones among d1..d8) puts (2m - 8) x 0.8 V x cu there: (m - 4) x 0.2 V x 1 pF for DAC1.
* The integrator subtracts it (the interface of the plan, section 4).
*
* Gating, from own transistors in each unit (p2 and d are held through the phase: the SR outputs
* hold, the phases do not overlap):
*   p side:  to refp gate = NAND(p2, d)    (low: PMOS on)   to refn gate = NOR(p2b, d)   (high: NMOS on)
*   n side:  to refp gate = NAND(p2, db)                    to refn gate = NOR(p2b, db)
* With one d per side, the refp and refn switches of a plate can never be on together.
*
* Sizes (slow_cold, ss 1.08 V -40 C, is the headroom corner; W = 1 um on-resistance there):
*   vcm switch at 0.6 V: NMOS 3.1 Mohm at L = 0.13 um, 43 kohm at L = 0.5 um (its threshold falls
*   with length); PMOS 72 kohm at L = 0.13 um, 43 kohm at L = 0.3 um. A gate of 2 um / 0.5 um NMOS
*   and 2 um / 0.3 um PMOS gives about 11 kohm at 0.6 V, its worst point: tau = 1.4 ns with 125 fF,
*   21 time constants in the 29 ns phase (0.01 % takes 9.2).
*   refp switch (PMOS, 1.0 V, gate at 0): 2.9 kohm at W = 1 um, L = 0.13 um: tau 0.4 ns.
*   refn switch (NMOS, 0.2 V, gate at vdd): 1.8 kohm at W = 1 um, L = 0.13 um: tau 0.2 ns.
* Junction areas: drain and source each W x 0.34 um, perimeter 2 (W + 0.34 um).
* Measured in the cell at slow_cold: vcm gate 9.3 kohm at 0.6 V (1.0 at 0.2 V, 2.7 at 1.0 V), refp
* switch 2.8 kohm, refn switch 1.7 kohm; each DAC loads p1 with 83 fF, p1b 51 fF, p2 26 fF and
* p2b 42 fF (typical).

* One unit: a p-side and an n-side capacitor with their switches and gating.
.subckt dac_unit vdd vss refp refn vcm p1 p1b p2 p2b d db topp topn cu=125f

* capacitors: top plate to the summing-node side, bottom plate switched
xcp topp bp cap_cmim w={sqrt(cu/1.5e-3)} l={sqrt(cu/1.5e-3)}   $ cu, its own instance (mismatch)
xcn topn bn cap_cmim w={sqrt(cu/1.5e-3)} l={sqrt(cu/1.5e-3)}   $ cu, its own instance (mismatch)

* p1: bottom plates to vcm (mid-rail: transmission gates, long enough for both halves to conduct)
xmrpn bp p1 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 21 kohm at 0.6 V, slow_cold
xmrpp bp p1b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 21 kohm at 0.6 V, slow_cold
xmrnn bn p1 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ as on the p side
xmrnp bn p1b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as on the p side

* p2: bottom plates to a reference (PMOS-only at refp, NMOS-only at refn)
xmpp bp gpp refp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 2.9 kohm at 1.0 V, slow_cold
xmpn bp gpn refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1.8 kohm at 0.2 V, slow_cold
xmnp bn gnp refp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as on the p side
xmnn bn gnn refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as on the p side

* gpp = NAND(p2, d): drives one 1 um PMOS gate (about 2 fF); minimum devices
xg1a gpp p2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum: light load
xg1b gpp d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum: light load
xg1c gpp p2 g1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ series pair, 2 x minimum
xg1d g1m d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ series pair
* gpn = NOR(p2b, d): drives one 1 um NMOS gate
xg2a g2m p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ series pair, wider for the pull-up
xg2b gpn d g2m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ series pair
xg2c gpn p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum: light load
xg2d gpn d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum: light load
* gnp = NAND(p2, db)
xg3a gnp p2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ as gpp
xg3b gnp db vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg3c gnp p2 g3m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg3d g3m db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gnn = NOR(p2b, db)
xg4a g4m p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as gpn
xg4b gnn db g4m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg4c gnn p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg4d gnn db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bottom-plate wires (switches, cap)
xcwp bp vss cparasitic c=2f     $ wire load, estimate; removed when drawn
xcwn bn vss cparasitic c=2f     $ wire load, estimate; removed when drawn

.ends dac_unit

.subckt dac vdd vss refp refn vcm p1 p1b p2 p2b d1 d2 d3 d4 d5 d6 d7 d8
+ db1 db2 db3 db4 db5 db6 db7 db8 topp topn cu=125f
xu1 vdd vss refp refn vcm p1 p1b p2 p2b d1 db1 topp topn dac_unit cu={cu}   $ unit 1 (slice 1's bit)
xu2 vdd vss refp refn vcm p1 p1b p2 p2b d2 db2 topp topn dac_unit cu={cu}
xu3 vdd vss refp refn vcm p1 p1b p2 p2b d3 db3 topp topn dac_unit cu={cu}
xu4 vdd vss refp refn vcm p1 p1b p2 p2b d4 db4 topp topn dac_unit cu={cu}
xu5 vdd vss refp refn vcm p1 p1b p2 p2b d5 db5 topp topn dac_unit cu={cu}
xu6 vdd vss refp refn vcm p1 p1b p2 p2b d6 db6 topp topn dac_unit cu={cu}
xu7 vdd vss refp refn vcm p1 p1b p2 p2b d7 db7 topp topn dac_unit cu={cu}
xu8 vdd vss refp refn vcm p1 p1b p2 p2b d8 db8 topp topn dac_unit cu={cu}
* top-plate wires to the integrator
xcwtp topp vss cparasitic c=5f   $ wire load, estimate; removed when drawn
xcwtn topn vss cparasitic c=5f   $ wire load, estimate; removed when drawn
.ends dac
