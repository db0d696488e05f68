.subckt ota_core vdd vss ibias vcm p1 p1b p2 p2b inp inn outp outn cmc1 cmg1 cmc2 cmg2
+ n5=12 ccw=20u rzl=11u rxl=13.3u
* cmcK: capacitor side of CMFB k, cmgK: its load gates (ota joins them)

* ---- bias ----
xmb0 ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 10 uA diode at 2.5 uA/um; l as the mirrors
xcb0 ibias vdd cap_cmim w=10u l=10u   $ holds the mirror gate against refresh kicks
* v1ref: stage-2 nmos replica, the stage-1 cm target
xmb1 v1ref ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 10 uA, equal to the diode
xmn1 v1ref v1ref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u   $ one stage-2 unit: 10 uA, same w and l
xcb1 v1ref vss cap_cmim w=10u l=10u   $ 150 fF, quiet reference
* vbpr: stage-2 pmos replica, the cmfb2 bias
xmn2 vbx v1ref vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u   $ copies the unit's 10 uA
xrx vbpr vbx vss rppd w=0.5u l={rxl} b=0   $ drops vbx to the stage-2 drain level
xmp2 vbpr vbpr vdd vdd sg13_lv_pmos w=5.8u l=1u ng=1 as=1.97p ad=1.97p ps=12.28u pd=12.28u   $ load unit less 3 %: centres the output cm error
xcb2 vbpr vdd cap_cmim w=10u l=10u   $ 150 fF, quiet reference
* vbn1: half a stage-1 load, the cmfb1 bias
xmb2 vbn1 ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 10 uA, equal to the diode
xmn3 vbn1 vbn1 sr vss sg13_lv_nmos w=10u l=1u ng=2 as=2.6p ad=1.9p ps=12.92u pd=11.52u   $ half a load's width
xrr sr vss vss rppd w=0.5u l=27.4u b=0   $ twice a load's resistor: 14 kohm
xmxr vbn1 v1ref vss vss sg13_lv_nmos w=0.15u l=4.8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ half a cross device: its share of the current
xcb3 vbn1 vss cap_cmim w=10u l=10u   $ 150 fF, quiet reference

* ---- stage 1 ----
xmt tail ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.16p ad=3.04p ps=20.44u pd=19.04u   $ 40 uA, four diodes' width
xm1a o1a inp tail tail sg13_lv_pmos w=40u l=1u ng=8 as=10.4p ad=7.6p ps=47.48u pd=46.08u   $ 0.5 uA/um: near weak inversion, own well
xm1b o1b inn tail tail sg13_lv_pmos w=40u l=1u ng=8 as=10.4p ad=7.6p ps=47.48u pd=46.08u   $ as xm1a
xm3a o1a cmg1 s3a vss sg13_lv_nmos w=20u l=1u ng=4 as=5.2p ad=3.8p ps=24.44u pd=23.04u   $ 1 uA/um; l = 1 um for gds
xm3b o1b cmg1 s3b vss sg13_lv_nmos w=20u l=1u ng=4 as=5.2p ad=3.8p ps=24.44u pd=23.04u   $ as xm3a
xr3a s3a vss vss rppd w=0.5u l=13.7u b=0   $ 7.1 kohm, 0.14 V: output resistance x3
xr3b s3b vss vss rppd w=0.5u l=13.7u b=0   $ as xr3a
xmxa o1a o1b vss vss sg13_lv_nmos w=0.15u l=2.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ cross pair: -gm cancels about half of g1
xmxb o1b o1a vss vss sg13_lv_nmos w=0.15u l=2.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ as xmxa
xcw1a o1a vss cparasitic c=3f   $ wire load, estimate; removed when drawn
xcw1b o1b vss cparasitic c=3f   $ wire load, estimate; removed when drawn

* ---- cmfb1: stage-1 cm to v1ref ----
xcs1a o1a cmc1 cap_cmim w=6.3u l=6.3u   $ 60 fF: hold-phase cm drift
xcs1b o1b cmc1 cap_cmim w=6.3u l=6.3u   $ as xcs1a
xcr1a r1a q1a cap_cmim w=5.16u l=5.16u   $ 40 fF: start-up in about 20 clocks
xcr1b r1b q1b cap_cmim w=5.16u l=5.16u   $ as xcr1a
xs1a1n r1a p1 v1ref vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ tg: mid-rail at slow_cold
xs1a1p r1a p1b v1ref vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs1a2n q1a p1 vbn1 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs1a1n
xs1a2p q1a p1b vbn1 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs1a3n r1a p2 o1a vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs1a1n
xs1a3p r1a p2b o1a vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs1a4n q1a p2 cmc1 vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ small: less charge kicked onto cmc1
xs1a4p q1a p2b cmc1 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half, 1 um as the others
xs1b1n r1b p1 v1ref vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ b side as the a side
xs1b1p r1b p1b v1ref vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs1b2n q1b p1 vbn1 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs1a2n
xs1b2p q1b p1b vbn1 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs1b3n r1b p2 o1b vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs1a3n
xs1b3p r1b p2b o1b vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs1b4n q1b p2 cmc1 vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ as xs1a4n
xs1b4p q1b p2b cmc1 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half, 1 um as the others

* ---- stage 2 ----
xm5a outp o1a vss vss sg13_lv_nmos w={n5*1.25u} l=0.5u ng={n5} as={n5*1.25u*0.26u} ad={n5*1.25u*0.19u}
+ ps={n5*1.25u+n5*0.76u+1.4u} pd={n5*1.25u+n5*0.76u}   $ n5 units of xmn1
xm5b outn o1b vss vss sg13_lv_nmos w={n5*1.25u} l=0.5u ng={n5} as={n5*1.25u*0.26u} ad={n5*1.25u*0.19u}
+ ps={n5*1.25u+n5*0.76u+1.4u} pd={n5*1.25u+n5*0.76u}   $ as xm5a
xm6a outp cmg2 vdd vdd sg13_lv_pmos w={n5*6u} l=1u ng={n5} as={n5*6u*0.26u} ad={n5*6u*0.19u}
+ ps={n5*6u+n5*0.76u+1.4u} pd={n5*6u+n5*0.76u}   $ n5 units of 6/1 um; l = 1 um for gds
xm6b outn cmg2 vdd vdd sg13_lv_pmos w={n5*6u} l=1u ng={n5} as={n5*6u*0.26u} ad={n5*6u*0.19u}
+ ps={n5*6u+n5*0.76u+1.4u} pd={n5*6u+n5*0.76u}   $ as xm6a
xrza o1a zca vss rppd w=1u l={rzl} b=0   $ nulling resistor: zero near the output pole
xcca zca outp cap_cmim w={ccw} l={ccw}   $ miller cap: sets the gbw
xrzb o1b zcb vss rppd w=1u l={rzl} b=0   $ as xrza
xccb zcb outn cap_cmim w={ccw} l={ccw}   $ as xcca
xcwoa outp vss cparasitic c=5f   $ wire load, estimate; removed when drawn
xcwob outn vss cparasitic c=5f   $ wire load, estimate; removed when drawn

* ---- cmfb2: output cm to vcm ----
xcs2a outp cmc2 cap_cmim w=14.14u l=14.14u   $ 300 fF against 1 pF of gates: hold-phase cm
xcs2b outn cmc2 cap_cmim w=14.14u l=14.14u   $ as xcs2a
xcr2a r2a q2a cap_cmim w=10u l=10u   $ 150 fF: a third of the node's charge a clock
xcr2b r2b q2b cap_cmim w=10u l=10u   $ as xcr2a
xs2a1n r2a p1 vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ tg: mid-rail at slow_cold
xs2a1p r2a p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs2a2n q2a p1 vbpr vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs2a1n
xs2a2p q2a p1b vbpr vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs2a3n r2a p2 outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs2a1n
xs2a3p r2a p2b outp vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs2a4n q2a p2 cmc2 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs2a1n
xs2a4p q2a p2b cmc2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs2b1n r2b p1 vcm vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ b side as the a side
xs2b1p r2b p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs2b2n q2b p1 vbpr vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs2a2n
xs2b2p q2b p1b vbpr vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs2b3n r2b p2 outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs2a3n
xs2b3p r2b p2b outn vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
xs2b4n q2b p2 cmc2 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xs2a4n
xs2b4p q2b p2b cmc2 vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pmos half: twice the nmos width for its mobility
.ends ota_core

.subckt ota vdd vss ibias vcm p1 p1b p2 p2b inp inn outp outn n5=12 ccw=20u rzl=11u
+ rxl=13.3u
xc vdd vss ibias vcm p1 p1b p2 p2b inp inn outp outn cm1 cm1 cm2 cm2 ota_core n5={n5} ccw={ccw}
+ rzl={rzl} rxl={rxl}   $ both cm loops closed
.ends ota
