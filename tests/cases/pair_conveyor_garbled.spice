* ideal conveyor pair whose A side lost its transconductance
.subckt pair_p_conveyor GA GB DA DB S B
voffset gate GA 3m
ga S DA S gate
gb S DB S GB 20u
.ends pair_p_conveyor
