* csa_bias alone, every output held at the voltage of its consumer

* the supply and every hold rise together from zero in 10 us, as at
* power-up; .op reads the dc values
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* consumers' voltages, the CSA's nodes at tt: the folding sink's and the
* output source's diodes, the follower's and replica's sources at B and REF,
* the conveyor pair's common source, X for Ib, the compensation leg's pfet
* diode, and the gates of the two cascodes
vsink sink 0 dc 1.12 pwl(0 0 10u 1.12)
vsource source 0 dc 1.12 pwl(0 0 10u 1.12)
vfollow follow 0 dc 0.34 pwl(0 0 10u 0.34)
vreplica replica 0 dc 0.34 pwl(0 0 10u 0.34)
vconveyor conveyor 0 dc 0.9 pwl(0 0 10u 0.9)
vib ib 0 dc 0.34 pwl(0 0 10u 0.34)
vibcopy ibcopy 0 dc 0.87 pwl(0 0 10u 0.87)
vcasn casn 0 dc 1.39 pwl(0 0 10u 1.39)
vcasp casp 0 dc 0.85 pwl(0 0 10u 0.85)

xdut sink source follow replica conveyor ib ibcopy casn casp vdd 0 csa_bias

* Rs as built, measured with 100 mV across it in the same run
vrs rs_a 0 100m
xrs rs_a rs_b 0 res_50k
vrs_sense rs_b 0 0

* the set supply, for the control section
.csparam vdd_set = 'vdd'

* temper is the circuit temperature in degrees C, as set by .temp
btemp temp_c 0 v = temper

.control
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

* power-up: the ramp, then a hold of 1.5 ms with steps of at most 5 us,
* far longer than the amplifier and gate line need to settle (T5)
tran 5u 1.5m 0 5u
let last = length(time) - 1
let iref_end_ua = 2e6 * i(vsink)[last]
let startup_error_pct = 100 * abs(iref_end_ua - {$op_plot}.iref_ua) / {$op_plot}.iref_ua
print iref_end_ua startup_error_pct
.endc
.end
