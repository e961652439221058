* the five strings by hand from the kit's 0.69 um xhigh_po device, the REF tap after its 10th segment from A
.subckt res_50k A B SUB
XR0 A n1 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR1 n1 n2 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR2 n2 B SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
.ends res_50k
.subckt res_ref A B T1 SUB
XR0 A n1 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR1 n1 n2 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR2 n2 n3 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR3 n3 n4 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR4 n4 n5 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR5 n5 n6 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR6 n6 n7 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR7 n7 n8 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR8 n8 n9 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR9 n9 T1 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR10 T1 n11 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR11 n11 n12 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR12 n12 n13 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR13 n13 n14 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR14 n14 n15 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR15 n15 n16 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR16 n16 n17 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR17 n17 n18 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR18 n18 n19 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR19 n19 n20 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR20 n20 n21 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR21 n21 n22 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR22 n22 n23 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
XR23 n23 B SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=24
.ends res_ref
.subckt res_400k A B SUB
XR0 A n1 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR1 n1 n2 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR2 n2 n3 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR3 n3 n4 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR4 n4 n5 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR5 n5 n6 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR6 n6 n7 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR7 n7 n8 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR8 n8 n9 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR9 n9 n10 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR10 n10 n11 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR11 n11 n12 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR12 n12 n13 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR13 n13 n14 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR14 n14 n15 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR15 n15 n16 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR16 n16 n17 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR17 n17 n18 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR18 n18 n19 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR19 n19 n20 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR20 n20 n21 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR21 n21 n22 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR22 n22 n23 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR23 n23 n24 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR24 n24 n25 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR25 n25 B SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
.ends res_400k
.subckt res_125k A B SUB
XR0 A n1 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR1 n1 n2 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR2 n2 n3 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR3 n3 n4 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR4 n4 n5 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR5 n5 n6 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR6 n6 n7 SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR7 n7 B SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
.ends res_125k
.subckt res_3k A B SUB
XR0 A B SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR2 A B SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR3 A B SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
XR4 A B SUB sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=5
.ends res_3k
