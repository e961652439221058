* pair_small by hand, slots A B B A between one dummy at each end, dummies on the well
.subckt pair_small GA GB DA DB S B
XDUMMY0 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM1 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM2 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM3 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM4 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XDUMMY5 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends pair_small
