* ideal integrator of 0.9 pF and 20 Meg behind a pole of 20 ns
.subckt csa IN OUT VDD VSS
vhold hold VSS dc 1.05
rhold hold VSS 1meg
eamp int VSS hold IN 1e5
cf IN int 0.9p
rf IN int 20meg
rpole int pole 1k
cpole pole VSS 20p
eout OUT VSS pole VSS 1
rout OUT VSS 1meg
vx x VSS dc 0.36
rx x VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
vb b VSS dc 0.4
rb b VSS 1meg
.ends csa
