* ideal integrator with a res_xhigh_po unit of a form that the wrapper does not read
.subckt csa IN OUT VDD VSS
vref ref VSS dc 0.6
vb b VSS dc 0.9
rn IN x 5.4k
eamp OUT ref ref x 1e4
cf IN OUT 1p
gf IN OUT IN OUT 20n
xr1 b VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=5 foo=1
.ends csa
