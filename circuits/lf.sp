.subckt lf vctrl vss
* zero resistor, 4.11 kohm in rppd as wide as the pump reference's
xr1 vctrl nz vss rppd w=1u l=15.6u

* c1, three 82.8 um squares of 10.3 pF: zero at 1.25 MHz, fc/2.5 to fc/4.7 over the corners
xc1a nz vss cap_cmim w=82.8u l=82.8u
xc1b nz vss cap_cmim w=82.8u l=82.8u
xc1c nz vss cap_cmim w=82.8u l=82.8u

* c2, 0.70 pF: with the varactor feeds' 0.37 pF behind 1 ns, phase margin 59-66 deg over the
* corners (model bench on the extracted pump)
xc2 vctrl vss cap_cmim w=21.5u l=21.5u

* wire loads
xw1 vctrl vss cparasitic c=20f   $ 200 um from the pump to the vco varactor feed
xw2 nz vss cparasitic c=12f      $ 120 um across the c1 array
.ends lf
