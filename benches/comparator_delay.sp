PAUDEM flash: comparator delay at 10 mV overdrive, every threshold, both DEM states

.param cm=0.7
* threshold corrections (V): measured t_k - t_(9-k) less its ideal, from the operating point
.param e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0

* ---- supplies and references ----
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vrp  rps  0 0.9
rrp  rps  reflp 50
vrn  rns  0 0.5
rrn  rns  refln 50

* ---- y2 behind 1 kohm a side, moving 35 to 37 ns into the clock before ----
* clocks 0..33: t1 - 100 mV, then t_k + 10 mV up (k = 1..8), t_k - 10 mV down (k = 8..1), at
* r = 0 and at r = 1; 34..41: t8 + 1, t8 - 1, t5 - 1, t5 + 1 mV at r = 1, then at r = 0
vyp yps 0 pwl(
+ 0n {cm+(-0.35+e1-0.1)/2} 35n {cm+(-0.35+e1-0.1)/2} 37n {cm+(-0.35+e1+0.01)/2} 97.5n {cm+(-0.35+e1+0.01)/2}
+ 99.5n {cm+(-0.25+e2+0.01)/2} 160n {cm+(-0.25+e2+0.01)/2} 162n {cm+(-0.15+e3+0.01)/2} 222.5n {cm+(-0.15+e3+0.01)/2}
+ 224.5n {cm+(-0.05+e4+0.01)/2} 285n {cm+(-0.05+e4+0.01)/2} 287n {cm+(0.05+e5+0.01)/2} 347.5n {cm+(0.05+e5+0.01)/2}
+ 349.5n {cm+(0.15+e6+0.01)/2} 410n {cm+(0.15+e6+0.01)/2} 412n {cm+(0.25+e7+0.01)/2} 472.5n {cm+(0.25+e7+0.01)/2}
+ 474.5n {cm+(0.35+e8+0.01)/2} 535n {cm+(0.35+e8+0.01)/2} 537n {cm+(0.35+e8-0.01)/2} 597.5n {cm+(0.35+e8-0.01)/2}
+ 599.5n {cm+(0.25+e7-0.01)/2} 660n {cm+(0.25+e7-0.01)/2} 662n {cm+(0.15+e6-0.01)/2} 722.5n {cm+(0.15+e6-0.01)/2}
+ 724.5n {cm+(0.05+e5-0.01)/2} 785n {cm+(0.05+e5-0.01)/2} 787n {cm+(-0.05+e4-0.01)/2} 847.5n {cm+(-0.05+e4-0.01)/2}
+ 849.5n {cm+(-0.15+e3-0.01)/2} 910n {cm+(-0.15+e3-0.01)/2} 912n {cm+(-0.25+e2-0.01)/2} 972.5n {cm+(-0.25+e2-0.01)/2}
+ 974.5n {cm+(-0.35+e1-0.01)/2} 1035n {cm+(-0.35+e1-0.01)/2} 1037n {cm+(-0.35+e1-0.1)/2} 1097.5n {cm+(-0.35+e1-0.1)/2}
+ 1099.5n {cm+(-0.35+e1+0.01)/2} 1160n {cm+(-0.35+e1+0.01)/2} 1162n {cm+(-0.25+e2+0.01)/2} 1222.5n {cm+(-0.25+e2+0.01)/2}
+ 1224.5n {cm+(-0.15+e3+0.01)/2} 1285n {cm+(-0.15+e3+0.01)/2} 1287n {cm+(-0.05+e4+0.01)/2} 1347.5n {cm+(-0.05+e4+0.01)/2}
+ 1349.5n {cm+(0.05+e5+0.01)/2} 1410n {cm+(0.05+e5+0.01)/2} 1412n {cm+(0.15+e6+0.01)/2} 1472.5n {cm+(0.15+e6+0.01)/2}
+ 1474.5n {cm+(0.25+e7+0.01)/2} 1535n {cm+(0.25+e7+0.01)/2} 1537n {cm+(0.35+e8+0.01)/2} 1597.5n {cm+(0.35+e8+0.01)/2}
+ 1599.5n {cm+(0.35+e8-0.01)/2} 1660n {cm+(0.35+e8-0.01)/2} 1662n {cm+(0.25+e7-0.01)/2} 1722.5n {cm+(0.25+e7-0.01)/2}
+ 1724.5n {cm+(0.15+e6-0.01)/2} 1785n {cm+(0.15+e6-0.01)/2} 1787n {cm+(0.05+e5-0.01)/2} 1847.5n {cm+(0.05+e5-0.01)/2}
+ 1849.5n {cm+(-0.05+e4-0.01)/2} 1910n {cm+(-0.05+e4-0.01)/2} 1912n {cm+(-0.15+e3-0.01)/2} 1972.5n {cm+(-0.15+e3-0.01)/2}
+ 1974.5n {cm+(-0.25+e2-0.01)/2} 2035n {cm+(-0.25+e2-0.01)/2} 2037n {cm+(-0.35+e1-0.01)/2}
+ 2097.5n {cm+(-0.35+e1-0.01)/2} 2099.5n {cm+(0.35+e8+0.001)/2} 2160n {cm+(0.35+e8+0.001)/2}
+ 2162n {cm+(0.35+e8-0.001)/2} 2222.5n {cm+(0.35+e8-0.001)/2} 2224.5n {cm+(0.05+e5-0.001)/2} 2285n {cm+(0.05+e5-0.001)/2}
+ 2287n {cm+(0.05+e5+0.001)/2} 2347.5n {cm+(0.05+e5+0.001)/2} 2349.5n {cm+(0.35+e8+0.001)/2} 2410n {cm+(0.35+e8+0.001)/2}
+ 2412n {cm+(0.35+e8-0.001)/2} 2472.5n {cm+(0.35+e8-0.001)/2} 2474.5n {cm+(0.05+e5-0.001)/2} 2535n {cm+(0.05+e5-0.001)/2}
+ 2537n {cm+(0.05+e5+0.001)/2} 2597.5n {cm+(0.05+e5+0.001)/2})
vyn yns 0 pwl(
+ 0n {cm-(-0.35+e1-0.1)/2} 35n {cm-(-0.35+e1-0.1)/2} 37n {cm-(-0.35+e1+0.01)/2} 97.5n {cm-(-0.35+e1+0.01)/2}
+ 99.5n {cm-(-0.25+e2+0.01)/2} 160n {cm-(-0.25+e2+0.01)/2} 162n {cm-(-0.15+e3+0.01)/2} 222.5n {cm-(-0.15+e3+0.01)/2}
+ 224.5n {cm-(-0.05+e4+0.01)/2} 285n {cm-(-0.05+e4+0.01)/2} 287n {cm-(0.05+e5+0.01)/2} 347.5n {cm-(0.05+e5+0.01)/2}
+ 349.5n {cm-(0.15+e6+0.01)/2} 410n {cm-(0.15+e6+0.01)/2} 412n {cm-(0.25+e7+0.01)/2} 472.5n {cm-(0.25+e7+0.01)/2}
+ 474.5n {cm-(0.35+e8+0.01)/2} 535n {cm-(0.35+e8+0.01)/2} 537n {cm-(0.35+e8-0.01)/2} 597.5n {cm-(0.35+e8-0.01)/2}
+ 599.5n {cm-(0.25+e7-0.01)/2} 660n {cm-(0.25+e7-0.01)/2} 662n {cm-(0.15+e6-0.01)/2} 722.5n {cm-(0.15+e6-0.01)/2}
+ 724.5n {cm-(0.05+e5-0.01)/2} 785n {cm-(0.05+e5-0.01)/2} 787n {cm-(-0.05+e4-0.01)/2} 847.5n {cm-(-0.05+e4-0.01)/2}
+ 849.5n {cm-(-0.15+e3-0.01)/2} 910n {cm-(-0.15+e3-0.01)/2} 912n {cm-(-0.25+e2-0.01)/2} 972.5n {cm-(-0.25+e2-0.01)/2}
+ 974.5n {cm-(-0.35+e1-0.01)/2} 1035n {cm-(-0.35+e1-0.01)/2} 1037n {cm-(-0.35+e1-0.1)/2} 1097.5n {cm-(-0.35+e1-0.1)/2}
+ 1099.5n {cm-(-0.35+e1+0.01)/2} 1160n {cm-(-0.35+e1+0.01)/2} 1162n {cm-(-0.25+e2+0.01)/2} 1222.5n {cm-(-0.25+e2+0.01)/2}
+ 1224.5n {cm-(-0.15+e3+0.01)/2} 1285n {cm-(-0.15+e3+0.01)/2} 1287n {cm-(-0.05+e4+0.01)/2} 1347.5n {cm-(-0.05+e4+0.01)/2}
+ 1349.5n {cm-(0.05+e5+0.01)/2} 1410n {cm-(0.05+e5+0.01)/2} 1412n {cm-(0.15+e6+0.01)/2} 1472.5n {cm-(0.15+e6+0.01)/2}
+ 1474.5n {cm-(0.25+e7+0.01)/2} 1535n {cm-(0.25+e7+0.01)/2} 1537n {cm-(0.35+e8+0.01)/2} 1597.5n {cm-(0.35+e8+0.01)/2}
+ 1599.5n {cm-(0.35+e8-0.01)/2} 1660n {cm-(0.35+e8-0.01)/2} 1662n {cm-(0.25+e7-0.01)/2} 1722.5n {cm-(0.25+e7-0.01)/2}
+ 1724.5n {cm-(0.15+e6-0.01)/2} 1785n {cm-(0.15+e6-0.01)/2} 1787n {cm-(0.05+e5-0.01)/2} 1847.5n {cm-(0.05+e5-0.01)/2}
+ 1849.5n {cm-(-0.05+e4-0.01)/2} 1910n {cm-(-0.05+e4-0.01)/2} 1912n {cm-(-0.15+e3-0.01)/2} 1972.5n {cm-(-0.15+e3-0.01)/2}
+ 1974.5n {cm-(-0.25+e2-0.01)/2} 2035n {cm-(-0.25+e2-0.01)/2} 2037n {cm-(-0.35+e1-0.01)/2}
+ 2097.5n {cm-(-0.35+e1-0.01)/2} 2099.5n {cm-(0.35+e8+0.001)/2} 2160n {cm-(0.35+e8+0.001)/2}
+ 2162n {cm-(0.35+e8-0.001)/2} 2222.5n {cm-(0.35+e8-0.001)/2} 2224.5n {cm-(0.05+e5-0.001)/2} 2285n {cm-(0.05+e5-0.001)/2}
+ 2287n {cm-(0.05+e5+0.001)/2} 2347.5n {cm-(0.05+e5+0.001)/2} 2349.5n {cm-(0.35+e8+0.001)/2} 2410n {cm-(0.35+e8+0.001)/2}
+ 2412n {cm-(0.35+e8-0.001)/2} 2472.5n {cm-(0.35+e8-0.001)/2} 2474.5n {cm-(0.05+e5-0.001)/2} 2535n {cm-(0.05+e5-0.001)/2}
+ 2537n {cm-(0.05+e5+0.001)/2} 2597.5n {cm-(0.05+e5+0.001)/2})
ryp yps inp 1k
ryn yns inn 1k
* load, estimate: OTA2's output node (Ci2 plate, CMFB caps, drains)
xclp inp 0 cparasitic c=300f
* load, estimate: OTA2's output node (Ci2 plate, CMFB caps, drains)
xcln inn 0 cparasitic c=300f
* load, estimate: OTA2's CMFB sampling caps on the centre tap
xclc tc 0 cparasitic c=100f

* ---- clkc through a kit buffer: rises at 8.0 ns, falls at 29.8 ns ----
vck cks 0 pulse(0 {vdd} 7.9n 100p 100p 21.7n 62.5n)
xbck clkc cks vdrv 0 sg13g2_buf_4

* ---- DEM bits, 1.5 ns before a clock ends: r = 1 for clocks 17..37 ----
vr rs 0 pwl(0 0 1061n 0 1061.1n {vdd} 2373.5n {vdd} 2373.6n 0)
xbr1 r1 rs vdrv 0 sg13g2_buf_2
xbr2 r2 rs vdrv 0 sg13g2_buf_2
xbr3 r3 rs vdrv 0 sg13g2_buf_2
xbr4 r4 rs vdrv 0 sg13g2_buf_2
xbr5 r5 rs vdrv 0 sg13g2_buf_2
xbr6 r6 rs vdrv 0 sg13g2_buf_2
xbr7 r7 rs vdrv 0 sg13g2_buf_2
xbr8 r8 rs vdrv 0 sg13g2_buf_2
xir1 rb1 rs vdrv 0 sg13g2_inv_2
xir2 rb2 rs vdrv 0 sg13g2_inv_2
xir3 rb3 rs vdrv 0 sg13g2_inv_2
xir4 rb4 rs vdrv 0 sg13g2_inv_2
xir5 rb5 rs vdrv 0 sg13g2_inv_2
xir6 rb6 rs vdrv 0 sg13g2_inv_2
xir7 rb7 rs vdrv 0 sg13g2_inv_2
xir8 rb8 rs vdrv 0 sg13g2_inv_2

* ---- the flash ----
.include cells/flash.spice
xflash vdd 0 clkc r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 inp inn
+ reflp refln tc d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8 flash

* ---- outputs: the decision switches of both DACs (cells/dac.spice), the gates each bit drives ----
.include benches/dac_gates.spice

* ---- tail replicas of slices 8 and 1: each input pair's current, from its tail's drain and gate ----
ea8 ra8 0 xflash.xs8.sa 0 1
eb8 rb8x 0 xflash.xs8.sb 0 1
eg8 rg8 0 xflash.xs8.clkd 0 1
vma8 ra8 ma8 0
vmb8 rb8x mb8 0
xta8 ma8 rg8 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtb8 mb8 rg8 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ea1 ra1 0 xflash.xs1.sa 0 1
eb1 rb1x 0 xflash.xs1.sb 0 1
eg1 rg1 0 xflash.xs1.clkd 0 1
vma1 ra1 ma1 0
vmb1 rb1x mb1 0
xta1 ma1 rg1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtb1 mb1 rg1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
* vectors that outlive an analysis live in the const plot, declared here
setplot const
let vh = 0
let vd = 0
let v6 = 0
let ek = vector(9)
let e = 0
let nerr = 0
let nfail = 0
let worst = 0
let wslice = 0
let gdrop = -1
let gslice = 0
let regen = 0
let pslice = 0
let trip = vector(8)
let yab = vector(2)
let fab = vector(2)
let shab = vector(2)
let shr = vector(4)
let ncase = 0
let sl = 0
let rv = 0
let rsg = 0
let dcm = 0
let guess = 0
let pt = 0
let ish = 0
let ynow = 0
let vp = 0
let vn = 0
let tck = 0
let tx = 0
let fx = 0
let treg = 0
let qa = 0
let qb = 0
let share = 100
let sshare = 0
* -- thresholds from the measured taps: the y2 levels follow them (the ladder's error is not the
*    comparator's) --
op
let vh = 0.5 * v(vdd)
let vd = v(vdd)
let v6 = 0.6 * v(vdd)
let ek[1] = v(xflash.t1) - v(xflash.t8) + 0.35
let ek[2] = v(xflash.t2) - v(xflash.t7) + 0.25
let ek[3] = v(xflash.t3) - v(xflash.t6) + 0.15
let ek[4] = v(xflash.t4) - v(xflash.t5) + 0.05
let ek[5] = v(xflash.t5) - v(xflash.t4) - 0.05
let ek[6] = v(xflash.t6) - v(xflash.t3) - 0.15
let ek[7] = v(xflash.t7) - v(xflash.t2) - 0.25
let ek[8] = v(xflash.t8) - v(xflash.t1) - 0.35
let e = ek[1]
alterparam e1 = $&e
let e = ek[2]
alterparam e2 = $&e
let e = ek[3]
alterparam e3 = $&e
let e = ek[4]
alterparam e4 = $&e
let e = ek[5]
alterparam e5 = $&e
let e = ek[6]
alterparam e6 = $&e
let e = ek[7]
alterparam e7 = $&e
let e = ek[8]
alterparam e8 = $&e
echo threshold corrections (V): $&ek
reset
save v(clkc) v(vdd) i(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) v(db7) v(db8)
save v(xflash.xs1.op) v(xflash.xs1.on) v(xflash.xs5.op) v(xflash.xs5.on) v(xflash.xs8.op) v(xflash.xs8.on)
save i(vma8) i(vmb8) i(vma1) i(vmb1)
save v(xflash.xs1.ga1) v(xflash.xs1.ga2) v(xflash.xs1.gb1) v(xflash.xs1.gb2)
save v(xflash.xs2.ga1) v(xflash.xs2.ga2) v(xflash.xs2.gb1) v(xflash.xs2.gb2)
save v(xflash.xs3.ga1) v(xflash.xs3.ga2) v(xflash.xs3.gb1) v(xflash.xs3.gb2)
save v(xflash.xs4.ga1) v(xflash.xs4.ga2) v(xflash.xs4.gb1) v(xflash.xs4.gb2)
save v(xflash.xs5.ga1) v(xflash.xs5.ga2) v(xflash.xs5.gb1) v(xflash.xs5.gb2)
save v(xflash.xs6.ga1) v(xflash.xs6.ga2) v(xflash.xs6.gb1) v(xflash.xs6.gb2)
save v(xflash.xs7.ga1) v(xflash.xs7.ga2) v(xflash.xs7.gb1) v(xflash.xs7.gb2)
save v(xflash.xs8.ga1) v(xflash.xs8.ga2) v(xflash.xs8.gb1) v(xflash.xs8.gb2)
tran 1n 2625n
let tper = 62.5e-9
let ncyc = 34
* -- decisions: each thermometer bit of clocks 0..33, read 27 ns into its clock --
let c = 0
while c < ncyc
  let s = floor(c / 17)
  let j = c - 17 * s
  if j = 0
    let y = -450 + ek[1] * 1e3
  else
    if j <= 8
      let y = (2 * j - 9) * 50 + ek[j] * 1e3 + 10
    else
      let y = (2 * (17 - j) - 9) * 50 + ek[17 - j] * 1e3 - 10
    end
  end
  let tat = c * tper + 27e-9
  let k = 1
  while k <= 8
    let bit = -1
    meas tran bit find v(d$&k) at=$&tat
    if bit < 0
      let nfail = nfail + 1
    end
    let want = 0
    let tk = (2 * k - 9) * 50 + ek[k] * 1e3
    if y > tk
      let want = 1
    end
    let got = 0
    if bit > vh
      let got = 1
    end
    if got <> want
      let nerr = nerr + 1
      echo decision error: clock $&c slice $&k y2 $&y mV
    end
    let k = k + 1
  end
  let c = c + 1
end
* -- delay_ns: clkc rising through vdd/2 to the later of d_k and db_k through vdd/2, at 10 mV
*    overdrive; the worst of 8 slices, both directions, both DEM states (worst_slice) --
let s = 0
while s < 2
  let k = 1
  while k <= 8
    let cr = 17 * s + k
    let cf = 17 * s + 17 - k
    let nr = cr + 1
    let nf = cf + 1
    let tdr = cr * tper + 1e-9
    let tdf = cf * tper + 1e-9
    let dr1 = -1
    let dr2 = -1
    let df1 = -1
    let df2 = -1
    meas tran dr1 trig v(clkc) val=$&vh rise=$&nr targ v(d$&k) val=$&vh rise=1 td=$&tdr
    meas tran dr2 trig v(clkc) val=$&vh rise=$&nr targ v(db$&k) val=$&vh fall=1 td=$&tdr
    meas tran df1 trig v(clkc) val=$&vh rise=$&nf targ v(d$&k) val=$&vh fall=1 td=$&tdf
    meas tran df2 trig v(clkc) val=$&vh rise=$&nf targ v(db$&k) val=$&vh rise=1 td=$&tdf
    let dd = vector(4)
    let dd[0] = dr1
    let dd[1] = dr2
    let dd[2] = df1
    let dd[3] = df2
    if vecmin(dd) < 0 | vecmax(dd) > 21e-9
      let nfail = nfail + 1
      echo delay not measured within its clock: slice $&k r $&s
    end
    let dk = vecmax(dd) * 1e9
    echo slice $&k r $&s: rise $&dr1 $&dr2 fall $&df1 $&df2
    if dk > worst
      let worst = dk
      let wslice = k
    end
    let k = k + 1
  end
  let s = s + 1
end
* -- gate_drop_mv: the largest fall of a held input gate (ga1 ga2 gb1 gb2, every slice and
*    clock) from 7.8 ns into the clock to its lowest from 8.0 to 29.5 ns (gate_drop_slice) --
* as plain vectors (the extracted array has flat names)
let g1ga1 = v(xflash.xs1.ga1)
let g1ga2 = v(xflash.xs1.ga2)
let g1gb1 = v(xflash.xs1.gb1)
let g1gb2 = v(xflash.xs1.gb2)
let g2ga1 = v(xflash.xs2.ga1)
let g2ga2 = v(xflash.xs2.ga2)
let g2gb1 = v(xflash.xs2.gb1)
let g2gb2 = v(xflash.xs2.gb2)
let g3ga1 = v(xflash.xs3.ga1)
let g3ga2 = v(xflash.xs3.ga2)
let g3gb1 = v(xflash.xs3.gb1)
let g3gb2 = v(xflash.xs3.gb2)
let g4ga1 = v(xflash.xs4.ga1)
let g4ga2 = v(xflash.xs4.ga2)
let g4gb1 = v(xflash.xs4.gb1)
let g4gb2 = v(xflash.xs4.gb2)
let g5ga1 = v(xflash.xs5.ga1)
let g5ga2 = v(xflash.xs5.ga2)
let g5gb1 = v(xflash.xs5.gb1)
let g5gb2 = v(xflash.xs5.gb2)
let g6ga1 = v(xflash.xs6.ga1)
let g6ga2 = v(xflash.xs6.ga2)
let g6gb1 = v(xflash.xs6.gb1)
let g6gb2 = v(xflash.xs6.gb2)
let g7ga1 = v(xflash.xs7.ga1)
let g7ga2 = v(xflash.xs7.ga2)
let g7gb1 = v(xflash.xs7.gb1)
let g7gb2 = v(xflash.xs7.gb2)
let g8ga1 = v(xflash.xs8.ga1)
let g8ga2 = v(xflash.xs8.ga2)
let g8gb1 = v(xflash.xs8.gb1)
let g8gb2 = v(xflash.xs8.gb2)
let c = 0
while c < 42
  let tb = c * tper + 7.8e-9
  let te0 = c * tper + 8.0e-9
  let te1 = c * tper + 29.5e-9
  let k = 1
  while k <= 8
    set ks = "$&k"
    foreach g ga1 ga2 gb1 gb2
      let vb = -1
      let vm = -1
      meas tran vb find g{$ks}{$g} at=$&tb
      meas tran vm min g{$ks}{$g} from=$&te0 to=$&te1
      if vb < 0 | vm < 0
        let nfail = nfail + 1
      end
      if vb - vm > gdrop
        let gdrop = vb - vm
        let gslice = k
      end
    end
    let k = k + 1
  end
  let c = c + 1
end
let gdrop = gdrop * 1e3
echo held gates: largest fall $&gdrop mV, slice $&gslice
* -- regen_1mv_ns: clkc rising through vdd/2 to |op - on| reaching vdd/2, slices 8 (clocks 34,
*    35, 38, 39) and 5 (36, 37, 40, 41) at 1 mV from their taps; the worst --
let dl5 = abs(v(xflash.xs5.op) - v(xflash.xs5.on))
let dl8 = abs(v(xflash.xs8.op) - v(xflash.xs8.on))
let c = 34
while c < 42
  let k = 8
  if c = 36 | c = 37 | c = 40 | c = 41
    let k = 5
  end
  let nc = c + 1
  let td = c * tper + 1e-9
  let tr = -1
  meas tran tr trig v(clkc) val=$&vh rise=$&nc targ dl$&k val=$&vh rise=1 td=$&td
  if tr <= 0 | tr > 21e-9
    let nfail = nfail + 1
    echo regeneration not measured within its clock: clock $&c slice $&k
  end
  echo regeneration at 1 mV: clock $&c slice $&k $&tr s
  if tr * 1e9 > regen
    let regen = tr * 1e9
  end
  let c = c + 1
end
* slice_power_uw: vdd power of the flash over clocks 1..41, a slice (the ladder is on reflp)
let ivdd = -1
meas tran ivdd avg i(vdd) from=62.5n to=2625n
let pslice = -ivdd * vh * 2 / 8 * 1e6
destroy all
* -- slices 8 and 1 one decision at a time, as in comparator_threshold: an evaluation at 0.3 ns,
*    the 40.7 ns reset, the decision at 44 ns; y2 and r from DC; each trip point where the line
*    through two decisions at the guess -+6 mV crosses zero, each decision's value the latch's
*    on - op (r = 1: op - on) when its common mode falls to 0.6 vdd; guesses: the tap pair,
*    with the common mode 25 mV up 20 mV towards mid-scale --
alter @vck[pulse] = [ 0 $&vd 0.2n 0.1n 0.1n 3.0n 43.8n ]
while ncase < 8
  let sl = 8
  let guess = 350 + ek[8] * 1e3
  if ncase >= 4
    let sl = 1
    let guess = -350 + ek[1] * 1e3
  end
  let rv = 0
  let rsg = 1
  if ncase = 1 | ncase = 3 | ncase = 5 | ncase = 7
    let rv = vd
    let rsg = -1
  end
  let dcm = 0
  if ncase = 2 | ncase = 3 | ncase = 6 | ncase = 7
    let dcm = 0.025
    let guess = trip[ncase - 2] - 20
    if sl = 1
      let guess = trip[ncase - 2] + 20
    end
  end
  alter @vr[pwl] = [ 0 $&rv 1u $&rv ]
  let pt = 0
  while pt < 2
    let yab[pt] = guess - 6 + 12 * pt
    let vp = 0.7 + dcm + yab[pt] / 2000
    let vn = 0.7 + dcm - yab[pt] / 2000
    alter @vyp[pwl] = [ 0 $&vp 1u $&vp ]
    alter @vyn[pwl] = [ 0 $&vn 1u $&vn ]
    tran 1n 48n
    if sl = 8
      let dl = v(xflash.xs8.on) - v(xflash.xs8.op)
      let cml = (v(xflash.xs8.on) + v(xflash.xs8.op)) / 2
    else
      let dl = v(xflash.xs1.on) - v(xflash.xs1.op)
      let cml = (v(xflash.xs1.on) + v(xflash.xs1.op)) / 2
    end
    let adl = abs(dl)
    let ynow = yab[pt]
    let tck = -1
    let tx = -1
    meas tran tck when v(clkc)=$&vh rise=2
    meas tran tx when cml=$&v6 fall=1 td=$&tck
    if tck < 40e-9 | tx < tck
      let nfail = nfail + 1
      echo no decision: slice $&sl r $&rv y2 $&ynow mV
    else
      let fx = 10
      meas tran fx find dl at=$&tx
      if abs(fx) > 2
        let nfail = nfail + 1
      end
      let fab[pt] = fx * rsg
    end
    * pair_share_min_pct: the smaller input pair's share of the tail charge from clkc to
    * |op - on| = vdd/2, from replicas of the tails, at the trip point (pair_share_slice)
    let shab[pt] = 0
    if dcm = 0
      let treg = -1
      let qa = -1
      let qb = -1
      meas tran treg when adl=$&vh rise=1 td=$&tck
      if treg > tck
        meas tran qa integ i(vma$&sl) from=$&tck to=$&treg
        meas tran qb integ i(vmb$&sl) from=$&tck to=$&treg
      end
      if treg <= tck | qa <= 0 | qb <= 0
        let nfail = nfail + 1
        echo no pair charges: slice $&sl r $&rv y2 $&ynow mV
      else
        let shab[pt] = 100 * qb / (qa + qb)
        if qa < qb
          let shab[pt] = 100 * qa / (qa + qb)
        end
      end
    end
    destroy all
    let pt = pt + 1
  end
  if fab[1] <= fab[0]
    let nfail = nfail + 1
    echo latch values not rising with y2: case $&ncase
  else
    let trip[ncase] = yab[0] - fab[0] * (yab[1] - yab[0]) / (fab[1] - fab[0])
    if dcm = 0
      let ish = ncase
      if ncase >= 4
        let ish = ncase - 2
      end
      let shr[ish] = shab[0] + (trip[ncase] - yab[0]) * (shab[1] - shab[0]) / (yab[1] - yab[0])
      if shr[ish] < share
        let share = shr[ish]
        let sshare = sl
      end
    end
  end
  let ncase = ncase + 1
end
echo trip points (mV), slice 8 at r 0 and 1, then with the common mode up, then slice 1: $&trip
echo smaller pair share (%) at the trip point, slice 8 r 0 and 1, then slice 1: $&shr
* s8_cm_shift_mv, s1_cm_shift_mv: the mean of the two DEM states' trip points with y2's common
* mode 25 mV up, less that at 0.7 V
let s8cm = (trip[2] + trip[3]) / 2 - (trip[0] + trip[1]) / 2
let s1cm = (trip[6] + trip[7]) / 2 - (trip[4] + trip[5]) / 2
echo decision_errors = $&nerr
if nfail = 0 & nerr = 0
  echo delay_ns = $&worst
  echo worst_slice = $&wslice
  echo slice_power_uw = $&pslice
  echo gate_drop_mv = $&gdrop
  echo gate_drop_slice = $&gslice
  echo regen_1mv_ns = $&regen
  echo s8_cm_shift_mv = $&s8cm
  echo s1_cm_shift_mv = $&s1cm
  echo pair_share_min_pct = $&share
  echo pair_share_slice = $&sshare
else
  echo comparator_delay: $&nfail measures failed, $&nerr wrong decisions: no other figure printed
end
.endc
.end
