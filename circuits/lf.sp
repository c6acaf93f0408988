.subckt lf vctrl vss
* zero resistor, 4.59 kohm in rppd as wide as the pump reference's
xr1 vctrl nz vss rppd w=1u l=17.6u

* c1, four 82 um squares of 10.1 pF
xc1a nz vss cap_cmim w=82u l=82u
xc1b nz vss cap_cmim w=82u l=82u
xc1c nz vss cap_cmim w=82u l=82u
xc1d nz vss cap_cmim w=82u l=82u

* c2, 2.70 pF
xc2 vctrl vss cap_cmim w=42.4u l=42.4u

* wire loads
xw1 vctrl vss cparasitic c=20f   $ 200 um from the pump to the vco varactor feed
xw2 nz vss cparasitic c=10f      $ 100 um across the c1 array
.ends lf
