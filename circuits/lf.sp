* lf: passive second-order loop filter of newtxpll, from vctrl to vss.
* R (rppd) in series with C1 (cap_cmim) sets the zero near fc/3.2; C2 (cap_cmim) the pole
* near 5*fc, with fc ~2.8 MHz (architecture: 135 uA x 4.6 kohm x 0.9 GHz/V / 32).
* Values at typical (schematic, 27 C): R = 4.59 kohm, C1 = 40.4 pF, C2 = 2.70 pF;
* zero 1/(2 pi R C1) = 0.86 MHz, pole 1/(2 pi R C1 C2/(C1+C2)) = 13.7 MHz.
* R is rppd of width 1 um, the same width as R_ref in bias (r2a, r2b), so that Icp * R is a
* temperature-flat voltage times a ratio of like resistors.
* Internal node for .ic presets: nz (between R and C1); C2 sits on vctrl itself.
* Counts: no MOS, no npn; 1 rppd, 5 cap_cmim.

.subckt lf vctrl vss
* filter resistor: 17.6 um of 1 um rppd = 4.59 kohm at typical (260 ohm/sq plus heads)
xr1 vctrl nz vss rppd w=1u l=17.6u
* C1 = 4 x 10.1 pF (82 um squares of cmim, 1.5 fF/um^2): 40.4 pF
xc1a nz vss cap_cmim w=82u l=82u
xc1b nz vss cap_cmim w=82u l=82u
xc1c nz vss cap_cmim w=82u l=82u
xc1d nz vss cap_cmim w=82u l=82u
* C2 = 2.70 pF (42.4 um square)
xc2 vctrl vss cap_cmim w=42.4u l=42.4u
* estimated wire loads
xw1 vctrl vss cparasitic c=20f   $ 200 um from the pump to the vco varactor feed
xw2 nz vss cparasitic c=10f      $ 100 um across the C1 array
.ends lf
