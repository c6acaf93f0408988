* divchain: the divider chain, joining its leaf cells; no device of its own (the nets' wire
* loads live in the leaves). Decks include the leaves' netlist and this file.
*   tank_p/tank_n  the VCO tank (DC at vcc), into cell 1's input emitter followers
*   sel32          static 1.2 V CMOS: 1 = /32 (cells 1-5 divide by 2); 0 = /31 (cells 1-4
*                  divide by 3 once a cycle, cell 5 out of the loop)
*   fb             the retimed output (CMOS, 0/vdd): one pulse a division cycle, its rising
*                  edge the timing edge, high for one clk4 period
*   clk4           the 4 GHz CMOS clock (cml2cmos out): cell 3's clock and the retimer's
*   ib_*           bias currents sourced into the cells by the bias block
* Static controls come from sel32 through gates inside the leaves: cmos2cml turns it into the
* CML p levels of cells 1-2; cells 3-4 take it on their active-low program input p_n; cell 5
* takes it on its extension input ext (0 takes cell 5 out and ends the chain at cell 4).
.subckt divchain tank_p tank_n sel32 fb clk4 ib_cml1 ib_cml2 ib_c2c ib_m2c vdd vcc vss
* cell 1 (16 GHz): modin from cell 2's modout
xc1 tank_p tank_n m2p m2n pp pn o1p o1n m1p m1n ib_cml1 vcc vss div23_cml
* cell 2 (8 GHz): modin from cmos2cml
xc2 o1p o1n r2p r2n pp pn o2p o2n m2p m2n ib_cml2 vcc vss div23_cml
* CML -> CMOS: the 4 GHz clock, from cell 2's output INVERTED (clk4 rises where cell 2's Q falls):
* cell 2 samples modin where its Q rises, so the modulus return (cml2cmos, cell 3, cmos2cml)
* has the window from one to three cell-2 input periods after clk4's cause (124-372 ps at
* 8.05 GHz) instead of zero to two (F5)
xc2c o2n o2p clk4 ib_c2c vdd vcc vss cml2cmos
* cell 3 (4 GHz): p_n = sel32, in the chain (ext = vdd)
xc3 clk4 m4 sel32 o3 m3 vdd vdd vss div23_tspc
* cell 4 (2 GHz): p_n = sel32, in the chain
xc4 o3 m5 sel32 o4 m4 vdd vdd vss div23_tspc
* cell 5 (1 GHz): p = 0 (p_n = vdd), last cell (modin = vdd), in the chain only when sel32 = 1
xc5 o4 vdd vdd o5 m5 sel32 vdd vss div23_tspc
* CMOS -> CML: cell 3's modout to cell 2's modin, sel32 to the p levels of cells 1-2
xm2c m3 sel32 r2p r2n pp pn ib_m2c vdd vcc vss cmos2cml
* retimer: cell 3's modout reclocked by clk4
xrt m3 clk4 fb vdd vss retime
.ends divchain
