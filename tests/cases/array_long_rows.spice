* array_long_rows by hand, six nfet_long leaves in three rows of two, one dummy at each end of a row
.subckt array_long_rows D G S B
XDUMMY0 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=4
XDUMMY3 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
XDUMMY4 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM5 D G S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM6 D G S B sky130_fd_pr__nfet_01v8 w=1 l=4
XDUMMY7 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
XDUMMY8 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM9 D G S B sky130_fd_pr__nfet_01v8 w=1 l=4
XM10 D G S B sky130_fd_pr__nfet_01v8 w=1 l=4
XDUMMY11 S S S B sky130_fd_pr__nfet_01v8 w=1 l=4
.ends array_long_rows
