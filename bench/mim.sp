* capacitance between the plates of the MiM arrays, wiring included

* top plates driven, bottom plates held at ground through the sense
* sources, so plate-to-substrate charge never reaches the sense
vdrive top 0 dc 0 ac 1
x1p top bot_1p mim_1p
vsense_1p bot_1p 0 0
x2p top bot_2p mim_2p
vsense_2p bot_2p 0 0

.control
ac lin 1 100k 100k
let cap_pf = 1e12 * imag(i(vsense_1p)) / (2 * pi * 100k)
let double_cap_pf = 1e12 * imag(i(vsense_2p)) / (2 * pi * 100k)
print cap_pf double_cap_pf
.endc
.end
