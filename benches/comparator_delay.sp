* comparator_delay: the flash's decision delay at 10 mV overdrive, every threshold, both DEM
* states; the held input gates' fall at clkc; regeneration at 1 mV
*
* The flash (cells/flash.spice, eight comp_slice and the ladder) driven as in the modulator:
* - y2 = inp - inn from a differential PWL source around the comparators' common mode
*   (0.7 V) behind 1 kohm a side, with 0.3 pF a side for OTA2's output node;
* - reflp / refln from 0.9 V / 0.5 V sources behind 50 ohm;
* - clkc from a pulse source through a kit sg13g2_buf_4, rising at about 2.0 ns of each
*   62.5 ns clock and falling at about 29.8 ns (the datasheet has clkc rise at 8.0 ns; the delay
*   from clkc does not depend on it, and r changes only twice in the run);
* - r_k / rb_k through a kit sg13g2_buf_2 / sg13g2_inv_2 for each slice from one source,
*   changing 1.5 ns before a clock period ends (after p2 falls);
* - each d_k and db_k loaded by the gates of both DACs' decision switches (one 2u/0.13u PMOS
*   and one 2u/0.13u NMOS a DAC, as in cells/dac.spice), plus a 10 fF wire estimate.
* Stimulus, one decision per clock, 42 clocks: for r = 0 and then r = 1, y2 starts at
* t1 - 100 mV (all slices 0), steps up through t_k + 10 mV (k = 1..8: slice k rises at 10 mV
* overdrive), then down through t_k - 10 mV (k = 8..1: slice k falls at 10 mV overdrive);
* then, at r = 1 (clocks 34..37) and again at r = 0 (38..41), t8 + 1 mV, t8 - 1 mV,
* t5 - 1 mV, t5 + 1 mV.
* t_k is slice k's threshold from the measured taps, t_k - t_(9-k) (ideal (2k - 9) x 50 mV):
* the ladder's error (about -9 mV at slice 8 from its 110 uA through the 50 ohm reference
* sources) is not the comparator's, and would otherwise eat most of the 10 mV.
* y2 moves during p2 (35 to 37 ns of the clock before), as OTA2's output does.
* Delay: clkc rising through vdd/2 to the SR output (after the output crossover) through
* vdd/2, the later of d_k and db_k. Prints:
*   delay_ns     the worst over the 8 slices, both directions, both DEM states (clocks 0..33)
*   worst_slice  the slice where it occurs
*   decision_errors  decisions (of the 34 x 8 at 10 mV or more) whose thermometer bit is
*                    wrong, read 25 ns after clkc; with any, or with a delay not found within
*                    its own clock, no other figure is printed
*   slice_power_uw   vdd power of the flash over the run, per slice (the ladder is on reflp)
*   gate_drop_mv     the largest fall of a held input gate (ga1, ga2, gb1, gb2 of all eight
*                    slices, all 42 clocks) from 1.8 ns into the clock (just before clkc
*                    rises) to its lowest between 2.0 and 29.5 ns (the evaluation);
*                    gate_drop_slice is its slice
*   regen_1mv_ns the worst over clocks 34..41 of clkc rising through vdd/2 to the latch's
*                outputs |op - on| reaching vdd/2 (slices 8 and 5 at 1 mV from their
*                measured taps; a systematic offset of the slice adds to or takes from the
*                1 mV)

.param cm=0.7
* threshold corrections (V): measured t_k - t_(9-k) less its ideal, set from the operating point
.param e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0

* ---- supplies and references ----
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vrp  rps  0 0.9
rrp  rps  reflp 50
vrn  rns  0 0.5
rrn  rns  refln 50

* ---- y2: differential source behind 1 kohm a side ----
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

* ---- clkc through a kit buffer ----
vck cks 0 pulse(0 {vdd} 1.9n 100p 100p 27.7n 62.5n)
xbck clkc cks vdrv 0 sg13g2_buf_4

* ---- DEM bits: r = 0 for clocks 0..16, r = 1 for clocks 17..37, r = 0 for clocks 38..41 ----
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

.control
* -- each slice's threshold from the measured taps (the ladder's own error is not the
*    comparator's): the y2 levels are moved onto it, then the circuit is rebuilt --
setplot const
let vh = 0
let ek = vector(9)
let e = 0
op
let vh = 0.5 * v(vdd)
let ek = vector(9)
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
save v(xflash.xs5.op) v(xflash.xs5.on) v(xflash.xs8.op) v(xflash.xs8.on)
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
* -- the thermometer bit of every decision, 25 ns after its clkc edge --
let nerr = 0
let nfail = 0
let c = 0
while c < ncyc
  * y2 of clock c, in mV, as in the PWL above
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
* -- delays at 10 mV overdrive: slice k rises at clock 17 s + k and falls at clock 17 s + 17 - k --
let worst = 0
let wslice = 0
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
    if vecmin(dd) < 0 | vecmax(dd) > 27e-9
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
* -- held gates: the largest fall of any slice's four input gates, from just before clkc rises
*    (1.8 ns into the clock) to their lowest in the evaluation (2.0 to 29.5 ns), any clock --
* held gates as plain vectors (the extracted array has flat names)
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
let gdrop = -1
let gslice = 0
let c = 0
while c < 42
  let tb = c * tper + 1.8e-9
  let te0 = c * tper + 2.0e-9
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
* -- regeneration at 1 mV: clkc rising through vdd/2 to the latch outputs |op - on| reaching
*    vdd/2; slice 8 (clocks 34, 35, 38, 39) and slice 5 (36, 37, 40, 41), 1 mV above and below
*    the measured taps, r = 1 then r = 0; the worst --
let dl5 = abs(v(xflash.xs5.op) - v(xflash.xs5.on))
let dl8 = abs(v(xflash.xs8.op) - v(xflash.xs8.on))
let regen = 0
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
  if tr <= 0 | tr > 27e-9
    let nfail = nfail + 1
    echo regeneration not measured within its clock: clock $&c slice $&k
  end
  echo regeneration at 1 mV: clock $&c slice $&k $&tr s
  if tr * 1e9 > regen
    let regen = tr * 1e9
  end
  let c = c + 1
end
let ivdd = -1
meas tran ivdd avg i(vdd) from=62.5n to=2625n
let pslice = -ivdd * vh * 2 / 8 * 1e6
echo decision_errors = $&nerr
if nfail = 0 & nerr = 0
  echo delay_ns = $&worst
  echo worst_slice = $&wslice
  echo slice_power_uw = $&pslice
  echo gate_drop_mv = $&gdrop
  echo gate_drop_slice = $&gslice
  echo regen_1mv_ns = $&regen
else
  echo comparator_delay: $&nfail delays not measured, $&nerr wrong decisions: no delay printed
end
.endc
.end
