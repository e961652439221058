* ideal legs, each output its own current, and an exactly 50 kOhm Rs
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
isink VDD SINK dc 1u
iconveyor VDD CONVEYOR dc 2u
iib VDD IB dc 3u
icasn VDD CASN dc 4u
isource SOURCE VSS dc 5u
ifollow FOLLOW VSS dc 6u
ireplica REPLICA VSS dc 7u
iibcopy IBCOPY VSS dc 8u
icasp CASP VSS dc 9u
.ends csa_bias
.subckt res_50k A B SUB
r1 A B 50k
.ends res_50k
