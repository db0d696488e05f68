.subckt flash vdd vss clkc r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 inp inn
+ reflp refln tc d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8

xlad vss reflp refln t1 t2 t3 t4 t5 t6 t7 t8 tc ladder

* slice k: tp = t_k, tn = t_(9-k), trips at (2k - 9) x 50 mV
xs1 vdd vss clkc r1 rb1 inp inn t1 t8 d1 db1 comp_slice
xs2 vdd vss clkc r2 rb2 inp inn t2 t7 d2 db2 comp_slice
xs3 vdd vss clkc r3 rb3 inp inn t3 t6 d3 db3 comp_slice
xs4 vdd vss clkc r4 rb4 inp inn t4 t5 d4 db4 comp_slice
xs5 vdd vss clkc r5 rb5 inp inn t5 t4 d5 db5 comp_slice
xs6 vdd vss clkc r6 rb6 inp inn t6 t3 d6 db6 comp_slice
xs7 vdd vss clkc r7 rb7 inp inn t7 t2 d7 db7 comp_slice
xs8 vdd vss clkc r8 rb8 inp inn t8 t1 d8 db8 comp_slice
.ends flash
