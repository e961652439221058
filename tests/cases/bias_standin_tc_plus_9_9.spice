* ideal legs, the reference 9.9 % above 2.06 uA in silicon
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc {1.03u * 1.099 * 0.9950708}
iib VDD IB dc 3.02u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B 50k
.ends res_50k
