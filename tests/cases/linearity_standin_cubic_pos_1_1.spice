* ideal integrator of 1 pF with OUT = 1.05 + u - 0.05 u^2 + 3 u^3, u the integrator's output step,
* and X moving by 50 mV/V of a rising u and by half that of a falling one
.subckt csa IN OUT VDD VSS
vhold hold VSS dc 1.05
rhold hold VSS 1meg
eamp int VSS hold IN 1e5
cf IN int 1p
rf IN int 1g
bout OUT VSS v = 1.05 + v(int, IN) - 0.05 * v(int, IN)^2 + 3 * v(int, IN)^3
rout OUT VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
bx x VSS v = v(ref) + 0.05 * (0.75 * v(int, IN) + 0.25 * abs(v(int, IN)))
rx x VSS 1meg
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
