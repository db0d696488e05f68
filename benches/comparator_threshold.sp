PAUDEM flash: trip points of slices 8 and 4 in both DEM states, against the taps

.param cm=0.7

* ---- supplies and references ----
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vrp  rps  0 0.9
rrp  rps  reflp 50
vrn  rns  0 0.5
rrn  rns  refln 50

* ---- y2: differential source behind 1 kohm a side (values set by alter) ----
vyp yps 0 dc 0.7
vyn yns 0 dc 0.7
ryp yps inp 1k
ryn yns inn 1k
* load, estimate: OTA2's output node (Ci2 plate, CMFB caps, drains)
xclp inp 0 cparasitic c=300f
* load, estimate: OTA2's output node (Ci2 plate, CMFB caps, drains)
xcln inn 0 cparasitic c=300f
* load, estimate: OTA2's CMFB sampling caps on the centre tap
xclc tc 0 cparasitic c=100f

* ---- clkc through a kit buffer: an evaluation at 0.3 ns, the modulator's 40.7 ns reset (29.8 ns
*      to 8.0 ns of the next clock), the decision at about 44 ns ----
vck cks 0 pwl(0 0 0.2n 0 0.3n {vdd} 3.3n {vdd} 3.4n 0 44n 0 44.1n {vdd})
xbck clkc cks vdrv 0 sg13g2_buf_4

* ---- DEM bits through kit cells, one DC source (set by alter) ----
vr rs 0 dc 0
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
save v(vdd) v(xflash.t1) v(xflash.t4) v(xflash.t5) v(xflash.t8) v(xflash.xs8.op) v(xflash.xs8.on) v(xflash.xs4.op) v(xflash.xs4.on)
* every vector that outlives an analysis lives in the const plot, declared here
setplot const
let vdd0 = 0
let t81 = 0
let t45 = 0
let trip = vector(6)
let nbad = 0
let ncase = 0
let sl = 0
let rsg = 0
let rv = 0
let vcm = 0
let guess = 0
let wid = 0
let ya = 0
let yb = 0
let yc = 0
let fa = 0
let fb = 0
let fc = 0
let yev = 0
let fev = 0
let sgn = 0
let nexp = 0
let it = 0
let done = 0
let ndec = 0
let vp = 0
let vn = 0
let i = 0
let tx = 0
let slope = 0
* -- measured taps at the operating point --
op
let vdd0 = v(vdd)
let t81 = (v(xflash.t8) - v(xflash.t1)) * 1e3
let t45 = (v(xflash.t4) - v(xflash.t5)) * 1e3
destroy all
* -- six searches, regula falsi (Illinois): two tries at the guess -+6 mV (widened x3, at most 3
*    times, until their signs differ), then tries placed by the latch value, until one is within
*    0.02 mV of zero along the bracket's slope or the bracket is under 0.05 mV (at most 10);
*    guesses: the tap pair, the first state's mirror about it, the first result less 25 mV --
*    0: slice 8 r 0   1: slice 8 r 1   2: slice 4 r 0   3: slice 4 r 1
*    4: slice 8 r 0, cm + 25 mV        5: slice 8 r 1, cm + 25 mV
while ncase < 6
  let sl = 8
  let guess = t81
  if ncase = 1
    let guess = 2 * t81 - trip[0]
  end
  if ncase = 2 | ncase = 3
    let sl = 4
    let guess = t45
  end
  if ncase = 3
    let guess = 2 * t45 - trip[2]
  end
  if ncase = 4
    let guess = trip[0] - 25
  end
  if ncase = 5
    let guess = trip[4] + trip[1] - trip[0]
  end
  let wid = 6
  let rv = 0
  let rsg = 1
  if ncase = 1 | ncase = 3 | ncase = 5
    let rv = vdd0
    let rsg = -1
  end
  let vcm = 0.7
  if ncase >= 4
    let vcm = 0.725
  end
  alter vr dc = $&rv
  * -- bracket: evaluate guess -+ wid, widen (x3, at most 3 times) until the signs differ --
  let ya = guess - wid
  let yb = guess + wid
  let nexp = 0
  let it = 0
  let done = 0
  while done = 0
    * one decision at y2 = yev (mV): fev, the latch's differential (on - op, sign-corrected for
    * r) when its common mode falls to 0.6 vdd, nearly proportional to y2 less the trip point
    let yev = ya
    if it = 1
      let yev = yb
    end
    let vp = vcm + yev / 2000
    let vn = vcm - yev / 2000
    alter vyp dc = $&vp
    alter vyn dc = $&vn
    tran 2n 47n
    let ndec = ndec + 1
    if sl = 8
      let dl = (v(xflash.xs8.on) - v(xflash.xs8.op)) * rsg
      let cml = (v(xflash.xs8.on) + v(xflash.xs8.op)) / 2
    else
      let dl = (v(xflash.xs4.on) - v(xflash.xs4.op)) * rsg
      let cml = (v(xflash.xs4.on) + v(xflash.xs4.op)) / 2
    end
    let sgn = 1
    if dl[length(dl) - 1] < 0
      let sgn = -1
    end
    let fev = dl[length(dl) - 1]
    let i = 1
    while i < length(cml)
      if cml[i] < 0.6 * vdd0 & time[i - 1] > 44e-9
        let tx = (0.6 * vdd0 - cml[i - 1]) / (cml[i] - cml[i - 1])
        let fev = dl[i - 1] + tx * (dl[i] - dl[i - 1])
        let i = length(cml)
      end
      let i = i + 1
    end
    if fev * sgn <= 0
      let fev = sgn * 1e-6
    end
    destroy all
    if it = 0
      let fa = fev
      let it = 1
    else
      let fb = fev
      if fa * fb < 0
        let done = 1
      else
        let nexp = nexp + 1
        if nexp > 3
          let done = 2
        else
          let wid = wid * 3
          let ya = guess - wid
          let yb = guess + wid
          let it = 0
        end
      end
    end
  end
  * -- regula falsi, Illinois variant; the bracket's slope (V of latch differential per mV)
  *    turns the last value into a distance from the trip point --
  let slope = abs((fb - fa) / (yb - ya))
  let it = 0
  while done = 1 & it < 10
    let yc = yb - fb * (yb - ya) / (fb - fa)
    let vp = vcm + yc / 2000
    let vn = vcm - yc / 2000
    alter vyp dc = $&vp
    alter vyn dc = $&vn
    tran 2n 47n
    let ndec = ndec + 1
    if sl = 8
      let dl = (v(xflash.xs8.on) - v(xflash.xs8.op)) * rsg
      let cml = (v(xflash.xs8.on) + v(xflash.xs8.op)) / 2
    else
      let dl = (v(xflash.xs4.on) - v(xflash.xs4.op)) * rsg
      let cml = (v(xflash.xs4.on) + v(xflash.xs4.op)) / 2
    end
    let sgn = 1
    if dl[length(dl) - 1] < 0
      let sgn = -1
    end
    let fc = dl[length(dl) - 1]
    let i = 1
    while i < length(cml)
      if cml[i] < 0.6 * vdd0 & time[i - 1] > 44e-9
        let tx = (0.6 * vdd0 - cml[i - 1]) / (cml[i] - cml[i - 1])
        let fc = dl[i - 1] + tx * (dl[i] - dl[i - 1])
        let i = length(cml)
      end
      let i = i + 1
    end
    if fc * sgn <= 0
      let fc = sgn * 1e-6
    end
    destroy all
    if fc * fb < 0
      let ya = yb
      let fa = fb
    else
      let fa = fa / 2
    end
    let yb = yc
    let fb = fc
    let it = it + 1
    if abs(yb - ya) < 0.05 | abs(fc) < 0.02 * slope
      let done = 3
    end
  end
  if done < 3
    let nbad = nbad + 1
    echo search $&ncase: no trip point found (state $&done)
  end
  * the last try, corrected by its own value along the bracket's slope
  let yc = yb - fb / slope
  let trip[ncase] = yc
  echo search $&ncase slice $&sl r $&rv cm $&vcm: trip $&yc mV after $&it steps
  let ncase = ncase + 1
end
* residual_mv: mean of slice 8's two trip points less the measured t8 - t1; offset_mv: half
* their difference (r = 0 less r = 1); tap_error_mv: t8 - t1 less 350 mV; s4_*: slice 4 against
* t4 - t5 (ideal -50 mV); cm_shift_mv: the shift of slice 8's mean trip point with y2's common
* mode 25 mV up
let residual = (trip[0] + trip[1]) / 2 - t81
let offset = (trip[0] - trip[1]) / 2
let taperr = t81 - 350
let s4res = (trip[2] + trip[3]) / 2 - t45
let s4off = (trip[2] - trip[3]) / 2
let s4tap = t45 + 50
let cmshift = (trip[4] + trip[5]) / 2 - (trip[0] + trip[1]) / 2
if nbad = 0
  echo residual_mv = $&residual
  echo offset_mv = $&offset
  echo tap_error_mv = $&taperr
  echo s4_residual_mv = $&s4res
  echo s4_offset_mv = $&s4off
  echo s4_tap_error_mv = $&s4tap
  echo cm_shift_mv = $&cmshift
  echo decisions = $&ndec
else
  echo comparator_threshold: $&nbad searches failed, no figure printed
end
.endc
.end
