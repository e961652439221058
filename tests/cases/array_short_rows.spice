* array_short_rows by hand, four nfet_short leaves in two rows of two, one dummy at each end of a row
.subckt array_short_rows D G S B
XDUMMY0 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDUMMY3 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDUMMY4 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM5 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM6 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDUMMY7 S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends array_short_rows
