* ideal integrator of 1 pF discharged through 9.9 Meg
.subckt csa IN OUT VDD VSS
vhold hold VSS dc 1.05
rhold hold VSS 1meg
eamp OUT VSS hold IN 1e5
cf IN OUT 1p
rf IN OUT 9.9meg
vx x VSS dc 0.36
rx x VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
vb b VSS dc 0.4
rb b VSS 1meg
.ends csa
