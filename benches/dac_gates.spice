* decision-switch gates of both dacs on d / db; far sides on their references, no node floats
.subckt dgates d db refp refn vdd vss
xpp refp db refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn refn db refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnp refp d refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnn refn d refn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dgates
vdrefp drefp 0 1.0
vdrefn drefn 0 0.2
* DAC1 (125 fF units) and DAC2 (62.5 fF units): the same switches
xg11 d1 db1 drefp drefn vdd 0 dgates
xg12 d2 db2 drefp drefn vdd 0 dgates
xg13 d3 db3 drefp drefn vdd 0 dgates
xg14 d4 db4 drefp drefn vdd 0 dgates
xg15 d5 db5 drefp drefn vdd 0 dgates
xg16 d6 db6 drefp drefn vdd 0 dgates
xg17 d7 db7 drefp drefn vdd 0 dgates
xg18 d8 db8 drefp drefn vdd 0 dgates
xg21 d1 db1 drefp drefn vdd 0 dgates
xg22 d2 db2 drefp drefn vdd 0 dgates
xg23 d3 db3 drefp drefn vdd 0 dgates
xg24 d4 db4 drefp drefn vdd 0 dgates
xg25 d5 db5 drefp drefn vdd 0 dgates
xg26 d6 db6 drefp drefn vdd 0 dgates
xg27 d7 db7 drefp drefn vdd 0 dgates
xg28 d8 db8 drefp drefn vdd 0 dgates
* wire load, estimate: the d / db wires to both DACs (on d, also the DEM generator's logic input)
xcd1 d1 0 cparasitic c=10f
xcd2 d2 0 cparasitic c=10f
xcd3 d3 0 cparasitic c=10f
xcd4 d4 0 cparasitic c=10f
xcd5 d5 0 cparasitic c=10f
xcd6 d6 0 cparasitic c=10f
xcd7 d7 0 cparasitic c=10f
xcd8 d8 0 cparasitic c=10f
xcb1 db1 0 cparasitic c=10f
xcb2 db2 0 cparasitic c=10f
xcb3 db3 0 cparasitic c=10f
xcb4 db4 0 cparasitic c=10f
xcb5 db5 0 cparasitic c=10f
xcb6 db6 0 cparasitic c=10f
xcb7 db7 0 cparasitic c=10f
xcb8 db8 0 cparasitic c=10f
