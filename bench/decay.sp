* decay time constant of the CSA after 1 fC

vsupply vdd 0 dc {vdd}
cdet in 0 {cdet}
cload out 0 {cload}
xdut in out vdd 0 csa

* 1 fC into IN: 0.1 uA for 10 ns between the half-points of 1 ns edges
.param charge = 1f
iq 0 in dc 0 pulse(0 {charge / 10n} 10n 1n 1n 9n 1)

* step limit of the decay run
.param decay_limit = 250n
.csparam limit_s = 'decay_limit'

* temper is the circuit temperature in degrees C, as set by .temp
btemp temp_c 0 v = temper

.control
set num_threads=1

* the step, under 100 ns steps while the charge arrives and the output rises
tran 10n 3u 0 100n
let in_op = v(in)[0]
let out_op = v(out)[0]
let x_op = v(xdut.x)[0]
print in_op out_op x_op
let moved = v(out) - out_op
let sense = 1
if abs(vecmin(moved)) > abs(vecmax(moved))
  let sense = -1
end
let swing = sense * moved
meas tran step max swing
let peak_time = vecmax((swing ge vecmax(swing)) * time)
if peak_time > 2u
  echo "the output had not reached its peak by 2 us"
  let voided = no_such_vector
end
set rise_plot = $curplot
set sense = "$&sense"
let temp_c = v(temp_c)[0]

* the decay under a coarser limit, run again under a finer one when fewer
* than 100 time points fall between the 80 % and 20 % points
set limit = "$&limit_s"
set fitted_run = 0
foreach pass 1 2
  if $fitted_run = 0
    tran 250n 100u 0 $limit
    let swing = $sense * (v(out) - {$rise_plot}.out_op)
    let level_80 = 0.8 * {$rise_plot}.step
    let level_20 = 0.2 * {$rise_plot}.step
    meas tran t80 when swing=$&level_80 fall=1
    meas tran t20 when swing=$&level_20 fall=1
    let window = (time ge t80) * (time le t20)
    let fit_points = mean(window) * length(window)
    let finer = (t20 - t80) / 120
    if fit_points ge 100
      set fitted_run = 1
    else
      set limit = "$&finer"
    end
  end
end
if $fitted_run = 0
  echo "no decay run left 100 points between its 80 % and 20 % points"
  let voided = no_such_vector
end
let decay_limit_ns = 1e9 * $limit
print fit_points decay_limit_ns

* least-squares line through the logarithm of the step between its 80 %
* and 20 % points, on an even grid so that no stretch of the decay counts
* more than another
set run_plot = $curplot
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
let temp_c = {$rise_plot}.temp_c
let dt = temp_c - 25
let k_t = 1 - 2.47e-3 * dt + 2.7e-6 * dt * dt
let tau_tc_us = tau_us * k_t
print temp_c k_t tau_tc_us
.endc
.end
