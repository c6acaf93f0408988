.subckt vco vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc vss

* tail mirror, 200 uA in and 1.2 mA out
* reference with 268 ohm degeneration, pin 0.91 V at fast
xqr ib_vco ib_vco er vss npn13G2 Nx=1
xrr er vss vss rppd w=2u l=1.8u
* 40 MHz base filter against reference noise
xrf ib_vco bt vss rppd w=0.5u l=3.6u
xcf bt vss cap_cmim w=36u l=36u
* tail, six emitters at the reference's density
xqt et bt ets vss npn13G2 Nx=6
xrt ets vss vss rppd w=12u l=2u

* cross-coupled pair, two emitters each for 1.2 mA peaks
xq1 tank_p b1 et vss npn13G2 Nx=2
xq2 tank_n b2 et vss npn13G2 Nx=2
* base coupling, 81 fF passes 0.8 of the swing
xcc1 tank_n b1 cap_cmim w=7.3u l=7.3u
xcc2 tank_p b2 cap_cmim w=7.3u l=7.3u
* base feeds, 5.2 kohm
xrb1 b1 vb vss rppd w=0.5u l=10u
xrb2 b2 vb vss rppd w=0.5u l=10u
* vb at 0.62 vcc, keeps the pair out of saturation
xrv1 vcc vb vss rppd w=0.5u l=36.8u
xrv2 vb vss vss rppd w=0.5u l=60u
* vb decoupling, 1 pF
xcv vb vss cap_cmim w=26u l=26u

* threshold-tracking ladder, taps 0.81 to 1.24 V at typ
* the foot section is rhigh on purpose. its negative tempco lowers the taps about 0.3 mV/K
* faster than the threshold, which cancels the tank's own drift over temperature.
xrl4 vcc t4 vss rppd w=0.5u l=84u
xrl3 t4 t3 vss rppd w=0.5u l=9.3u
xrl2 t3 t2 vss rppd w=0.5u l=9.3u
xrl1 t2 t1 vss rppd w=0.5u l=9.3u
xrl0 t1 ft vss rhigh w=0.5u l=4u
* diode at the varactors' length, near weak inversion
xmd ft ft vss vss sg13_lv_nmos w=7u l=0.2u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
* tap filters, 10 pF each. 1 pF let the ladder's noise reach the varactor gates as fm, two
* thirds of the phase noise at 1 MHz
xct4 t4 vss cap_cmim w=82u l=82u
xct3 t3 vss cap_cmim w=82u l=82u
xct2 t2 vss cap_cmim w=82u l=82u
xct1 t1 vss cap_cmim w=82u l=82u

* varactor, four sub-varactors on the taps
* l=0.2u for a q above 20 at 16 GHz, wider toward t4 where the transition is shallower
* sub-varactor 1
xmvp1 vp1 t1 vp1 vss sg13_lv_nmos w=2.96u l=0.2u ng=2 as=1.006p ad=0.5624p ps=7.28u pd=3.72u
xmvn1 vn1 t1 vn1 vss sg13_lv_nmos w=2.96u l=0.2u ng=2 as=1.006p ad=0.5624p ps=7.28u pd=3.72u
* sub-varactor 2
xmvp2 vp2 t2 vp2 vss sg13_lv_nmos w=3.7u l=0.2u ng=2 as=1.258p ad=0.703p ps=8.76u pd=4.46u
xmvn2 vn2 t2 vn2 vss sg13_lv_nmos w=3.7u l=0.2u ng=2 as=1.258p ad=0.703p ps=8.76u pd=4.46u
* sub-varactor 3
xmvp3 vp3 t3 vp3 vss sg13_lv_nmos w=4.44u l=0.2u ng=2 as=1.51p ad=0.8436p ps=10.24u pd=5.2u
xmvn3 vn3 t3 vn3 vss sg13_lv_nmos w=4.44u l=0.2u ng=2 as=1.51p ad=0.8436p ps=10.24u pd=5.2u
* sub-varactor 4
xmvp4 vp4 t4 vp4 vss sg13_lv_nmos w=5.18u l=0.2u ng=2 as=1.761p ad=0.9842p ps=11.72u pd=5.94u
xmvn4 vn4 t4 vn4 vss sg13_lv_nmos w=5.18u l=0.2u ng=2 as=1.761p ad=0.9842p ps=11.72u pd=5.94u
* coupling caps, 3x each sub-varactor, keep the gates within 1.32 V
xcvp1 tank_p vp1 cap_cmim w=4.04u l=4.04u
xcvn1 tank_n vn1 cap_cmim w=4.04u l=4.04u
xcvp2 tank_p vp2 cap_cmim w=4.52u l=4.52u
xcvn2 tank_n vn2 cap_cmim w=4.52u l=4.52u
xcvp3 tank_p vp3 cap_cmim w=4.95u l=4.95u
xcvn3 tank_n vn3 cap_cmim w=4.95u l=4.95u
xcvp4 tank_p vp4 cap_cmim w=5.35u l=5.35u
xcvn4 tank_n vn4 cap_cmim w=5.35u l=5.35u
* vctrl feeds, 19 kohm
xrvp1 vp1 vctrl vss rppd w=0.5u l=38u
xrvn1 vn1 vctrl vss rppd w=0.5u l=38u
xrvp2 vp2 vctrl vss rppd w=0.5u l=38u
xrvn2 vn2 vctrl vss rppd w=0.5u l=38u
xrvp3 vp3 vctrl vss rppd w=0.5u l=38u
xrvn3 vn3 vctrl vss rppd w=0.5u l=38u
xrvp4 vp4 vctrl vss rppd w=0.5u l=38u
xrvn4 vn4 vctrl vss rppd w=0.5u l=38u

* fixed capacitor, 35 fF, sets the range with the 1 nH coil
xcfix tank_p tank_n cap_cmim w=4.75u l=4.75u

* switched bank, a band bit of 0 puts its caps in
* bit caps, 11, 20 and 38 fF
xcbp0 tank_p ap0 cap_cmim w=2.655u l=2.655u
xcbn0 tank_n an0 cap_cmim w=2.655u l=2.655u
xcbp1 tank_p ap1 cap_cmim w=3.597u l=3.597u
xcbn1 tank_n an1 cap_cmim w=3.597u l=3.597u
xcbp2 tank_p ap2 cap_cmim w=4.979u l=4.979u
xcbn2 tank_n an2 cap_cmim w=4.979u l=4.979u
* switches, 3.2 um per lsb
xms0 ap0 g0 an0 vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
xms1 ap1 g1 an1 vss sg13_lv_nmos w=6.4u l=0.13u ng=4 as=1.696p ad=1.216p ps=11.72u pd=7.92u
xms2 ap2 g2 an2 vss sg13_lv_nmos w=12.8u l=0.13u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u
* plate feeds, 19 kohm
xrbp0 ap0 rk0 vss rppd w=0.5u l=38u
xrbn0 an0 rk0 vss rppd w=0.5u l=38u
xrbp1 ap1 rk1 vss rppd w=0.5u l=38u
xrbn1 an1 rk1 vss rppd w=0.5u l=38u
xrbp2 ap2 rk2 vss rppd w=0.5u l=38u
xrbn2 an2 rk2 vss rppd w=0.5u l=38u
* plate rest, 0 V with the caps in and 0.5 V out
xrd0a band0 rk0 vss rppd w=0.5u l=70u
xrd0b rk0 vss vss rppd w=0.5u l=50u
xrd1a band1 rk1 vss rppd w=0.5u l=70u
xrd1b rk1 vss vss rppd w=0.5u l=50u
xrd2a band2 rk2 vss rppd w=0.5u l=70u
xrd2b rk2 vss vss rppd w=0.5u l=50u
* switch drivers, near minimum
xmip0 g0 band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin0 g0 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmip1 g1 band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin1 g1 band1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmip2 g2 band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin2 g2 band2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire loads
* tank bus, 100 um each
xw1 tank_p vss cparasitic c=10f
xw2 tank_n vss cparasitic c=10f
* pair bases, 20 um each
xw3 b1 vss cparasitic c=2f
xw4 b2 vss cparasitic c=2f
* pair emitters, 30 um
xw5 et vss cparasitic c=3f
* tail and reference emitters, 10 um each
xw6 ets vss cparasitic c=1f
xw7 er vss cparasitic c=1f
* tail base, 30 um
xw8 bt vss cparasitic c=3f
* ib_vco pin, 50 um
xw9 ib_vco vss cparasitic c=5f
* base bias, 30 um
xw10 vb vss cparasitic c=3f
* ladder taps 30 um each, foot 20 um
xw11 t4 vss cparasitic c=3f
xw12 t3 vss cparasitic c=3f
xw13 t2 vss cparasitic c=3f
xw14 t1 vss cparasitic c=3f
xw15 ft vss cparasitic c=2f
* varactor nodes, 10 um each
xw16 vp1 vss cparasitic c=1f
xw17 vn1 vss cparasitic c=1f
xw18 vp2 vss cparasitic c=1f
xw19 vn2 vss cparasitic c=1f
xw20 vp3 vss cparasitic c=1f
xw21 vn3 vss cparasitic c=1f
xw22 vp4 vss cparasitic c=1f
xw23 vn4 vss cparasitic c=1f
* vctrl spread to the feeds, 80 um
xw24 vctrl vss cparasitic c=8f
* bank plates, 10 um each
xw25 ap0 vss cparasitic c=1f
xw26 an0 vss cparasitic c=1f
xw27 ap1 vss cparasitic c=1f
xw28 an1 vss cparasitic c=1f
xw29 ap2 vss cparasitic c=1f
xw30 an2 vss cparasitic c=1f
* switch gates, 20 um each
xw31 g0 vss cparasitic c=2f
xw32 g1 vss cparasitic c=2f
xw33 g2 vss cparasitic c=2f
* band inputs, 50 um each
xw34 band0 vss cparasitic c=5f
xw35 band1 vss cparasitic c=5f
xw36 band2 vss cparasitic c=5f
* plate rest nodes, 20 um each
xw37 rk0 vss cparasitic c=2f
xw38 rk1 vss cparasitic c=2f
xw39 rk2 vss cparasitic c=2f
* supplies, 100 um each
xw40 vdd vss cparasitic c=10f
xw41 vcc vss cparasitic c=10f
.ends vco
