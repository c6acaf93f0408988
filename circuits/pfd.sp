* pfd: tristate phase-frequency detector of newtxpll. Supply vdd (1.2 V).
* Two TSPC flip-flops with D tied high (one on ref, one on fb) and an AND-type reset.
* Each flip-flop (ref side shown; fb side the same):
*   x precharges high through xm1/xm2 while ref is low and rst is low; rst pulls x low (xm3).
*   y is pulled low by xm5/xm6 when ref rises with x high, and pulled high by xm4 once x is low.
* Hence up rises on ref's rising edge and falls when rst rises, whatever the level of ref.
* Output buffers, chosen so that both steering pairs of the pump switch in the same order:
*   ref side: up = not yr (xm7/xm8), upb = not up (xm9/xm10): two stages.
*   fb side:  af = not yf (xm7f/xm8f, same size as the ref side's first stage, so yr and yf carry
*             equal loads), dnb = not af, dn = not dnb: three stages.
*   The pump's pmos pair has its idle-branch switch on up and its output switch on upb; its nmos
*   pair has its idle-branch switch on dnb and its output switch on dn. Here the idle-branch
*   gate (up, dnb) moves one stage before the output gate (upb, dn) on both pairs, so the two
*   pairs open with the same short gap (the source's charge then goes to vctrl) and close with
*   the same short overlap. With up/upb and dn/dnb taken from the same chain positions on both
*   sides (up = not upb, dn = not dnb, three stages each), the pmos pair had its gap at the end
*   and the nmos pair at the start: the dn pulse was ~40 ps longer in effect, -10 fC a cycle
*   with ref and fb in phase (schematic, pumpcheck, typ).
*   The fb side's dnb stage has a wider pmos (9 um): its rise ends the gap of the nmos pair and
*   trims the residual charge to < 0.5 fC at typical.
* Reset: rst = nor(yr, yf), high once both flip-flops have fired; the nor's pull-up reaches rst
*   through an rppd (~1.3 kohm), so the reset pulse (the up and dn width with ref and fb in phase)
*   is three fast gate delays (nor -> x falls -> y rises, ~88 ps at typical) plus ~20 ps of RC on
*   rst. The gates spread 0.73x .. 1.40x from typical to the fast and slow corners, the RC only
*   0.92x .. 1.08x (rppd and the wire loads +-10%): 80 .. 150 ps holds at every corner, which
*   gates alone can't (1.94:1 against a 1.875:1 window). rst falls through the nor's nmos
*   directly. Schematic (transistors), pumpcheck: 109 / 144 / 85 ps at typ / slow / fast.
* up rises when ref leads fb; up/upb/dn/dnb drive the pump's steering switches.
* Junction areas: 0.34 um diffusion at an end (all single-finger devices).
* Node names: the reset is rst (rp above the rppd); the flip-flops' nodes are xr, yr (ref) and
*   xf, yf (fb).
* Wire loads: cparasitic at ~0.1 fF/um of narrow Metal2, the assumed length beside each.
* Counts: 26 MOS (all sg13_lv), 1 rppd, no capacitor.

.subckt pfd ref fb up upb dn dnb vdd vss
* ---- ref flip-flop (the reset loop x -> y must be fast: xm3 and xm4 wide for x's fall and y's
* rise; xm1 narrow as it loads rst) ----
xm1r n1r rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2r xr ref n1r vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3r xr rst vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm4r yr xr vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm5r yr ref n2r vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm6r n2r xr vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* output buffer: the first stage drives the pump's idle-branch pmos gate (~25 fF with wire) and
* the second stage; the second (3x the minimum) drives the output-branch pmos gate
xm7r up yr vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm8r up yr vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9r upb up vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm10r upb up vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ---- fb flip-flop (same as ref) ----
xm1f n1f rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2f xf fb n1f vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3f xf rst vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm4f yf xf vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm5f yf fb n2f vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm6f n2f xf vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* output buffer: first stage as the ref side's (equal load on yf and yr); dnb stage with a wide
* pmos (fast rise: trims the static charge, see above); dn stage as the ref side's second
xm7f af yf vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm8f af yf vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm9f dnb af vdd vdd sg13_lv_pmos w=9u l=0.13u ad=3.06p as=3.06p pd=18.68u ps=18.68u
xm10f dnb af vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm11f dn dnb vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm12f dn dnb vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ---- reset: nor of the flip-flops' internal y nodes (both low = up and dn both high) ----
* series pmos pair (wide, 8 um: its on-resistance stays small against the rppd, so the rise of
* rst is mostly RC) pulls rp high only when both y are low; the nmos pair pulls rst low otherwise
xmno1 nno yr vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmno2 rp yf nno vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmno3 rst yr vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmno4 rst yf vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reset delay: rppd 0.5 x 2.25 um (~1.3 kohm with its heads) into rst's ~15 fF of gates and wire:
* ~20 ps that moves only ~+-8% over the corners
xrr rp rst vss rppd w=0.5u l=2.25u

* ---- estimated wire loads ----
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
.ends pfd
