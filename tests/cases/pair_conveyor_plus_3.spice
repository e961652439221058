* ideal conveyor pair, balanced with GB 3 mV above GA
.subckt pair_p_conveyor GA GB DA DB S B
voffset gate GA 3m
ga S DA S gate 20u
gb S DB S GB 20u
.ends pair_p_conveyor
