* ideal bias amplifier pair, balanced with GB 5.1 mV below GA, with a seeded spread of 10 uV
.subckt pair_p_bias GA GB DA DB S B
voffset gate GA {-5.1m + agauss(0, 10u, 1)}
ga S DA S gate 20u
gb S DB S GB 20u
.ends pair_p_bias
