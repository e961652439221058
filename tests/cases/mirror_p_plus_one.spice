* ideal pfet divider, output 1 % above 1/20 of the input
.subckt mirror_p_20to1 IN OUT1 S B
vin S input 0
rin input IN 4meg
fout S OUT1 vin 0.0505
.ends mirror_p_20to1
