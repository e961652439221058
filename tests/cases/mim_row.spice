* mim_row by hand, a 3 by 3 array whose three used units are the middle row
.subckt mim_row TOP BOT
XDUMMY0 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends mim_row
