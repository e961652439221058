* ideal integrator with the white noise current of 385 kohm into its input
.subckt csa IN OUT VDD VSS
vref ref VSS dc 0.6
vb b VSS dc 0.9
vx IN x dc 0
rp IN ref 385k
eamp OUT ref ref x 1e4
cf IN OUT 1p
gf IN OUT IN OUT 20n
.ends csa
