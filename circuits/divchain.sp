.subckt divchain tank_p tank_n sel32 fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc vss
* the leaves carry every device and wire load
* cell 1, 16 GHz
xc1 tank_p tank_n m2p m2n pp pn o1p o1n m1p m1n ib_cml1 vcc vss div23_cml
* cell 2, 8 GHz
xc2 o1p o1n r2p r2n pp pn o2p o2n m2p m2n ib_cml2 vcc vss div23_cml
* cml to cmos, clk4 from cell 2's inverted output
* clk4 rises where cell 2's q falls, so the modulus return must land one to three cell-2 input
* periods (124-372 ps) after that fall.
xc2c o2n o2p clk4 ib_c2c vdd vcc vss cml2cmos
* cell 3, 4 GHz, its mb straight to cmos2cml
xc3 clk4 m4 sel32 o3 m3 mb3 vdd vss div23_tspc_fast
* cell 4, 2 GHz
xc4 o3 m5 sel32 o4 m4 vdd vdd vss div23_tspc
* cell 5, 1 GHz, in the chain for /32 only
xc5 o4 vdd vdd o5 m5 sel32 vdd vss div23_tspc
* cmos to cml, modulus and program levels
xm2c mb3 sel32 r2p r2n pp pn ib_m2c vdd vcc vss cmos2cml
* retimer
xrt m3 clk4 fb vdd vss retime
.ends divchain
