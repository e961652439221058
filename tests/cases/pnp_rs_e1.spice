* ideal 1:8 cluster with 5378.5 ohm in series with E1, a tenth of (kT/q) ln 8 at 1 uA
.subckt pnp_1to8 E1 E2 B C
r1 E1 e1_junction 5378.5
d1 e1_junction B ideal
d2 E2 B ideal 8
.model ideal d is=1e-18 n=1 rs=0
.ends pnp_1to8
.subckt check_pnp_unit E1 B C
d1 E1 B ideal
.model ideal d is=1e-18 n=1 rs=0
.ends check_pnp_unit
