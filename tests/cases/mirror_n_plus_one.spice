* ideal nfet divider, output 1 % above 1/20 of the input
.subckt mirror_n_20to1 IN G OUT1 S B
vin IN input 0
rin input S 250k
fout OUT1 S vin 0.0505
.ends mirror_n_20to1
