* div_fbload: bench stand-in for what fb drives (the PFD's flip-flop clock input and the fb
* div4's): two small sg13_lv inverters, 1/0.5 um each, with 5 fF of wire.
* Junction areas: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).
.subckt div_fbload in vdd vss
xp1 o1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 o1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 o2 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 o2 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xw1 in vss cparasitic c=5f
xw2 o1 vss cparasitic c=1f
xw3 o2 vss cparasitic c=1f
.ends div_fbload
