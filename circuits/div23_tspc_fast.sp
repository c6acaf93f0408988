.subckt div23_tspc_fast clk modin p_n out modout mb vdd vss
* cell 3: div23_tspc with wider devices for 4.5 GHz, and mb brought out for cmos2cml

* ff1 stage 1, x1 = not(q and (mb or p_n)), ratioed
xm1 x1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm5 x1 q n1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm6 n1 mb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm7 n1 p_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ff1 stage 2, y1 = not x1
* precharge 2.5 um, y1 must be back up within a 110 ps clock low at slow after a swallow
xm8 y1 clk vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm9 y1 x1 n2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm10 n2 clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ff1 stage 3, q = not y1
* pull-up 5 um, q drives the qb inverter and the x1 network
xm11 q y1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm12 q clk n3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm13 n3 y1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ff2 stage 1, x2 = not(modin and qb), ratioed
xm14 x2 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm17 x2 qb n4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm18 n4 modin vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ff2 stage 2
* precharge 4 um, a y2 short of vdd leaves mb half way and cell 2 without its modulus
* evaluate stack 4 um, y2 falls before the mb stack can pull mb far
xm19 y2 clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm20 y2 x2 n5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm21 n5 clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ff2 stage 3, mb = not m
* mb drives cmos2cml's switch directly, so its fall is the modulus return's cell 3 delay
xm22 mb y2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm23 mb clk n6 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm24 n6 y2 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* qb, 4/2.5 um
xm25 qb q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm26 qb q vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* out, 6/3 um, cell 4's clock, so that cell 4's modulus reaches this cell in time
xm27 out qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm28 out qb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* modout = not mb, for the retimer only
xm29 modout mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm31 modout mb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire loads
* internal nodes, 5 um each
xw3 n1 vss cparasitic c=0.5f
xw4 n2 vss cparasitic c=0.5f
xw5 n3 vss cparasitic c=0.5f
xw7 n4 vss cparasitic c=0.5f
xw8 n5 vss cparasitic c=0.5f
xw9 n6 vss cparasitic c=0.5f
* stage outputs, 10 um each
xw11 x1 vss cparasitic c=1f
xw12 y1 vss cparasitic c=1f
xw13 x2 vss cparasitic c=1f
xw14 y2 vss cparasitic c=1f
* q, qb and mb, 20 um each
xw15 q vss cparasitic c=2f
xw16 qb vss cparasitic c=2f
xw17 mb vss cparasitic c=2f
* clock spine, 30 um
xw18 clk vss cparasitic c=3f
* cell ports, 20 um each
xw19 modin vss cparasitic c=2f
xw20 out vss cparasitic c=2f
xw21 modout vss cparasitic c=2f
xw22 p_n vss cparasitic c=2f
.ends div23_tspc_fast
