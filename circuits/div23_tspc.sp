* div23_tspc: TSPC divide-by-2/3 cell with modulus extension (cells 3, 4 and 5 of the divider).
* Supply vdd (1.2 V), sg13_lv devices only, all L = 0.13 um (speed: cell 3 runs at 4.03 GHz
* and must toggle at >= 4.8 GHz at the slow corner).
*
* Logic (two positive-edge TSPC flip-flops, both clocked by clk):
*   Q+ = not Q or (M and p)        prescaler flip-flop; Q is the output (out)
*   M+ = modin and not Q           end-of-cycle flip-flop; M is the modulus output (modout)
* Without M the cell divides by 2 (Q high one clk period, low one). When the next cell's
* modout (modin) is high over one of this cell's output periods, M goes high for exactly one
* clk period at the edge where Q rises, and with p = 1 the following edge holds Q high one
* extra clk period: that output period is 3 clk periods. modin is sampled at the edge where Q
* rises, two clk periods after the edge that caused it, so the modulus return of the previous
* cell has two of its clock periods. The next cell is clocked by the rising edge of out.
*
* Ports: clk modin p_n out modout ext vdd vss
*   p_n  program input, ACTIVE LOW (0: divide by 3 once a cycle when modin is active).
*        Cells 3 and 4 take sel32 directly (p = 1 for /31); cell 5 takes vdd (p = 0).
*        Active low because the stage-1 gate below needs exactly that polarity, so sel32 needs
*        no inverter and the joining netlist (divchain) needs no device.
*   ext  added port for the modulus extension, active high: 1 = the cell is in the chain;
*        0 = modout is forced high, so the previous cell sees an always-active modin and becomes
*        the chain's last cell while this cell is out of the loop. Cells 3 and 4 take vdd; cell 5
*        takes sel32 (cell 5 off for /31). The modout gate is a NAND2 for it (a static gate).
*
* Transistor-level structure (positive-edge TSPC, Yuan-Svensson): stage 1 is a static gate with a
* clocked pmos at the output end of its pull-up (transparent while clk is low, can only fall while clk is high),
* stage 2 precharges while clk is low and evaluates while it is high, stage 3 is a clocked
* inverter that holds while clk is low. Stage 3 gives the value stage 1 had at the rising edge:
*   FF1: x1 = not(q and (mb or p_n))  ->  q   = Q+
*   FF2: x2 = not(modin and qb)       ->  mb  = not M+
* Junction areas: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) (one finger each).
* Toggle limit of cell 3 (schematic, benches/divider.py: cells 3-5 from a 25 ps-edge pulse
* through 50 ohm, both ratios): 4.38 GHz at slow (3.63 GHz before the qb, q pull-up and x2
* resizing), above the 4.03 GHz of use but short of the 4.8 GHz target (a fanout-of-4 delay
* here is about 109 ps at slow: 4.8 GHz is under two of them a period). At 4.5 GHz and slow,
* q's pull-down stack (clk, y1 in series) no longer pulls q below about 0.4 V within the
* clock's high half; widening it loads y1 and the clock and lowered the limit to 4.0 GHz.
* Devices: 32 sg13_lv MOS.
.subckt div23_tspc clk modin p_n out modout ext vdd vss
* ---- FF1 stage 1: x1 = not(q and (mb or p_n)); the clocked pmos sits next to x1, so that
* while clk is high the logic pull-up's internal node a1 cannot share its charge with x1
* (with the clocked pmos on top, a1 charged to vdd lifts x1 to about 0.5 V when q falls, and
* over the long clock phases of cells 4-5 stage 2 then discharges falsely)
* toggle path pmos 3 um: x1 must rise within the clock's low half at 4 GHz, slow corner
xm2 a1 q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* swallow branch pmos 2 um each (mb low and p_n low): once a cycle, a full period to settle
xm3 b1 mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 a1 p_n b1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clocked pmos 3 um, in series with either branch
xm1 x1 clk a1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* pull-down: q nmos 1.5 um in series with (mb || p_n) 1.5 um: two in series, both wide
xm5 x1 q n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm6 n1 mb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm7 n1 p_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ---- FF1 stage 2: y1 precharged while clk is low, y1 = not x1 while clk is high
* precharge pmos 1.5 um: half a period to precharge, light load (two gates)
xm8 y1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* evaluate stack 2 um each: y1 must fall fast, or stage 3 glitches q (and out) at the edge
xm9 y1 x1 n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 n2 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- FF1 stage 3: q = not y1 while clk is high, held while clk is low
* pull-up 3.5 um: q rises through one pmos into three gates and the (larger) qb inverter
xm11 q y1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
* pull-down stack 1.5 um each: q falls through two nmos in series
xm12 q clk n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm13 n3 y1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ---- FF2 stage 1: x2 = not(modin and qb)
* parallel pmos 2 um, then the clocked pmos 3 um next to x2 (as in FF1): x2 rises in the clock's
* low half after qb falls there (the path clk -> q -> qb -> x2 set the slow-corner limit)
xm15 a2 qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm16 a2 modin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm14 x2 clk a2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* pull-down stack 2 um each: qb settles after q, so this gate is on the clk -> q -> qb path
xm17 x2 qb n4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm18 n4 modin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- FF2 stage 2: evaluate stack 3 um: y2 must fall fast, both for the modulus return (F5)
* and to keep short the glitch that stage 3 puts on mb at each edge while y2 is still high
xm19 y2 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm20 y2 x2 n5 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm21 n5 clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* ---- FF2 stage 3: mb = not M+
* 3 um / 2.5 um: mb drives two gates in FF1 stage 1 and the modout NAND (9 um), in the
* modulus return (F5)
xm22 mb y2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm23 mb clk n6 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xm24 n6 y2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* ---- qb = not q: 3/2 um: qb gates FF2's stage 1 within the same clock half that q changes in
* (at 1/1 um it fell 77 ps after q at slow and FF2 sampled a stale qb); drives FF2 and the
* buffer
xm25 qb q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm26 qb q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- out = not qb: 2/1 um, drives the next cell's eight clocked gates (about 20 fF with wire):
* slow edges there cost little (the next cell runs at half the rate, and its modulus return
* to this cell has two clock periods), while every um here loads qb
xm27 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm28 out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- modout = not(mb and ext): drives the previous cell's modin (two gates), or from cell 3
* cmos2cml's switch and the retimer (about 20 fF with wire), inside the modulus return (F5).
* pmos(mb) 3 um for a fast rise; pmos(ext) 1 um (static); nmos 3 um each (two in series)
xm29 modout mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm30 modout ext vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm31 modout mb n7 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm32 n7 ext vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* ---- estimated wire loads, about 0.1 fF/um of narrow Metal2
* internal nodes inside the cell: 5 um each
xw1 a1 vss cparasitic c=0.5f
xw2 b1 vss cparasitic c=0.5f
xw3 n1 vss cparasitic c=0.5f
xw4 n2 vss cparasitic c=0.5f
xw5 n3 vss cparasitic c=0.5f
xw6 a2 vss cparasitic c=0.5f
xw7 n4 vss cparasitic c=0.5f
xw8 n5 vss cparasitic c=0.5f
xw9 n6 vss cparasitic c=0.5f
xw10 n7 vss cparasitic c=0.5f
* stage outputs: 10 um each
xw11 x1 vss cparasitic c=1f
xw12 y1 vss cparasitic c=1f
xw13 x2 vss cparasitic c=1f
xw14 y2 vss cparasitic c=1f
* q, qb, mb reach both flip-flops and the buffers: 20 um each
xw15 q vss cparasitic c=2f
xw16 qb vss cparasitic c=2f
xw17 mb vss cparasitic c=2f
* clock spine across both flip-flops: 30 um
xw18 clk vss cparasitic c=3f
* cell inputs and outputs: 20 um each to the neighbouring cells
xw19 modin vss cparasitic c=2f
xw20 out vss cparasitic c=2f
xw21 modout vss cparasitic c=2f
* static controls: 20 um each
xw22 p_n vss cparasitic c=2f
xw23 ext vss cparasitic c=2f
.ends div23_tspc
