.subckt pll ref_in out_p out_n band0 band1 band2 cp0 cp1 cp2 sel32 loop_open hold en vdd vcc vss
xbias en icp_ref ib_vco ib_cml1 ib_cml2 ib_c2c ib_m2c ib_ob ib_cp vdd vcc vss bias
xrefbuf ref_in ref vdd vss refbuf
xpfdcp ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd vss pfdcp
xlf vctrl vss lf
xvco vctrl band0 band1 band2 ib_vco tank_p tank_n vdd vcc vss vco
* the coil is a model, kept outside every drawn block; its centre tap is the tank's supply
xcoil tank_p tank_n vcc vss coil
xdiv tank_p tank_n sel32 fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc vss divchain
xdiv4r ref ref4_i ref4_q vdd vss div4
xdiv4f fb fb4_i fb4_q vdd vss div4
xob tank_p tank_n out_p out_n ib_ob vcc vss outbuf
.ends pll
