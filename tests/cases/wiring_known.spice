* flash, extracted by Magic
.subckt flash vdd vss clkc r1 r2 r3 r4 r5 r6 r7 r8 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 inp inn
X0 xs1_op xs1_on xs1_xp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u
Cw1 inp vss 100f
Cw2 t1 inp 5e-14
Cw3 inn vss 1.2e-13
Cw4 inn t8 40f
Cw5 inp inn 10f
Cw6 inp inp 99f
Cw10 r1 vss 40f
Cw11 rb1 vss 30f
Cw12 clkc rb1
+ 2f
Cw13 r2 vss 41f
Cw14 rb2 vss 30f
Cw15 clkc rb2
+ 4f
Cw16 r3 vss 45f
Cw17 rb3 vss 30f
Cw18 clkc rb3
+ 6f
Cw19 r4 vss 40f
Cw20 rb4 vss 30f
Cw21 clkc rb4
+ 8f
Cw22 r5 vss 40f
Cw23 rb5 vss 30f
Cw24 clkc rb5
+ 10f
Cw25 r6 vss 42f
Cw26 rb6 vss 31f
Cw27 clkc rb6
+ 12f
Cw28 r7 vss 40f
Cw29 rb7 vss 38f
Cw30 clkc rb7
+ 14f
Cw31 r8 vss 40f
Cw32 rb8 vss 30f
Cw33 clkc rb8
+ 16f
.ends flash
.subckt other inp inn
C1 inp inn 1p
.ends other
