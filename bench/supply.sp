* supply current, output baseline and power-up of the CSA

* the supply ramped from zero in 10 us
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* the detector on IN and the load on OUT, 10 pF and 1 pF unless a row sets them
.param cdet = 10p
.param cload = 1p
cdet in 0 {cdet}
cload out 0 {cload}

xdut in out vdd 0 csa

* the set supply, for the control section
.csparam vdd_set = 'vdd'

* temper is the circuit temperature in degrees C, as set by .temp
btemp temp_c 0 v = temper

* gear, as in the quiescent point's power-up
.option method=gear

.control
set num_threads=1

* power-up from every node at zero: the supply ramped in 10 us, then a
* hold of 1.5 ms. IN settles only through the feedback legs and the sink's
* gate filter needs about 0.1 ms, so the hold is long against both. Newton
* can leave a time step on a false root of the res_xhigh_po body model,
* whose resistance turns negative above about 44 V across a unit, so a
* power-up that ends with a node of the list below outside the rails, or
* with current flowing back into the supply, is run again with finer steps
set settled = 0
foreach step 20u 5u 2u
  if $settled = 0
    tran $step 1.5m 0 $step uic
    let last = length(time) - 1
    set inside = 1
    foreach node out in xdut.x xdut.b xdut.ref xdut.f xdut.p xdut.sink_s xdut.source_s
      if v($node)[last] < -0.1
        echo "the power-up with steps of $step put $node below ground"
        set inside = 0
      end
      if v($node)[last] > vdd_set + 0.1
        echo "the power-up with steps of $step put $node above the supply"
        set inside = 0
      end
    end
    if i(vsupply)[last] > 0
      echo "the power-up with steps of $step drove current into the supply"
      set inside = 0
    end
    if $inside = 1
      set settled = 1
      set ramp_plot = $curplot
      set ramp_step = $step
    end
  end
end
if $settled = 0
  echo "no power-up ended inside the rails"
  let voided = no_such_vector
  set ramp_plot = $curplot
  set ramp_step = 0
end
setplot $ramp_plot
let last = length(time) - 1

* a point at the wrong supply is no operating point, and the run is voided
if abs(v(vdd)[last] - vdd_set) > 1m
  echo "the power-up did not end at the set supply"
  let voided = no_such_vector
end

* the quiescent figures are those of the checked operating point, which
* the bench runner gives as .csparam. Every current of the CSA is set by
* res_xhigh_po strings, whose body coefficient in the combined models
* ngspice does not apply
let temp_c = v(temp_c)[last]
let dt = temp_c - 25
let k_t = 1 - 2.47e-3 * dt + 2.7e-6 * dt * dt
let idd_ua = 1e6 * quiet_idd
let idd_tc_ua = idd_ua / k_t
let baseline_v = quiet_out
print temp_c idd_ua idd_tc_ua k_t baseline_v

* nodes of the feedback network and the folding node
let in_v = quiet_in
let x_v = quiet_x
let ref_v = quiet_ref
let f_v = quiet_f
print in_v x_v ref_v f_v

let ramp_step_us = 1e6 * $ramp_step
let idd_end_ua = -1e6 * i(vsupply)[last]
let baseline_end_v = v(out)[last]
let idd_ramp_pct = 100 * abs(idd_end_ua - idd_ua) / idd_ua
let baseline_ramp_mv = 1000 * abs(baseline_end_v - baseline_v)
print ramp_step_us idd_end_ua baseline_end_v idd_ramp_pct baseline_ramp_mv
.endc
.end
