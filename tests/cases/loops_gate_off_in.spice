* csa with M1's gate on a net of its own
.subckt csa IN OUT VDD VSS
xinput F G VDD VDD input_p
xcf IN OUT mim_1p
xconveyor X REF conveyor_load conveyor_out conveyor VDD pair_p_conveyor
xconveyor_load conveyor_load conveyor_out VSS VSS mirror_n_load
xdivider_n X conveyor_out divided VSS VSS mirror_n_20to1
xdivider_p divided IN VDD VDD mirror_p_20to1
.ends csa
