* charge gain, rise and overshoot of the CSA for 1 fC

vsupply vdd 0 dc {vdd}
cdet in 0 {cdet}
cload out 0 {cload}
xdut in out vdd 0 csa

* 1 fC into IN: 0.1 uA for 10 ns between the half-points of 1 ns edges
.param charge = 1f
iq 0 in dc 0 pulse(0 {charge / 10n} 10n 1n 1n 9n 1)
.csparam charge_fc = 'charge * 1e15'

.control
set num_threads=1

* from the checked quiescent point
tran 2n 2u 0 10n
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
let peak_time = vecmax((swing ge vecmax(swing)) * time)
if peak_time > 1u
  echo "the output had not reached its peak by 1 us"
  let voided = no_such_vector
end
let gain_mv_fc = 1e3 * step / charge_fc
print gain_mv_fc

let level_10 = 0.1 * step
let level_90 = 0.9 * step
meas tran t10 when swing=$&level_10 rise=1
meas tran t90 when swing=$&level_90 rise=1
let rise_ns = 1e9 * (t90 - t10)
print rise_ns

* overshoot against the settled step, which decays with the feedback
* resistor: an exponential through the output at 1 us and 2 us, when the
* loop has settled, is extended back over the rise
meas tran settled_1u find swing at=1u
meas tran settled_2u find swing at=2u
let decay_s = 1u / ln(settled_1u / settled_2u)
let settled = settled_1u * exp((1u - time) / decay_s)
let beyond = swing - settled
let overshoot_pct = 100 * vecmax(beyond) / step
if overshoot_pct < 0
  let overshoot_pct = 0
end
print overshoot_pct

* the waveform, for the datasheet's plot
set filetype=ascii
write pulse.raw v(out)
.endc
.end
