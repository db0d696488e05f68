* dem_cosim: the DEM generator (rtl/dem_gen.sv, compiled by Icarus to build/rtl/dem_gen.vvp) in a
* transistor run, through XSPICE d_cosim. Bench part: the logic itself is taken through the
* standard-cell flow separately; here it is co-simulated, and its outputs reach the comparator
* slices through kit standard-cell drivers, so the DEM gates see real edges.
*
* Ports: vdd vss; p2 (the logic's clk), rst_n (active low), d1..d8 (decisions) are analog inputs;
* r1..r8 and rb1..rb8 are analog outputs, each from its own sg13g2_buf_4; code0..code3 (code[3:0],
* the registered popcount of d, for observation only) are appended after rb8 and come straight
* from a bridge: nothing in the IP reads them.
*
* Timing: r steps when p2 falls (61 ns in the cycle) and must settle before
* clkc rises in the next cycle (8.0 ns into it). The bridges have 0.1 ns delays and edges set here
* (XSPICE defaults them to 1 ns); d_cosim's output delay is the routed block's, p2's fall to r at
* the slow corner with the 5 % derate (0.83 ns, dem_flow); then sg13g2_buf_4 into the slices.
*
* Bit order: d_cosim maps a Verilog vector most significant bit first, module ports in order:
* inputs clk, rst_n, d[8:1]; outputs r[8:1], code[3:0].
*
* $ROOT: signoff replaces it textually with the project's root before ngspice reads the deck;
* ngspice itself does not expand environment variables in a model's string parameters.

.subckt dem_cosim vdd vss p2 rst_n d1 d2 d3 d4 d5 d6 d7 d8
+ r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 code0 code1 code2 code3

* Analog to digital: one threshold at vdd/2 (no unknown band, so no x reaches the logic's clock).
ain [p2 rst_n d8 d7 d6 d5 d4 d3 d2 d1]
+ [dclk drst dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1] dem_adc
.model dem_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* The logic: Icarus through ngspice's ivlng shim, with the routed delay.
adem [dclk drst dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1]
+ [dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dc3 dc2 dc1 dc0] dem_vvp
.model dem_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dem_gen.vvp"] delay=0.83n

* Digital to analog: rail-to-rail ramps of 0.1 ns into the drivers' inputs. The complement is taken
* in the digital domain, so r and rb pass through equal drivers and cross together.
aout [dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 ~dr1 ~dr2 ~dr3 ~dr4 ~dr5 ~dr6 ~dr7 ~dr8]
+ [ar1 ar2 ar3 ar4 ar5 ar6 ar7 ar8 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8] dem_dac
acode [dc0 dc1 dc2 dc3] [code0 code1 code2 code3] dem_dac
.model dem_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.1n t_fall=0.1n

* Drivers: sg13g2_buf_4 (about 1 kohm out) puts an edge of about 0.1 ns into the 8 fF below.
xbr1 r1 ar1 vdd vss sg13g2_buf_4
xbr2 r2 ar2 vdd vss sg13g2_buf_4
xbr3 r3 ar3 vdd vss sg13g2_buf_4
xbr4 r4 ar4 vdd vss sg13g2_buf_4
xbr5 r5 ar5 vdd vss sg13g2_buf_4
xbr6 r6 ar6 vdd vss sg13g2_buf_4
xbr7 r7 ar7 vdd vss sg13g2_buf_4
xbr8 r8 ar8 vdd vss sg13g2_buf_4
xbrb1 rb1 arb1 vdd vss sg13g2_buf_4
xbrb2 rb2 arb2 vdd vss sg13g2_buf_4
xbrb3 rb3 arb3 vdd vss sg13g2_buf_4
xbrb4 rb4 arb4 vdd vss sg13g2_buf_4
xbrb5 rb5 arb5 vdd vss sg13g2_buf_4
xbrb6 rb6 arb6 vdd vss sg13g2_buf_4
xbrb7 rb7 arb7 vdd vss sg13g2_buf_4
xbrb8 rb8 arb8 vdd vss sg13g2_buf_4

* Load of each slice's DEM gates: 12 transmission gates, one device of each on r and one on rb,
* about 8 fF with the wire; load, estimate (it stands for the slices in benches without the flash;
* with the flash connected its own gates add to it, a margin on the settling).
xcr1 r1 vss cparasitic c=8f
xcr2 r2 vss cparasitic c=8f
xcr3 r3 vss cparasitic c=8f
xcr4 r4 vss cparasitic c=8f
xcr5 r5 vss cparasitic c=8f
xcr6 r6 vss cparasitic c=8f
xcr7 r7 vss cparasitic c=8f
xcr8 r8 vss cparasitic c=8f
xcrb1 rb1 vss cparasitic c=8f
xcrb2 rb2 vss cparasitic c=8f
xcrb3 rb3 vss cparasitic c=8f
xcrb4 rb4 vss cparasitic c=8f
xcrb5 rb5 vss cparasitic c=8f
xcrb6 rb6 vss cparasitic c=8f
xcrb7 rb7 vss cparasitic c=8f
xcrb8 rb8 vss cparasitic c=8f

.ends dem_cosim
