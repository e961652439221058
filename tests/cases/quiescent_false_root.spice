* stand-in csa whose source node has a second root, far below ground
.subckt csa IN OUT VDD VSS
rsupply VDD VSS 100k
vhold hold VSS dc 0.85
rhold hold VSS 1meg
rin IN hold 1meg
vout OUT VSS dc 1.05
rout OUT VSS 1meg
vx x VSS dc 0.35
rx x VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
vb b VSS dc 0.4
rb b VSS 1meg
vf f VSS dc 0.64
rf f VSS 1meg
vp p VSS dc 1.45
rp p VSS 1meg
vsink_s sink_s VSS dc 0.3
rsink_s sink_s VSS 1meg

* no small circuit of kit res_xhigh_po units showed a false root of the
* bare .op, so a behavioural current stands in for the body. Its roots
* are 0.925 V(VDD)^2 / 1.8, 1.665 V at 1.8 V, and 100 V below that. The
* .op from zero sees the supply only after its first iteration, where the
* tanh is flat, and its Newton step lands on the far root
bsource_s VSS source_s i = 1u * tanh((0.925 * v(VDD, VSS) * v(VDD, VSS) / 1.8 - v(source_s, VSS)) / 0.1)
+ + 10n * (v(source_s, VSS) - 0.925 * v(VDD, VSS) * v(VDD, VSS) / 1.8)
csource_s source_s VSS 1p
.ends csa
