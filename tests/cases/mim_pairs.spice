* mim_pairs by hand, a 5 by 3 array whose seven used units are the centre and three pairs mirrored through it
.subckt mim_pairs TOP BOT
XDUMMY0 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY13 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XDUMMY14 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends mim_pairs
