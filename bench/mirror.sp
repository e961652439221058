* mirror ratio of the two divider mirrors at equal drain voltages

vsupply vdd 0 {vdd}

* nfet divider, 2 uA into the 20-unit side with its gate on its drain
iin_n vdd n_in 2u
xn n_in n_in n_out 0 0 mirror_n_20to1
en n_force 0 n_in 0 1
vsense_n n_force n_out 0

* pfet divider, 100 nA out of the 20-unit diode
xp p_in p_out vdd vdd mirror_p_20to1
iin_p p_in 0 100n
ep p_force 0 p_in 0 1
vsense_p p_out p_force 0

* both in a chain as the conveyor uses them, the gate loop holding the
* 20-unit drain at X near 0.5 V and the pfet output at IN near 0.93 V
vx x_ref 0 0.5
iin_c vdd c_x 2u
xcn c_x c_gate c_mid 0 0 mirror_n_20to1
eloop c_gate 0 c_x x_ref 1000
xcp c_mid c_out vdd vdd mirror_p_20to1
vhold c_hold 0 0.93
vsense_c c_out c_hold 0

.control
op
let ratio_shift_n_pct = 100 * (20 * i(vsense_n) / 2u - 1)
let ratio_shift_p_pct = 100 * (20 * i(vsense_p) / 100n - 1)
let chain_shift_pct = 100 * (400 * i(vsense_c) / 2u - 1)
print ratio_shift_n_pct ratio_shift_p_pct chain_shift_pct
let ratio_error_pct = abs(ratio_shift_n_pct)
print ratio_error_pct
let ratio_error_pct = abs(ratio_shift_p_pct)
print ratio_error_pct
.endc
.end
