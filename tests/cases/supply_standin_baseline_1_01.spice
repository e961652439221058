* ideal csa drawing 100 uA, OUT at 1.01 V
.subckt csa IN OUT VDD VSS
idd VDD VSS dc 100u
vout OUT VSS dc 1.01
rout OUT VSS 1meg
vx x VSS dc 0.36
rx x VSS 1meg
vb b VSS dc 0.4
rb b VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
vf f VSS dc 0.64
rf f VSS 1meg
vp p VSS dc 1.2
rp p VSS 1meg
vsink sink_s VSS dc 0.15
rsink sink_s VSS 1meg
vsource source_s VSS dc 1.6
rsource source_s VSS 1meg
vhold hold VSS dc 0.85
rhold hold VSS 1meg
rin IN hold 1meg
.ends csa
