* power-up of the whole CSA from zero with steps that resolve csa_bias's start-up

* the supply ramped from zero in 10 us, as in the supply bench
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* the detector on IN and the load on OUT, 10 pF and 1 pF unless a row sets them
.param cdet = 10p
.param cload = 1p
cdet in 0 {cdet}
cload out 0 {cload}

xdut in out vdd 0 csa

.csparam vdd_set = 'vdd'

* trapezoidal integration, which does not damp an oscillation as gear does
.control
set num_threads=1

* steps of at most 0.2 us over 1 ms resolve the 0.6 us period that the
* start-up leg of csa_bias once kept up; the CSA's supply current and OUT
* settle within about 1 ms of the ramp (the supply bench's power-up at tt)
tran 0.2u 1m 0 0.2u uic
let last = length(time) - 1
if abs(v(vdd)[last] - vdd_set) > 1m
  echo "the power-up did not end at the set supply"
  let voided = no_such_vector
end

* the greatest difference from the checked quiescent point over the last
* 50 us, which holds the last point
let idd_t_ua = -1e6 * i(vsupply)
let idd_ua = 1e6 * quiet_idd
let idd_error_t_pct = 100 * abs(idd_t_ua - idd_ua) / idd_ua
let out_error_t_mv = 1000 * abs(v(out) - quiet_out)
meas tran idd_window_pct max idd_error_t_pct from=950u to=1m
meas tran baseline_window_mv max out_error_t_mv from=950u to=1m
meas tran idd_least_ua min idd_t_ua from=950u to=1m
meas tran idd_greatest_ua max idd_t_ua from=950u to=1m
let idd_end_ua = idd_t_ua[last]
let baseline_end_v = v(out)[last]
let tran_points = length(time)
print idd_ua idd_end_ua baseline_end_v tran_points
.endc
.end
