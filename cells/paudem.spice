.subckt paudem vdd vss inp inn refp refn reflp refln vcm vcmi ibias1 ibias2
+ p1e p1eb p1 p1b p2 p2b p2e clkc
+ r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8
+ d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8
+ y1p y1n y2p y2n

* integrator 1: ci 4 pF for g1 = 1/4, y1 within 0.45 V
xint1 vdd vss ibias1 vcm vcm vcmi p1 p1b p1e p1eb p2 p2b p2e inp inn y1p y1n dac1p dac1n integrator
+ ci=4p n5=12 ccw=20u rzl=11u rxl=13.3u
* integrator 2: ci 0.5 pF for g2 = 2; output common mode on the centre tap
xint2 vdd vss ibias2 vcm tc vcmi p1 p1b p1e p1eb p2 p2b p2e y1p y1n y2p y2n dac2p dac2n integrator
+ ci=0.5p n5=14 ccw=15u rzl=16u rxl=0.5u   $ cc 338 fF, n5 14: 63 deg in p1 on the flash

* DAC1: 8 x 125 fF a side = Cs1, full scale refp - refn = 0.8 V
xdac1 vdd vss refp refn vcm p1 p1b p2 p2b d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8 dac1p dac1n dac cu=125f
* DAC2: 8 x 62.5 fF a side = Cs2 / 2, so f = 1/2
xdac2 vdd vss refp refn vcm p1 p1b p2 p2b d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8 dac2p dac2n dac cu=62.5f

* flash: slice k trips at y2 = (2k - 9) x 50 mV
xflash vdd vss clkc r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 y2p y2n reflp refln tc d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8 flash

* reference decoupling
xcrp1 refp vss cap_cmim w=40u l=40u   $ 4.8 pF a side: 0.24 ns behind 50 ohm
xcrp2 refp vss cap_cmim w=40u l=40u
xcrn1 refn vss cap_cmim w=40u l=40u
xcrn2 refn vss cap_cmim w=40u l=40u
* y1 route to integrator 2: wire load, estimate; removed when drawn
xcwy1p y1p vss cparasitic c=20f
xcwy1n y1n vss cparasitic c=20f
* y2 route to the flash, about 200 um of metal2: wire load, estimate; removed when drawn
xcwy2p y2p vss cparasitic c=20f
xcwy2n y2n vss cparasitic c=20f
.ends paudem
