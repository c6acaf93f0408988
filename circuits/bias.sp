.subckt bias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc vss
* vdd is unused and stays only for the common port list

* pump reference core
* long pmos mirror, VSG near 0.95 V and a close 1:1 copy
xmp1 pg pg vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp2 ca pg vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp3 icp_ref pg vcc vcc sg13_hv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* common-base pair, holds v(a) at v(b)
xqa ca ca a vss npn13G2 Nx=1
xqb pg ca b vss npn13G2 Nx=1
* delta-VBE pair, 1 against 8 emitters
xq1 a a gc vss npn13G2 Nx=1
xq2 e2 e2 gc vss npn13G2 Nx=8
* r1 sets the ptat part, r2 the ctat part and the scale
* 1 um wide like the filter resistor, so Icp*R is a flat voltage times a resistor ratio
xr1 b e2 vss rppd w=1u l=33u
xr2a a gc vss rppd w=1u l=205u
xr2b b gc vss rppd w=1u l=205u

* beta multiplier
* hv pmos units, 20 uA each
xmp4 pgb pgb vcc vcc sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmp5 ng pgb vcc vcc sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 1x diode and 4x degenerated device
xmn5 ng ng gc vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn4 pgb ng sb vss sg13_hv_nmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xrb sb gc vss rppd w=1u l=25u

* bias outputs, in units of xmp4
xmvco ib_vco pgb vcc vcc sg13_hv_pmos w=100u l=1u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
xmcml1 ib_cml1 pgb vcc vcc sg13_hv_pmos w=50u l=1u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
xmcml2 ib_cml2 pgb vcc vcc sg13_hv_pmos w=50u l=1u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
xmc2c ib_c2c pgb vcc vcc sg13_hv_pmos w=25u l=1u ng=2 ad=4.75p as=8.5p pd=25.76u ps=51.36u
xmm2c ib_m2c pgb vcc vcc sg13_hv_pmos w=25u l=1u ng=2 ad=4.75p as=8.5p pd=25.76u ps=51.36u
xmob ib_ob pgb vcc vcc sg13_hv_pmos w=50u l=1u ng=5 ad=11p as=11p pd=62.2u ps=62.2u
xmcp ib_cp pgb vcc vcc sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* enable and start-up
* footswitch, a few mV at 80 uA
xmen gc en vss vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
* su pull-up, 2.5 uA from en
xrsu en su vss rhigh w=0.5u l=120u
* injectors, 1/1 um to start within 1 us at slow and -40 C
xmsu1 pg su vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsu2 pgb su vss vss sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* run sensors in series
* the bandgap core is sensed by an npn copy of q1, because the core's resistor-only false state
* leaves that npn off and the start-up on. selft=0 because the model's thermal node diverges at
* this saturated, few-uA bias point.
xqs su a ss vss npn13G2 Nx=1 selft=0
xmss2 ss ng vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads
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
