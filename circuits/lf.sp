.subckt lf vctrl vss
* zero resistor, 3.10 kohm in rppd as wide as the pump reference's
xr1 vctrl nz vss rppd w=1u l=11.85u

* c1, three 94.4 um squares of 13.4 pF: zero at 1.28 MHz, below fc/2.7 at every corner
xc1a nz vss cap_cmim w=94.4u l=94.4u
xc1b nz vss cap_cmim w=94.4u l=94.4u
xc1c nz vss cap_cmim w=94.4u l=94.4u

* c2, 0.63 pF: with the varactor feeds' 0.37 pF behind 1 ns, phase margin above 62 deg over the
* corners (model bench on the extracted pump)
xc2 vctrl vss cap_cmim w=20.4u l=20.4u

* wire loads
xw1 vctrl vss cparasitic c=20f   $ 200 um from the pump to the vco varactor feed
xw2 nz vss cparasitic c=14f      $ 140 um across the c1 array
.ends lf
