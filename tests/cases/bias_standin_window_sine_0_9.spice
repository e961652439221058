* ideal legs, the reference swinging 0.9 % about its .op value with a 0.6 us period from 20 us to the end
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc 1.03u sin(1.03u {1.03u * 0.009} 1.6667meg 20u)
iib VDD IB dc 3.02u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B 50k
.ends res_50k
