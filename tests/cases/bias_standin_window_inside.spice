* ideal legs, the reference 1.1 % below its .op value from 151 to 152 us, inside the last 50 us, and at it after
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc 1.03u pwl(0 0 10u 1.03u 151u 1.03u 151.01u {1.03u * 0.989} 152.00u {1.03u * 0.989} 152.01u 1.03u)
iib VDD IB dc 3.02u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B 50k
.ends res_50k
