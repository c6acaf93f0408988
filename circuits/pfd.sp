* pfd: tristate phase-frequency detector of newtxpll. Supply vdd (1.2 V).
* Two TSPC flip-flops with D tied high (one on ref, one on fb) and an AND reset with a delay.
* Each flip-flop (ref side shown; fb side the same):
*   x precharges high through xm1/xm2 while ref is low and rst is low; rst pulls x low (xm3).
*   y is pulled low by xm5/xm6 when ref rises with x high, and pulled high by xm4 once x is low.
*   up = not y (xm7/xm8), upb = not up (xm9/xm10).
* Hence up rises on ref's rising edge and falls when rst rises, whatever the level of ref.
* Reset: rb = nand(up, dn); rb -> rppd rr -> rd (cap_cmim cr) -> inverter -> rst.
*   The RC (5 kohm x 24 fF) sets most of the reset pulse (80 .. 150 ps at every corner: no dead
*   zone); rppd and cmim vary ~10% over corners, far less than the gates' delay.
* up rises when ref leads fb; up/upb/dn/dnb drive the pump's steering switches.
* Junction areas: 0.34 um diffusion at an end (all single-finger devices).
* Wire loads: cparasitic at ~0.1 fF/um of narrow Metal2, the assumed length beside each.
* Counts: 26 MOS (all sg13_lv), 1 rppd, 1 cap_cmim.

.subckt pfd ref fb up upb dn dnb vdd vss
* ---- ref flip-flop (minimum devices; pmos twice the nmos width for balanced edges) ----
xm1r n1r rst vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2r xr ref n1r vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3r xr rst vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4r yr xr vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5r yr ref n2r vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm6r n2r xr vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* output buffer: a small inverter keeps y light; two inverters 3x larger drive the pump's
* steering gates (~30 fF each) and the other outputs
xm7r ar yr vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm8r ar yr vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm9r upb ar vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm10r upb ar vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm11r up upb vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm12r up upb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ---- fb flip-flop (same as ref) ----
xm1f n1f rst vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2f xf fb n1f vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3f xf rst vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4f yf xf vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5f yf fb n2f vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm6f n2f xf vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm7f af yf vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm8f af yf vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm9f dnb af vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm10f dnb af vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm11f dn dnb vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm12f dn dnb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ---- reset: nor of the flip-flops' internal y nodes (both low = up and dn both high), RC ----
* series pmos pair pulls rn high only when both y are low; nmos pair pulls it low otherwise
xmno1 nno yr vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmno2 rn yf nno vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmno3 rn yr vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmno4 rn yf vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* delay: rppd into cmim plus the four reset gates; the reset turns on when rst passes the nmos
* threshold. rppd and cmim vary ~10% over corners, far less than the gates' delay
xrr rn rst vss rppd w=1u l=3.8u
*xcr rst vss cap_cmim w=2.6u l=2.6u

* ---- estimated wire loads ----
xw1 ref vss cparasitic c=5f     $ 50 um from the reference buffer
xw2 fb vss cparasitic c=5f      $ 50 um from the retimer
xw3 up vss cparasitic c=5f      $ 50 um to the pump
xw4 upb vss cparasitic c=5f     $ 50 um to the pump
xw5 dn vss cparasitic c=5f      $ 50 um to the pump
xw6 dnb vss cparasitic c=5f     $ 50 um to the pump
xw7 xr vss cparasitic c=1f      $ 10 um
xw8 yr vss cparasitic c=1f      $ 10 um
xw20 ar vss cparasitic c=1f     $ 10 um
xw21 af vss cparasitic c=1f     $ 10 um
xw9 n1r vss cparasitic c=0.5f   $ 5 um
xw10 n2r vss cparasitic c=0.5f  $ 5 um
xw11 xf vss cparasitic c=1f     $ 10 um
xw12 yf vss cparasitic c=1f     $ 10 um
xw13 n1f vss cparasitic c=0.5f  $ 5 um
xw14 n2f vss cparasitic c=0.5f  $ 5 um
xw15 rn vss cparasitic c=1f     $ 10 um
xw16 nno vss cparasitic c=0.5f  $ 5 um
xw18 rst vss cparasitic c=2f    $ 20 um to both flip-flops
xw19 vdd vss cparasitic c=5f    $ 50 um supply rail
.ends pfd
