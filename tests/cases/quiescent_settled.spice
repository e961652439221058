* stand-in csa at its quiescent point, each node held by a source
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
.ends csa
