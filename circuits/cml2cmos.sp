* cml2cmos: cell 2's CML output (4.03 GHz, 0.3 V a side at vcc) to a CMOS clock (0/vdd) for
* cell 3 and the retimer. Supplies vcc (2.5 V, the npn gain stage) and vdd (1.2 V, three
* inverters).
*
* An npn13G2 differential pair behind emitter followers turns the 0.3 V CML swing into 1.0 V
* at one collector (CMOS inverters gain little at 4 GHz here: a fanout-of-4 delay is about
* 80 ps at typ and 110 ps at slow). The collector cn is AC-coupled through cap_cmim into an
* inverter held at its switching point by a feedback resistor, so the crossing sits at the
* collector's mean whatever vcc, vdd or the corner. Two more inverters of the same ratio
* drive the load. out rises with in_p - in_n (cell 3 and the retimer clock on that edge;
* divchain feeds cell 2's out_n to in_p).
* Known limit (schematic runs): the AC coupling moves the crossing with the pattern's mean.
* In /32 the input is a 50% square; in /31 cell 2's output has periods of 2 and 3 input
* cycles, and clk4's shortest low phase is 92 ps at typ where cell 2's is 129 ps (the return
* loop's window and cell 3 tolerate that at typ and fast). The coupling node settles in about
* 5 ns (96 fF, 50 kohm) after vdd comes up. A DC-coupled shift (two emitter followers into
* the inverters) was tried and dropped: its 0.6 V swing at the first inverter, centred by
* Vbe drops, left that inverter's output mostly high or mostly low at 4 GHz for a 0.1 V
* shift of the centre (schematic, typ and slow).
* Timing (benches/divider.py stand-in drive, 25 ps edges, settled): in -> out 150 ps at typ,
* 180 ps at slow, 122 ps at fast; duty 52.8%, 54.8%, 51.9%.
*
* Bias: the ib pin's 50 uA sinks through a diode-connected npn13G2 with 2 kohm of emitter
* degeneration (pin about 0.9 V at the cold corner, <= 1.0 V). Tails run 50 uA an emitter with
* 2 kohm / Nx (one rppd Nx units wide): followers 50 uA each, the pair 0.5 mA. Swing 0.5 mA x
* 2 kohm.
* Current from vcc 0.6 mA (1.5 mW); vdd about 0.2 mA standing plus the load's switching.
* Junction areas: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um) (one finger each).
* Devices: 6 sg13_lv MOS, 8 npn13G2, 5 rppd, 1 rhigh, 1 cap_cmim.
.subckt cml2cmos in_p in_n out ib vdd vcc vss
* ---- bias reference: Nx=1 diode at 50 uA, 2 kohm rppd (the unit of every degeneration here)
xqb ib ib eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=0.5u l=3.6u
* ---- emitter followers, Nx=1 at 50 uA (Nx=1 tails, 2 kohm): the pair's bases one Vbe below
* the CML levels, so its collectors can swing 1.0 V without a forward-biased base-collector
xqf1 vcc in_p fp vss npn13G2 Nx=1
xqf2 vcc in_n fn vss npn13G2 Nx=1
xqf3 fp ib ef3 vss npn13G2 Nx=1
xrf3 ef3 vss vss rppd w=0.5u l=3.6u
xqf4 fn ib ef4 vss npn13G2 Nx=1
xrf4 ef4 vss vss rppd w=0.5u l=3.6u
* ---- pair Nx=1 each at 0.5 mA; tail Nx=10, 2 kohm / 10 (one rppd ten units wide; with m = 10
* on the unit, this block alone printed the VBIC self-heating NaN warning at its operating point)
xq1 cn fp e vss npn13G2 Nx=1
xq2 vcc fn e vss npn13G2 Nx=1
xqt e ib et vss npn13G2 Nx=10
xrt et vss vss rppd w=5u l=3.6u
* load 2 kohm rppd on cn only: 1.0 V at 0.5 mA, 20-30 ps into about 10-15 fF (the other
* collector goes to vcc: the pair only steers the tail)
xrl2 vcc cn vss rppd w=0.5u l=3.6u
* ---- AC coupling from cn (the inverse of in_p - in_n; three inverters follow): 8 x 8 um
* cap_cmim (about 96 fF), ten times the first inverter's input
xc1 cn a cap_cmim w=8u l=8u
* ---- inverter 1: 4/2 um at its switching point (about 0.15 mA standing at typ); cn's 1 V
* swing arrives at a about 0.9x (96 fF against its few fF)
xm1 b a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 b a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* feedback 50 kohm rhigh (37 squares): holds the input at the inverter's switching point
xrf b a vss rhigh w=0.5u l=18u
* ---- inverter 2, 6/3 um, and the output inverter, 16/8 um (the same ratio), sized for cell
* 3's 18 um of clocked gates, the retimer's 4.5 um and 50 um of wire (about 40 fF). Fanouts
* about 2, 2.7 and 1.5: with inverter 1 driving a 12/6 um output inverter directly, clk4 reached
* only 1.0 V of 1.14 V at the slow corner
xm3 c b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm4 c b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm5 out c vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm6 out c vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* ---- estimated wire loads, about 0.1 fF/um of narrow Metal2
* inputs from cell 2: 30 um each
xw1 in_p vss cparasitic c=3f
xw2 in_n vss cparasitic c=3f
* internal nodes: 5 um each
xw3 fp vss cparasitic c=0.5f
xw4 fn vss cparasitic c=0.5f
xw5 e vss cparasitic c=0.5f
xw7 cn vss cparasitic c=0.5f
xw8 a vss cparasitic c=0.5f
xw9 b vss cparasitic c=1f
xw16 c vss cparasitic c=1f
* degeneration nodes: 3 um each
xw10 eb vss cparasitic c=0.3f
xw11 ef3 vss cparasitic c=0.3f
xw12 ef4 vss cparasitic c=0.3f
xw13 et vss cparasitic c=0.3f
* output to cell 3 and the retimer: 50 um
xw14 out vss cparasitic c=5f
* bias line inside the block: 10 um
xw15 ib vss cparasitic c=1f
.ends cml2cmos
