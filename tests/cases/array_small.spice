* array_small by hand, two nfet_short leaves between one dummy at each end
.subckt array_small D G S B
XDUMMY0 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDUMMY3 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends array_small
