* first point of a stand-in, from the checked quiescent point

vsupply vdd 0 dc {vdd}
cdet in 0 {cdet}
cload out 0 {cload}
xdut in out vdd 0 csa

.control
set num_threads=1
tran 1u 10u 0 1u
let in_op = v(in)[0]
let out_op = v(out)[0]
let x_op = v(xdut.x)[0]
print in_op out_op x_op
.endc
.end
