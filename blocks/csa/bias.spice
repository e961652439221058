* csa_bias, the reference current and the bias legs of the CSA

.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS

* core, Veb/R1 on both branches and dVbe/R2 on the eight-fold side
xcore a e2 VSS VSS pnp_1to8
xr1a a VSS tap_a VSS res_400k_tap
xr1b b VSS tap_b VSS res_400k_tap
xr2 b e2 VSS res_141k

* amplifier, the common-centroid pair holds a and b equal through the
* driver on the gate line of the pfet sources; its output node carries
* the dominant pole. its inputs sit 24/26 down R1, which gives its tail
* about 60 mV more at ss_cold
xpair tap_a tap_b amp_load amp_out amp_tail VDD pair_p_bias
xload amp_load amp_out VSS VSS mirror_n_1to1
xdriver gate amp_out VSS VSS driver_n
xcomp1 amp_out VSS mim_2p
xcomp2 amp_out VSS mim_2p
xcomp3 amp_out VSS mim_2p
xcomp4 amp_out VSS mim_2p

* pfet sources, one leaf carries about half a microampere, four leaves
* make a branch of the core
xsources gate a b sense amp_tail feed SINK CASN CONVEYOR IB VDD VDD mirror_p_legs

* nfet sinks fed by two leaves
xsinks feed FOLLOW REPLICA IBCOPY SOURCE CASP VSS VSS mirror_n_legs

* start-up: a two-leaf copy of the branch current into a string of 0.92 R1
* per leaf pair reads above a only once the pnp carries more than about 8 %
* of its branch; until then the comparator pulls the gate line down. The
* 2 pF on the comparator's output slow the leg, so that it holds the branch
* current under that threshold until the amplifier takes over; without
* them the leg swung the current threefold and back at a period of 0.6 us,
* and the amplifier never did
xsense sense VSS VSS res_start
xtail VDD start_tail VSS res_start_tail
xcompare a sense start_load start_out start_tail VDD pair_p_start
xstart_load start_load start_out VSS VSS mirror_n_1to1
xstart_filter start_out VSS mim_2p
xinject gate start_out VSS VSS driver_n

.ends csa_bias
