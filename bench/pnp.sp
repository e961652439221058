* delta-Vbe of the 1:8 pnp cluster at equal emitter currents

* base and collector at ground, each emitter fed its own current
ie1_1u 0 e1_1u 1u
ie2_1u 0 e2_1u 1u
x1u e1_1u e2_1u 0 0 pnp_1to8
ie1_250n 0 e1_250n 250n
ie2_250n 0 e2_250n 250n
x250n e1_250n e2_250n 0 0 pnp_1to8

* one unit alone at 1 uA, the Veb of a single-unit leg
ie_unit 0 e_unit 1u
xunit e_unit 0 0 check_pnp_unit

* temper is the circuit temperature in degrees C, as set by .temp
btemp temp_c 0 v = temper

.control
op
let temp_c = v(temp_c)
let vt_mv = 1000 * 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
let ideal_mv = vt_mv * ln(8)
print temp_c

let dvbe_mv = 1000 * (v(e1_1u) - v(e2_1u))
let dvbe_ratio = dvbe_mv / ideal_mv
print dvbe_mv dvbe_ratio
let dvbe_mv = 1000 * (v(e1_250n) - v(e2_250n))
let dvbe_ratio = dvbe_mv / ideal_mv
print dvbe_mv dvbe_ratio

let vbe_mv = 1000 * v(e1_1u)
print vbe_mv
let vbe_unit_mv = 1000 * v(e_unit)
print vbe_unit_mv
.endc
.end
