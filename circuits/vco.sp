* vco: cross-coupled npn13G2 LC oscillator, 3-bit switched cap_cmim bank, and the linearised
* varactor: four staggered sub-varactors biased from a ladder that tracks the MOS threshold.
* The coil (circuits/coil.sp) is outside: its ports meet tank_p/tank_n, its centre tap vcc.
* Band code = band2*4 + band1*2 + band0: code 0 is the lowest band (every bank cap in),
* code 7 the highest. A higher vctrl raises the frequency (Kvco > 0).
* Every sg13_lv device stays within 1.32 V terminal to terminal: the tank (at vcc) reaches them
* only through cap_cmim, and their DC levels come from vdd, the ladder and vctrl.
.subckt vco vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc vss
.param lt4=80u ls1=9.3u ls2=9.3u ls3=9.3u lt0=3.3u wd=4u wv1=2.96u wv2=3.7u wv3=4.44u wv4=5.18u wcv=4.7u wcb=2.655u wsw=3.2u wcc=7.3u nxp=2 wcf=4.75u

*** tail mirror: ib_vco (200 uA from bias) -> 1.2 mA tail
* reference: one emitter at 200 uA; 250 ohm rppd degeneration (50 mV) keeps the pin < 1.0 V cold
xqr ib_vco ib_vco er vss npn13G2 Nx=1
xrr er vss vss rppd w=2u l=1.8u
* base filter: 2 kohm x 2 pF (40 MHz) keeps the reference's noise off the tail
xrf ib_vco bt vss rppd w=0.5u l=3.6u
xcf bt vss cap_cmim w=36u l=36u
* tail: six emitters at six times the current (same density), 45 ohm = 268/6 ohm degeneration
xqt et bt ets vss npn13G2 Nx=6
xrt ets vss vss rppd w=12u l=2u

*** cross-coupled pair: two emitters each (1 mA each at balance, 2 mA when switched)
xq1 tank_p b1 et vss npn13G2 Nx={nxp}
xq2 tank_n b2 et vss npn13G2 Nx={nxp}
* base coupling 80 fF: passes ~3/4 of the opposite tank swing to the base
xcc1 tank_n b1 cap_cmim w={wcc} l={wcc}
xcc2 tank_p b2 cap_cmim w={wcc} l={wcc}
* base bias 5.2 kohm from vb: far above the base's 16 GHz impedance
xrb1 b1 vb vss rppd w=0.5u l=10u
xrb2 b2 vb vss rppd w=0.5u l=10u
* vb = 0.62 vcc (1.55 V): bases low enough that the pair never saturates at full swing,
* high enough to leave the tail 0.6 V of headroom; 50 uA in the divider
xrv1 vcc vb vss rppd w=0.5u l=36.8u
xrv2 vb vss vss rppd w=0.5u l=60u
xcv vb vss cap_cmim w=26u l=26u

*** threshold-tracking ladder: vcc -> t4 -> t3 -> t2 -> t1 -> ft -> diode-connected sg13_lv_nmos
* The foot is a diode with the varactors' channel length, so every tap moves with the MOS
* threshold over process and temperature; the steps are ratios of like rppd resistors.
xrl4 vcc t4 vss rppd w=0.5u l={lt4}
xrl3 t4 t3 vss rppd w=0.5u l={ls3}
xrl2 t3 t2 vss rppd w=0.5u l={ls2}
xrl1 t2 t1 vss rppd w=0.5u l={ls1}
xrl0 t1 ft vss rhigh w=0.5u l={lt0}
xmd ft ft vss vss sg13_lv_nmos w={wd} l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 pF on each tap: the ladder's resistor noise is filtered above ~20 MHz
xct4 t4 vss cap_cmim w=26u l=26u
xct3 t3 vss cap_cmim w=26u l=26u
xct2 t2 vss cap_cmim w=26u l=26u
xct1 t1 vss cap_cmim w=26u l=26u

*** varactor: four sub-varactors, each a pair of sg13_lv_nmos (one a side) whose gates sit at a
* ladder tap (a differential AC ground) and whose source/drain, AC-coupled to the tank through
* 60 fF cap_cmim, is biased at vctrl through 20 kohm. C falls as vctrl rises above tap - VT.
* W = 3 um, L = 0.2 um, 2 fingers: ~36 fF inverted, Q > 20 at 16 GHz.
xmvp1 vp1 t1 vp1 vss sg13_lv_nmos w={wv1} l=0.2u ng=2
xmvn1 vn1 t1 vn1 vss sg13_lv_nmos w={wv1} l=0.2u ng=2
xmvp2 vp2 t2 vp2 vss sg13_lv_nmos w={wv2} l=0.2u ng=2
xmvn2 vn2 t2 vn2 vss sg13_lv_nmos w={wv2} l=0.2u ng=2
xmvp3 vp3 t3 vp3 vss sg13_lv_nmos w={wv3} l=0.2u ng=2
xmvn3 vn3 t3 vn3 vss sg13_lv_nmos w={wv3} l=0.2u ng=2
xmvp4 vp4 t4 vp4 vss sg13_lv_nmos w={wv4} l=0.2u ng=2
xmvn4 vn4 t4 vn4 vss sg13_lv_nmos w={wv4} l=0.2u ng=2
xcvp1 tank_p vp1 cap_cmim w='wcv*sqrt(wv1/4e-6)' l='wcv*sqrt(wv1/4e-6)'
xcvn1 tank_n vn1 cap_cmim w='wcv*sqrt(wv1/4e-6)' l='wcv*sqrt(wv1/4e-6)'
xcvp2 tank_p vp2 cap_cmim w='wcv*sqrt(wv2/4e-6)' l='wcv*sqrt(wv2/4e-6)'
xcvn2 tank_n vn2 cap_cmim w='wcv*sqrt(wv2/4e-6)' l='wcv*sqrt(wv2/4e-6)'
xcvp3 tank_p vp3 cap_cmim w='wcv*sqrt(wv3/4e-6)' l='wcv*sqrt(wv3/4e-6)'
xcvn3 tank_n vn3 cap_cmim w='wcv*sqrt(wv3/4e-6)' l='wcv*sqrt(wv3/4e-6)'
xcvp4 tank_p vp4 cap_cmim w='wcv*sqrt(wv4/4e-6)' l='wcv*sqrt(wv4/4e-6)'
xcvn4 tank_n vn4 cap_cmim w='wcv*sqrt(wv4/4e-6)' l='wcv*sqrt(wv4/4e-6)'
xrvp1 vp1 vctrl vss rppd w=0.5u l=38u
xrvn1 vn1 vctrl vss rppd w=0.5u l=38u
xrvp2 vp2 vctrl vss rppd w=0.5u l=38u
xrvn2 vn2 vctrl vss rppd w=0.5u l=38u
xrvp3 vp3 vctrl vss rppd w=0.5u l=38u
xrvn3 vn3 vctrl vss rppd w=0.5u l=38u
xrvp4 vp4 vctrl vss rppd w=0.5u l=38u
xrvn4 vn4 vctrl vss rppd w=0.5u l=38u

*** fixed differential capacitor: sets the centre frequency with the 1 nH coil
xcfix tank_p tank_n cap_cmim w={wcf} l={wcf}

*** switched bank: bit k puts 2^k x 30 fF cap_cmim on each side through one differential
* sg13_lv_nmos switch; both plates rest at the ladder foot ft (~0.5 V) through 20 kohm, so
* the off switch stays off over the whole swing and no node leaves 0..1.3 V.
* Band bit 0 = cap in: an inverter per bit turns the switch on.
xcbp0 tank_p ap0 cap_cmim w='wcb*1.0' l='wcb*1.0'
xcbn0 tank_n an0 cap_cmim w='wcb*1.0' l='wcb*1.0'
xcbp1 tank_p ap1 cap_cmim w='wcb*1.3548' l='wcb*1.3548'
xcbn1 tank_n an1 cap_cmim w='wcb*1.3548' l='wcb*1.3548'
xcbp2 tank_p ap2 cap_cmim w='wcb*1.8754' l='wcb*1.8754'
xcbn2 tank_n an2 cap_cmim w='wcb*1.8754' l='wcb*1.8754'
* switch widths scale with the cap: 10 um per 30 fF, L = 0.13 um
xms0 ap0 g0 an0 vss sg13_lv_nmos w='wsw*1' l=0.13u ng=2
xms1 ap1 g1 an1 vss sg13_lv_nmos w='wsw*2' l=0.13u ng=4
xms2 ap2 g2 an2 vss sg13_lv_nmos w='wsw*4' l=0.13u ng=8
xrbp0 ap0 rk0 vss rppd w=0.5u l=38u
xrbn0 an0 rk0 vss rppd w=0.5u l=38u
xrbp1 ap1 rk1 vss rppd w=0.5u l=38u
xrbn1 an1 rk1 vss rppd w=0.5u l=38u
xrbp2 ap2 rk2 vss rppd w=0.5u l=38u
xrbn2 an2 rk2 vss rppd w=0.5u l=38u
* rest level of the plates: band_k x 0.42 (0 V when the cap is in, ~0.5 V when it is out)
xrd0a band0 rk0 vss rppd w=0.5u l=70u
xrd0b rk0 vss vss rppd w=0.5u l=50u
xrd1a band1 rk1 vss rppd w=0.5u l=70u
xrd1b rk1 vss vss rppd w=0.5u l=50u
xrd2a band2 rk2 vss rppd w=0.5u l=70u
xrd2b rk2 vss vss rppd w=0.5u l=50u
* inverters: minimum devices, they drive only a static gate
xmip0 g0 band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin0 g0 band0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmip1 g1 band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin1 g1 band1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmip2 g2 band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmin2 g2 band2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

*** estimated wire loads (~0.1 fF/um)
xw1 tank_p vss cparasitic c=10f
* 100 um: tank bus to the coil, pair, bank, varactors and the two loads
xw2 tank_n vss cparasitic c=10f
* 100 um, as tank_p
xw3 b1 vss cparasitic c=2f
* 20 um
xw4 b2 vss cparasitic c=2f
* 20 um
xw5 et vss cparasitic c=3f
* 30 um: pair emitters to the tail
xw6 ets vss cparasitic c=1f
* 10 um
xw7 er vss cparasitic c=1f
* 10 um
xw8 bt vss cparasitic c=3f
* 30 um: reference to the tail base
xw9 ib_vco vss cparasitic c=5f
* 50 um: the pin
xw10 vb vss cparasitic c=3f
* 30 um
xw11 t4 vss cparasitic c=3f
* 30 um, each ladder tap
xw12 t3 vss cparasitic c=3f
xw13 t2 vss cparasitic c=3f
xw14 t1 vss cparasitic c=3f
xw15 ft vss cparasitic c=5f
* 50 um: ladder foot, also the bank's rest level
xw16 vp1 vss cparasitic c=1f
* 10 um, each varactor node
xw17 vn1 vss cparasitic c=1f
xw18 vp2 vss cparasitic c=1f
xw19 vn2 vss cparasitic c=1f
xw20 vp3 vss cparasitic c=1f
xw21 vn3 vss cparasitic c=1f
xw22 vp4 vss cparasitic c=1f
xw23 vn4 vss cparasitic c=1f
xw24 vctrl vss cparasitic c=8f
* 80 um: the pin and its spread to the eight bias resistors
xw25 ap0 vss cparasitic c=1f
* 10 um, each bank plate
xw26 an0 vss cparasitic c=1f
xw27 ap1 vss cparasitic c=1f
xw28 an1 vss cparasitic c=1f
xw29 ap2 vss cparasitic c=1f
xw30 an2 vss cparasitic c=1f
xw31 g0 vss cparasitic c=2f
* 20 um, each switch gate
xw32 g1 vss cparasitic c=2f
xw33 g2 vss cparasitic c=2f
xw34 band0 vss cparasitic c=5f
* 50 um, each band input
xw35 band1 vss cparasitic c=5f
xw36 band2 vss cparasitic c=5f
xw37 vdd vss cparasitic c=10f
* 100 um of supply
xw38 vcc vss cparasitic c=10f
* 100 um of supply
xw39 rk0 vss cparasitic c=2f
* 20 um, each plate rest node
xw40 rk1 vss cparasitic c=2f
xw41 rk2 vss cparasitic c=2f
.ends vco
