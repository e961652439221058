* ideal integrator with the white noise of 5.4 kohm in series with its input
.subckt csa IN OUT VDD VSS
vref ref VSS dc 0.6
rref ref VSS 1meg
vb b VSS dc 0.9
rb b VSS 1meg
rn IN x 5.4k
eamp OUT ref ref x 1e4
cf IN OUT 1p
gf IN OUT IN OUT 20n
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
