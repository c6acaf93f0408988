* retime: reclocks the divider chain's output with the 4 GHz CMOS clock and drives fb (0/vdd).
* Supply vdd (1.2 V), sg13_lv only.
*   d    the chain's output: cell 3's modout, high for one clk period once a division cycle
*   clk  the 4 GHz CMOS clock (cml2cmos out, the clock of cell 3)
*   fb   d, resampled: rises at the clk edge after the one that raised d (plus two gates)
* d changes a cell-3 clock-to-output delay after a rising clk edge: about half a clk period
* (130 ps at typ, more at slow, less at fast). The flip-flop samples it on the next rising
* edge of clk, so the hold margin is that delay and the setup margin the rest of the period.
* The rising edge of fb is the timing edge (the PFD and div4 use rising edges).
* Structure: positive-edge TSPC flip-flop (stage 3 gives not d) clocked by clk itself, and an
* output inverter sized for the PFD's two flip-flop clock inputs, one div4 and 40 um of wire.
* Junction areas: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) (one finger each).
* Devices: 11 sg13_lv MOS.
.subckt retime d clk fb vdd vss
* ---- stage 1: x = not d while clk is low; 1.5 um pmos pair in series, 1 um nmos
xm3 a d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm4 x clk a vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm5 x d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- stage 2: y precharged while clk is low, y = not x while clk is high; 1/1.5 um
xm6 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 y x n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm8 n1 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ---- stage 3: qb = not y while clk is high (qb = not d at the edge); 1.5/1.5 um
xm9 qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm10 qb clk n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm11 n2 y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ---- output fb = not qb: 3/1.5 um for about 15 fF (PFD, div4, wire) with 30 ps edges
xm12 fb qb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm13 fb qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ---- estimated wire loads, about 0.1 fF/um of narrow Metal2
* inputs from cell 3 and cml2cmos: 20 um each (clk also runs 15 um to the clocked gates)
xw1 d vss cparasitic c=2f
xw2 clk vss cparasitic c=3.5f
* internal nodes: 5 um
xw3 clk vss cparasitic c=1.5f
xw4 a vss cparasitic c=0.5f
xw5 x vss cparasitic c=0.5f
xw6 y vss cparasitic c=0.5f
xw7 n1 vss cparasitic c=0.5f
xw8 qb vss cparasitic c=0.5f
xw9 n2 vss cparasitic c=0.5f
* fb to the PFD and the fb div4: 40 um
xw10 fb vss cparasitic c=4f
.ends retime
