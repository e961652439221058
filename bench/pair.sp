* input offset of the common-centroid pfet pairs at their design current

vsupply vdd 0 {vdd}

* conveyor pair, 1 uA a side, inputs near X and REF at 0.5 V
vcm_c c_ga 0 0.5
itail_c vdd c_s 2u
xc c_ga c_gb c_da c_db c_s vdd pair_p_conveyor
vload_ca c_da c_hold 0
vload_cb c_db c_hold 0
vhold_c c_hold 0 0.3

* bias amplifier pair, 1 uA a side, GA on the emitter of a pnp at 1 uA
* so that the input follows Veb over temperature
iemitter vdd b_ga 1u
xemitter 0 0 b_ga sky130_fd_pr__pnp_05v5_W0p68L0p68
itail_b vdd b_s 2u
xb b_ga b_gb b_da b_db b_s vdd pair_p_bias
vload_ba b_da b_hold 0
vload_bb b_db b_hold 0
vhold_b b_hold 0 0.3

* each loop moves GB until both drains carry the same current; a stronger
* A side pulls GB down, so the error enters with B first
hsense_ca c_ia 0 vload_ca 1meg
hsense_cb c_ib 0 vload_cb 1meg
eloop_c c_gb c_ga c_ib c_ia 100
hsense_ba b_ia 0 vload_ba 1meg
hsense_bb b_ib 0 vload_bb 1meg
eloop_b b_gb b_ga b_ib b_ia 100

.control
op
let offset_mv = 1000 * (v(c_gb) - v(c_ga))
print offset_mv
let vsg_conveyor_mv = 1000 * (v(c_s) - v(c_ga))
let offset_bias_mv = 1000 * (v(b_gb) - v(b_ga))
print offset_bias_mv
let vsg_bias_mv = 1000 * (v(b_s) - v(b_ga))
let veb_mv = 1000 * v(b_ga)
let tail_conveyor_mv = 1000 * (v(vdd) - v(c_s))
let tail_bias_mv = 1000 * (v(vdd) - v(b_s))
let balance_na = 1e9 * max(abs(i(vload_ca) - i(vload_cb)), abs(i(vload_ba) - i(vload_bb)))
print vsg_conveyor_mv vsg_bias_mv veb_mv tail_conveyor_mv tail_bias_mv balance_na
.endc
.end
