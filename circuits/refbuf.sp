.subckt refbuf ref_in ref vdd vss
* input divider, 0.44 of the input swing reaches a so that a vdd square keeps a inside the rails
* the bottom plate of xcc faces ref_in, the driven side
xcc a ref_in cap_cmim w=17u l=17u
xcg a vss cap_cmim w=19u l=19u
* 20 kohm feedback, holds a at the threshold
xrf a b vss rhigh w=0.5u l=7.3u
* 60 kohm from c latches the output with no input. through the divider it is far too slow to
* skew the duty while the reference runs.
xrh a c vss rhigh w=0.5u l=22u

* inverter 1, 0.18 um for gain from the 0.13 Vpp that a sine leaves on a
xn1 b a vss vss sg13_lv_nmos w=1.4u l=0.18u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xp1 b a vdd vdd sg13_lv_pmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.48u pd=6.48u
* inverter 2, same threshold as inverter 1 for the duty
xn2 c b vss vss sg13_lv_nmos w=1.4u l=0.18u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xp2 c b vdd vdd sg13_lv_pmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.48u pd=6.48u
* inverter 3, a quarter of the driver with a weaker pmos. a stronger one bumps ref over
* 1.32 V at fast through the driver's gate-drain capacitance.
xn3 d c vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
xp3 d c vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* driver, 60 ps edges at slow into 25 fF
xn4 ref d vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp4 ref d vdd vdd sg13_lv_pmos w=10.0u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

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
