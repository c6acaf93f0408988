.subckt pfdcp ref fb hold up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd vss
* the drawn PFD and pump; up, upb, dn and dnb are ports so that benches can probe them
xpfd ref fb hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp_ref ib_cp cp0 cp1 cp2 loop_open vctrl vdd vss cp
.ends pfdcp
