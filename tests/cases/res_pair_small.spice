* res_pair_small by hand, one place of two parallel segments from A to B between one dummy at each end
.subckt res_pair_small A B SUB
XDUMMY0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XR2 A B SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
XDUMMY3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 l=5
.ends res_pair_small
