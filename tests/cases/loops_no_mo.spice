* csa without MO, the divider's 20-unit side
.subckt csa IN OUT VDD VSS
xinput F IN VDD VDD input_p
xcf IN OUT mim_1p
xconveyor X REF conveyor_load conveyor_out conveyor VDD pair_p_conveyor
xconveyor_load conveyor_load conveyor_out VSS VSS mirror_n_load
xdivider_p divided IN VDD VDD mirror_p_20to1
.ends csa
