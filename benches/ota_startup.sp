* ota_startup: both integrators from a supply ramp, phases and clkc running, flash on y2
.include cells/integrator.spice
.include cells/flash.spice

.param tramp=200n
* ---- supply and references behind 50 ohm, ramped from 0 (the control repeats tramp) ----
vsup vdds 0 pwl(0 0 {tramp} {vdd})
rsup vdds vdd 1
vcms vcms 0 pwl(0 0 {tramp} 0.6)
rcm vcms vcm 50
vrlp vrlp 0 pwl(0 0 {tramp} 0.9)
rrlp vrlp reflp 50
vrln vrln 0 pwl(0 0 {tramp} 0.5)
rrln vrln refln 50
vcmis vcmis 0 pwl(0 0 {tramp} 0.25)
rcmi vcmis vcmi 50
* each OTA's own bias: 10 uA drawn out of its pin
.param ibias=10u
ib1 ibias1 0 {ibias}
rib1 ibias1 0 10meg
ib2 ibias2 0 {ibias}
rib2 ibias2 0 10meg
* input of integrator 1: the input CM behind 1 kohm a side
rinp vcm in1p 1k
rinn vcm in1n 1k

* ---- phases: pulse sources behind 1 kohm into kit buffers ----
* 50 % points: p1e 0.05 / 29.55, p1 0.35 / 29.85, clkc 8.0 / 29.8, p2 31.35 / 61.05,
* p2e 31.35 / 60.75 ns
vp1e a1e 0 pulse(0 {vdd} 0 0.1n 0.1n 29.4n 62.5n)
vp1eb a1eb 0 pulse({vdd} 0 0 0.1n 0.1n 29.4n 62.5n)
vp1 a1 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 29.4n 62.5n)
vp1b a1b 0 pulse({vdd} 0 0.3n 0.1n 0.1n 29.4n 62.5n)
vp2 a2 0 pulse(0 {vdd} 31.3n 0.1n 0.1n 29.6n 62.5n)
vp2b a2b 0 pulse({vdd} 0 31.3n 0.1n 0.1n 29.6n 62.5n)
vp2e a2e 0 pulse(0 {vdd} 31.3n 0.1n 0.1n 29.3n 62.5n)
vck ack 0 pulse(0 {vdd} 7.95n 0.1n 0.1n 21.7n 62.5n)
rp1e a1e a1er 1k
rp1eb a1eb a1ebr 1k
rp1 a1 a1r 1k
rp1b a1b a1br 1k
rp2 a2 a2r 1k
rp2b a2b a2br 1k
rp2e a2e a2er 1k
rck ack ackr 1k
xbp1e p1e a1er vdd 0 sg13g2_buf_4
xbp1eb p1eb a1ebr vdd 0 sg13g2_buf_4
xbp1 p1 a1r vdd 0 sg13g2_buf_4
xbp1b p1b a1br vdd 0 sg13g2_buf_4
xbp2 p2 a2r vdd 0 sg13g2_buf_4
xbp2b p2b a2br vdd 0 sg13g2_buf_4
xbp2e p2e a2er vdd 0 sg13g2_buf_4
xbck clkc ackr vdd 0 sg13g2_buf_4
* dem bit static: r low, rb high
rr 0 arr 1k
rrb vdd arbr 1k
xbr r arr vdd 0 sg13g2_buf_4
xbrb rb arbr vdd 0 sg13g2_buf_4

* ---- integrator 1 (OTA1) ----
xi1 vdd 0 ibias1 vcm vcm vcmi p1 p1b p1e p1eb p2 p2b p2e in1p in1n y1p y1n d1p d1n integrator
+ ci=4p n5=12 ccw=20u rzl=11u rxl=13.3u
* DAC1 top plates: 8 x 125 fF a side, bottoms at vcm through the reset switch
xd1p1 d1p b1p cap_cmim w=9.13u l=9.13u
xd1p2 d1p b1p cap_cmim w=9.13u l=9.13u
xd1p3 d1p b1p cap_cmim w=9.13u l=9.13u
xd1p4 d1p b1p cap_cmim w=9.13u l=9.13u
xd1p5 d1p b1p cap_cmim w=9.13u l=9.13u
xd1p6 d1p b1p cap_cmim w=9.13u l=9.13u
xd1p7 d1p b1p cap_cmim w=9.13u l=9.13u
xd1p8 d1p b1p cap_cmim w=9.13u l=9.13u
xd1n1 d1n b1n cap_cmim w=9.13u l=9.13u
xd1n2 d1n b1n cap_cmim w=9.13u l=9.13u
xd1n3 d1n b1n cap_cmim w=9.13u l=9.13u
xd1n4 d1n b1n cap_cmim w=9.13u l=9.13u
xd1n5 d1n b1n cap_cmim w=9.13u l=9.13u
xd1n6 d1n b1n cap_cmim w=9.13u l=9.13u
xd1n7 d1n b1n cap_cmim w=9.13u l=9.13u
xd1n8 d1n b1n cap_cmim w=9.13u l=9.13u
xr1pn b1p vdd vcm 0 sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xr1pp b1p 0 vcm vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
xr1nn b1n vdd vcm 0 sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xr1np b1n 0 vcm vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
* wire load from integrator 1 to integrator 2, estimate; removed when drawn
xcw1p y1p 0 cparasitic c=20f
xcw1n y1n 0 cparasitic c=20f

* ---- integrator 2 (OTA2, output CM target tc) ----
xi2 vdd 0 ibias2 vcm tc vcmi p1 p1b p1e p1eb p2 p2b p2e y1p y1n y2p y2n d2p d2n integrator
+ ci=0.5p n5=14 ccw=15u rzl=16u rxl=0.5u
* DAC2 top plates: 8 x 62.5 fF a side
xd2p1 d2p b2p cap_cmim w=6.455u l=6.455u
xd2p2 d2p b2p cap_cmim w=6.455u l=6.455u
xd2p3 d2p b2p cap_cmim w=6.455u l=6.455u
xd2p4 d2p b2p cap_cmim w=6.455u l=6.455u
xd2p5 d2p b2p cap_cmim w=6.455u l=6.455u
xd2p6 d2p b2p cap_cmim w=6.455u l=6.455u
xd2p7 d2p b2p cap_cmim w=6.455u l=6.455u
xd2p8 d2p b2p cap_cmim w=6.455u l=6.455u
xd2n1 d2n b2n cap_cmim w=6.455u l=6.455u
xd2n2 d2n b2n cap_cmim w=6.455u l=6.455u
xd2n3 d2n b2n cap_cmim w=6.455u l=6.455u
xd2n4 d2n b2n cap_cmim w=6.455u l=6.455u
xd2n5 d2n b2n cap_cmim w=6.455u l=6.455u
xd2n6 d2n b2n cap_cmim w=6.455u l=6.455u
xd2n7 d2n b2n cap_cmim w=6.455u l=6.455u
xd2n8 d2n b2n cap_cmim w=6.455u l=6.455u
xr2pn b2p vdd vcm 0 sg13_lv_nmos w=4u l=0.3u ng=2 as=1.04p ad=0.76p ps=6.92u pd=5.52u
xr2pp b2p 0 vcm vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xr2nn b2n vdd vcm 0 sg13_lv_nmos w=4u l=0.3u ng=2 as=1.04p ad=0.76p ps=6.92u pd=5.52u
xr2np b2n 0 vcm vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
* the flash on y2, ladder from reflp / refln; tc its centre tap
xfl vdd 0 clkc r r r r r r r r rb rb rb rb rb rb rb rb y2p y2n reflp refln tc
+ q1 q2 q3 q4 q5 q6 q7 q8 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 flash
* y2 route to the flash: wire load, estimate; removed when drawn
xcw2p y2p 0 cparasitic c=20f
xcw2n y2n 0 cparasitic c=20f

* cm judged to 10 mV: reltol 1e-3 serves; rshunt: 1 pS a node, for the ramp
.option reltol=1e-3 rshunt=1e12
.save v(y1p) v(y1n) v(y2p) v(y2n) v(tc)
.control
set noaskquit
tran 0.25n 3u uic
let cm1 = 0.5*(v(y1p)+v(y1n))
let cm2 = 0.5*(v(y2p)+v(y2n))
let err1 = abs(cm1-0.6)
let err2 = abs(cm2-v(tc))
let errm = err1*(err1 gt err2) + err2*(err2 ge err1)
* settle_us: from the ramp's end until both output cms stay within 10 mV of their targets
* (0.6 V, tc) at every sample to the run's end; samples where the cm is used: clkc's rise
* (8.0 ns), integrator 2 sampling y1 (29.0 ns), the end of integration (60.5 ns)
let viol = 0
let tgood = 0
let nbad = 0
let k = 0
while k < 48
  foreach off 8.0e-9 29.0e-9 60.5e-9
    let tt = k*62.5e-9 + $off
    let es = -1
    meas tran es find errm at=$&tt
    if es < 0
      let nbad = nbad + 1
    end
    if es gt 0.01
      let viol = 1
    else
      if viol = 1
        let tgood = tt
        let viol = 0
      end
    end
  end
  let k = k + 1
end
* the last clock's largest excursion, edge spikes included, printed only
meas tran spike max errm from=2.9375u to=3u
let spikemv = spike*1000
echo "cm_spike_last_clock_mv = $&spikemv"
if viol = 0 & nbad = 0
  let st = (tgood - 200e-9)*1e6
  if st < 0
    let st = 0
  end
  echo "settle_us = $&st"
else
  echo "not settled at the end of the run, or a sample failed"
end
.endc
.end
