.subckt outbuf in_p in_n out_p out_n ib vcc vss
* bias reference, 100 uA
xqr ib ib er vss npn13G2 Nx=1
* 1 kohm, pin under 0.95 V at fast
xrr er vss vss rppd w=0.5u l=1.674u

* second reference with a base-current helper
* the tails draw up to 30 uA of base current at slow, which would move every tail by up to 30%
* if it came from ib.
xqa pd ib ea vss npn13G2 Nx=1
* copies the pin current
xra ea vss vss rppd w=0.5u l=1.674u
* hv pmos diode, 40/1 keeps xqa out of saturation at slow
xmpd pd pd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 1:4 mirror, 400 uA
xmpo x pd vcc vcc sg13_hv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
* second reference at the tails' density
xqr2 x bl er2 vss npn13G2 Nx=4
xrr2 er2 vss vss rppd w=1u l=0.69u
* helper follower
xqh vcc x bl vss npn13G2 Nx=1
* 20 kohm bleed keeps the helper on
xrb bl vss vss rppd w=0.5u l=38.8u

* input followers, 0.5 mA for a light tank load
xqep vcc in_p ep vss npn13G2 Nx=1
xqen vcc in_n en vss npn13G2 Nx=1
* follower tails, 0.5 mA
xtep ep bl tep vss npn13G2 Nx=5
xten en bl ten vss npn13G2 Nx=5
xrep tep vss vss rppd w=1.5u l=0.89u
xren ten vss vss rppd w=1.5u l=0.89u

* stage 1, 1.5 mA
* at 0.6 V of tank swing this pair sees up to 0.7 V of forward vbc at its peaks, and the swing
* and duty figures include that soft saturation.
xq1a o1n ep t1 vss npn13G2 Nx=1
xq1b o1p en t1 vss npn13G2 Nx=1
* tail, three Nx=5 units as one m=3 instance
xt1 t1 bl r1t vss npn13G2 Nx=5 m=3
xr1t r1t vss vss rppd w=1.5u l=0.89u m=3
* 200 ohm loads, 0.6 V differential
xr1a cm1 o1n vss rppd w=4u l=2.8u
xr1b cm1 o1p vss rppd w=4u l=2.8u
* 360 ohm level shift keeps stage 2 out of saturation
xr1c vcc cm1 vss rppd w=4u l=5.3u

* stage 2, 5 mA at the ft peak
xq2a out_n o1p t2 vss npn13G2 Nx=2
xq2b out_p o1n t2 vss npn13G2 Nx=2
* tail, five Nx=10 units as one m=5 instance, Nx=10 being the model's limit
xt2 t2 bl r2t vss npn13G2 Nx=10 m=5
xr2t r2t vss vss rppd w=2.5u l=0.69u m=5
* 190 ohm loads, the most swing before the output common mode saturates the serializer pair
xr2a vcc out_p vss rppd w=8u l=5.6u
xr2b vcc out_n vss rppd w=8u l=5.6u

* wire loads
* tank taps, 30 um each
xw1 in_p vss cparasitic c=3f
xw2 in_n vss cparasitic c=3f
* follower outputs, 20 um each
xw3 ep vss cparasitic c=2f
xw4 en vss cparasitic c=2f
* stage 1 outputs, 20 um each
xw5 o1p vss cparasitic c=2f
xw6 o1n vss cparasitic c=2f
* stage 2 outputs, 10 um inside the block
xw7 out_p vss cparasitic c=1f
xw8 out_n vss cparasitic c=1f
* bias pin, 20 um
xw9 ib vss cparasitic c=2f
* tails, degeneration and load common, 10 um each
xw10 t1 vss cparasitic c=1f
xw11 t2 vss cparasitic c=1f
xw12 cm1 vss cparasitic c=1f
xw13 er vss cparasitic c=1f
xw14 tep vss cparasitic c=1f
xw15 ten vss cparasitic c=1f
* merged tail units, 10 um for each unit
xw16 r1t vss cparasitic c=3f
xw18 r2t vss cparasitic c=5f
* second reference and mirror 10 um each, base line bl 60 um
xw24 pd vss cparasitic c=1f
xw25 x vss cparasitic c=1f
xw26 ea vss cparasitic c=1f
xw27 er2 vss cparasitic c=1f
xw28 bl vss cparasitic c=6f
.ends outbuf
