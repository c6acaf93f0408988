.subckt cml2cmos in_p in_n out ib vdd vcc vss
* bias reference, 50 uA
xqb ib ib eb vss npn13G2 Nx=1
* 2 kohm at typ in rhigh against rppd at the tails and followers, so that their current rises
* at -40 C, where ib_c2c falls and the inverters need the full swing
xrb eb vss vss rhigh w=1u l=1.2u

* followers, keep the pair's collectors clear of saturation
xqf1 vcc in_p fp vss npn13G2 Nx=1
xqf2 vcc in_n fn vss npn13G2 Nx=1
xqf3 fp ib ef3 vss npn13G2 Nx=1
xrf3 ef3 vss vss rppd w=0.5u l=3.6u
xqf4 fn ib ef4 vss npn13G2 Nx=1
xrf4 ef4 vss vss rppd w=0.5u l=3.6u

* npn pair, 0.9-1.0 V at cn at every corner
* cmos gains too little at 4 GHz to take the 0.3 V cml swing directly
xq1 cn fp e vss npn13G2 Nx=1
xq2 vcc fn e vss npn13G2 Nx=1
* tail 1.5 mA at typ as two Nx=10 devices, for cn's time constant
xqt1 e ib et1 vss npn13G2 Nx=10
xrt1 et1 vss vss rppd w=7.5u l=3.6u
xqt2 e ib et2 vss npn13G2 Nx=10
xrt2 et2 vss vss rppd w=7.5u l=3.6u
* 0.76 kohm load on cn only
xrl2 vcc cn vss rppd w=1.5u l=4.2u

* ac coupling, 150 fF
xc1 cn a cap_cmim w=10u l=10u

* inverter 1, 9/4.5 um against 21 um of inverter 2
* With slow transistors at -40 C its devices barely conduct at the switching point, so b follows
* only when a swings well past both thresholds.
xm1 b a vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
xm2 b a vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
* 30 kohm from the output, three inversions round, holds a where clk4's duty is one half
* It settles within 6 ns of vdd rising and moves the edges after a swallow by about 20 ps.
xrfb out a vss rhigh w=0.5u l=11u

* inverter 2
xm3 c b vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm4 c b vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u

* output inverter, drives cell 3 and the retimer
* 32/16 um for 30 ps edges at slow, which cell 3 needs above 4.3 GHz
xm5 out c vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xm6 out c vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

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
xw13 et1 vss cparasitic c=0.3f
xw17 et2 vss cparasitic c=0.3f
* output to cell 3 and the retimer, 50 um
xw14 out vss cparasitic c=5f
* bias line, 10 um
xw15 ib vss cparasitic c=1f
.ends cml2cmos
