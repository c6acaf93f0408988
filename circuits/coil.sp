.subckt coil tank_p tank_n ct vss
* the kit has no inductor, so plain elements model the coil
* series halves, 0.5 nH each, q of 10 at 16 GHz
L1 tank_p n1 0.5n
R1 n1 ct 5.027
L2 tank_n n2 0.5n
R2 n2 ct 5.027
* interwinding capacitance
C12 tank_p tank_n 4f
* port oxide into a lossy substrate
Cox1 tank_p s1 12f
Rsub1 s1 vss 150
Cox2 tank_n s2 12f
Rsub2 s2 vss 150
* centre tap oxide
Coxc ct vss 6f
.ends coil
