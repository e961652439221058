* ideal legs, the reference ending its power-up 0.9 % above its .op value
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc 1.03u pwl(0 0 10u {1.03u * 1.009})
iib VDD IB dc 3.02u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B 50k
.ends res_50k
