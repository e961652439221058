* ideal legs whose Ib leg sinks 3.02 uA instead of sourcing it
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc 1.03u
iib IB VSS dc 3.02u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B 50k
.ends res_50k
