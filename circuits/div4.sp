.subckt div4 clk q_i q_q vdd vss
* johnson ring of two static master-slave flip-flops, q_q one clk period behind q_i

* input filter
* 10 kohm into the clock gates. it removes the dip that the driver's own edge leaves on its
* output just before it rises, which would otherwise put 1.32 V across the input pmos at fast.
xr1 clk clk_rc vss rhigh w=0.5u l=3u

* clock phases
* clk_d goes through an always-on pass pair with about clk_n's delay. with one gate of skew a
* storage node floats between its two gates and the clock edge kicks it past the rails.
xm1 clk_n clk_rc vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xm2 clk_n clk_rc vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 clk_d vdd clk_rc vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xm4 clk_d vss clk_rc vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* flip-flop 1, d = not q_q
* minimum widths inside both flip-flops so that the wire loads outweigh the gate-drain
* overlaps. wider devices overshoot the rails by more than 60 mV at fast.
* master, open while clk is low
xm5 m1 clk_n s2f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm6 m1 clk_d s2f vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm7 m1b m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm8 m1b m1 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xm9 m1f m1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm10 m1f m1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm11 m1 clk_d m1f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm12 m1 clk_n m1f vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* slave, open while clk is high
xm13 s1 clk_d m1b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm14 s1 clk_n m1b vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output, 0.4/0.6 um for the logic's clock input
xm15 q_i s1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm16 q_i s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm17 s1f q_i vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm18 s1f q_i vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xm19 s1 clk_n s1f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm20 s1 clk_d s1f vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* flip-flop 2, d = q_i, sized as flip-flop 1
xm21 m2 clk_n q_i vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm22 m2 clk_d q_i vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm23 m2b m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm24 m2b m2 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xm25 m2f m2b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm26 m2f m2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm27 m2 clk_d m2f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm28 m2 clk_n m2f vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm29 s2 clk_d m2b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm30 s2 clk_n m2b vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm31 q_q s2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm32 q_q s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm33 s2f q_q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm34 s2f q_q vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xm35 s2 clk_n s2f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm36 s2 clk_d s2f vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
* input to the filter and the filter to the phase gates, 5 um each
xw1 clk vss cparasitic c=0.5f
xw2 clk_rc vss cparasitic c=0.5f
* clock phases to both flip-flops, 20 um each
xw3 clk_n vss cparasitic c=2f
xw4 clk_d vss cparasitic c=2f
* outputs, 15 um inside the cell
xw5 q_i vss cparasitic c=1.5f
xw6 q_q vss cparasitic c=1.5f
* flip-flop nodes, 5 um each
xw7 m1 vss cparasitic c=0.5f
xw8 m1b vss cparasitic c=0.5f
xw9 m1f vss cparasitic c=0.5f
xw10 s1 vss cparasitic c=0.5f
xw11 s1f vss cparasitic c=0.5f
xw12 m2 vss cparasitic c=0.5f
xw13 m2b vss cparasitic c=0.5f
xw14 m2f vss cparasitic c=0.5f
xw15 s2 vss cparasitic c=0.5f
xw16 s2f vss cparasitic c=0.5f
.ends div4
