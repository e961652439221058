* pnp_1to8 by hand, a 3 by 3 pattern of 2 by 2 blocks in a ring of dummies, the centre block on E1 and the eight around it on E2, dummies with emitter on base
.subckt pnp_1to8 E1 E2 B C
XDUMMY0 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY1 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY2 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY3 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY4 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY5 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY6 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY7 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY8 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ9 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ10 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ11 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ12 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ13 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ14 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY15 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY16 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ17 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ18 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ19 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ20 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ21 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ22 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY23 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY24 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ25 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ26 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ27 C B E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ28 C B E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ29 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ30 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY31 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY32 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ33 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ34 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ35 C B E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ36 C B E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ37 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ38 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY39 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY40 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ41 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ42 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ43 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ44 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ45 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ46 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY47 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY48 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ49 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ50 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ51 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ52 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ53 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ54 C B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY55 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY56 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY57 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY58 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY59 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY60 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY61 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY62 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
XDUMMY63 C B B sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends pnp_1to8
