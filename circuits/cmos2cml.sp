.subckt cmos2cml mod_in sel32 mod_p mod_n p_p p_n ib vdd vcc vss
* mod_p and p_p rest at vcc, because cell 2's ecl inputs are single-ended

* bias reference, 50 uA
xqb ib ib eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=0.5u l=3.6u

* cascode base one vbe above vdd, from 10 kohm to vcc and a diode down to vdd
* em then rests at vdd, so the mod switch gets the whole of vdd while no mos terminal leaves
* 0..vdd
xrcs vcc vcas vss rppd w=0.5u l=19u
xqd vcas vcas vdd vss npn13G2 Nx=1
* 37 fF holds vcas
xcv vcas vss cap_cmim w=5u l=5u

* mod path, mod_in (cell 3's mb) low asserts
* a pmos on mod_in switches the common-base npn's emitter current
xqc1 mod_n vcas em vss npn13G2 Nx=1
* 3 kohm into the pmos gate takes out the 20 ps glitches that mb has at every clock edge
xrg mod_in pg vss rppd w=0.5u l=5.77u
* 8 um, mb reaches only about 0.2 V at slow
xmps ed pg em em sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* re 3.3 kohm, 0.2 mA
xre1 ed vss vss rppd w=0.5u l=6.3u
* 20 uA keeps the npn on while the pmos is off, so em stays near its on level
xrbl em vss vss rhigh w=0.5u l=16.5u
* 1.5 kohm loads, 0.3 V swing
xrl1 vcc mod_n vss rppd w=1u l=5.5u
xrl2 vcc mod_p vss rppd w=1u l=5.5u

* p path, p_n low for /31
* two inverters, so sel32 carries no dc load
xm3 selb sel32 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 selb sel32 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm5 seld selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 seld selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* re 8 kohm, 0.14 mA
xre2 seld ep vss rppd w=0.5u l=15u
xqc2 p_n vcas ep vss npn13G2 Nx=1
* 4 kohm loads, 0.55 V
xrl3 vcc p_n vss rppd w=0.5u l=7.4u
xrl4 vcc p_p vss rppd w=0.5u l=7.4u

* wire loads
* mod outputs to cell 2, 60 um each
xw1 mod_p vss cparasitic c=6f
xw2 mod_n vss cparasitic c=6f
* p outputs to cells 1 and 2, 100 um each
xw3 p_p vss cparasitic c=10f
xw4 p_n vss cparasitic c=10f
* inputs, 20 um each
xw5 mod_in vss cparasitic c=2f
xw6 sel32 vss cparasitic c=2f
* internal nodes, 5 um each
xw7 ed vss cparasitic c=0.5f
xw8 em vss cparasitic c=0.5f
xw9 selb vss cparasitic c=0.5f
xw10 seld vss cparasitic c=0.5f
xw11 ep vss cparasitic c=0.5f
xw16 pg vss cparasitic c=0.5f
* vcas 20 um, bias pin 10 um, degeneration node 3 um
xw12 vcas vss cparasitic c=2f
xw13 ib vss cparasitic c=1f
xw14 eb vss cparasitic c=0.3f
.ends cmos2cml
