* ideal legs, the reference 0.5 % above its .op value at 160 us and 1.1 % below it at 180 us, at it at the end
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc 1.03u pwl(0 0 10u 1.03u 160u 1.03u 160.01u {1.03u * 1.005} 161.00u {1.03u * 1.005} 161.01u 1.03u 180u 1.03u 180.01u {1.03u * 0.989} 181.00u {1.03u * 0.989} 181.01u 1.03u)
iib VDD IB dc 3.02u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B 50k
.ends res_50k
