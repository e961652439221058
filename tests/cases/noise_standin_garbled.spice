* ideal integrator whose amplifier lost its controlling nodes
.subckt csa IN OUT VDD VSS
vref ref VSS dc 0.6
rref ref VSS 1meg
vb b VSS dc 0.9
rb b VSS 1meg
rn IN x 5.4k
eamp OUT ref 1e4
cf IN OUT 1p
gf IN OUT IN OUT 20n
.ends csa
