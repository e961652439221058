* ideal bias amplifier pair, balanced with GB 5.1 mV below GA
.subckt pair_p_bias GA GB DA DB S B
voffset gate GA -5.1m
ga S DA S gate 20u
gb S DB S GB 20u
.ends pair_p_bias
