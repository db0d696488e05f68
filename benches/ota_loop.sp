* ota_loop: differential loop gain of both integrators, both phases, flash tracking and held

.include cells/integrator.spice
.include cells/flash.spice

* ---- supplies, references behind 50 ohm, bias sinks ----
vsup vdds 0 {vdd}
rsup vdds vdd 1
vo1 vdd vddo1 0
vo2 vdd vddo2 0
vcms vcms 0 0.6
rcm vcms vcm 50
vrlp vrlp 0 0.9
rrlp vrlp reflp 50
vrln vrln 0 0.5
rrln vrln refln 50
vcmis vcmis 0 0.25
rcmi vcmis vcmi 50
* each OTA's own bias: 10 uA drawn out of its pin
.param ibias=10u
ib1 ibias1 0 {ibias}
rib1 ibias1 0 10meg
ib2 ibias2 0 {ibias}
rib2 ibias2 0 10meg
* input of integrator 1: 0.6 V behind 1 kohm a side
vins ins 0 0.6
rinp ins in1p 1k
rinn ins in1n 1k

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
xbp2e p2e a2r vdd 0 sg13g2_buf_4
* clkc low: gates tracking; high: held
vck ack 0 0
rck ack ackr 1k
xbck clkc ackr vdd 0 sg13g2_buf_4
* dem bit static: r low, rb high
vr ar 0 0
rr ar arr 1k
vrb arb 0 {vdd}
rrb arb arbr 1k
xbr r arr vdd 0 sg13g2_buf_4
xbrb rb arbr vdd 0 sg13g2_buf_4

* ---- integrator 1 with OTA1 ----
xc1 vdd 0 vcm vcmi p1 p1b p1e p1eb p2 p2b p2e in1p in1n y1p y1n d1p d1n s1p s1n integrator_core
+ ci=4p
xo1 vddo1 0 ibias1 vcm p1 p1b p2 p2b g1p g1n y1p y1n ota n5=12 ccw=20u rzl=11u rxl=13.3u
* break at the OTA input: forward side g (gate), return side s (summing node)
vt1p g1p s1p dc 0 ac 0
vt1n g1n s1n dc 0 ac 0
it1p 0 g1p dc 0 ac 0
it1n 0 g1n dc 0 ac 0
* summing nodes at vcmi through chokes, open above 1 Hz
l1p s1p vcmi 1e15
l1n s1n vcmi 1e15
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

* ---- integrator 2 with OTA2 (its CMFB target is tc = 0.7 V) ----
xc2 vdd 0 vcm vcmi p1 p1b p1e p1eb p2 p2b p2e y1p y1n y2p y2n d2p d2n s2p s2n integrator_core
+ ci=0.5p
xo2 vddo2 0 ibias2 tc p1 p1b p2 p2b g2p g2n y2p y2n ota n5=14 ccw=15u rzl=16u rxl=0.5u
vt2p g2p s2p dc 0 ac 0
vt2n g2n s2n dc 0 ac 0
it2p 0 g2p dc 0 ac 0
it2n 0 g2n dc 0 ac 0
l2p s2p vcmi 1e15
l2n s2n vcmi 1e15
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

* ---- cmfb control nodes: DC at the level their refresh converges to, open in AC ----
bh11 h11 0 v=0.5*(v(xo1.xc.o1a)+v(xo1.xc.o1b))-v(xo1.xc.v1ref)+v(xo1.xc.vbn1)
lh11 h11 xo1.cm1 1e15
bh12 h12 0 v=0.5*(v(y1p)+v(y1n))-v(vcm)+v(xo1.xc.vbpr)
lh12 h12 xo1.cm2 1e15
bh21 h21 0 v=0.5*(v(xo2.xc.o1a)+v(xo2.xc.o1b))-v(xo2.xc.v1ref)+v(xo2.xc.vbn1)
lh21 h21 xo2.cm1 1e15
bh22 h22 0 v=0.5*(v(y2p)+v(y2n))-v(tc)+v(xo2.xc.vbpr)
lh22 h22 xo2.cm2 1e15
* starting guesses: the open loops have high gain
.nodeset v(xo1.cm1)=0.45 v(xo1.cm2)=0.55 v(xo1.xc.o1a)=0.45 v(xo1.xc.o1b)=0.45 v(y1p)=0.6 v(y1n)=0.6
.nodeset v(xo2.cm1)=0.45 v(xo2.cm2)=0.55 v(xo2.xc.o1a)=0.45 v(xo2.xc.o1b)=0.45 v(y2p)=0.7 v(y2n)=0.7

* rshunt: 1 pS a node; the held gates have no other DC path
.option rshunt=1e12

.control
set noaskquit
set failed = 0
set pmworst = 1000
set gainworst = 1000
set gbw1 = 1e9
set gbw2 = 1e9
set satworst = 1000
set pworst = 0
op
let vv = v(vdds)
set vddv = "$&vv"
* states: p1 with the flash tracking, p1 with it held, p2 (tracking)
foreach sk 1 2 3
  if $sk = 3
    set st = p2
    alter vph1 dc = 0
    alter vph1b dc = $vddv
    alter vph2 dc = $vddv
    alter vph2b dc = 0
    alter vck dc = 0
  else
    alter vph1 dc = $vddv
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $vddv
    if $sk = 2
      set st = p1h
      alter vck dc = $vddv
    else
      set st = p1
      alter vck dc = 0
    end
  end
  op
  * ---- common modes, power ----
  let o1s1 = 0.5*(v(xo1.xc.o1a)+v(xo1.xc.o1b))
  let o1s2 = 0.5*(v(y1p)+v(y1n))
  let o2s1 = 0.5*(v(xo2.xc.o1a)+v(xo2.xc.o1b))
  let o2s2 = 0.5*(v(y2p)+v(y2n))
  echo "ota1_stage1_cm_$st = $&o1s1"
  echo "ota1_out_cm_$st = $&o1s2"
  echo "ota2_stage1_cm_$st = $&o2s1"
  echo "ota2_out_cm_$st = $&o2s2"
  let pw1 = i(vo1)*v(vdd)*1e6
  let pw2 = i(vo2)*v(vdd)*1e6
  echo "ota1_power_uw_$st = $&pw1"
  echo "ota2_power_uw_$st = $&pw2"
  if pw1 > $pworst
    set pworst = "$&pw1"
  end
  if pw2 > $pworst
    set pworst = "$&pw2"
  end
  * ---- saturation margin: |vds| - |vdsat| (psp's vdss) ----
  foreach o xo1 xo2
    foreach dv xmb0 xmb1 xmp2 xmb2 xmt xm1a xm1b xm6a xm6b
      let sm = (abs(@n.{$o}.xc.{$dv}.nsg13_lv_pmos[vds]) - abs(@n.{$o}.xc.{$dv}.nsg13_lv_pmos[vdss]))*1000
      if sm < $satworst
        set satworst = "$&sm"
        set satdev = "{$o}.{$dv}"
      end
    end
    foreach dv xmn1 xmn2 xmn3 xm3a xm3b xm5a xm5b
      let sm = (abs(@n.{$o}.xc.{$dv}.nsg13_lv_nmos[vds]) - abs(@n.{$o}.xc.{$dv}.nsg13_lv_nmos[vdss]))*1000
      if sm < $satworst
        set satworst = "$&sm"
        set satdev = "{$o}.{$dv}"
      end
    end
  end
  * ---- loop gain of each integrator: tian's double injection at the break ----
  * tv = -v(return)/v(forward), ti = -i(return)/i(forward), t = (tv ti - 1)/(tv + ti + 2)
  foreach k 1 2
    alter vt{$k}p acmag = 0.5
    alter vt{$k}n acmag = 0.5
    alter vt{$k}n acphase = 180
    ac dec 20 1 10g
    let tv = -(v(s{$k}p)-v(s{$k}n))/(v(g{$k}p)-v(g{$k}n))
    let aol = (v(y{$k}p)-v(y{$k}n))/(v(g{$k}p)-v(g{$k}n))
    set vplot = $curplot
    alter vt{$k}p acmag = 0
    alter vt{$k}n acmag = 0
    alter it{$k}p acmag = 0.5
    alter it{$k}n acmag = 0.5
    alter it{$k}n acphase = 180
    ac dec 20 1 10g
    alter it{$k}p acmag = 0
    alter it{$k}n acmag = 0
    let ia = -(i(vt{$k}p)-i(vt{$k}n))
    let ti = -ia/(ia+1)
    let tvx = {$vplot}.tv
    let aolx = {$vplot}.aol
    let tl = (tvx*ti-1)/(tvx+ti+2)
    let tmag = mag(tl)
    let tph = 180 + cph(tl)*180/pi
    let amag = mag(aolx)
    let fu = -1
    let pm = -1000
    let a0 = -1
    let a2m = -1
    meas ac fu when tmag=1 fall=1
    meas ac pm find tph at=fu
    meas ac a0 find amag at=1
    meas ac a2m find amag at=2e6
    if fu < 0 | pm < -999 | a0 < 0 | a2m < 0
      set failed = 1
      echo "int{$k}_$st: a measure failed"
    end
    * a0: ota gain at 1 Hz with its real loads; gbw: |a| x f at 2 MHz
    let a0db = 20*log10(a0)
    let gbw = a2m*2
    let fum = fu/1e6
    echo "int{$k}_{$st}_pm_deg = $&pm"
    echo "int{$k}_{$st}_ugf_mhz = $&fum"
    echo "int{$k}_{$st}_a0_db = $&a0db"
    echo "int{$k}_{$st}_gbw_mhz = $&gbw"
    if pm < $pmworst
      set pmworst = "$&pm"
    end
    if a0db < $gainworst
      set gainworst = "$&a0db"
    end
    if $k = 1
      if gbw < $gbw1
        set gbw1 = "$&gbw"
      end
    else
      if gbw < $gbw2
        set gbw2 = "$&gbw"
      end
    end
  end
end
echo "worst saturation margin at $satdev"
* worst of both integrators, both phases and both flash states; gbw the lower
if $failed = 0
  echo "dc_gain_db = $gainworst"
  echo "pm_deg = $pmworst"
  echo "gbw1_mhz = $gbw1"
  echo "gbw2_mhz = $gbw2"
end
echo "sat_margin_mv = $satworst"
echo "ota_power_uw = $pworst"
.endc
.end
