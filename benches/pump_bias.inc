* pump_bias: bench-only stand-in for the bias block's two pump outputs (ideal DC currents
* sourced into the pump's pins: icp_ref and ib_cp, 20 uA each as in doc/ports.md). Used by
* the pumpcheck bench to judge the pump and PFD alone; the bias bench drives the pump from the
* bias block itself.
.subckt pump_bias icp_ref ib_cp vss
iref vss icp_ref dc 20u
icp vss ib_cp dc 20u
.ends pump_bias
