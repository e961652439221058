* mim_small by hand, a 2 by 2 array with the first unit used and three dummies shorted on the bottom plate
.subckt mim_small TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends mim_small
