* stand-in csa whose inner node ends the power-up off its DC point
.subckt csa IN OUT VDD VSS
rsupply VDD VSS 100k
vhold hold VSS dc 0.85
rhold hold VSS 1meg
rin IN hold 1meg
vout OUT VSS dc 1.05
rout OUT VSS 1meg
vx x VSS dc 0.35
rx x VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
vb b VSS dc 0.4
rb b VSS 1meg
vf f VSS dc 0.64
rf f VSS 1meg
vp p VSS dc 1.45
rp p VSS 1meg
vsink_s sink_s VSS dc 0.3
rsink_s sink_s VSS 1meg
vsource_s source_s VSS dc 1.67
rsource_s source_s VSS 1meg

* RAMP integrates the supply's shortfall while it rises, 1 nA/V into
* 45 nF, so it ends the 0.5 ms ramp at -10 uV and is zero at DC. The step
* keeps it at zero through the .op at time zero, where VDD is 0, and it sits
* 1 uV up because u(0) is 0.5 in ngspice
bramp VSS ramp i = 1n * (v(VDD, VSS) - vdd) * u(v(VDD, VSS) - 1u)
cramp ramp VSS 45n
rramp ramp VSS 1g

* 0.6 V at DC, moved by inner_gain times RAMP
binner inner VSS v = 0.6 + inner_gain * v(ramp)
rinner inner VSS 1meg
.ends csa
