.subckt ladder vss reflp refln t1 t2 t3 t4 t5 t6 t7 t8 tc

* end dummies, no current
xrd0  refln refln vss rppd w=4u l=3.2u   $ end units see inner neighbours
xrd17 reflp reflp vss rppd w=4u l=3.2u

* 16 units of 25 mV, refln to reflp; taps t1..t8, tc at 0.7 V
xr1  refln t1  vss rppd w=4u l=3.2u   $ 12.8 um2: 0.4 % a unit; 0.89 kohm worst tap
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
