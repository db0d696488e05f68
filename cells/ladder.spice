* ladder: the flash's reference ladder.
*
* 16 equal rppd units of 25 mV from refln (0.5 V) to reflp (0.9 V), plus one dummy unit at each
* end (both of its terminals on the end node, so it carries no current; it gives the end units
* the same neighbours as the inner ones when drawn). Unit i (1..16) runs from node n(i-1) to
* n(i), n0 = refln, n16 = reflp. Taps (the plan, section 4):
*   t_k at the top of unit 2k-1: t1 = 0.525 V, t2 = 0.575 V, ... t8 = 0.875 V
*   tc at the top of unit 8: 0.7 V, the comparators' input common mode, for OTA2's CMFB.
* Slice k compares (inp - inn) with t_k - t_(9-k) = (2k - 9) x 50 mV.
*
* Unit: rppd w = 4 um, l = 3.2 um: 225 ohm typical (245 ohm at the wcs corner), so the ladder
* carries about 110 uA and the worst tap's Thevenin resistance (7 x 9 / 16 units) is 0.89 kohm
* (0.97 kohm at wcs), within the 1 kohm of the plan. 12.8 um^2 a unit keeps the rppd sheet
* mismatch to about 0.4 % a unit, a tap error well under 1 mV.
* No tap decoupling: each slice's input TGs are open while it evaluates (see comp_slice), so a
* decision puts no kickback on the taps. When clkc falls and the TGs close again, each tap
* recharges the two input gates it feeds (about 30 fF each, kicked down by up to 0.3 V)
* through its 0.9 kohm and the TG: tau about (0.9 + 5) kohm x 30 fF = 0.2 ns, settled long
* before the next clkc (the plan allows tau <= 6 ns).
* Ladder current through the 50 ohm reference sources: 5.5 mV drop at each end, so on-die
* reflp - refln = 0.389 V and t8 - t1 = 340.6 mV at typical (tap_error_mv reports it; the
* comparators' thresholds follow the taps).
.subckt ladder vss reflp refln t1 t2 t3 t4 t5 t6 t7 t8 tc

* ---- dummy units (no current) ----
xrd0  refln refln vss rppd w=4u l=3.2u
xrd17 reflp reflp vss rppd w=4u l=3.2u

* ---- the 16 units, refln to reflp ----
xr1  refln t1  vss rppd w=4u l=3.2u
xr2  t1    n2  vss rppd w=4u l=3.2u
xr3  n2    t2  vss rppd w=4u l=3.2u
xr4  t2    n4  vss rppd w=4u l=3.2u
xr5  n4    t3  vss rppd w=4u l=3.2u
xr6  t3    n6  vss rppd w=4u l=3.2u
xr7  n6    t4  vss rppd w=4u l=3.2u
xr8  t4    tc  vss rppd w=4u l=3.2u
xr9  tc    t5  vss rppd w=4u l=3.2u
xr10 t5    n10 vss rppd w=4u l=3.2u
xr11 n10   t6  vss rppd w=4u l=3.2u
xr12 t6    n12 vss rppd w=4u l=3.2u
xr13 n12   t7  vss rppd w=4u l=3.2u
xr14 t7    n14 vss rppd w=4u l=3.2u
xr15 n14   t8  vss rppd w=4u l=3.2u
xr16 t8    reflp vss rppd w=4u l=3.2u
.ends ladder
