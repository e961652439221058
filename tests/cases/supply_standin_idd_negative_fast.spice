* ideal csa that draws 100 uA at its quiescent point and drives 10 uA back into VDD after the fast power-up
.subckt csa IN OUT VDD VSS
vout OUT VSS dc 1.05
rout OUT VSS 1meg
vf f VSS dc 0.64
rf f VSS 1meg
vx x VSS dc 0.36
rx x VSS 1meg
vb b VSS dc 0.4
rb b VSS 1meg
vref ref VSS dc 0.35
rref ref VSS 1meg
vp p VSS dc 1.2
rp p VSS 1meg
vsink sink_s VSS dc 0.15
rsink sink_s VSS 1meg
vsource source_s VSS dc 1.6
rsource source_s VSS 1meg
vhold hold VSS dc 0.85
rhold hold VSS 1meg
rin IN hold 1meg

* start-up latch
* m rests at 0 or 1 V, pulled back by k m (m - 0.5) (m - 1) with k = 0.5 uA/V3,
* a pull that peaks at 0.0481 k = 24 nA between 0 and 0.5 V (at 0.211 V). The
* slow power-up (3.6 kV/s) drives 1 pF x 3.6 kV/s = 3.6 nA into m, so m stays
* near 15 mV on the ramp and then decays with 1.1 pF / 0.25 uS = 4.4 us, to
* far below 1 uV by 1.5 ms. The 10 us ramp couples 1 pF x 1.8 V = 1.8 pC onto
* the 1.1 pF of m against at most 24 nA x 10 us = 0.24 pC of pull, more than
* the 0.55 pC that 0.5 V takes, so m latches at 1 V. Both bounds come from the
* ramp and not from a time step, so they hold at steps of 20, 5 and 2 us
cc VDD m 1p
cm m VSS 0.1p
blatch m VSS i = 0.5u * v(m, VSS) * (v(m, VSS) - 0.5) * (v(m, VSS) - 1)

* 100 uA after the slow ramp, -10 uA after the fast one
bidd VDD VSS i = 100u - 110u * v(m, VSS)
.ends csa
