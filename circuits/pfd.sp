.subckt pfd ref fb hold up upb dn dnb vdd vss
* ref flip-flop
* xm3, xm4 wide for a fast reset loop (x falls, y rises); xm1 narrow, it loads rst
xm1r n1r rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2r xr ref n1r vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3r xr rst vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm4r yr xr vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm5r yr ref n2r vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm6r n2r xr vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* up buffer, two stages: up drives the idle-branch pmos gate (~25 fF), upb the output-branch one
xm7r up yr vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm8r up yr vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9r upb up vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm10r upb up vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* fb flip-flop, as the ref side
xm1f n1f rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2f xf fb n1f vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3f xf rst vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm4f yf xf vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm5f yf fb n2f vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm6f n2f xf vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* dn buffer, three stages where up has two, so that on both steering pairs the idle-branch gate
* moves a stage before the output gate and the pairs open and close in the same order
* af as the ref side's first stage (equal loads on yr and yf); dnb's wide pmos trims the static
* charge to < 0.5 fC at typical
xm7f af yf vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm8f af yf vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9f dnb af vdd vdd sg13_lv_pmos w=9u l=0.13u ad=3.06p as=3.06p pd=18.68u ps=18.68u
xm10f dnb af vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm11f dn dnb vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm12f dn dnb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* reset: rst = nor(yr, yf), or hold
* series pmos wide (8 um) so the rppd sets most of rst's rise
xmno1 nno yr vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmno2 rp yf nno vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmno3 rst yr nfh vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmno4 rst yf nfh vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rppd of ~1.3 kohm into rst's ~15 fF: ~20 ps that moves only +-8% over the corners, where the
* gates alone spread 1.94:1 against the 80-150 ps window's 1.875:1
xrr rp rst vss rppd w=0.5u l=2.25u

* hold: both flip-flops in reset while the loop is open, so the first comparison after release
* is the true phase error
* footer 4x the pull-downs, so rst's fall is not slowed
xmnh nfh holdb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* on rp, so its drain stays off rst's RC
xmph rp holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* hold inverter, minimum size: hold is static
xmhp holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmhn holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
xw1 ref vss cparasitic c=5f     $ 50 um from the reference buffer
xw2 fb vss cparasitic c=5f      $ 50 um from the retimer
xw3 up vss cparasitic c=5f      $ 50 um to the pump
xw4 upb vss cparasitic c=5f     $ 50 um to the pump
xw5 dn vss cparasitic c=5f      $ 50 um to the pump
xw6 dnb vss cparasitic c=5f     $ 50 um to the pump
xw7 xr vss cparasitic c=1f      $ 10 um
xw8 yr vss cparasitic c=1f      $ 10 um
xw21 af vss cparasitic c=1f     $ 10 um
xw9 n1r vss cparasitic c=0.5f   $ 5 um
xw10 n2r vss cparasitic c=0.5f  $ 5 um
xw11 xf vss cparasitic c=1f     $ 10 um
xw12 yf vss cparasitic c=1f     $ 10 um
xw13 n1f vss cparasitic c=0.5f  $ 5 um
xw14 n2f vss cparasitic c=0.5f  $ 5 um
xw16 nno vss cparasitic c=0.5f  $ 5 um
xw17 rp vss cparasitic c=0.5f   $ 5 um
xw18 rst vss cparasitic c=2f    $ 20 um to both flip-flops
xw19 vdd vss cparasitic c=5f    $ 50 um supply rail
xw22 hold vss cparasitic c=5f    $ 50 um control input
xw23 holdb vss cparasitic c=0.5f $ 5 um
xw24 nfh vss cparasitic c=0.5f   $ 5 um
.ends pfd
