* ota_cmfb: common-mode loop gain of both OTAs, in both integrators and both phases
*
* Each OTA has two common-mode loops: CMFB1 holds its stage-1 output CM, CMFB2 its output CM.
* The loops are broken in ota_core, the same amplifier with each loop's control node split into
* the capacitor side (cmcK, return) and the load-gate side (cmgK, forward). Two copies of the
* two-integrator bench stand side by side: in copy a, OTA1 is ota_core and OTA2 the plain ota;
* in copy b the reverse, so every OTA sees its real loads with the other loops closed. Each loop
* gain comes from Tian's double injection at its break (Tv = -v(cmc)/v(cmg) with a series
* voltage, Ti = -i(return)/i(forward) with a shunt current, T = (Tv Ti - 1)/(Tv + Ti + 2)),
* exact although both sides of the break are capacitive.
* Integrators, loads and static phases as in ota_loop; the differential loops are closed.
* DC: the summing nodes and the CMFB control nodes hold only capacitors; 1e15 H chokes (above
* 1 Hz, 1e4 times the impedance of the smallest node they touch) set them at vcmi and at the
* level the refresh capacitors converge to.
* The sweep starts at 1 kHz: below about 100 Hz the static bench's loop gain is set by gate and
* junction leakage on the capacitive control nodes, which the refresh overrides every clock.
* Prints cm_pm_deg (worst of both OTAs, both loops, both phases), and each loop's margin, its
* gain at 10 kHz (the plateau) and unity-gain frequency.

.include cells/integrator.spice

* ---- supplies, references (behind 50 ohm), bias sinks (10 uA with 10 Mohm) ----
vsup vdds 0 {vdd}
rsup vdds vdd 1
vcms vcms 0 0.6
rcm vcms vcm 50
vtcs vtcs 0 0.7
rtc vtcs tc 50
vcmis vcmis 0 0.25
rcmi vcmis vcmi 50
* each OTA's own bias: 10 uA drawn out of its pin
.param ibias=10u
ib1a ibias1a 0 {ibias}
rib1a ibias1a 0 10meg
ib2a ibias2a 0 {ibias}
rib2a ibias2a 0 10meg
ib1b ibias1b 0 {ibias}
rib1b ibias1b 0 10meg
ib2b ibias2b 0 {ibias}
rib2b ibias2b 0 10meg
* input of integrator 1: 0.6 V behind 1 kohm a side
vins ins 0 0.6
rinpa ins in1pa 1k
rinna ins in1na 1k
rinpb ins in1pb 1k
rinnb ins in1nb 1k

* ---- phases, static, from kit buffers (A inputs behind 1 kohm) ----
vph1 a1 0 {vdd}
rph1 a1 a1r 1k
vph1b a1b 0 0
rph1b a1b a1br 1k
vph2 a2 0 0
rph2 a2 a2r 1k
vph2b a2b 0 {vdd}
rph2b a2b a2br 1k
xbp1 p1 a1r vdd 0 sg13g2_buf_4
xbp1b p1b a1br vdd 0 sg13g2_buf_4
xbp1e p1e a1r vdd 0 sg13g2_buf_4
xbp1eb p1eb a1br vdd 0 sg13g2_buf_4
xbp2 p2 a2r vdd 0 sg13g2_buf_4
xbp2b p2b a2br vdd 0 sg13g2_buf_4

* ======== copy a: OTA1 open (ota_core), OTA2 closed ========
xc1a vdd 0 vcm vcmi p1 p1b p1e p1eb p2 p2b in1pa in1na y1pa y1na d1pa d1na s1pa s1na integrator_core ci=4p
xo1a vdd 0 ibias1a vcm p1 p1b p2 p2b s1pa s1na y1pa y1na c11 g11 c12 g12 ota_core n5=12 ccw=20u rzl=11u rxl=13.3u
l1pa s1pa vcmi 1e15
l1na s1na vcmi 1e15
* DAC1 top plates: 8 x 125 fF a side, bottoms at vcm through the reset switch
xd1p1a d1pa b1pa cap_cmim w=9.13u l=9.13u
xd1p2a d1pa b1pa cap_cmim w=9.13u l=9.13u
xd1p3a d1pa b1pa cap_cmim w=9.13u l=9.13u
xd1p4a d1pa b1pa cap_cmim w=9.13u l=9.13u
xd1p5a d1pa b1pa cap_cmim w=9.13u l=9.13u
xd1p6a d1pa b1pa cap_cmim w=9.13u l=9.13u
xd1p7a d1pa b1pa cap_cmim w=9.13u l=9.13u
xd1p8a d1pa b1pa cap_cmim w=9.13u l=9.13u
xd1n1a d1na b1na cap_cmim w=9.13u l=9.13u
xd1n2a d1na b1na cap_cmim w=9.13u l=9.13u
xd1n3a d1na b1na cap_cmim w=9.13u l=9.13u
xd1n4a d1na b1na cap_cmim w=9.13u l=9.13u
xd1n5a d1na b1na cap_cmim w=9.13u l=9.13u
xd1n6a d1na b1na cap_cmim w=9.13u l=9.13u
xd1n7a d1na b1na cap_cmim w=9.13u l=9.13u
xd1n8a d1na b1na cap_cmim w=9.13u l=9.13u
xr1pna b1pa vdd vcm 0 sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xr1ppa b1pa 0 vcm vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
xr1nna b1na vdd vcm 0 sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xr1npa b1na 0 vcm vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
* wire load from integrator 1 to integrator 2, estimate; removed when drawn
xcw1pa y1pa 0 cparasitic c=20f
xcw1na y1na 0 cparasitic c=20f

xc2a vdd 0 vcm vcmi p1 p1b p1e p1eb p2 p2b y1pa y1na y2pa y2na d2pa d2na s2pa s2na integrator_core ci=0.5p
xo2a vdd 0 ibias2a tc p1 p1b p2 p2b s2pa s2na y2pa y2na ota n5=12 ccw=13u rzl=16u rxl=0.5u
l2pa s2pa vcmi 1e15
l2na s2na vcmi 1e15
* DAC2 top plates: 8 x 62.5 fF a side
xd2p1a d2pa b2pa cap_cmim w=6.455u l=6.455u
xd2p2a d2pa b2pa cap_cmim w=6.455u l=6.455u
xd2p3a d2pa b2pa cap_cmim w=6.455u l=6.455u
xd2p4a d2pa b2pa cap_cmim w=6.455u l=6.455u
xd2p5a d2pa b2pa cap_cmim w=6.455u l=6.455u
xd2p6a d2pa b2pa cap_cmim w=6.455u l=6.455u
xd2p7a d2pa b2pa cap_cmim w=6.455u l=6.455u
xd2p8a d2pa b2pa cap_cmim w=6.455u l=6.455u
xd2n1a d2na b2na cap_cmim w=6.455u l=6.455u
xd2n2a d2na b2na cap_cmim w=6.455u l=6.455u
xd2n3a d2na b2na cap_cmim w=6.455u l=6.455u
xd2n4a d2na b2na cap_cmim w=6.455u l=6.455u
xd2n5a d2na b2na cap_cmim w=6.455u l=6.455u
xd2n6a d2na b2na cap_cmim w=6.455u l=6.455u
xd2n7a d2na b2na cap_cmim w=6.455u l=6.455u
xd2n8a d2na b2na cap_cmim w=6.455u l=6.455u
xr2pna b2pa vdd vcm 0 sg13_lv_nmos w=4u l=0.3u ng=2 as=1.04p ad=0.76p ps=6.92u pd=5.52u
xr2ppa b2pa 0 vcm vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xr2nna b2na vdd vcm 0 sg13_lv_nmos w=4u l=0.3u ng=2 as=1.04p ad=0.76p ps=6.92u pd=5.52u
xr2npa b2na 0 vcm vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
* flash input load, estimate: 8 x 20 fF a side (until cells/flash.spice lands)
xfl2pa y2pa 0 cparasitic c=160f
xfl2na y2na 0 cparasitic c=160f

* ======== copy b: OTA1 closed, OTA2 open (ota_core) ========
xc1b vdd 0 vcm vcmi p1 p1b p1e p1eb p2 p2b in1pb in1nb y1pb y1nb d1pb d1nb s1pb s1nb integrator_core ci=4p
xo1b vdd 0 ibias1b vcm p1 p1b p2 p2b s1pb s1nb y1pb y1nb ota n5=12 ccw=20u rzl=11u rxl=13.3u
l1pb s1pb vcmi 1e15
l1nb s1nb vcmi 1e15
* DAC1 top plates: 8 x 125 fF a side, bottoms at vcm through the reset switch
xd1p1b d1pb b1pb cap_cmim w=9.13u l=9.13u
xd1p2b d1pb b1pb cap_cmim w=9.13u l=9.13u
xd1p3b d1pb b1pb cap_cmim w=9.13u l=9.13u
xd1p4b d1pb b1pb cap_cmim w=9.13u l=9.13u
xd1p5b d1pb b1pb cap_cmim w=9.13u l=9.13u
xd1p6b d1pb b1pb cap_cmim w=9.13u l=9.13u
xd1p7b d1pb b1pb cap_cmim w=9.13u l=9.13u
xd1p8b d1pb b1pb cap_cmim w=9.13u l=9.13u
xd1n1b d1nb b1nb cap_cmim w=9.13u l=9.13u
xd1n2b d1nb b1nb cap_cmim w=9.13u l=9.13u
xd1n3b d1nb b1nb cap_cmim w=9.13u l=9.13u
xd1n4b d1nb b1nb cap_cmim w=9.13u l=9.13u
xd1n5b d1nb b1nb cap_cmim w=9.13u l=9.13u
xd1n6b d1nb b1nb cap_cmim w=9.13u l=9.13u
xd1n7b d1nb b1nb cap_cmim w=9.13u l=9.13u
xd1n8b d1nb b1nb cap_cmim w=9.13u l=9.13u
xr1pnb b1pb vdd vcm 0 sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xr1ppb b1pb 0 vcm vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
xr1nnb b1nb vdd vcm 0 sg13_lv_nmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xr1npb b1nb 0 vcm vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=4.16p ad=3.04p ps=23.48u pd=22.08u
* wire load from integrator 1 to integrator 2, estimate; removed when drawn
xcw1pb y1pb 0 cparasitic c=20f
xcw1nb y1nb 0 cparasitic c=20f

xc2b vdd 0 vcm vcmi p1 p1b p1e p1eb p2 p2b y1pb y1nb y2pb y2nb d2pb d2nb s2pb s2nb integrator_core ci=0.5p
xo2b vdd 0 ibias2b tc p1 p1b p2 p2b s2pb s2nb y2pb y2nb c21 g21 c22 g22 ota_core n5=12 ccw=13u rzl=16u rxl=0.5u
l2pb s2pb vcmi 1e15
l2nb s2nb vcmi 1e15
* DAC2 top plates: 8 x 62.5 fF a side
xd2p1b d2pb b2pb cap_cmim w=6.455u l=6.455u
xd2p2b d2pb b2pb cap_cmim w=6.455u l=6.455u
xd2p3b d2pb b2pb cap_cmim w=6.455u l=6.455u
xd2p4b d2pb b2pb cap_cmim w=6.455u l=6.455u
xd2p5b d2pb b2pb cap_cmim w=6.455u l=6.455u
xd2p6b d2pb b2pb cap_cmim w=6.455u l=6.455u
xd2p7b d2pb b2pb cap_cmim w=6.455u l=6.455u
xd2p8b d2pb b2pb cap_cmim w=6.455u l=6.455u
xd2n1b d2nb b2nb cap_cmim w=6.455u l=6.455u
xd2n2b d2nb b2nb cap_cmim w=6.455u l=6.455u
xd2n3b d2nb b2nb cap_cmim w=6.455u l=6.455u
xd2n4b d2nb b2nb cap_cmim w=6.455u l=6.455u
xd2n5b d2nb b2nb cap_cmim w=6.455u l=6.455u
xd2n6b d2nb b2nb cap_cmim w=6.455u l=6.455u
xd2n7b d2nb b2nb cap_cmim w=6.455u l=6.455u
xd2n8b d2nb b2nb cap_cmim w=6.455u l=6.455u
xr2pnb b2pb vdd vcm 0 sg13_lv_nmos w=4u l=0.3u ng=2 as=1.04p ad=0.76p ps=6.92u pd=5.52u
xr2ppb b2pb 0 vcm vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
xr2nnb b2nb vdd vcm 0 sg13_lv_nmos w=4u l=0.3u ng=2 as=1.04p ad=0.76p ps=6.92u pd=5.52u
xr2npb b2nb 0 vcm vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.08p ad=1.52p ps=12.44u pd=11.04u
* flash input load, estimate: 8 x 20 fF a side (until cells/flash.spice lands)
xfl2pb y2pb 0 cparasitic c=160f
xfl2nb y2nb 0 cparasitic c=160f

* ======== breaks: forward side g (load gates), return side c (capacitors) ========
vt11 g11 c11 dc 0 ac 0
it11 0 g11 dc 0 ac 0
vt12 g12 c12 dc 0 ac 0
it12 0 g12 dc 0 ac 0
vt21 g21 c21 dc 0 ac 0
it21 0 g21 dc 0 ac 0
vt22 g22 c22 dc 0 ac 0
it22 0 g22 dc 0 ac 0
* ======== DC levels of the CMFB control nodes (chokes, open in AC) ========
bh11 h11 0 v=0.5*(v(xo1a.o1a)+v(xo1a.o1b))-v(xo1a.v1ref)+v(xo1a.vbn1)
lh11 h11 c11 1e15
bh12 h12 0 v=0.5*(v(y1pa)+v(y1na))-v(vcm)+v(xo1a.vbpr)
lh12 h12 c12 1e15
bh21 h21 0 v=0.5*(v(xo2b.o1a)+v(xo2b.o1b))-v(xo2b.v1ref)+v(xo2b.vbn1)
lh21 h21 c21 1e15
bh22 h22 0 v=0.5*(v(y2pb)+v(y2nb))-v(tc)+v(xo2b.vbpr)
lh22 h22 c22 1e15
bq21 q21 0 v=0.5*(v(xo2a.xc.o1a)+v(xo2a.xc.o1b))-v(xo2a.xc.v1ref)+v(xo2a.xc.vbn1)
lq21 q21 xo2a.cm1 1e15
bq22 q22 0 v=0.5*(v(y2pa)+v(y2na))-v(tc)+v(xo2a.xc.vbpr)
lq22 q22 xo2a.cm2 1e15
bq11 q11 0 v=0.5*(v(xo1b.xc.o1a)+v(xo1b.xc.o1b))-v(xo1b.xc.v1ref)+v(xo1b.xc.vbn1)
lq11 q11 xo1b.cm1 1e15
bq12 q12 0 v=0.5*(v(y1pb)+v(y1nb))-v(vcm)+v(xo1b.xc.vbpr)
lq12 q12 xo1b.cm2 1e15
* starting guesses for the operating point
.nodeset v(c11)=0.45 v(c12)=0.55 v(xo1a.o1a)=0.45 v(xo1a.o1b)=0.45 v(y1pa)=0.6 v(y1na)=0.6
.nodeset v(c21)=0.45 v(c22)=0.55 v(xo2b.o1a)=0.45 v(xo2b.o1b)=0.45 v(y2pb)=0.7 v(y2nb)=0.7
.nodeset v(xo2a.cm1)=0.45 v(xo2a.cm2)=0.55 v(xo2a.xc.o1a)=0.45 v(xo2a.xc.o1b)=0.45 v(y2pa)=0.7 v(y2na)=0.7
.nodeset v(xo1b.cm1)=0.45 v(xo1b.cm2)=0.55 v(xo1b.xc.o1a)=0.45 v(xo1b.xc.o1b)=0.45 v(y1pb)=0.6 v(y1nb)=0.6

.control
set noaskquit
set failed = 0
set pmworst = 1000
op
let vv = v(vdds)
set vddv = "$&vv"
foreach ph 1 2
  if $ph = 1
    alter vph1 dc = $vddv
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $vddv
  else
    alter vph1 dc = 0
    alter vph1b dc = $vddv
    alter vph2 dc = $vddv
    alter vph2b dc = 0
  end
  foreach lp 11 12 21 22
    * voltage injection
    alter vt{$lp} acmag = 1
    ac dec 20 1k 10g
    let tv = -v(c{$lp})/v(g{$lp})
    set vplot = $curplot
    alter vt{$lp} acmag = 0
    * current injection
    alter it{$lp} acmag = 1
    ac dec 20 1k 10g
    alter it{$lp} acmag = 0
    let ia = -i(vt{$lp})
    let ti = -ia/(ia+1)
    let tvx = {$vplot}.tv
    let tl = (tvx*ti-1)/(tvx+ti+2)
    let tmag = mag(tl)
    let tph = 180 + cph(tl)*180/pi
    let t0 = -1
    let fu = -1
    let pm = -1000
    meas ac t0 find tmag at=10k
    meas ac fu when tmag=1 fall=1
    meas ac pm find tph at=fu
    if fu < 0 | pm < -999 | t0 < 0
      set failed = 1
      echo "cm{$lp}_p{$ph}: a measure failed"
    else
      let fum = fu/1e6
      let t0db = 20*log10(t0)
      echo "cm{$lp}_p{$ph}_pm_deg = $&pm"
      echo "cm{$lp}_p{$ph}_ugf_mhz = $&fum"
      echo "cm{$lp}_p{$ph}_t10k_db = $&t0db"
      if pm < $pmworst
        set pmworst = "$&pm"
      end
    end
  end
end
if $failed = 0
  echo "cm_pm_deg = $pmworst"
end
.endc
.end
