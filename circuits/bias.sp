* bias: bias currents for every block of newtxpll, and the pump's reference current.
*
* Two cores on vcc, both switched by en (1.2 V CMOS, high = on) through one footswitch:
*  1. Pump reference, a current-mode bandgap core of npn13G2 and rppd (the constant-bandwidth
*     technique). Two branches of equal current I, held at equal node voltages by a common-base
*     npn pair (qa diode, qb): node a = VBE(q1) with r2a to ground, node b = r1 + VBE(q2, 8x)
*     with r2b to ground. Hence I = VT*ln(8)/R1 + VBE/R2 = (VBE + (R2/R1)*VT*ln 8)/R2:
*     a temperature-flat voltage over R_ref = R2. R1 and R2 are rppd of width 1 um, the width of
*     the filter resistor in lf, so Icp*R_filter = (flat voltage) * (ratio of like resistors).
*     icp_ref is mirrored 1:1 out of the core: 20 uA nominal at typical.
*  2. Everything else: a beta multiplier (hv nmos 1x / 4x, rppd rb), 20 uA a branch, mirrored
*     by sg13_hv_pmos units of 20 uA from vcc into each ib_* pin (pins sit at up to 1.0 V).
* Start-up: node su is pulled up to en through rhigh; while either core is off, su turns on two
* weak hv nmos that pull the cores' pmos gates down; once both run, an npn copy of q1 and an lv
* nmos on the beta multiplier's gate node, in series, pull su to vss.
* vdd is not used in this cut (it stays in the port list of docs/ports.md).
* Junction areas: 0.34 um diffusion at an end, 0.38 um shared between fingers; w is total width.
* Wire loads: cparasitic at ~0.1 fF/um of narrow Metal2, the assumed length beside each.
* Counts: 18 MOS (17 hv, 1 lv), 5 npn13G2, 4 rppd, 1 rhigh.

.subckt bias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc vss

* ---- bandgap-type pump reference core ----
* pmos mirror: long and wide so VSG stays near 0.95 V (qb keeps its collector above its base)
* and the 1:1 copy into icp_ref tracks well (L = 2 um for output resistance)
xmp1 pg pg vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp2 ca pg vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp3 icp_ref pg vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* common-base pair that forces v(a) = v(b): equal emitters, equal currents
xqa ca ca a vss npn13G2 Nx=1
xqb pg ca b vss npn13G2 Nx=1
* the delta-VBE pair: 1 emitter against 8 (VT*ln 8 = 53.8 mV at 300 K)
xq1 a a gc vss npn13G2 Nx=1
xq2 e2 e2 gc vss npn13G2 Nx=8
* r1 sets the PTAT part; r2a = r2b = R_ref sets the CTAT part and the scale of icp_ref.
* w = 1 um, the width of the filter resistor in lf; R2/R1 chosen for a flat I*R2 from -40 to 125 C
xr1 b e2 vss rppd w=1u l=33u
xr2a a gc vss rppd w=1u l=205u
xr2b b gc vss rppd w=1u l=205u

* ---- beta multiplier for the other blocks ----
* hv pmos unit, 20 uA at VSG ~1.0 V; outputs keep >1.3 V of VSD at pins of 1.0 V
xmp4 pgb pgb vcc vcc sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmp5 ng pgb vcc vcc sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* hv nmos 1x diode and 4x degenerated device (the 4:1 sets (1 - 1/sqrt 4)^2 = 1/4)
xmn5 ng ng gc vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn4 pgb ng sb vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xrb sb gc vss rppd w=1u l=25u

* ---- outputs, sourced into each block's pin (units of xmp4) ----
xmvco ib_vco pgb vcc vcc sg13_hv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
xmcml1 ib_cml1 pgb vcc vcc sg13_hv_pmos w=50u l=1u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
xmcml2 ib_cml2 pgb vcc vcc sg13_hv_pmos w=50u l=1u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
xmc2c ib_c2c pgb vcc vcc sg13_hv_pmos w=25u l=1u ng=2 ad=4.75p as=8.5p pd=25.76u ps=51.36u
xmm2c ib_m2c pgb vcc vcc sg13_hv_pmos w=25u l=1u ng=2 ad=4.75p as=8.5p pd=25.76u ps=51.36u
xmob ib_ob pgb vcc vcc sg13_hv_pmos w=50u l=1u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
xmcp ib_cp pgb vcc vcc sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ---- enable footswitch and start-up ----
* footswitch: wide hv nmos, a few mV at 80 uA with en at 1.14 V; common to both cores
xmen gc en vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* pull-up of su from en: ~2.5 uA drawn from en while running
xrsu en su vss rhigh w=0.5u l=120u
* start-up injectors: moderate (W/L = 1), enough to start the beta multiplier within ~1 us at
* slow and -40 C; both are off (su ~0) once the cores run
xmsu1 pg su vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsu2 pgb su vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* run sensors in series: su goes low only when both cores carry current. The bandgap core's
* sensor is an npn copy of q1 (base at a): it conducts only once q1 does, so the core's
* resistor-only false state (v(a) ~0.45 V, ~9 uA through r2a/r2b, npn off) keeps the start-up on.
* selft=0: the sensor sits saturated at a few uA, where its self-heating is nil and the model's
* thermal node gave NaN and stopped a 0.5 us loop run at 431 ns (docs/failures.md)
xqs su a ss vss npn13G2 Nx=1 selft=0
xmss2 ss ng vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- estimated wire loads ----
xw1 en vss cparasitic c=10f        $ 100 um control input
xw2 icp_ref vss cparasitic c=20f   $ 200 um route to the pump
xw3 ib_vco vss cparasitic c=40f    $ 400 um route to the vco
xw4 ib_cml1 vss cparasitic c=40f   $ 400 um route to divider cell 1
xw5 ib_cml2 vss cparasitic c=40f   $ 400 um route to divider cell 2
xw6 ib_c2c vss cparasitic c=30f    $ 300 um route to cml2cmos
xw7 ib_m2c vss cparasitic c=30f    $ 300 um route to cmos2cml
xw8 ib_ob vss cparasitic c=40f     $ 400 um route to the output buffer
xw9 ib_cp vss cparasitic c=20f     $ 200 um route to the pump
xw10 pg vss cparasitic c=8f        $ 80 um gate line of the reference mirror
xw11 ca vss cparasitic c=3f        $ 30 um
xw12 a vss cparasitic c=5f         $ 50 um
xw13 b vss cparasitic c=5f         $ 50 um
xw14 e2 vss cparasitic c=3f        $ 30 um
xw15 gc vss cparasitic c=10f       $ 100 um core ground return
xw16 pgb vss cparasitic c=30f      $ 300 um gate line along the output mirrors
xw17 ng vss cparasitic c=3f        $ 30 um
xw18 sb vss cparasitic c=2f        $ 20 um
xw19 su vss cparasitic c=3f        $ 30 um
xw20 ss vss cparasitic c=1f        $ 10 um
xw21 vdd vss cparasitic c=5f       $ 50 um supply stub
xw22 vcc vss cparasitic c=20f      $ 200 um supply rail
.ends bias
