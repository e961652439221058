* one leaf of the CSA input device at its quiescent point, gm, cgg and drain current noise

vsupply vdd 0 {vdd}
btemp temp 0 v = temper

* drain held at M1's quiescent Vsd, its current read by a noiseless ccvs
vsg vdd g 0.864 ac 1
xdut d g vdd vdd check_pfet_input
vdrain d 0 {vdd - 1.161}
hsense sense 0 vdrain 1

.control
* gate set by a dc sweep of vsg to M1's 80 uA over its 390 leaves
let target = 80u / 390
dc vsg 0.7 1.0 0.5m
meas dc vsg_v find v(v-sweep) when i(vdrain)=target
alter vsg dc = vsg_v

* drain current noise at the shaper's band, 1/(2 pi 500 ns), and two and
* three decades above it, where flicker is 0.1 % and 0.01 % of the white floor
noise v(sense) vsg dec 1 318.31k 318.31meg
setplot previous
let density = onoise_spectrum[0]
set band = "$&density"
let density = onoise_spectrum[2]
set white_32meg = "$&density"
let density = onoise_spectrum[3]
set white = "$&density"

* probes at the same point, read after the last analysis
op
let id_ua = 1e6 * i(vdrain)
let gm = @m.xdut.xm0.msky130_fd_pr__pfet_01v8[gm]
let gm_us = 1e6 * gm
let gm_id = gm / i(vdrain)
let cgg_ff_um = 1e15 * @m.xdut.xm0.msky130_fd_pr__pfet_01v8[cgg] / 5
print id_ua gm_us gm_id cgg_ff_um

let sid_white = $white^2
let sid_white_32meg = $white_32meg^2
let n = 1.5 * sid_white / (4 * boltz * (v(temp) + 273.15) * gm)
print sid_white sid_white_32meg n

* flicker alone, the white floor taken off the band's density; toxe 4.23 nm
* is that of pshort_model.22, the bin of the leaf, and of every other bin
let svg_band = ($band^2 - sid_white) / gm^2
let cox = 3.9 * 8.8541878128e-12 / 4.23e-9
let kf_eff = svg_band * 318.31k * cox^2 * 5e-6 * 0.5e-6
print svg_band kf_eff
.endc
.end
