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

.control
op
let ratio_shift_n_pct = 100 * (20 * i(vsense_n) / 2u - 1)
let ratio_shift_p_pct = 100 * (20 * i(vsense_p) / 100n - 1)
print ratio_shift_n_pct ratio_shift_p_pct
let ratio_error_pct = abs(ratio_shift_n_pct)
print ratio_error_pct
let ratio_error_pct = abs(ratio_shift_p_pct)
print ratio_error_pct
.endc
.end
