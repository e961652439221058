* ideal csa with X held at -0.11 V
.subckt csa IN OUT VDD VSS
vhold hold VSS dc 0.85
rhold hold VSS 1meg
rin IN hold 1meg
vout OUT VSS dc 1.05
rout OUT VSS 1meg
vx x VSS dc -0.11
rx x VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
vb b VSS dc 0.4
rb b VSS 1meg
.ends csa
