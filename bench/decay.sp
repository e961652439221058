* decay time constant of the CSA after 1 fC

vsupply vdd 0 dc {vdd}
cdet in 0 {cdet}
cload out 0 {cload}
xdut in out vdd 0 csa

* 1 fC into IN: 0.1 uA for 10 ns between the half-points of 1 ns edges
.param charge = 1f
iq 0 in dc 0 pulse(0 {charge / 10n} 10n 1n 1n 9n 1)

* temper is the circuit temperature in degrees C, as set by .temp
btemp temp_c 0 v = temper

.option klu

.control
set num_threads=1

* the transient's own DC point is the quiescent point that the bench checks
tran 100n 100u 0 250n
let in_op = v(in)[0]
let out_op = v(out)[0]
let x_op = v(xdut.x)[0]
print in_op out_op x_op

* the step taken positive, whichever way the output moves
let moved = v(out) - out_op
let swing = moved
if abs(vecmin(moved)) > abs(vecmax(moved))
  let swing = -moved
end
meas tran step max swing
let level_80 = 0.8 * step
let level_20 = 0.2 * step
meas tran t80 when swing=$&level_80 fall=1
meas tran t20 when swing=$&level_20 fall=1

* least-squares line through the logarithm of the step between its 80 %
* and 20 % points, on an even grid so that no stretch of the decay counts
* more than another
set run_plot = $curplot
let temp_c = v(temp_c)[0]
linearize swing
let fitted = (time ge {$run_plot}.t80) * (time le {$run_plot}.t20)
let points = mean(fitted) * length(fitted)
let t_us = 1e6 * time
let level = ln(abs(swing) + 1e-30)
let mean_t = mean(t_us * fitted) * length(fitted) / points
let mean_level = mean(level * fitted) * length(fitted) / points
let slope_num = mean((t_us - mean_t) * (level - mean_level) * fitted)
let slope_den = mean((t_us - mean_t) * (t_us - mean_t) * fitted)
let tau_us = -slope_den / slope_num
print points tau_us

* Rs and every other res_xhigh_po body keep their 25 C value in ngspice,
* which drops the kit's body coefficient, so silicon's time constant is
* the simulated one times k(T)
let temp_c = {$run_plot}.temp_c
let dt = temp_c - 25
let k_t = 1 - 2.47e-3 * dt + 2.7e-6 * dt * dt
let tau_tc_us = tau_us * k_t
print temp_c k_t tau_tc_us
.endc
.end
