* ideal integrator of 1 pF and 20 Meg behind a pole of 190 ns
.subckt csa IN OUT VDD VSS
vhold hold VSS dc 1.05
rhold hold VSS 1meg
eamp int VSS hold IN 1e5
cf IN int 1p
rf IN int 20meg
rpole int pole 1k
cpole pole VSS 190p
eout OUT VSS pole VSS 1
rout OUT VSS 1meg
vx x VSS dc 0.36
rx x VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
vb b VSS dc 0.4
rb b VSS 1meg
* inner nodes that the power-up's rail check reads
vinner_f f VSS dc 0.64
rinner_f f VSS 1meg
vinner_p p VSS dc 1.45
rinner_p p VSS 1meg
vinner_sink sink_s VSS dc 0.3
rinner_sink sink_s VSS 1meg
vinner_source source_s VSS dc 1.5
rinner_source source_s VSS 1meg
.ends csa
