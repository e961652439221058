* ideal csa whose OUT ends the fast power-up 4.9 mV above its quiescent value
.subckt csa IN OUT VDD VSS
idd VDD VSS dc 100u
vx x VSS dc 0.36
vb b VSS dc 0.4
vref ref VSS dc 0.35
vf f VSS dc 0.64
vp p VSS dc 1.2
vsink sink_s VSS dc 0.15
vsource source_s VSS dc 1.6
vhold hold VSS dc 0.85
rin IN hold 1meg

* ramp time
* s integrates 1 mA/V of the supply on 10 uF, so it ends a run of length L
* at 100/s x 1.8 V x (L - T/2) for a ramp of T, 0.225 V after the 0.5 ms
* ramp held to 1.5 ms and 0.2691 V after the 10 us one held to 1.5 ms. The
* integrand is zero at the operating point, where the supply is 0, and
* linear in time on the ramp, whose corners are time steps, so no threshold
* crossing and no step size enters. The 1 Gohm leak gives s a dc path and
* costs it less than 0.1 uV.
bcharge VSS s i = 1m * v(VDD, VSS)
cs s VSS 10u
rleak s VSS 1g

* fast is 0 after the slow ramp and 1 after the fast one, 0.2691 - 0.225 = 0.0441 V
bfast fast VSS v = (v(s, VSS) - 0.225) / 0.0441

* 1.05 V after the slow ramp, 1.0549 V after the fast one
bout OUT VSS v = 1.05 + 4.9m * v(fast, VSS)
.ends csa
