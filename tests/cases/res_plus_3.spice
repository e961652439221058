* ideal strings, every one 3 % above its design value, the REF tap 10/24 from A
.subckt res_50k A B SUB
r1 A B {47079.8 * 1.03}
.ends res_50k
.subckt res_ref A B T1 SUB
r1 A T1 {1808033.8 * 1.03 * 10 / 24}
r2 T1 B {1808033.8 * 1.03 * 14 / 24}
.ends res_ref
.subckt res_400k A B SUB
r1 A B {408025.1 * 1.03}
.ends res_400k
.subckt res_125k A B SUB
r1 A B {125546.2 * 1.03}
.ends res_125k
.subckt res_3k A B SUB
r1 A B {3138.65 * 1.03}
.ends res_3k
