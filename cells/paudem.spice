* paudem: the whole modulator (level above the leaf cells; included by the decks)
*
* Second-order feedback loop of the plan, section 1: two delaying SC integrators (g1 = 1/4, g2 = 2),
* two 9-level capacitor DACs (DAC2 at half the unit, f = 1/2) and the 8-slice flash with its ladder.
* The DEM bits r1..r8 / rb1..rb8 and the clock phases come from outside (the DEM generator and the
* clock generator are not part of this analog top). Each OTA has its own 10 uA bias input
* (ibias1 for integrator 1, ibias2 for integrator 2): one bias port shared by two OTAs would give
* each about 5 uA and half its bandwidth.
*
* Ports: supplies; differential input; DAC references refp/refn; ladder references reflp/refln;
* vcm (0.6 V, input and OTA1 output common mode); vcmi (0.25 V, summing nodes); the two bias
* inputs; the phases with their complements; DEM bits; comparator outputs d (thermometer code) and
* db; y1p y1n y2p y2n brought out for probing only.
.subckt paudem vdd vss inp inn refp refn reflp refln vcm vcmi ibias1 ibias2
+ p1e p1eb p1 p1b p2 p2b clkc
+ r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8
+ d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8
+ y1p y1n y2p y2n

* integrator 1 (OTA sizes as its bench ota_loop has them): Ci 4 pF gives g1 = Cs/Ci = 1/4 (design review R7: y1 at 0.45 V at full scale)
xint1 vdd vss ibias1 vcm vcm vcmi p1 p1b p1e p1eb p2 p2b inp inn y1p y1n dac1p dac1n integrator
+ ci=4p n5=12 ccw=20u rzl=11u rxl=13.3u
* integrator 2: Ci 0.5 pF gives g2 = 2; its output common mode follows the ladder's centre tap
* (design review R3, R6), so the comparators' input common mode tracks their thresholds
xint2 vdd vss ibias2 vcm tc vcmi p1 p1b p1e p1eb p2 p2b y1p y1n y2p y2n dac2p dac2n integrator
+ ci=0.5p n5=12 ccw=13u rzl=16u rxl=0.5u

* DAC1: 8 x 125 fF a side = Cs1, full scale refp - refn = 0.8 V
xdac1 vdd vss refp refn vcm p1 p1b p2 p2b d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8 dac1p dac1n dac cu=125f
* DAC2: 8 x 62.5 fF a side = Cs2 / 2, so f = 1/2
xdac2 vdd vss refp refn vcm p1 p1b p2 p2b d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8 dac2p dac2n dac cu=62.5f

* flash: slice k trips at y2 = (2k - 9) x 50 mV
xflash vdd vss clkc r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 y2p y2n reflp refln tc d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8 flash

* On-die decoupling of the DAC references: 2 x 2.4 pF a side (40 um x 40 um cap_cmim each) holds
* refp and refn while the DAC units switch at p2's edge; the bench's 50 ohm then refills them
* within the phase (tau = 50 ohm x 4.8 pF = 0.24 ns).
xcrp1 refp vss cap_cmim w=40u l=40u
xcrp2 refp vss cap_cmim w=40u l=40u
xcrn1 refn vss cap_cmim w=40u l=40u
xcrn2 refn vss cap_cmim w=40u l=40u
* wire loads, estimate; removed when drawn: the y2 route to the flash (about 200 um of Metal2)
xcwy2p y2p vss cparasitic c=20f
xcwy2n y2n vss cparasitic c=20f
.ends paudem
