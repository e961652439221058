* stand-in csa with a node of 10 ms behind the supply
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
vsource_s source_s VSS dc 1.67
rsource_s source_s VSS 1meg

* 10 Mohm and 1 nF from a copy of the supply
bdrive drive VSS v = v(VDD, VSS)
rdrive drive VSS 1meg
rslow drive slow 10meg
cslow slow VSS 1n
.ends csa
