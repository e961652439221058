* array_pair_small by hand, two pfet_pair leaves between one dummy at each end
.subckt array_pair_small D G S B
XDUMMY0 S S S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XDUMMY3 S S S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends array_pair_small
