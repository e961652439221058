* ideal integrator with the white noise of 5.85 kohm in series with its input
.subckt csa IN OUT VDD VSS
vref ref VSS dc 0.6
vb b VSS dc 0.9
rn IN x 5.85k
eamp OUT ref ref x 1e4
cf IN OUT 1p
gf IN OUT IN OUT 20n
.ends csa
