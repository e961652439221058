* the lines of csa that the loop study opens, lower case and with a continued line
.subckt csa in out vdd vss
xinput f in vdd vdd input_p
xcf in out mim_1p
xfollower vdd out b vss follower_long
xrs b x vss res_50k
xconveyor x ref conveyor_load conveyor_out conveyor vdd pair_p_conveyor
xconveyor_load conveyor_load conveyor_out vss vss mirror_n_load
xdivider_n x conveyor_out divided
+ vss vss mirror_n_20to1
xdivider_p divided in vdd vdd mirror_p_20to1
.ends csa
