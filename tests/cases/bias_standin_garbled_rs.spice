* ideal legs whose Rs line lost its value
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc 1.03u
iib VDD IB dc 3.02u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B
.ends res_50k
