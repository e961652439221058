* ideal csa with a node still charging at the end of the slow power-up
.subckt csa IN OUT VDD VSS
idd VDD VSS dc 100u
vout OUT VSS dc 1.05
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

* supply filtered with 10 ms
* slow follows the supply through 1 Meg and 10 nF, fed by efollow so that
* the supply current does not see it. The 0.5 ms ramp held to 1.5 ms leaves
* it at 3.6 kV/s x ((1.5 ms - tau (1 - exp(-0.15))) - (1 ms - tau (1 - exp(-0.1))))
* = 0.2113 V, which the .op moves to 1.8 V
efollow follow VSS VDD VSS 1
rfollow follow VSS 1meg
rslow follow slow 1meg
cslow slow VSS 10n
.ends csa
