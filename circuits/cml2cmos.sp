* cml2cmos: cell 2's CML output (4.03 GHz, 0.3 V a side at vcc) to a CMOS clock (0/vdd) for
* cell 3 and the retimer. Supplies vdd (1.2 V) and vcc (the bias pin's device only).
*
* Each side is AC-coupled through cap_cmim into an inverter held at its own switching point by a
* feedback resistor, so the crossing of each side sits at that side's mean whatever the CML
* common mode, vdd or the corner: the duty cycle follows the input's, not a DC level. Weak
* cross-coupled inverters between the two first-stage outputs pull their crossings together
* (a differential correction of skew and duty). The p side drives the output inverter; the n
* side drives an equal dummy so that both first stages see the same load.
* out rises with in_p - in_n (cell 3 and the retimer clock on that edge). Path: two inverters.
* The coupling corner, 1/(2 pi Rf C / (1 + gain)), is about 60 MHz: far below the 500 MHz at
* which /31 repeats its pattern of 4-, 5- and 6-input-cycle clock periods.
*
* Bias: the ib pin's 50 uA sinks through a diode-connected npn13G2 with 2 kohm of emitter
* degeneration (pin about 0.9 V at the cold corner, <= 1.0 V); no tail needs it here.
* Junction areas: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) (one finger each).
* Devices: 12 sg13_lv MOS, 1 npn13G2, 3 rppd/rhigh, 2 cap_cmim.
.subckt cml2cmos in_p in_n out ib vdd vcc vss
* ---- bias pin: Nx=1 diode at 50 uA, 2 kohm rppd degeneration (100 mV)
xqb ib ib eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=0.5u l=3.6u
* ---- AC coupling: 8 x 8 um cap_cmim (about 96 fF), ten times the first stage's input
xc1 in_p ap cap_cmim w=8u l=8u
xc2 in_n an cap_cmim w=8u l=8u
* ---- first stages: 2/4 um at the switching point (about 60 uA standing current each at typ);
* the input's 0.3 Vpp gains to near full swing into the output stage's 7 um of gate
xm1 bp ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 bp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 bn an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 bn an vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* feedback 50 kohm rhigh (37 squares): holds each input at its inverter's switching point
xrf1 bp ap vss rhigh w=0.5u l=18u
xrf2 bn an vss rhigh w=0.5u l=18u
* ---- cross-coupled correction: 0.5/1 um, a quarter of the first stages, so it aligns the two
* crossings without latching against the input
xm5 bn bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 bn bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm7 bp bn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 bp bn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- output inverter 5/2.5 um, sized for cell 3's 15 um of clocked gates plus the retimer
* and 50 um of wire (about 35 fF) with edges near 30 ps at typ
xm9 out bp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm10 out bp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* dummy of the output inverter on the n side (equal load on bp and bn); output node dn
xm11 dn bn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm12 dn bn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* ---- estimated wire loads, about 0.1 fF/um of narrow Metal2
* inputs from cell 2: 30 um each
xw1 in_p vss cparasitic c=3f
xw2 in_n vss cparasitic c=3f
* coupled nodes and first-stage outputs: 10 um each
xw3 ap vss cparasitic c=1f
xw4 an vss cparasitic c=1f
xw5 bp vss cparasitic c=1f
xw6 bn vss cparasitic c=1f
* dummy output: 5 um; degeneration node 3 um
xw7 dn vss cparasitic c=0.5f
xw8 eb vss cparasitic c=0.3f
* output to cell 3 and the retimer: 50 um
xw9 out vss cparasitic c=5f
* bias pin: 10 um inside the block (the route is in bias.sp)
xw10 ib vss cparasitic c=1f
.ends cml2cmos
