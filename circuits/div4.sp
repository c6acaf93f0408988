.subckt div4 clk q_i q_q vdd vss
* twisted ring of two tspc flip-flops, q_q one clk period behind q_i
* there is no reset because every state of the pair is a state of the count. the outputs are
* dynamic while clk is low, so clk must run.

* flip-flop 1, d = q_q
* stage 1, minimum width
xm1 n11 q_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 x1 clk n11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 x1 q_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 2, 0.5 um pull-down so y1 falls before stage 3's glitch window closes
xm4 y1 clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 y1 x1 n12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 n12 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage 3, minimum width for two gate loads
xm7 q_i y1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8 q_i clk n13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm9 n13 y1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ring inversion, minimum width
xm10 qib q_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm11 qib q_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* flip-flop 2, d = qib, sized as flip-flop 1
xm12 n21 qib vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm13 x2 clk n21 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm14 x2 qib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm15 y2 clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm16 y2 x2 n22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm17 n22 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm18 q_q y2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm19 q_q clk n23 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm20 n23 y2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
* clock spine, 30 um
xw1 clk vss cparasitic c=3f
* outputs, 15 um inside the cell
xw2 q_i vss cparasitic c=1.5f
xw3 q_q vss cparasitic c=1.5f
* internal nodes, 5 um each
xw4 x1 vss cparasitic c=0.5f
xw5 y1 vss cparasitic c=0.5f
xw6 x2 vss cparasitic c=0.5f
xw7 y2 vss cparasitic c=0.5f
xw8 qib vss cparasitic c=0.5f
* stack nodes, 1 um each
xw9 n11 vss cparasitic c=0.1f
xw10 n12 vss cparasitic c=0.1f
xw11 n13 vss cparasitic c=0.1f
xw12 n21 vss cparasitic c=0.1f
xw13 n22 vss cparasitic c=0.1f
xw14 n23 vss cparasitic c=0.1f
.ends div4
