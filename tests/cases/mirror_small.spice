* mirror_small by hand, units 2 and 1 give slots IN OUT1 IN between one dummy at each end
.subckt mirror_small IN OUT1 S B
XDUMMY0 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM1 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM2 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM3 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=4
XDUMMY4 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
.ends mirror_small
