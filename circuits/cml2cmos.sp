.subckt cml2cmos in_p in_n out ib vdd vcc vss
* bias reference, 50 uA
xqb ib ib eb vss npn13G2 Nx=1
* 2 kohm, the degeneration unit
xrb eb vss vss rppd w=0.5u l=3.6u

* followers, keep the pair's collectors clear of saturation
xqf1 vcc in_p fp vss npn13G2 Nx=1
xqf2 vcc in_n fn vss npn13G2 Nx=1
xqf3 fp ib ef3 vss npn13G2 Nx=1
xrf3 ef3 vss vss rppd w=0.5u l=3.6u
xqf4 fn ib ef4 vss npn13G2 Nx=1
xrf4 ef4 vss vss rppd w=0.5u l=3.6u

* npn pair, 1.0 V at cn
* cmos gains too little at 4 GHz to take the 0.3 V cml swing directly
xq1 cn fp e vss npn13G2 Nx=1
xq2 vcc fn e vss npn13G2 Nx=1
* tail 0.5 mA, one Nx=10 device rather than m=10 units
xqt e ib et vss npn13G2 Nx=10
xrt et vss vss rppd w=5u l=3.6u
* 2 kohm load on cn only
xrl2 vcc cn vss rppd w=0.5u l=3.6u

* ac coupling, 96 fF
xc1 cn a cap_cmim w=8u l=8u

* inverter 1
xm1 b a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 b a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* a sits at the inverters' switching point, 0.245 vcc at every corner, from 150 and 49 kohm
* the divider hangs on vcc, which is up at the operating point, so a needs no settling when vdd
* rises. Its 3.8 ns with the coupling cap keeps the crossing still over the /31 pattern.
xrb1 vcc a vss rhigh w=0.5u l=55u
xrb2 a vss vss rhigh w=0.5u l=17.9u

* inverter 2
xm3 c b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 c b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output inverter, drives cell 3 and the retimer
xm5 out c vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm6 out c vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* wire loads
* inputs from cell 2, 30 um each
xw1 in_p vss cparasitic c=3f
xw2 in_n vss cparasitic c=3f
* internal nodes, 5 um each
xw3 fp vss cparasitic c=0.5f
xw4 fn vss cparasitic c=0.5f
xw5 e vss cparasitic c=0.5f
xw7 cn vss cparasitic c=0.5f
xw8 a vss cparasitic c=0.5f
xw9 b vss cparasitic c=1f
xw16 c vss cparasitic c=1f
* degeneration nodes, 3 um each
xw10 eb vss cparasitic c=0.3f
xw11 ef3 vss cparasitic c=0.3f
xw12 ef4 vss cparasitic c=0.3f
xw13 et vss cparasitic c=0.3f
* output to cell 3 and the retimer, 50 um
xw14 out vss cparasitic c=5f
* bias line, 10 um
xw15 ib vss cparasitic c=1f
.ends cml2cmos
