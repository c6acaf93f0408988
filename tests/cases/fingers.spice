* two fingers of one device (the second flipped), a shorted dummy, a lone device and a capacitor
.subckt cell a b c vdd vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=5u as=0.7p ps=7u w=1u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X3 c g vdd vdd sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X4 a b vss rppd l=1u w=0.5u
Cw0 a b 1.5e-16
.ends cell
