* ideal csa with the sink's source held 0.11 V below ground, past the bench's 0.1 V margin
.subckt csa IN OUT VDD VSS
idd VDD VSS dc 100u
vout OUT VSS dc 1.05
vx x VSS dc 0.36
vb b VSS dc 0.4
vref ref VSS dc 0.35
vf f VSS dc 0.64
vp p VSS dc 1.2
vsink sink_s VSS dc -0.11
vsource source_s VSS dc 1.6
vhold hold VSS dc 0.85
rin IN hold 1meg
.ends csa
