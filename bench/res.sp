* resistance of the res_xhigh_po strings and the tap of the REF divider

* design values, the kit model's at tt and 27 C as worked out by hand in
* the Primitives manual. ngspice applies no tc1 or tc2 to the kit's
* voltage-dependent body resistor, so kit strings read its 25 C value here,
* 0.49 % higher.
.param design_50k = 47079.8
.param design_ref = 1808033.8
.param design_400k = 408025.1
.param design_125k = 125546.2
.param design_3k = 3138.65

* copies for the control section
.csparam design_50k = 'design_50k'
.csparam design_ref = 'design_ref'
.csparam design_400k = 'design_400k'
.csparam design_125k = 'design_125k'
.csparam design_3k = 'design_3k'

vsupply vdd 0 {vdd}

* 10 mV across every string, B held at ground through its sense source
* and SUB grounded, so the kit's voltage coefficients stay far below 0.1 %
vforce a 0 10m
x50k a b_50k 0 res_50k
vsense_50k b_50k 0 0
xref a b_ref t_ref 0 res_ref
vsense_ref b_ref 0 0
x400k a b_400k 0 res_400k
vsense_400k b_400k 0 0
x125k a b_125k 0 res_125k
vsense_125k b_125k 0 0
x3k a b_3k 0 res_3k
vsense_3k b_3k 0 0

* REF divider across the supply
xdivider vdd 0 tap 0 res_ref

.control
op
let shift_50k_pct = 100 * (10m / i(vsense_50k) / design_50k - 1)
let shift_ref_pct = 100 * (10m / i(vsense_ref) / design_ref - 1)
let shift_400k_pct = 100 * (10m / i(vsense_400k) / design_400k - 1)
let shift_125k_pct = 100 * (10m / i(vsense_125k) / design_125k - 1)
let shift_3k_pct = 100 * (10m / i(vsense_3k) / design_3k - 1)
print shift_50k_pct shift_ref_pct shift_400k_pct shift_125k_pct shift_3k_pct

let error_pct = abs(shift_50k_pct)
print error_pct
let error_pct = abs(shift_ref_pct)
print error_pct
let error_pct = abs(shift_400k_pct)
print error_pct
let error_pct = abs(shift_125k_pct)
print error_pct
let error_pct = abs(shift_3k_pct)
print error_pct

let ref_tap_fraction = v(tap) / v(vdd)
print ref_tap_fraction
.endc
.end
