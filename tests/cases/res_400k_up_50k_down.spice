* ideal strings, res_400k 1 % above and res_50k 2 % below their design values, the rest at them
.subckt res_50k A B SUB
r1 A B {47079.8 * 0.98}
.ends res_50k
.subckt res_ref A B T1 SUB
r1 A T1 {1808033.8 * 10 / 24}
r2 T1 B {1808033.8 * 14 / 24}
.ends res_ref
.subckt res_400k A B SUB
r1 A B {408025.1 * 1.01}
.ends res_400k
.subckt res_125k A B SUB
r1 A B 125546.2
.ends res_125k
.subckt res_3k A B SUB
r1 A B 3138.65
.ends res_3k
