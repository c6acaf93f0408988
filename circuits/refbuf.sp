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
xn3 d c vss vss sg13_lv_nmos w=1.55u l=0.13u ng=1 as=0.527p ad=0.527p ps=3.78u pd=3.78u
xp3 d c vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* driver: ref carries 6 fF more wire than fb, so it is 1.25x the retimer's output stage and
* ref's edge matches fb's at the PFD (44 ps at slow, where 10/5 um gave 51 ps)
xn4 ref d vss vss sg13_lv_nmos w=6.25u l=0.13u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u
xp4 ref d vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u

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
