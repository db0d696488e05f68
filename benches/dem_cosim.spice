* dem_cosim: the DEM generator co-simulated through XSPICE d_cosim, with kit drivers on r and rb

.subckt dem_cosim vdd vss p2 rst_n d1 d2 d3 d4 d5 d6 d7 d8
+ r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 code0 code1 code2 code3

* analog to digital: one threshold, so no x reaches the clock
ain [p2 rst_n d8 d7 d6 d5 d4 d3 d2 d1]
+ [dclk drst dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1] dem_adc
.model dem_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* the logic, with its routed delay (p2's fall to r, slow corner, derated)
* ports msb first: clk, rst_n, d[8:1] in; r[8:1], code[3:0] out
* $ROOT: replaced by signoff before ngspice reads the deck
adem [dclk drst dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1]
+ [dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dc3 dc2 dc1 dc0] dem_vvp
.model dem_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dem_cosim.vvp"] delay=0.83n

* digital to analog: rb from the complement, through equal drivers
aout [dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 ~dr1 ~dr2 ~dr3 ~dr4 ~dr5 ~dr6 ~dr7 ~dr8]
+ [ar1 ar2 ar3 ar4 ar5 ar6 ar7 ar8 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8] dem_dac
acode [dc0 dc1 dc2 dc3] [code0 code1 code2 code3] dem_dac
.model dem_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.1n t_fall=0.1n

* drivers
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

.ends dem_cosim
