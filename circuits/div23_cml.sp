* div23_cml: emitter-coupled CML divide-by-2/3 cell (cells 1 and 2 of the divider). Supply vcc
* (2.5 V), npn13G2 only. Cell 1 takes the tank (16.1 GHz at most, DC at vcc, 0.4-0.6 V a side),
* cell 2 takes cell 1's output (8.05 GHz).
*
* Logic (two master-slave flip-flops, rising edge of clk_p - clk_n):
*   Q+ = not Q or M                 prescaler flip-flop; Q is the output (out)
*   M+ = modin and not Q and p      end-of-cycle flip-flop; M is the modulus output (modout)
* p gates M itself: with p = 0 the cell divides by 2 and sends no modulus pulse back. That is
* enough here because p is 1 (/31) or 0 (/32) for both CML cells at once, and a cell with p = 0
* needs no modulus pulse from the next cell. modin is sampled at the edges where Q rises.
* Cell 1's modin comes from cell 2's modout, one CML latch after cell 1's output edge. Cell 3
* (through cml2cmos) clocks on the edge where cell 2's Q FALLS (divchain takes out_n as the
* clock), one input period before a sampling edge: the return loop through cml2cmos, cell 3
* and cmos2cml must bring modin between one and three cell-2 input periods after that edge
* (124-372 ps at 8.05 GHz), not within two (F5; about 250 ps at typ, schematic).
* The gates sit in the masters' data stages as ECL OR/NOR inputs against a reference vref at
* half the swing below vcc (no third stacked level: 2.375 V leaves room for two):
*   master Q: inputs out_n, modout_p vs vref -> mqp = not Q or M   (the OR side)
*   master M: inputs modin_n, out_p, p_n -> mmp = not(modin_n or Q or p_n) (the NOR side)
* The next cell is clocked by the rising edge of out_p - out_n. modin_p and p_p are not needed
* by the single-ended ECL inputs; they carry only their wire load.
*
* Bias: ib (100 uA from the bias block) sinks through a diode-connected npn13G2 with 1 kohm of
* emitter degeneration (pin about 0.9 V at the cold corner, <= 1.0 V). Every tail runs the same
* 100 uA an emitter with its degeneration divided by its emitter count (rppd m = Nx), so each
* tail current is a ratio of like devices. Latch tails 0.6 mA (Nx=6), follower tails 0.5 mA
* (Nx=5), vref 0.1 mA (Nx=1). Swing: 0.6 mA x 500 ohm = 0.3 V a side. A tail's degeneration is
* one rppd Nx times as wide as the unit (the resistance of Nx units in parallel, one device).
* Current from vcc about 3.5 mA (8.8 mW at 2.5 V) plus the 100 uA pin.
* Devices: 37 npn13G2, 0 MOS, 20 rppd, 1 cap_cmim.
.subckt div23_cml clk_p clk_n modin_p modin_n p_p p_n out_p out_n modout_p modout_n ib vcc vss
* ---- bias reference: Nx=1 diode at 100 uA, 1 kohm (100 mV) degeneration
xqb ib ib eb vss npn13G2 Nx=1
* 1 kohm rppd, the unit of every degeneration below
xrb eb vss vss rppd w=0.5u l=1.674u
* ---- input emitter followers: Nx=1 at 0.5 mA (low input capacitance on the tank)
xqf1 vcc clk_p fp vss npn13G2 Nx=1
xqf2 vcc clk_n fn vss npn13G2 Nx=1
* follower tails: Nx=5, 1 kohm / 5 (one rppd five units wide: 0.5 mA)
xqf3 fp ib fpe vss npn13G2 Nx=5
xrf3 fpe vss vss rppd w=2.5u l=1.674u
xqf4 fn ib fne vss npn13G2 Nx=5
xrf4 fne vss vss rppd w=2.5u l=1.674u
* attenuator, 100 ohm in series a side and 400 ohm across: about 0.55x, so the tank's 0.5 V a
* side reaches the clock pairs as about 0.28 V a side and their base-collector junctions stay
* below about 0.45 V forward at the peaks; cell 2 still gets about 0.17 V a side
xra1 fp ckp vss rppd w=2u l=0.5u
xra2 fn ckn vss rppd w=2u l=0.5u
xra3 ckp ckn vss rppd w=1u l=1.27u
* ---- reference for the ECL inputs: vref = vcc - 0.1 mA x 1.5 kohm = vcc - 0.15 V (half swing)
xqv vref ib ve vss npn13G2 Nx=1
xrv ve vss vss rppd w=0.5u l=1.674u
* 1.5 kohm rppd, three of the 500 ohm loads in series in layout: tracks the load resistors
xrvl vcc vref vss rppd w=1u l=5.5u
* 5 x 5 um cap_cmim (about 37 fF) holds vref against the inputs' base-current steps
xcv vref vcc cap_cmim w=5u l=5u
* ---- master Q (transparent while clk is low): mqp = qn or mp
* loads 500 ohm rppd: 0.3 V at 0.6 mA
xrl1 vcc mqp vss rppd w=1u l=1.654u
xrl2 vcc mqn vss rppd w=1u l=1.654u
* data stage: Nx=1 inputs (0.6 mA peak, below the fT peak; small load on qn and mp)
xq1 mqn out_n mqd vss npn13G2 Nx=1
xq2 mqn modout_p mqd vss npn13G2 Nx=1
xq3 mqp vref mqd vss npn13G2 Nx=1
* regenerative pair Nx=1
xq4 mqn mqp mqr vss npn13G2 Nx=1
xq5 mqp mqn mqr vss npn13G2 Nx=1
* clock pair Nx=1: ckn high (clk low) -> track
xq6 mqd ckn mqt vss npn13G2 Nx=1
xq7 mqr ckp mqt vss npn13G2 Nx=1
* tail 0.6 mA: Nx=6, 1 kohm / 6 (one rppd six units wide)
xq8 mqt ib mqe vss npn13G2 Nx=6
xr8 mqe vss vss rppd w=3u l=1.674u
* ---- slave Q (transparent while clk is high): Q = mqp
xrl3 vcc out_p vss rppd w=1u l=1.654u
xrl4 vcc out_n vss rppd w=1u l=1.654u
xq9 out_n mqp sqd vss npn13G2 Nx=1
xq10 out_p mqn sqd vss npn13G2 Nx=1
xq11 out_n out_p sqr vss npn13G2 Nx=1
xq12 out_p out_n sqr vss npn13G2 Nx=1
xq13 sqd ckp sqt vss npn13G2 Nx=1
xq14 sqr ckn sqt vss npn13G2 Nx=1
xq15 sqt ib sqe vss npn13G2 Nx=6
xr15 sqe vss vss rppd w=3u l=1.674u
* ---- master M (transparent while clk is low): mmp = not(modin_n or qp or p_n)
xrl5 vcc mmp vss rppd w=1u l=1.654u
xrl6 vcc mmn vss rppd w=1u l=1.654u
xq16 mmp modin_n mmd vss npn13G2 Nx=1
xq17 mmp out_p mmd vss npn13G2 Nx=1
xq18 mmp p_n mmd vss npn13G2 Nx=1
xq19 mmn vref mmd vss npn13G2 Nx=1
xq20 mmn mmp mmr vss npn13G2 Nx=1
xq21 mmp mmn mmr vss npn13G2 Nx=1
xq22 mmd ckn mmt vss npn13G2 Nx=1
xq23 mmr ckp mmt vss npn13G2 Nx=1
xq24 mmt ib mme vss npn13G2 Nx=6
xr24 mme vss vss rppd w=3u l=1.674u
* ---- slave M (transparent while clk is high): M = mmp
xrl7 vcc modout_p vss rppd w=1u l=1.654u
xrl8 vcc modout_n vss rppd w=1u l=1.654u
xq25 modout_n mmp smd vss npn13G2 Nx=1
xq26 modout_p mmn smd vss npn13G2 Nx=1
xq27 modout_n modout_p smr vss npn13G2 Nx=1
xq28 modout_p modout_n smr vss npn13G2 Nx=1
xq29 smd ckp smt vss npn13G2 Nx=1
xq30 smr ckn smt vss npn13G2 Nx=1
xq31 smt ib sme vss npn13G2 Nx=6
xr31 sme vss vss rppd w=3u l=1.674u
* ---- estimated wire loads, about 0.1 fF/um of narrow Metal2
* latch collector nodes: 15 um each (loads, regen pair, the next latch's inputs)
xw1 mqp vss cparasitic c=1.5f
xw2 mqn vss cparasitic c=1.5f
xw5 mmp vss cparasitic c=1.5f
xw6 mmn vss cparasitic c=1.5f
* emitter and tail nodes inside each latch: 5 um each
xw9 mqd vss cparasitic c=0.5f
xw10 mqr vss cparasitic c=0.5f
xw11 mqt vss cparasitic c=0.5f
xw12 sqd vss cparasitic c=0.5f
xw13 sqr vss cparasitic c=0.5f
xw14 sqt vss cparasitic c=0.5f
xw15 mmd vss cparasitic c=0.5f
xw16 mmr vss cparasitic c=0.5f
xw17 mmt vss cparasitic c=0.5f
xw18 smd vss cparasitic c=0.5f
xw19 smr vss cparasitic c=0.5f
xw20 smt vss cparasitic c=0.5f
* clock lines to the four clock pairs: 30 um each
xw21 ckp vss cparasitic c=3f
xw22 ckn vss cparasitic c=3f
* follower outputs: 5 um each
xw23 fp vss cparasitic c=0.5f
xw24 fn vss cparasitic c=0.5f
* reference and bias lines across the cell: 40 um each
xw25 vref vss cparasitic c=4f
xw26 ib vss cparasitic c=4f
* ports: inputs and outputs 20 um each to the neighbouring block
xw27 clk_p vss cparasitic c=2f
xw28 clk_n vss cparasitic c=2f
xw29 modin_p vss cparasitic c=2f
xw30 modin_n vss cparasitic c=2f
xw31 p_p vss cparasitic c=2f
xw32 p_n vss cparasitic c=2f
xw33 out_p vss cparasitic c=2f
xw34 out_n vss cparasitic c=2f
xw35 modout_p vss cparasitic c=2f
xw36 modout_n vss cparasitic c=2f
* degeneration nodes: 3 um each
xw37 eb vss cparasitic c=0.3f
xw38 fpe vss cparasitic c=0.3f
xw39 fne vss cparasitic c=0.3f
xw40 ve vss cparasitic c=0.3f
xw41 mqe vss cparasitic c=0.3f
xw42 sqe vss cparasitic c=0.3f
xw43 mme vss cparasitic c=0.3f
xw44 sme vss cparasitic c=0.3f
.ends div23_cml
