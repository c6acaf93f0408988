* vco: cross-coupled npn13G2 LC oscillator with a 3-bit cap_cmim switched bank and a linearised
* MOS varactor: four sub-varactors biased from a resistor ladder whose foot is a diode-connected
* sg13_lv_nmos, so the ladder tracks the MOS threshold over process and temperature.
* The coil (circuits/coil.sp, 1.0 nH differential, Q = 10) is outside: its ports meet
* tank_p/tank_n and pll.sp ties its centre tap to vcc, so the tank rests at vcc.
* Band code = band2*4 + band1*2 + band0; code 0 is the lowest band (every bank cap in), code 7
* the highest. A higher vctrl raises the frequency (Kvco > 0).
* Every sg13_lv device stays within 1.32 V terminal to terminal: the tank reaches them only
* through cap_cmim, and their DC levels come from vdd, the ladder, the band inputs and vctrl
* (schematic, fast corner: 1.28 V worst, varactor 4's gate to substrate).
* Figures quoted below are from the schematic (transistors) at the typical corner.
.subckt vco vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc vss

*** tail mirror: ib_vco (200 uA sourced in by bias) -> 1.2 mA tail
* reference: one emitter at 200 uA with 268 ohm rppd degeneration (54 mV): pin 0.86 V typ,
* 0.91 V at the fast corner (limit 1.0 V)
xqr ib_vco ib_vco er vss npn13G2 Nx=1
xrr er vss vss rppd w=2u l=1.8u
* base filter, 2.0 kohm (rppd) x 2 pF (cap_cmim) = 40 MHz: keeps reference noise off the tail
xrf ib_vco bt vss rppd w=0.5u l=3.6u
xcf bt vss cap_cmim w=36u l=36u
* tail: six emitters at six times the current (same density); 45 ohm = 268/6 ohm degeneration
xqt et bt ets vss npn13G2 Nx=6
xrt ets vss vss rppd w=12u l=2u

*** cross-coupled pair: two emitters each, so 1.2 mA peak stays well inside 3 mA per emitter
xq1 tank_p b1 et vss npn13G2 Nx=2
xq2 tank_n b2 et vss npn13G2 Nx=2
* base coupling 81 fF: passes ~0.8 of the opposite tank swing to each base
xcc1 tank_n b1 cap_cmim w=7.3u l=7.3u
xcc2 tank_p b2 cap_cmim w=7.3u l=7.3u
* base bias 5.2 kohm from vb: 40x the base's impedance at 16 GHz
xrb1 b1 vb vss rppd w=0.5u l=10u
xrb2 b2 vb vss rppd w=0.5u l=10u
* vb = 0.62 vcc (1.55 V typ) from 19 k / 31 kohm (50 uA): collectors stay >= 0.33 V above the
* bases at full swing (no saturation), and the tail keeps ~0.6 V across it
xrv1 vcc vb vss rppd w=0.5u l=36.8u
xrv2 vb vss vss rppd w=0.5u l=60u
* 1 pF: an AC ground for the base bias
xcv vb vss cap_cmim w=26u l=26u

*** threshold-tracking ladder: vcc -> 43 k -> t4 -> 4.9 k -> t3 -> 4.9 k -> t2 -> 4.9 k -> t1
*** -> 11 k (rhigh) -> ft -> diode-connected sg13_lv_nmos (30 uA)
* Taps at typ: t1 0.81, t2 0.95, t3 1.09, t4 1.24 V (t4 1.28 V at the fast corner, below 1.32 V).
* The diode has the varactors' channel length, so every tap moves with the MOS threshold; the
* steps are ratios of like rppd resistors. The foot section is rhigh (TC -2300 ppm/K): its drop
* (0.4 V) shrinks when hot, so the taps fall ~0.3 mV/K faster than the threshold. That cancels
* the tank's own drift (the pair's excess phase lowers the frequency ~1% from -40 to 125 C):
* drift at band 4, mid-window, -40..125 C is 15 MHz at typ (was 211 MHz with a plain ladder).
xrl4 vcc t4 vss rppd w=0.5u l=84u
xrl3 t4 t3 vss rppd w=0.5u l=9.3u
xrl2 t3 t2 vss rppd w=0.5u l=9.3u
xrl1 t2 t1 vss rppd w=0.5u l=9.3u
xrl0 t1 ft vss rhigh w=0.5u l=4u
* diode: 7 um x 0.2 um at 30 uA, near weak inversion (ft 0.41 V) so its Vgs follows the threshold
xmd ft ft vss vss sg13_lv_nmos w=7u l=0.2u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
* 1 pF on each tap: the ladder's resistor noise is filtered above ~30 MHz
xct4 t4 vss cap_cmim w=26u l=26u
xct3 t3 vss cap_cmim w=26u l=26u
xct2 t2 vss cap_cmim w=26u l=26u
xct1 t1 vss cap_cmim w=26u l=26u

*** varactor: four sub-varactors. Each is a pair of sg13_lv_nmos (one a side) whose gates sit
*** on a ladder tap (a differential AC ground) and whose source/drain, AC-coupled to the tank
*** through cap_cmim, rests at vctrl through 19 kohm. A sub-varactor's C falls as vctrl rises
*** past (tap - VT); the taps 0.14 V apart put the four transitions across the pump's window,
*** and their sum gives a nearly linear tuning curve (Kvco spread 15% over the window's middle
*** 60% at typ). L = 0.2 um keeps the channel's Q > 20 at 16 GHz. The widths grow toward t4
*** because the upper taps' transitions are shallower (more body effect at high vctrl).
* sub-varactor 1 (t1): 2.96 um, 2 fingers
xmvp1 vp1 t1 vp1 vss sg13_lv_nmos w=2.96u l=0.2u ng=2 as=1.006p ad=0.5624p ps=7.28u pd=3.72u
xmvn1 vn1 t1 vn1 vss sg13_lv_nmos w=2.96u l=0.2u ng=2 as=1.006p ad=0.5624p ps=7.28u pd=3.72u
* sub-varactor 2 (t2): 3.7 um
xmvp2 vp2 t2 vp2 vss sg13_lv_nmos w=3.7u l=0.2u ng=2 as=1.258p ad=0.703p ps=8.76u pd=4.46u
xmvn2 vn2 t2 vn2 vss sg13_lv_nmos w=3.7u l=0.2u ng=2 as=1.258p ad=0.703p ps=8.76u pd=4.46u
* sub-varactor 3 (t3): 4.44 um
xmvp3 vp3 t3 vp3 vss sg13_lv_nmos w=4.44u l=0.2u ng=2 as=1.51p ad=0.8436p ps=10.24u pd=5.2u
xmvn3 vn3 t3 vn3 vss sg13_lv_nmos w=4.44u l=0.2u ng=2 as=1.51p ad=0.8436p ps=10.24u pd=5.2u
* sub-varactor 4 (t4): 5.18 um
xmvp4 vp4 t4 vp4 vss sg13_lv_nmos w=5.18u l=0.2u ng=2 as=1.761p ad=0.9842p ps=11.72u pd=5.94u
xmvn4 vn4 t4 vn4 vss sg13_lv_nmos w=5.18u l=0.2u ng=2 as=1.761p ad=0.9842p ps=11.72u pd=5.94u
* coupling caps scale with each sub-varactor (25, 31, 38, 44 fF, ~3x its inverted C), so
* each passes ~3/4 of the tank swing and keeps the gate-to-source/drain within 1.32 V
xcvp1 tank_p vp1 cap_cmim w=4.04u l=4.04u
xcvn1 tank_n vn1 cap_cmim w=4.04u l=4.04u
xcvp2 tank_p vp2 cap_cmim w=4.52u l=4.52u
xcvn2 tank_n vn2 cap_cmim w=4.52u l=4.52u
xcvp3 tank_p vp3 cap_cmim w=4.95u l=4.95u
xcvn3 tank_n vn3 cap_cmim w=4.95u l=4.95u
xcvp4 tank_p vp4 cap_cmim w=5.35u l=5.35u
xcvn4 tank_n vn4 cap_cmim w=5.35u l=5.35u
* 19 kohm from vctrl to each source/drain node: far above the node's 16 GHz impedance
xrvp1 vp1 vctrl vss rppd w=0.5u l=38u
xrvn1 vn1 vctrl vss rppd w=0.5u l=38u
xrvp2 vp2 vctrl vss rppd w=0.5u l=38u
xrvn2 vn2 vctrl vss rppd w=0.5u l=38u
xrvp3 vp3 vctrl vss rppd w=0.5u l=38u
xrvn3 vn3 vctrl vss rppd w=0.5u l=38u
xrvp4 vp4 vctrl vss rppd w=0.5u l=38u
xrvn4 vn4 vctrl vss rppd w=0.5u l=38u

*** fixed differential capacitor, 35 fF: sets the range (14.5-17.2 GHz at typ) with the 1 nH coil
xcfix tank_p tank_n cap_cmim w=4.75u l=4.75u

*** switched bank: bit k puts a cap_cmim on each side, joined by one differential sg13_lv_nmos
*** switch. Effective steps 7.8, 15.6 and 31 fF a side (one band = 0.25-0.33 GHz), so adjacent
*** bands overlap by 44% at typ. Band bit 0 = cap in: an inverter per bit drives the switch.
* bit caps: 11, 20 and 38 fF (the larger ones a little under 2x and 4x: their off-state
* parasitic is relatively smaller)
xcbp0 tank_p ap0 cap_cmim w=2.655u l=2.655u
xcbn0 tank_n an0 cap_cmim w=2.655u l=2.655u
xcbp1 tank_p ap1 cap_cmim w=3.597u l=3.597u
xcbn1 tank_n an1 cap_cmim w=3.597u l=3.597u
xcbp2 tank_p ap2 cap_cmim w=4.979u l=4.979u
xcbn2 tank_n an2 cap_cmim w=4.979u l=4.979u
* switches: 3.2 um per LSB at L = 0.13 um: on (plates at 0 V, gate at vdd) their resistance
* keeps the bank's Q above the coil's; off, their drain capacitance leaves ~30% of the cap
xms0 ap0 g0 an0 vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
xms1 ap1 g1 an1 vss sg13_lv_nmos w=6.4u l=0.13u ng=4 as=1.696p ad=1.216p ps=11.72u pd=7.92u
xms2 ap2 g2 an2 vss sg13_lv_nmos w=12.8u l=0.13u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u
* plates rest at rk through 19 kohm (far above their 16 GHz impedance)
xrbp0 ap0 rk0 vss rppd w=0.5u l=38u
xrbn0 an0 rk0 vss rppd w=0.5u l=38u
xrbp1 ap1 rk1 vss rppd w=0.5u l=38u
xrbn1 an1 rk1 vss rppd w=0.5u l=38u
xrbp2 ap2 rk2 vss rppd w=0.5u l=38u
xrbn2 an2 rk2 vss rppd w=0.5u l=38u
* rest level rk = 0.42 x band_k (36 k / 26 kohm, 19 uA from the band input when high):
* 0 V when the cap is in (switch fully on, Vgs = vdd); 0.5 V when it is out, so the off
* switch stays off over the whole swing and its plates stay within 0..1.0 V
xrd0a band0 rk0 vss rppd w=0.5u l=70u
xrd0b rk0 vss vss rppd w=0.5u l=50u
xrd1a band1 rk1 vss rppd w=0.5u l=70u
xrd1b rk1 vss vss rppd w=0.5u l=50u
xrd2a band2 rk2 vss rppd w=0.5u l=70u
xrd2b rk2 vss vss rppd w=0.5u l=50u
* inverters: near-minimum devices, they drive only a static gate
xmip0 g0 band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin0 g0 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmip1 g1 band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin1 g1 band1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmip2 g2 band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin2 g2 band2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

*** estimated wire loads (~0.1 fF/um), assumed lengths in the comments
* tank_p/tank_n: 100 um each, the bus to the coil, pair, bank and varactors
xw1 tank_p vss cparasitic c=10f
xw2 tank_n vss cparasitic c=10f
* pair bases: 20 um each
xw3 b1 vss cparasitic c=2f
xw4 b2 vss cparasitic c=2f
* pair emitters to the tail: 30 um
xw5 et vss cparasitic c=3f
* tail and reference emitters: 10 um each
xw6 ets vss cparasitic c=1f
xw7 er vss cparasitic c=1f
* reference to tail base: 30 um
xw8 bt vss cparasitic c=3f
* the ib_vco pin: 50 um
xw9 ib_vco vss cparasitic c=5f
* base bias: 30 um
xw10 vb vss cparasitic c=3f
* ladder taps: 30 um each; the foot 20 um
xw11 t4 vss cparasitic c=3f
xw12 t3 vss cparasitic c=3f
xw13 t2 vss cparasitic c=3f
xw14 t1 vss cparasitic c=3f
xw15 ft vss cparasitic c=2f
* varactor source/drain nodes: 10 um each
xw16 vp1 vss cparasitic c=1f
xw17 vn1 vss cparasitic c=1f
xw18 vp2 vss cparasitic c=1f
xw19 vn2 vss cparasitic c=1f
xw20 vp3 vss cparasitic c=1f
xw21 vn3 vss cparasitic c=1f
xw22 vp4 vss cparasitic c=1f
xw23 vn4 vss cparasitic c=1f
* vctrl: 80 um, the pin and its spread to the eight bias resistors
xw24 vctrl vss cparasitic c=8f
* bank plates: 10 um each
xw25 ap0 vss cparasitic c=1f
xw26 an0 vss cparasitic c=1f
xw27 ap1 vss cparasitic c=1f
xw28 an1 vss cparasitic c=1f
xw29 ap2 vss cparasitic c=1f
xw30 an2 vss cparasitic c=1f
* switch gates: 20 um each
xw31 g0 vss cparasitic c=2f
xw32 g1 vss cparasitic c=2f
xw33 g2 vss cparasitic c=2f
* band inputs: 50 um each
xw34 band0 vss cparasitic c=5f
xw35 band1 vss cparasitic c=5f
xw36 band2 vss cparasitic c=5f
* plate rest nodes: 20 um each
xw37 rk0 vss cparasitic c=2f
xw38 rk1 vss cparasitic c=2f
xw39 rk2 vss cparasitic c=2f
* supplies inside the block: 100 um each
xw40 vdd vss cparasitic c=10f
xw41 vcc vss cparasitic c=10f
.ends vco
