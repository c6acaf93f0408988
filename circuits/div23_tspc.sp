.subckt div23_tspc clk modin p_n out modout ext vdd vss

* ff1 stage 1, x1 = not(q and (mb or p_n)), ratioed
* one clocked pmos against the nmos network, so x1 rises through a single device
xm1 x1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 3 um each holds x1 near 0.15 V against the pmos while the clock is low
xm5 x1 q n1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm6 n1 mb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm7 n1 p_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ff1 stage 2, y1 = not x1
xm8 y1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm9 y1 x1 n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 n2 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ff1 stage 3, q = not y1
xm11 q y1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xm12 q clk n3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm13 n3 y1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ff2 stage 1, x2 = not(modin and qb), ratioed like x1
xm14 x2 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm17 x2 qb n4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm18 n4 modin vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ff2 stage 2, evaluate stack 3 um
* y2 falls fast for a short glitch on mb
xm19 y2 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm20 y2 x2 n5 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm21 n5 clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ff2 stage 3, mb = not m
* pull-up 4.5 um, the modulus back to the cell before ends within two of its clock periods
xm22 mb y2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xm23 mb clk n6 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm24 n6 y2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* qb, 3/2 um to settle within q's clock half
xm25 qb q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm26 qb q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* out, 4/2 um, the next cell's clock
xm27 out qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm28 out qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* modout = not(mb and ext)
* nmos 4.5 um each, for the same reason as mb's pull-up
xm29 modout mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm30 modout ext vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm31 modout mb n7 vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xm32 n7 ext vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* wire loads
* internal nodes, 5 um each
xw3 n1 vss cparasitic c=0.5f
xw4 n2 vss cparasitic c=0.5f
xw5 n3 vss cparasitic c=0.5f
xw7 n4 vss cparasitic c=0.5f
xw8 n5 vss cparasitic c=0.5f
xw9 n6 vss cparasitic c=0.5f
xw10 n7 vss cparasitic c=0.5f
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
* static controls, 20 um each
xw22 p_n vss cparasitic c=2f
xw23 ext vss cparasitic c=2f
.ends div23_tspc
