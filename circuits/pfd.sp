.subckt pfd ref fb hold up upb dn dnb vdd vss
* ref flip-flop
* output stage 24/8/8 um: yr carries the switch drivers as well as the reset nor. With 16 um the
* flip-flop that fires second left reset about 7 ps before the other at slow; 32 um left xr too
* slow to precharge for an edge 0.45 ns after hold's release
* precharge 2 um: with 1 um the first comparison after hold's release came out wrong at slow
xm1r n1r rst vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2r xr ref n1r vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3r xr rst vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm4r yr xr vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.44p pd=26.28u ps=34.72u
xm5r yr ref n2r vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm6r n2r xr vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* up drive: upb from yr through an inverter and up from yr through a transmission gate of about
* the same delay, so the pair are complements with no skew of their own
xm7r gr yr vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm8r gr yr vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm9r cr vdd yr vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm10r cr vss yr vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* nmos-heavy (30 um), so both gates fall fast, the pmos pair turns on hard and crosses low
* xm11r 1.5 um narrower than xm13r: upb opens late, which lengthens the up pulse by a few ps to
* balance the charge that the two pairs inject
xm11r upb gr vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u
xm12r upb gr vss vss sg13_lv_nmos w=30u l=0.13u ng=8 ad=5.7p as=6.38p pd=33.04u ps=40.9u
xm13r up cr vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm14r up cr vss vss sg13_lv_nmos w=30u l=0.13u ng=8 ad=5.7p as=6.38p pd=33.04u ps=40.9u

* fb flip-flop, as the ref side
xm1f n1f rst vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2f xf fb n1f vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3f xf rst vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm4f yf xf vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.44p pd=26.28u ps=34.72u
xm5f yf fb n2f vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm6f n2f xf vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* dn drive, the dual: dnb through the inverter, dn through the transmission gate
xm7f gf yf vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm8f gf yf vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm9f cf vdd yf vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm10f cf vss yf vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* pmos-heavy (32 um), so the nmos pair turns on hard and crosses high
xm11f dnb gf vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=6.8p pd=35.04u ps=43.4u
xm12f dnb gf vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm13f dn cf vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=6.8p pd=35.04u ps=43.4u
* 3.5 um for the same balance from the dn side
xm14f dn cf vss vss sg13_lv_nmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u

* reset: rst = nor(yr, yf), or hold
* each input at the top of one pull-up stack and the bottom of the other, so the delay is the
* same whichever edge comes last
xm15 sn1 yr vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xm16 rp yf sn1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xm17 sn2 yf vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xm18 rp yr sn2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* narrow pull-downs: they only end the reset
xm19 rst yr nh vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm20 rst yf nh vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ~0.85 kohm trims the reset delay to the middle of its window at every corner
xrr rp rst vss rppd w=0.5u l=1.6u

* hold: both flip-flops in reset while the loop is open, so the first comparison after release
* is the true phase error
* footer 4x the pull-downs, so rst's fall is not slowed
xmh1 nh holdb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* on rp, so its drain stays off the reset delay
xmh2 rp holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* hold inverter, minimum size: hold is static
xmh3 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmh4 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends pfd
