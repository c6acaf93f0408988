* div4: TSPC divide-by-4 with quadrature outputs (a 2-bit Gray count). Supply vdd (1.2 V).
* Two positive-edge TSPC flip-flops (9 MOS each, inverting: Q = not D) in a twisted ring:
*   q_i <= not q_q      (flip-flop 1, D = q_q)
*   q_q <= q_i          (flip-flop 2, D = not q_i from the one inverter)
* so (q_i, q_q) steps 00 -> 10 -> 11 -> 01 -> 00 on rising clk edges: each output is clk/4 at
* 50% duty, and q_q lags q_i by one clk period, a quarter of the output period.
* Power-up: there is no reset. All four states of the pair are states of the count (a 2-bit
* twisted ring has no unused state), so whatever state the outputs power up in, the count is
* correct from the first clk edge; only the phase of q_i against clk (one of four) is unknown.
* The dynamic nodes (x*, y*) take their value from the first low and high halves of clk.
* Outputs are dynamic while clk is low (1 ns at 500 MHz); clk must run.
* Devices: 20 MOS (sg13_lv), L = 0.13 um throughout (speed at 500 MHz is not at issue; the
* minimum widths keep the clock load and power low).
* Junction areas: ng = 1, as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).
.subckt div4 clk q_i q_q vdd vss
* ---- flip-flop 1: D = q_q, Q = q_i
* stage 1 (clocked pmos latch): x1 = not D while clk is low; min width, it only drives stage 2
xm1 n11 q_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 x1 clk n11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 x1 q_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 2 (precharged): y1 high while clk is low, y1 = not x1 after the rising edge; the
* pull-down pair is 0.5 um so that y1 falls before stage 3's glitch window closes
xm4 y1 clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 y1 x1 n12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 n12 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage 3: q_i = not y1 while clk is high, held while clk is low; min width (load 2 gates)
xm7 q_i y1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8 q_i clk n13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm9 n13 y1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- the ring's inversion: qib = not q_i; min width, one flip-flop input to drive
xm10 qib q_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm11 qib q_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- flip-flop 2: D = qib, Q = q_q (same sizes as flip-flop 1)
xm12 n21 qib vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm13 x2 clk n21 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm14 x2 qib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm15 y2 clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm16 y2 x2 n22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm17 n22 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm18 q_q y2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm19 q_q clk n23 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm20 n23 y2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ---- estimated wire loads (about 0.1 fF/um, narrow Metal2)
* clock spine to both flip-flops: 30 um
xw1 clk vss cparasitic c=3f
* outputs: 15 um inside the cell (the route to the logic is the next block's)
xw2 q_i vss cparasitic c=1.5f
xw3 q_q vss cparasitic c=1.5f
* internal nodes: 5 um each
xw4 x1 vss cparasitic c=0.5f
xw5 y1 vss cparasitic c=0.5f
xw6 x2 vss cparasitic c=0.5f
xw7 y2 vss cparasitic c=0.5f
xw8 qib vss cparasitic c=0.5f
* stack nodes between series devices: 1 um each
xw9 n11 vss cparasitic c=0.1f
xw10 n12 vss cparasitic c=0.1f
xw11 n13 vss cparasitic c=0.1f
xw12 n21 vss cparasitic c=0.1f
xw13 n22 vss cparasitic c=0.1f
xw14 n23 vss cparasitic c=0.1f
.ends div4
