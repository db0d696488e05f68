PAUDEM modulator: whole top on transistors, DEM generator co-simulated, -6 dBFS 125 kHz sine
*
* 32 start-up clocks, then 256 measured clocks (the plan, section 6). Every phase is made from one
* 16 MHz master clock through kit standard cells (benches/clockgen.spice); the DEM generator's RTL
* runs in Icarus through d_cosim and drives the slices' DEM gates through kit cells
* (benches/dem_cosim.spice). The input comes through a real source impedance, each reference from
* a source behind 50 ohm, each bias from a 10 uA sink with its output impedance.
* Prints power_mw and ref_span_v (on-die REFP - REFN, design review R5) and writes modulator.txt,
* from which benches/tracking.py prints track_error_pct and codes_seen.

.include cells/integrator.spice
.include cells/flash.spice
.include cells/paudem.spice
.include benches/clockgen.spice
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
* design review R6: a shift of the input and OTA1 common mode (make sweeps)
.param vcm_shift=0

* ---- supplies and references: all ramp up together from 0 in tramp, and the run starts from
* all nodes at 0 V (uic): the circuit's own start-up, with no operating point forced on it ----
.param tramp=200n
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
* each OTA's own 10 uA bias, drawn out of its pin by a sink with 10 Mohm output impedance
ib1 ibias1 0 10u
rib1 ibias1 0 10meg
ib2 ibias2 0 10u
rib2 ibias2 0 10meg

* ---- input: a differential sine about vcm behind 100 ohm a side ----
vinp inp_src vcm_src sin(0 {amp/2} {fin})
vinn inn_src vcm_src sin(0 {-amp/2} {fin})
rinp inp_src inp 100
rinn inn_src inn 100

* ---- clocks: one master clock, 16 MHz, through a kit buffer ----
vck ck_src 0 pulse(0 {vdd} 1n 0.1n 0.1n {tclk/2 - 0.1n} {tclk})
xckb ck ck_src vdd 0 sg13g2_buf_2
xclk vdd 0 ck p1e p1eb p1 p1b p2 p2b clkc clockgen
* phase loads not inside the top: none (the top's switches are the loads)

* ---- DEM generator: reset low until the supply is up (300 ns), through a kit buffer ----
vrst rst_src 0 pwl(0 0 300n 0 300.1n {vdd})
xrstb rst_n rst_src vdd 0 sg13g2_buf_1
xdem vdd 0 p2 rst_n d1 d2 d3 d4 d5 d6 d7 d8 r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8
+ code0 code1 code2 code3 dem_cosim

* ---- the IP ----
xdut vdd 0 inp inn refp refn reflp refln vcm vcmi ibias1 ibias2
+ p1e p1eb p1 p1b p2 p2b clkc
+ r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8
+ d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8
+ y1p y1n y2p y2n paudem
* the comparator outputs' load outside the top: the DEM generator's input bridges (in dem_cosim)

* Run time: about 1100 PSP devices, each accepted time point costs about 0.1 s of CPU. A relative
* tolerance of 1e-3 (the simulator's default; signoff's options tighten it to 1e-4 for the block
* benches) halves the time points, and a 2 ns largest step lets the solver stride through the
* settled parts of each phase. The decisions this bench judges are 10 % of full scale apart.
.option reltol=1e-3
.save v(p1e) v(p2) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(inp) v(inn)
.save v(refp) v(refn) v(r1) v(r8) v(y1p) v(y1n) v(y2p) v(y2n)
.save i(vdd) i(vrefp) i(vrefn) i(vreflp) i(vrefln) i(vvcm) i(vvcmi)
.save v(vdd_src) v(refp_src) v(refn_src) v(reflp_src) v(refln_src) v(vcm_src) v(vcmi_src)

.control
* Time-step control. XSPICE devices lower the truncation-error tolerance (trtol) of the whole
* circuit from its default of 7 to 1: 2.3 times the time points and twice the run time here.
* It is kept at the default 7. (At 20 the run took a quarter less time but stopped with
* "timestep too small" after 23 clocks at slow_cold.)
set xtrtol=7
let tstop = clocks * tclk + 5n
let tmeas = start * tclk + 1n
tran 0.25n $&tstop 0 2n uic
* power over the measured clocks: every source that feeds the IP (the biases' 10 uA x about 0.6 V
* each is left out: about 12 uW)
let pvdd = -v(vdd_src) * i(vdd)
let pref = -v(refp_src) * i(vrefp) - v(refn_src) * i(vrefn) - v(reflp_src) * i(vreflp) - v(refln_src) * i(vrefln)
let pcm = -v(vcm_src) * i(vvcm) - v(vcmi_src) * i(vvcmi)
let ptot = pvdd + pref + pcm
meas tran p_avg avg ptot from=$&tmeas to=$&tstop
let power_mw = p_avg * 1000
echo "power_mw = $&power_mw"
meas tran refp_avg avg v(refp) from=$&tmeas to=$&tstop
meas tran refn_avg avg v(refn) from=$&tmeas to=$&tstop
let ref_span_v = refp_avg - refn_avg
echo "ref_span_v = $&ref_span_v"
* the table for benches/tracking.py
linearize v(p1e) v(p2) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(inp) v(inn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata modulator.txt v(p1e) v(p2) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(inp) v(inn)
.endc
.end
