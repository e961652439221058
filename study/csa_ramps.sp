* power-up of the CSA at three ramp times

* the control section sets the ramp
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* detector and load, as in the supply bench
.param cdet = 10p
.param cload = 1p
cdet in 0 {cdet}
cload out 0 {cload}

xdut in out vdd 0 csa

* the set supply, for the control section
.csparam vdd_set = 'vdd'

* gear integration, as in the supply bench
.option method=gear klu

.control
* the supply ramped from zero over 10 us and 0.2 ms and held to 1.5 ms,
* and over 0.5 ms and held to 2 ms, with steps of at most 2 us. Each ramp
* prints its end state. B is the follower's source, which the normal point
* holds near X
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = 0
let ramp[3] = vdd_set

let ramp[2] = 10u
alter @vsupply[pwl] = ramp
tran 2u 1.5m 0 2u
let last = length(time) - 1
let idd_10us_ua = -1e6 * i(vsupply)[last]
let out_10us_v = v(out)[last]
let in_10us_v = v(in)[last]
let x_10us_v = v(xdut.x)[last]
let b_10us_v = v(xdut.b)[last]
print idd_10us_ua out_10us_v in_10us_v x_10us_v b_10us_v

let ramp[2] = 0.2m
alter @vsupply[pwl] = ramp
tran 2u 1.5m 0 2u
let last = length(time) - 1
let idd_200us_ua = -1e6 * i(vsupply)[last]
let out_200us_v = v(out)[last]
let in_200us_v = v(in)[last]
let x_200us_v = v(xdut.x)[last]
let b_200us_v = v(xdut.b)[last]
print idd_200us_ua out_200us_v in_200us_v x_200us_v b_200us_v

let ramp[2] = 0.5m
alter @vsupply[pwl] = ramp
tran 2u 2m 0 2u
let last = length(time) - 1
let idd_500us_ua = -1e6 * i(vsupply)[last]
let out_500us_v = v(out)[last]
let in_500us_v = v(in)[last]
let x_500us_v = v(xdut.x)[last]
let b_500us_v = v(xdut.b)[last]
print idd_500us_ua out_500us_v in_500us_v x_500us_v b_500us_v

* how far the quiescent point of the supply bench, this ramp held to
* 1.5 ms, lies from the end of the 2 ms hold
meas tran idd_at_1500us find i(vsupply) at=1.5m
meas tran out_at_1500us find v(out) at=1.5m
let hold_idd_pct = 100 * (-1e6 * idd_at_1500us - idd_500us_ua) / idd_500us_ua
let hold_out_mv = 1000 * (out_at_1500us - out_500us_v)
print hold_idd_pct hold_out_mv
.endc
.end
