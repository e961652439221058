* ideal integrator of 1 pF whose OUT adds 1.3 mV to every step beyond a few mV, u the integrator's output step
.subckt csa IN OUT VDD VSS
vhold hold VSS dc 1.05
rhold hold VSS 1meg
eamp int VSS hold IN 1e5
cf IN int 1p
rf IN int 1g
bout OUT VSS v = 1.05 + v(int, IN) + 1.3m * tanh(v(int, IN) / 1m)
rout OUT VSS 1meg
vx x VSS dc 0.36
rx x VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
vb b VSS dc 0.4
rb b VSS 1meg
.ends csa
