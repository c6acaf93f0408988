.subckt retime d clk fb vdd vss
* d is sampled on the clk edge after the one that moved it, which leaves cell 3's
* clock-to-output delay as the hold margin

* stage 1, x = not d while clk is low
* 3 um pmos, x must be fully up within one clock low at slow after d falls
xm3 a d vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4 x clk a vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm5 x d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 2, y precharged while clk is low
xm6 y clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* evaluate stack 2.5 um, y falls before the qb stack can pull qb far
xm7 y x n1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm8 n1 clk vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* holds n1 at vss while d is high (x low), because a floating n1 is kicked below vss when clk
* falls and xm7 would then see more than vdd; with x high, xm7 ties n1 to the precharged y
xm14 n1 d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 3, qb = not y while clk is high; 3 um to drive the output stage
xm9 qb y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm10 qb clk n2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm11 n2 y vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* fb's edge must match ref's, or the PFD's fb side runs slower than its ref side: fb carries
* 6 fF less wire than ref, so 7/3.5 um against refbuf's 12.5/6.25 um
xm12 fb qb vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xm13 fb qb vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* wire loads
* inputs from cell 3 and cml2cmos, 20 um each, clk 15 um more to the clocked gates
xw1 d vss cparasitic c=2f
xw2 clk vss cparasitic c=3.5f
* internal nodes, 5 um each
xw4 a vss cparasitic c=0.5f
xw5 x vss cparasitic c=0.5f
xw6 y vss cparasitic c=0.5f
xw7 n1 vss cparasitic c=0.5f
xw8 qb vss cparasitic c=0.5f
xw9 n2 vss cparasitic c=0.5f
* fb to the pfd and div4, 40 um
xw10 fb vss cparasitic c=4f
.ends retime
