* loop gain of the amplifier of csa_bias, broken at the driver's gate

vsupply vdd 0 {vdd}
vsink sink 0 1.12
vsource source 0 1.12
vfollow follow 0 0.34
vreplica replica 0 0.34
vconveyor conveyor 0 0.9
vib ib 0 0.34
vibcopy ibcopy 0 0.87
vcasn casn 0 1.39
vcasp casp 0 0.85

* csa_bias with the driver's gate on a port of its own, BREAK, and the
* amplifier's output on AMP; the rest
* is line for line blocks/csa/bias.spice, which a test of the project
* compares
.subckt csa_bias_open SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS BREAK AMP
xcore a e2 VSS VSS pnp_1to8
xr1a a VSS tap_a VSS res_400k_tap
xr1b b VSS tap_b VSS res_400k_tap
xr2 b e2 VSS res_141k
xpair tap_a tap_b amp_load AMP amp_tail VDD pair_p_bias
xload amp_load AMP VSS VSS mirror_n_1to1
xdriver gate BREAK VSS VSS driver_n
xcomp1 AMP VSS mim_2p
xcomp2 AMP VSS mim_2p
xcomp3 AMP VSS mim_2p
xcomp4 AMP VSS mim_2p
xsources gate a b sense amp_tail feed SINK CASN CONVEYOR IB VDD VDD mirror_p_legs
xsinks feed FOLLOW REPLICA IBCOPY SOURCE CASP VSS VSS mirror_n_legs
xsense sense VSS VSS res_start
xtail VDD start_tail VSS res_start_tail
xcompare a sense start_load start_out start_tail VDD pair_p_start
xstart_load start_load start_out VSS VSS mirror_n_1to1
xstart_filter start_out VSS mim_2p
xinject gate start_out VSS VSS driver_n
.ends csa_bias_open

* the loop is closed for dc through a large inductor and driven for ac
* through a large capacitor, so the operating point is the closed loop's
xdut sink source follow replica conveyor ib ibcopy casn casp vdd 0 brk amp
+ csa_bias_open
lbreak amp brk 1e6
cdrive brk drive 1
vdrive drive 0 dc 0 ac 1

.control
* source stepping, as in the bias bench
option noopiter gminsteps=0
op
ac dec 40 10 100meg
* loop gain, the return at AMP over the drive at the driver's gate
let loop = -v(amp) / v(brk)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0 fall = 1
meas ac phase_at_ugf find loop_deg at = ugf_hz
let pm_deg = 180 + phase_at_ugf
print pm_deg
meas ac dc_gain_db find loop_db at = 10
.endc
.end
