* ideal legs, the reference 5 % above its .op value from 148 to 149 us, before the last 50 us, and at it after
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc 1.03u pwl(0 0 10u 1.03u 148u 1.03u 148.01u {1.03u * 1.05} 149.00u {1.03u * 1.05} 149.01u 1.03u)
iib VDD IB dc 3.02u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B 50k
.ends res_50k
