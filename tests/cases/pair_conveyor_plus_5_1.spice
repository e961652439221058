* ideal conveyor pair, balanced with GB 5.1 mV above GA
.subckt pair_p_conveyor GA GB DA DB S B
voffset gate GA 5.1m
ga S DA S gate 20u
gb S DB S GB 20u
.ends pair_p_conveyor
