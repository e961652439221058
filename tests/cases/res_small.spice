* res_small by hand, three places of two parallel segments between one dummy at each end, tap after the first place
.subckt res_small A B T1 SUB
XDUMMY0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XR1 A T1 SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XR2 A T1 SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XR3 N2 T1 SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XR4 N2 T1 SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XR5 N2 B SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XR6 N2 B SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XDUMMY7 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
.ends res_small
