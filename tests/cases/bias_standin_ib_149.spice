* ideal legs, Ib of 2.98 uA into an exactly 50 kOhm Rs
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc 1.03u
iib VDD IB dc 2.98u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B 50k
.ends res_50k
