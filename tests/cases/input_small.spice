* input_small by hand, three pfet_input leaves between one dummy at each end
.subckt input_small D G S B
XDUMMY0 S S S B sky130_fd_pr__pfet_01v8 w=5 l=0.5
XM1 D G S B sky130_fd_pr__pfet_01v8 w=5 l=0.5
XM2 D G S B sky130_fd_pr__pfet_01v8 w=5 l=0.5
XM3 D G S B sky130_fd_pr__pfet_01v8 w=5 l=0.5
XDUMMY4 S S S B sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends input_small
