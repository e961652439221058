* pair_separate by hand, slots A B B A with no dummies, each side on its own source
.subckt pair_separate GA GB DA DB SA SB B
XM0 DA GA SA B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM1 DB GB SB B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM2 DB GB SB B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XM3 DA GA SA B sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends pair_separate
