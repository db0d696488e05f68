* integrator: delaying switched-capacitor integrator of PAUDEM (level above `ota`; includes no file).
*
* Per side: Cs = 8 x 125 fF cap_cmim
* units, Ci = 8 units of ci/8 (4 pF for integrator 1, 0.5 pF for integrator 2).
* p1: Cs bottom plate on the input (transmission gate; the input swings 0.6 V +-0.25 V), Cs top
*     plate to vcmi on p1e, which opens first (bottom-plate sampling; NMOS only at 0.25 V).
* p2: Cs bottom plate to vicm (0.6 V, transmission gate), top plate to the summing node (NMOS
*     only at vcmi). dacp/dacn are the Cs top plates, where the DAC top plates join.
* Sign: the p-side Cs feeds the summing node sn, the OTA's inverting input, with Ci from outp to
* sn, so one cycle gives (outp - outn) += (Cs/Ci) (inp - inn) - (Qdac(dacp) - Qdac(dacn))/Ci.
*
* Switch sizes, checked at slow_cold (ss, 1.08 V, -40 C): a transmission gate of 8 um NMOS and
* 16 um PMOS at L = 0.3 um has at most about 2.1 kohm, at 0.6 V: 2.1 ns with 1 pF, 14 time
* constants in the 29 ns phase. L = 0.3 um, not minimum, because the kit's threshold falls with L.
*
* integrator_core is everything but the OTA, with the summing nodes as ports (sp feeds the OTA's
* non-inverting input, sn its inverting input), so that the loop bench can break the loop at the
* OTA input without a second copy of this netlist. `integrator` is the core with its OTA.
*
* MOS junctions: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) for one finger; ng fingers
* ad = W x 0.19 um, as = W x 0.26 um (estimates until drawn).

.subckt integrator_core vdd vss vicm vcmi p1 p1b p1e p1eb p2 p2b inp inn outp outn dacp dacn sp sn
+ ci=4p
* ---- p side ----
* sampling capacitor: 8 units of 125 fF (9.13 um square at 1.5 fF/um^2)
xcs1p dacp bp cap_cmim w=9.13u l=9.13u
xcs2p dacp bp cap_cmim w=9.13u l=9.13u
xcs3p dacp bp cap_cmim w=9.13u l=9.13u
xcs4p dacp bp cap_cmim w=9.13u l=9.13u
xcs5p dacp bp cap_cmim w=9.13u l=9.13u
xcs6p dacp bp cap_cmim w=9.13u l=9.13u
xcs7p dacp bp cap_cmim w=9.13u l=9.13u
xcs8p dacp bp cap_cmim w=9.13u l=9.13u
* integrating capacitor: 8 units of ci/8 from outp back to the inverting summing node
xci1p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci2p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci3p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci4p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci5p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci6p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci7p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
xci8p sn outp cap_cmim w={sqrt(ci/8/1.5e-3)} l={sqrt(ci/8/1.5e-3)}
* p1: bottom plate to the input, transmission gate (2.1 kohm worst, see above)
xs1pn inp p1 bp vss sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xs1pp inp p1b bp vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
* p1e: top plate to vcmi, NMOS only (Vgs 0.83 V at slow_cold), opens first
xs2pn dacp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.04p ad=0.76p ps=6.92u pd=5.52u
* p2: bottom plate to vicm (0.6 V), transmission gate as on the input side
xs3pn vicm p2 bp vss sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xs3pp vicm p2b bp vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
* p2: top plate to the summing node, NMOS only; 8 um keeps it well under the OTA's 1/gm
xs4pn dacp p2 sn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
* ---- n side (mirror) ----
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
xs4nn dacn p2 sp vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
* wire loads, estimate; removed when drawn
xcwbp bp vss cparasitic c=5f
xcwbn bn vss cparasitic c=5f
xcwtp dacp vss cparasitic c=5f
xcwtn dacn vss cparasitic c=5f
xcwsp sp vss cparasitic c=3f
xcwsn sn vss cparasitic c=3f
.ends integrator_core

.subckt integrator vdd vss ibias vicm vocm vcmi p1 p1b p1e p1eb p2 p2b inp inn outp outn dacp dacn
+ ci=4p n5=12 ccw=20u rzl=11u rxl=13.3u
* p1eb is not used inside (NMOS-only top-plate switches); it is a port for the fixed interface
xcore vdd vss vicm vcmi p1 p1b p1e p1eb p2 p2b inp inn outp outn dacp dacn sp sn integrator_core
+ ci={ci}
* the OTA: sp feeds its non-inverting input, sn its inverting one; vocm is its output CM target
xota vdd vss ibias vocm p1 p1b p2 p2b sp sn outp outn ota n5={n5} ccw={ccw} rzl={rzl}
+ rxl={rxl}
.ends integrator
