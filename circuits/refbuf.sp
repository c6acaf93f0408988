.subckt refbuf ref_in ref vdd vss
* input coupling, 0.49 pF for a corner near 45 MHz
xcc ref_in a cap_cmim w=18u l=18u
* 50 kohm feedback, holds a at the threshold
xrf a b vss rhigh w=0.5u l=16u

* inverter 1, self-biased, gain about 6
xn1 b a vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 b a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverter 2, same threshold as inverter 1 for the duty
xn2 c b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 c b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverter 3, 2x
xn3 d c vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3 d c vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* driver, 4x for 60 ps edges at slow into 20 fF
xn4 ref d vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp4 ref d vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* wire loads
* ref_in, 100 um from the pad
xw1 ref_in vss cparasitic c=10f
* internal nodes, 10 um each
xw2 a vss cparasitic c=1f
xw3 b vss cparasitic c=1f
xw4 c vss cparasitic c=1f
xw6 d vss cparasitic c=1f
* ref, 100 um to the pfd and div4
xw5 ref vss cparasitic c=10f
.ends refbuf
