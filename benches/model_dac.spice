* model block run: both DACs (cells/dac.spice) on the top's references, each unit's capacitance
* by AC, and on-die refp - refn while they switch

* ---- supplies, references behind 50 ohm with the top's decoupling ----
vdd vdd 0 {vdd}
vrefp refp_src 0 1.0 ac 0
rrefp refp_src refp 50
vrefn refn_src 0 0.2
rrefn refn_src refn 50
* decoupling as in the top: 4.8 pF a reference
xcrp1 refp 0 cap_cmim w=40u l=40u
xcrp2 refp 0 cap_cmim w=40u l=40u
xcrn1 refn 0 cap_cmim w=40u l=40u
xcrn2 refn 0 cap_cmim w=40u l=40u
vvcm vcm 0 0.6
* top plates held at the summing nodes' level, 0.25 V
vt1p t1p 0 0.25
vt1n t1n 0 0.25
vt2p t2p 0 0.25
vt2n t2n 0 0.25

* ---- phases (set by alter: static for AC, pulses for the switching run) ----
vp1 p1 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 29.5n 62.5n)
vp1b p1b 0 pulse({vdd} 0 0.1n 0.2n 0.2n 29.5n 62.5n)
vp2 p2 0 pulse(0 {vdd} 31.1n 0.2n 0.2n 29.5n 62.5n)
vp2b p2b 0 pulse({vdd} 0 31.1n 0.2n 0.2n 29.5n 62.5n)
vp2e p2e 0 pulse(0 {vdd} 31.1n 0.2n 0.2n 29.2n 62.5n)

* ---- decisions: d_k and its complement (set by alter) ----
.subckt model_bit vdd d db
vd d 0 dc 0
ed db 0 vdd d 1
.ends model_bit
xb1 vdd d1 db1 model_bit
xb2 vdd d2 db2 model_bit
xb3 vdd d3 db3 model_bit
xb4 vdd d4 db4 model_bit
xb5 vdd d5 db5 model_bit
xb6 vdd d6 db6 model_bit
xb7 vdd d7 db7 model_bit
xb8 vdd d8 db8 model_bit

xdac1 vdd 0 refp refn vcm p1 p1b p2 p2b d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8
+ t1p t1n dac cu=125f
xdac2 vdd 0 refp refn vcm p1 p1b p2 p2b d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8
+ t2p t2n dac cu=62.5f

* ---- the integrators' capacitors: cores of both integrators, static at p2, the summing
*      nodes and outputs on sources (an AC on vicm gives cs, on the outputs ci) ----
.include cells/integrator.spice
vvcmi vcmi 0 0.25
vvicm vicm 0 0.6 ac 0
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vs1p s1p 0 0.25
vs1n s1n 0 0.25
vo1p o1p 0 0.6 ac 0
vo1n o1n 0 0.6 ac 0
xi1 vdd 0 vicm vcmi p1 p1b p1e p1eb p2 p2b p2e vicm vicm o1p o1n i1p i1n s1p s1n integrator_core
+ ci=4p
vs2p s2p 0 0.25
vs2n s2n 0 0.25
vo2p o2p 0 0.7 ac 0
vo2n o2n 0 0.7 ac 0
xi2 vdd 0 vicm vcmi p1 p1b p1e p1eb p2 p2b p2e vicm vicm o2p o2n i2p i2n s2p s2n integrator_core
+ ci=0.5p
