* units 1 and 2 give slots OUT1 IN OUT1, the input a diode on IN and the output gates on G
.subckt mirror_split IN G OUT1 S B
XDUMMY0 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM1 OUT1 G S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM2 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM3 OUT1 G S B sky130_fd_pr__nfet_01v8 w=1 l=4
XDUMMY4 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
.ends mirror_split
