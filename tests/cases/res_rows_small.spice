* res_rows_small by hand, four xres_long places in two rows of two, the second row run back from the jump, one dummy at each end of a row
.subckt res_rows_small A B SUB
XDUMMY0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 l=24
XR1 A N1 SUB sky130_fd_pr__res_xhigh_po_0p69 l=24
XR2 N2 N1 SUB sky130_fd_pr__res_xhigh_po_0p69 l=24
XDUMMY3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 l=24
XDUMMY4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 l=24
XR5 B N3 SUB sky130_fd_pr__res_xhigh_po_0p69 l=24
XR6 N2 N3 SUB sky130_fd_pr__res_xhigh_po_0p69 l=24
XDUMMY7 SUB SUB SUB sky130_fd_pr__res_xhigh_po_0p69 l=24
.ends res_rows_small
