* pair_cross by hand, four rows of one A and one B, A first in rows 1 and 2, B first in rows 3 and 4
.subckt pair_cross GA GB DA DB S B
XDUMMY0 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM1 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM2 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XDUMMY3 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XDUMMY4 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM5 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM6 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XDUMMY7 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XDUMMY8 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM9 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM10 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XDUMMY11 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XDUMMY12 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM13 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM14 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XDUMMY15 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends pair_cross
