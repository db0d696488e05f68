* model block run: eight comparator slices, each on its own y2, sharing one ladder
* (the flash's wiring: slice k compares y2 with t_k - t_(9-k)); driven as comparator_threshold

* ---- supplies and references ----
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
vrp  rps  0 0.9
rrp  rps  reflp 50
vrn  rns  0 0.5
rrn  rns  refln 50
xlad 0 reflp refln t1 t2 t3 t4 t5 t6 t7 t8 tc ladder
* load, estimate: OTA2's CMFB sampling caps on the centre tap
xclc tc 0 cparasitic c=100f

* ---- clkc through a kit buffer: reset at the operating point, an evaluation at 0.3 ns, the
*      modulator's 40.7 ns reset, the decision at about 44 ns ----
vck cks 0 pwl(0 0 0.2n 0 0.3n {vdd} 3.3n {vdd} 3.4n 0 44n 0 44.1n {vdd})
xbck clkc cks vdrv 0 sg13g2_buf_4

* ---- DEM bit, one source for all slices ----
vr rs 0 dc 0

* ---- slice k: y2 behind 1 kohm a side into OTA2's output load, its DEM drivers ----
.subckt model_slice vdd vdrv clkc rs tp tn d db
* y2 = inp - inn: first evaluation at y0, the decision at y1 (volts, set by alter)
vyp yp 0 pulse(0.7 0.7 35n 2n 2n 1u 2u)
vyn yn 0 pulse(0.7 0.7 35n 2n 2n 1u 2u)
ryp yp inp 1k
ryn yn inn 1k
* load, estimate: OTA2's output node
xclp inp 0 cparasitic c=300f
xcln inn 0 cparasitic c=300f
xbr r rs vdrv 0 sg13g2_buf_2
xir rb rs vdrv 0 sg13g2_inv_2
xs vdd 0 clkc r rb inp inn tp tn d db comp_slice
.ends model_slice
xm1 vdd vdrv clkc rs t1 t8 d1 db1 model_slice
xm2 vdd vdrv clkc rs t2 t7 d2 db2 model_slice
xm3 vdd vdrv clkc rs t3 t6 d3 db3 model_slice
xm4 vdd vdrv clkc rs t4 t5 d4 db4 model_slice
xm5 vdd vdrv clkc rs t5 t4 d5 db5 model_slice
xm6 vdd vdrv clkc rs t6 t3 d6 db6 model_slice
xm7 vdd vdrv clkc rs t7 t2 d7 db7 model_slice
xm8 vdd vdrv clkc rs t8 t1 d8 db8 model_slice

* ---- outputs: the decision switches of both DACs ----
.include benches/dac_gates.spice
