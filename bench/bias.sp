* csa_bias alone, every output held at the voltage of its consumer

* the supply and every hold rise together from zero in ramp, as at
* power-up; .op reads the dc values. A study sets ramp to 100 ns or 1 ms,
* or dip to a fraction of the supply that it loses 200 us after the ramp:
* it falls in 100 ns, stays down 5 us and returns in 10 us
.param ramp = 10u
.param dip = 0
.param dip_at = 'ramp + 200u'
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} {dip_at} {vdd} {dip_at + 100n} {vdd * (1 - dip)}
+ {dip_at + 5.1u} {vdd * (1 - dip)} {dip_at + 15.1u} {vdd})

* consumers' voltages, the CSA's nodes at tt: the folding sink's and the
* output source's diodes, the follower's and replica's sources at B and REF,
* the conveyor pair's common source, X for Ib, the compensation leg's pfet
* diode, and the gates of the two cascodes; each follows the supply
vsink sink 0 dc 1.12 pwl(0 0 {ramp} 1.12 {dip_at} 1.12 {dip_at + 100n} {1.12 * (1 - dip)}
+ {dip_at + 5.1u} {1.12 * (1 - dip)} {dip_at + 15.1u} 1.12)
vsource source 0 dc 1.12 pwl(0 0 {ramp} 1.12 {dip_at} 1.12 {dip_at + 100n} {1.12 * (1 - dip)}
+ {dip_at + 5.1u} {1.12 * (1 - dip)} {dip_at + 15.1u} 1.12)
vfollow follow 0 dc 0.34 pwl(0 0 {ramp} 0.34 {dip_at} 0.34 {dip_at + 100n} {0.34 * (1 - dip)}
+ {dip_at + 5.1u} {0.34 * (1 - dip)} {dip_at + 15.1u} 0.34)
vreplica replica 0 dc 0.34 pwl(0 0 {ramp} 0.34 {dip_at} 0.34 {dip_at + 100n} {0.34 * (1 - dip)}
+ {dip_at + 5.1u} {0.34 * (1 - dip)} {dip_at + 15.1u} 0.34)
vconveyor conveyor 0 dc 0.9 pwl(0 0 {ramp} 0.9 {dip_at} 0.9 {dip_at + 100n} {0.9 * (1 - dip)}
+ {dip_at + 5.1u} {0.9 * (1 - dip)} {dip_at + 15.1u} 0.9)
vib ib 0 dc 0.34 pwl(0 0 {ramp} 0.34 {dip_at} 0.34 {dip_at + 100n} {0.34 * (1 - dip)}
+ {dip_at + 5.1u} {0.34 * (1 - dip)} {dip_at + 15.1u} 0.34)
vibcopy ibcopy 0 dc 0.87 pwl(0 0 {ramp} 0.87 {dip_at} 0.87 {dip_at + 100n} {0.87 * (1 - dip)}
+ {dip_at + 5.1u} {0.87 * (1 - dip)} {dip_at + 15.1u} 0.87)
vcasn casn 0 dc 1.39 pwl(0 0 {ramp} 1.39 {dip_at} 1.39 {dip_at + 100n} {1.39 * (1 - dip)}
+ {dip_at + 5.1u} {1.39 * (1 - dip)} {dip_at + 15.1u} 1.39)
vcasp casp 0 dc 0.85 pwl(0 0 {ramp} 0.85 {dip_at} 0.85 {dip_at + 100n} {0.85 * (1 - dip)}
+ {dip_at + 5.1u} {0.85 * (1 - dip)} {dip_at + 15.1u} 0.85)

xdut sink source follow replica conveyor ib ibcopy casn casp vdd 0 csa_bias

* Rs as built, measured with 100 mV across it in the same run
vrs rs_a 0 100m
xrs rs_a rs_b 0 res_50k
vrs_sense rs_b 0 0

* the set supply, and the end of the transient: 190 us after the ramp,
* or after the dip's return. The step limit is 20 ns. Studies of the 1 ms
* ramp and the dip set it to 100 and 50 ns, which still showed the 0.6 us
* swing of the start-up leg without its 2 pF
.param step_limit = 20n
.csparam vdd_set = 'vdd'
.csparam t_limit = 'step_limit'
.param t_end = 'ramp + 190u + sgn(dip) * 215.1u'
.csparam t_stop = 't_end'
.csparam t_window = 't_end - 50u'

* temper is the circuit temperature in degrees C, as set by .temp
btemp temp_c 0 v = temper

.control
set num_threads=1

* the .op is found by source stepping alone: in some mismatch samples the
* direct Newton step throws the kit's resistor body expression out of
* range, which voids the run, and gmin stepping can settle on a false root
* with the start-up string hundreds of volts below ground
option noopiter gminsteps=0
op

* where source stepping fails, ngspice falls back to an .op at time zero,
* with the supply at 0 V, and only warns; such a run is voided here
if v(vdd) < 0.999 * vdd_set
  echo "the .op found no solution at the set supply"
  let voided = no_such_vector
end

let temp_c = v(temp_c)
print temp_c

* the sink leg is two leaves, half a branch of the core
let iref_ua = 2e6 * i(vsink)
* k(T) of the res_xhigh_po body in the combined models, from 25 C,
* which ngspice does not apply
let dt = temp_c - 25
let k_t = 1 - 2.47e-3 * dt + 2.7e-6 * dt * dt
let iref_tc_ua = iref_ua / k_t
print iref_ua iref_tc_ua k_t

let rs_ohm = 100m / i(vrs_sense)
let ib_ua = 1e6 * i(vib)
let ib_rs_mv = 1e3 * i(vib) * rs_ohm
print ib_ua rs_ohm ib_rs_mv

* current of each output, positive in the leg's own sense (out of the
* pfet legs, into the nfet legs), and the supply
let i_sink_ua = 1e6 * i(vsink)
let i_source_ua = -1e6 * i(vsource)
let i_follow_ua = -1e6 * i(vfollow)
let i_replica_ua = -1e6 * i(vreplica)
let i_conveyor_ua = 1e6 * i(vconveyor)
let i_ibcopy_ua = -1e6 * i(vibcopy)
let i_casn_ua = 1e6 * i(vcasn)
let i_casp_ua = -1e6 * i(vcasp)
let idd_ua = -1e6 * i(vsupply)
print i_sink_ua i_source_ua i_follow_ua i_replica_ua i_conveyor_ua
print i_ibcopy_ua i_casn_ua i_casp_ua idd_ua
* the .op plot, whose vectors the transient's figure reads in full
set op_plot = $curplot

* power-up: the ramp, then a hold of 190 us with steps of at most 20 ns,
* which resolve the 0.6 us period of a start-up leg that overshoots and
* lets go in turn; the gate line and the amplifier settle within about
* 100 us at every corner. The figure is the greatest error over the last
* 50 us, which holds the last point, so an oscillation shows whichever
* point the run ends on (T5)
tran $&t_limit $&t_stop 0 $&t_limit
let iref_t_ua = 2e6 * i(vsink)
let error_t_pct = 100 * abs(iref_t_ua - {$op_plot}.iref_ua) / {$op_plot}.iref_ua
let last = length(time) - 1
let iref_end_ua = iref_t_ua[last]
let startup_end_pct = error_t_pct[last]
meas tran window_error max error_t_pct from=$&t_window to=$&t_stop
meas tran window_least min iref_t_ua from=$&t_window to=$&t_stop
meas tran window_greatest max iref_t_ua from=$&t_window to=$&t_stop
let startup_error_pct = window_error
let iref_least_ua = window_least
let iref_greatest_ua = window_greatest
let step_limit_ns = 1e9 * t_limit
print step_limit_ns iref_end_ua iref_least_ua iref_greatest_ua
print startup_end_pct startup_error_pct
.endc
.end
