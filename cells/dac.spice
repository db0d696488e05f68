.subckt dac_unit vdd vss refp refn vcm p1 p1b p2 p2b d db topp topn cu=125f

* capacitors: top plate to the summing-node side, bottom plate switched
xcp topp bp cap_cmim w={sqrt(cu/1.5e-3)} l={sqrt(cu/1.5e-3)}   $ cu, its own instance (mismatch)
xcn topn bn cap_cmim w={sqrt(cu/1.5e-3)} l={sqrt(cu/1.5e-3)}   $ cu, its own instance (mismatch)

* p1: bottom plates to vcm (mid-rail: transmission gates, long enough for both halves to conduct)
xmrpn bp p1 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ long: lower vth at 0.6 V; 9.3 kohm with its pmos, slow_cold
xmrpp bp p1b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ tau 1.4 ns with 125 fF: 21 tau in p1
xmrnn bn p1 vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ as on the p side
xmrnp bn p1b vcm vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as on the p side

* p2: series pairs, phase switch at the plate, decision switch at the reference
xmpp1 bp p2b mpp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ two in series: 3.0 kohm at 1.0 V, slow_cold
xmpp2 mpp db refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ equal to its phase switch
xmpn1 bp p2 mpn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ two in series: 1.6 kohm at 0.2 V, slow_cold
xmpn2 mpn db refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ equal to its phase switch
xmnp1 bn p2b mnp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ as on the p side
xmnp2 mnp d refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ equal to its phase switch
xmnn1 bn p2 mnn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ as on the p side
xmnn2 mnn d refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ equal to its phase switch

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
