* mirror_short_small by hand, units 1 and 1 of two nfet_short leaves give slots IN OUT1 OUT1 IN between two dummies at each end
.subckt mirror_short_small IN OUT1 S B
XDUMMY0 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDUMMY1 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM5 IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDUMMY6 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDUMMY7 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends mirror_short_small
