.subckt lf vctrl vss
* zero resistor, 2.25 kohm in rppd as wide as the pump reference's
xr1 vctrl nz vss rppd w=1u l=8.5u

* c1, nine 82 um squares of 10.1 pF: zero near fc/3.2
xc1a nz vss cap_cmim w=82u l=82u
xc1b nz vss cap_cmim w=82u l=82u
xc1c nz vss cap_cmim w=82u l=82u
xc1d nz vss cap_cmim w=82u l=82u
xc1e nz vss cap_cmim w=82u l=82u
xc1f nz vss cap_cmim w=82u l=82u
xc1g nz vss cap_cmim w=82u l=82u
xc1h nz vss cap_cmim w=82u l=82u
xc1i nz vss cap_cmim w=82u l=82u

* c2, 5.5 pF: pole near 5 fc
xc2 vctrl vss cap_cmim w=60.5u l=60.5u

* wire loads
xw1 vctrl vss cparasitic c=20f   $ 200 um from the pump to the vco varactor feed
xw2 nz vss cparasitic c=25f      $ 250 um across the c1 array
.ends lf
