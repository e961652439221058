* ideal 1:8 cluster, E2 a diode of exactly eight times the E1 area
.subckt pnp_1to8 E1 E2 B C
d1 E1 B ideal
d2 E2 B ideal 8
.model ideal d is=1e-18 n=1 rs=0
.ends pnp_1to8
.subckt check_pnp_unit E1 B C
d1 E1 B ideal
.model ideal d is=1e-18 n=1 rs=0
.ends check_pnp_unit
