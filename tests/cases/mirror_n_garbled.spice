* ideal nfet divider whose output line lost its gain
.subckt mirror_n_20to1 IN G OUT1 S B
vin IN input 0
rin input S 250k
fout OUT1 S vin
.ends mirror_n_20to1
