PAUDEM modulator: whole top on transistors, DEM generator co-simulated, -6 dBFS 125 kHz sine

.include cells/integrator.spice
.include cells/flash.spice
.include cells/paudem.spice
.include benches/dem_cosim.spice

.param clocks=288
.param start=32
.param tclk=62.5n
.csparam clocks={clocks}
.csparam start={start}
.csparam tclk={tclk}
* -6 dBFS: 0.4 V differential peak; 125 kHz is 128 clocks a period
.param amp=0.4
.param fin=125k
* input and OTA1 common mode shift (make sweeps)
.param vcm_shift=0
* differential DC input added to the sine (agreement)
.param vdc=0

* ---- supplies and references: ramp from 0 together, no forced operating point ----
* 100 ns ramp: clears the latches' start-up at every corner
.param tramp=100n
vdd vdd_src 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_src vdd 0.1
vrefp refp_src 0 pwl(0 0 {tramp} 1.0)
rrefp refp_src refp 50
vrefn refn_src 0 pwl(0 0 {tramp} 0.2)
rrefn refn_src refn 50
vreflp reflp_src 0 pwl(0 0 {tramp} 0.9)
rreflp reflp_src reflp 50
vrefln refln_src 0 pwl(0 0 {tramp} 0.5)
rrefln refln_src refln 50
vvcm vcm_src 0 pwl(0 0 {tramp} {0.6 + vcm_shift})
rvcm vcm_src vcm 50
vvcmi vcmi_src 0 pwl(0 0 {tramp} 0.25)
rvcmi vcmi_src vcmi 50
* bias sinks, 10 uA each with 10 Mohm output impedance
ib1 ibias1 0 10u
rib1 ibias1 0 10meg
ib2 ibias2 0 10u
rib2 ibias2 0 10meg

* ---- input: differential sine about vcm behind 100 ohm a side ----
vinp inp_src vcm_src sin({vdc/2} {amp/2} {fin})
vinn inn_src vcm_src sin({-vdc/2} {-amp/2} {fin})
rinp inp_src inp 100
rinn inn_src inn 100

* ---- phases: one clock period, 0.2 ns edges behind a driver's 200 ohm ----
* they start once the supply is up; 50 % points from each clock's start:
* p1e 0.0 / 29.5, p1 0.3 / 29.8, clkc 8.0 / 29.8, p2 31.3 / 61.0, p2e 31.3 / 60.7 ns; clkc rises
* late enough for the held gates to settle after a DEM swap (r steps after p2 falls)
.param t0={4 * tclk}
.param tclkc=8.0n
.param tedge=0.2n
vp1e p1e_src 0 pulse(0 {vdd} {t0 - tedge/2} {tedge} {tedge} {29.5n - tedge} {tclk})
vp1 p1_src 0 pulse(0 {vdd} {t0 + 0.3n - tedge/2} {tedge} {tedge} {29.5n - tedge} {tclk})
vclkc clkc_src 0 pulse(0 {vdd} {t0 + tclkc - tedge/2} {tedge} {tedge} {29.8n - tclkc - tedge} {tclk})
vp2 p2_src 0 pulse(0 {vdd} {t0 + 31.3n - tedge/2} {tedge} {tedge} {29.7n - tedge} {tclk})
vp2e p2e_src 0 pulse(0 {vdd} {t0 + 31.3n - tedge/2} {tedge} {tedge} {29.4n - tedge} {tclk})
* complements: the supply less the phase
ep1eb p1eb_src 0 vdd_src p1e_src 1
ep1b p1b_src 0 vdd_src p1_src 1
ep2b p2b_src 0 vdd_src p2_src 1
rp1e p1e_src p1e 200
rp1eb p1eb_src p1eb 200
rp1 p1_src p1 200
rp1b p1b_src p1b 200
rclkc clkc_src clkc 200
rp2 p2_src p2 200
rp2b p2b_src p2b 200
rp2e p2e_src p2e 200

* ---- DEM generator: reset as an event once the supply is up (high, low, high: the asynchronous
*      reset acts on rst_n's fall), released before the first p2 ----
vrst rst_src 0 pwl(0 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 {t0 + 50n} 0 {t0 + 50.1n} {vdd})
xrstb rst_n rst_src vdd 0 sg13g2_buf_1
xdem vdd 0 p2 rst_n d1 d2 d3 d4 d5 d6 d7 d8 r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8
+ code0 code1 code2 code3 dem_cosim

* ---- the IP ----
xdut vdd 0 inp inn refp refn reflp refln vcm vcmi ibias1 ibias2
+ p1e p1eb p1 p1b p2 p2b p2e clkc
+ r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8
+ d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8
+ y1p y1n y2p y2n paudem

* ---- run settings ----
* decisions judged here are 10 % of full scale apart: the default reltol serves
* rshunt: 1 pS a node, for the supply ramp
.option reltol=1e-3 klu rshunt=1e12
.save v(p1e) v(p2) v(clkc) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(inp) v(inn)
.save v(refp) v(refn) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(y1p) v(y1n) v(y2p) v(y2n)
.save i(vdd) i(vrefp) i(vrefn) i(vreflp) i(vrefln) i(vvcm) i(vvcmi)
.save v(vdd_src) v(refp_src) v(refn_src) v(reflp_src) v(refln_src) v(vcm_src) v(vcmi_src)
.save v(p1e_src) v(p1eb_src) v(p1_src) v(p1b_src) v(clkc_src) v(p2_src) v(p2b_src) v(p2e_src)
.save i(vp1e) i(ep1eb) i(vp1) i(ep1b) i(vclkc) i(vp2) i(ep2b) i(vp2e)

.control
* the default truncation-error tolerance; XSPICE devices would lower it to 1
set xtrtol=7
let tstop = clocks * tclk + 5n
let tmeas = start * tclk + 1n
tran 0.25n $&tstop 0 2n uic
* power over the measured clocks: supply, references, common modes and the phases' switch load
* (the biases' 10 uA x 0.6 V each left out)
let pvdd = -v(vdd_src) * i(vdd)
let pref = -v(refp_src) * i(vrefp) - v(refn_src) * i(vrefn) - v(reflp_src) * i(vreflp) - v(refln_src) * i(vrefln)
let pcm = -v(vcm_src) * i(vvcm) - v(vcmi_src) * i(vvcmi)
let pph1 = -v(p1e_src) * i(vp1e) - v(p1eb_src) * i(ep1eb) - v(p1_src) * i(vp1) - v(p1b_src) * i(ep1b)
let pph2 = -v(clkc_src) * i(vclkc) - v(p2_src) * i(vp2) - v(p2b_src) * i(ep2b) - v(p2e_src) * i(vp2e)
let ptot = pvdd + pref + pcm + pph1 + pph2
meas tran p_avg avg ptot from=$&tmeas to=$&tstop
let power_mw = p_avg * 1000
echo "power_mw = $&power_mw"
* the DEM bits step: each r_k crosses vdd / 2 at least 16 times in the measured clocks, or its
* measure fails and the run is void
meas tran vdd_end find v(vdd_src) at=$&tstop
let vhalf = vdd_end / 2
let nbits = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran rstep when v(r$k)=$&vhalf cross=16 from=$&tmeas
  let nbits = nbits + (rstep gt tmeas)
  unlet rstep
end
echo "dem_bits_stepping = $&nbits"
* on-die refp - refn
meas tran refp_avg avg v(refp) from=$&tmeas to=$&tstop
meas tran refn_avg avg v(refn) from=$&tmeas to=$&tstop
let ref_span_v = refp_avg - refn_avg
echo "ref_span_v = $&ref_span_v"
* table for benches/tracking.py: codes, input, and y2 against p2 and clkc
linearize v(p1e) v(p2) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(inp) v(inn) v(clkc) v(y2p) v(y2n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata modulator.txt v(p1e) v(p2) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(inp) v(inn) v(clkc) v(y2p) v(y2n)
rusage all
.endc
.end
