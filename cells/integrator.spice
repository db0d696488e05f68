.subckt integrator_core vdd vss vicm vcmi p1 p1b p1e p1eb p2 p2b p2e inp inn outp outn dacp dacn sp sn
+ ci=4p
* p side
* sampling capacitor, 8 x 125 fF
xcs1p dacp bp cap_cmim w=9.13u l=9.13u   $ 125 fF at 1.5 fF/um2, own instance (mismatch)
xcs2p dacp bp cap_cmim w=9.13u l=9.13u
xcs3p dacp bp cap_cmim w=9.13u l=9.13u
xcs4p dacp bp cap_cmim w=9.13u l=9.13u
xcs5p dacp bp cap_cmim w=9.13u l=9.13u
xcs6p dacp bp cap_cmim w=9.13u l=9.13u
xcs7p dacp bp cap_cmim w=9.13u l=9.13u
xcs8p dacp bp cap_cmim w=9.13u l=9.13u
* integrating capacitor, 8 x ci/8
xci1p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci2p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci3p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci4p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci5p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci6p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci7p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci8p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
* p1: bottom plate to the input
xs1pn inp p1 bp vss sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u   $ 2.1 kohm worst: 14 tau at slow_cold
xs1pp inp p1b bp vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u   $ l=0.3u: the kit's vth falls with l
* p1e: top plate to vcmi, opens first
xs2pn dacp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.04p ad=0.76p ps=6.92u pd=5.52u   $ nmos only: vgs 0.83 V at slow_cold
* p2: bottom plate to vicm, as xs1p*
xs3pn vicm p2 bp vss sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xs3pp vicm p2b bp vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
* p2e: top plate to the summing node, opens before p2
xs4pn dacp p2e sn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u   $ well under the ota's 1/gm
* n side, mirror
xcs1n dacn bn cap_cmim w=9.13u l=9.13u
xcs2n dacn bn cap_cmim w=9.13u l=9.13u
xcs3n dacn bn cap_cmim w=9.13u l=9.13u
xcs4n dacn bn cap_cmim w=9.13u l=9.13u
xcs5n dacn bn cap_cmim w=9.13u l=9.13u
xcs6n dacn bn cap_cmim w=9.13u l=9.13u
xcs7n dacn bn cap_cmim w=9.13u l=9.13u
xcs8n dacn bn cap_cmim w=9.13u l=9.13u
xci1n sp outn cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci2n sp outn cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci3n sp outn cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci4n sp outn cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci5n sp outn cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci6n sp outn cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci7n sp outn cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci8n sp outn cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xs1nn inn p1 bn vss sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xs1np inn p1b bn vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
xs2nn dacn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.04p ad=0.76p ps=6.92u pd=5.52u
xs3nn vicm p2 bn vss sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xs3np vicm p2b bn vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
xs4nn dacn p2e sp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
* wire loads, estimate; removed when drawn
xcwbp bp vss cparasitic c=5f
xcwbn bn vss cparasitic c=5f
xcwtp dacp vss cparasitic c=5f
xcwtn dacn vss cparasitic c=5f
xcwsp sp vss cparasitic c=3f
xcwsn sn vss cparasitic c=3f
.ends integrator_core

.subckt integrator vdd vss ibias vicm vocm vcmi p1 p1b p1e p1eb p2 p2b p2e inp inn outp outn dacp dacn
+ ci=4p n5=12 ccw=20u rzl=11u rxl=13.3u
* p1eb unused: nmos-only top-plate switches
xcore vdd vss vicm vcmi p1 p1b p1e p1eb p2 p2b p2e inp inn outp outn dacp dacn sp sn integrator_core
+ ci={ci}
* ota: sp non-inverting, sn inverting
xota vdd vss ibias vocm p1 p1b p2 p2b sp sn outp outn ota n5={n5} ccw={ccw} rzl={rzl}
+ rxl={rxl}
.ends integrator
