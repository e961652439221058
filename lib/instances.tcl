# every primitive instance that the project builds

# leaf check views
foreach leaf {nfet_long nfet_short pfet_long pfet_pair} {
    gontile::check_device_leaf $leaf
}
gontile::check_tap_leaf ptap_piece nfet_short
gontile::check_tap_leaf ntap_piece pfet_long
gontile::check_tap_leaf tap_corner nfet_short
gontile::mim check_mim_unit -rows 1 -columns 1 -used 1
gontile::res_string check_xres_unit -leaf xres_unit -series 1 -dummies 0
gontile::res_string check_xres_long -leaf xres_long -series 1 -dummies 0
# a tap at every node, one of them on the jump between the rows
gontile::res_string check_res_taps -leaf xres_unit -series 4 -dummies 1 -rows 2 -taps {1 2 3}
gontile::pnp_cluster check_pnp_unit -leaf pnp_unit -pattern 1 -dummies 0

# divider of the conveyor current, 20:1 twice; each unit is 12 leaves
# (48 um2 of gate) to hold a chain under 2.5 % sigma
gontile::mirror mirror_n_20to1 -leaf nfet_long -leaves 12 -units {20 1} -dummies 2 -rows 12 -gates common
gontile::mirror mirror_p_20to1 -leaf pfet_long -leaves 12 -units {20 1} -dummies 2 -rows 12 -gates diode

gontile::mirror mirror_n_1to1 -leaf nfet_long -leaves 2 -units {1 1} -dummies 2
gontile::mirror mirror_n_bias -leaf nfet_long -leaves 1 -units {1 1 3 4} -dummies 2
gontile::mos_array follower_n -leaf nfet_short -leaves 4 -dummies 1

# input pairs of the conveyor and the bias amplifier
gontile::pair pair_p_conveyor -leaf pfet_pair -units 48 -pattern abba -rows 8 -sources common -dummies 1
gontile::pair pair_p_bias -leaf pfet_pair -units 48 -pattern cross -rows 8 -sources common -dummies 1

# feedback capacitor, four used units inside a ring of dummies, and the
# doubled array of the fault that doubles the feedback unit count, on the
# same footprint so that the fault changes nothing around it
gontile::mim mim_1p -rows 4 -columns 4 -used 4
gontile::mim mim_2p -rows 4 -columns 4 -used 8

# poly resistors, with the kit model's value at tt and 27 C; Rs of the
# feedback, the REF divider with its tap at 14/24 of VDD (1.05 V of 1.8 V),
# the Veb/R1 and dVbe/R2 legs of the bias generator and the sink degeneration
gontile::res_string res_50k -leaf xres_unit -series 3 -dummies 1
gontile::res_string res_ref -leaf xres_long -series 24 -dummies 1 -rows 2 -taps 10
gontile::res_string res_400k -leaf xres_unit -series 26 -dummies 1 -rows 2
gontile::res_string res_125k -leaf xres_unit -series 8 -dummies 1 -rows 2
gontile::res_string res_3k -leaf xres_unit -series 1 -parallel 5 -dummies 1

# 1:8 pnp cluster of the bias generator, a centre block of four units
# against the eight blocks around it, inside a ring of dummies; single
# units put E1 past the ratio row at 1 uA
gontile::pnp_cluster pnp_1to8 -leaf pnp_unit -pattern 3 -block 2 -dummies 1

# guard rings, bare, around the follower, whose body taps join the ring,
# and an n+ ring with its own well around a pfet in another well
gontile::guard_ring ring_p_bare -type p -width 4 -height 3
gontile::guard_ring ring_n_bare -type n -width 4 -height 3
gontile::guard_ring ring_p_follower -type p -cell follower_n -joined B
gontile::guard_ring ring_n_pfet -type n -cell check_pfet_long

# input device of the CSA
# M1 leaf count of the pad variant, written by blocks/csa/sizing.tcl
source [file join [file dirname [info script]] .. blocks csa pad.tcl]
gontile::check_device_leaf pfet_input
gontile::mos_array input_p -leaf pfet_input -leaves $input_leaves -rows 10 -dummies 1

# bias generator csa_bias
gontile::mirror mirror_p_legs -leaf pfet_long -units {2 4 4 2 1 2 2 2 4 8} -dummies 2
gontile::mirror mirror_n_legs -leaf nfet_long -units {2 10 2 8 2 2} -dummies 2
gontile::mos_array driver_n -leaf nfet_long -leaves 8 -dummies 1
gontile::pair pair_p_start -leaf pfet_pair -units 4 -pattern abba -rows 1 -sources common -dummies 1
gontile::res_string res_start -leaf xres_unit -series 48 -dummies 1 -rows 2
gontile::res_string res_start_tail -leaf xres_long -series 22 -dummies 1 -rows 2
gontile::res_string res_141k -leaf xres_unit -series 9 -dummies 1 -rows 3
gontile::res_string res_400k_tap -leaf xres_unit -series 26 -dummies 1 -rows 2 -taps 2

# folded cascode of the CSA
gontile::mos_array sink_n -leaf nfet_long -leaves 96 -rows 4 -dummies 1
gontile::mos_array diode_n -leaf nfet_long -leaves 1 -dummies 1
gontile::res_string res_298k -leaf xres_unit -series 19 -dummies 1
gontile::mos_array cascode_n -leaf nfet_short -leaves 16 -rows 2 -dummies 1
gontile::mos_array diode_n_short -leaf nfet_short -leaves 1 -dummies 1
gontile::res_string res_628k -leaf xres_unit -series 40 -dummies 1 -rows 2
gontile::mos_array array_p64 -leaf pfet_pair -leaves 64 -rows 4 -dummies 1
gontile::mos_array diode_p4 -leaf pfet_pair -leaves 4 -dummies 1
gontile::res_string res_8k -leaf xres_unit -series 1 -parallel 2 -dummies 1
gontile::res_string res_345k -leaf xres_unit -series 22 -dummies 1 -rows 2

# gate filters of the sink and the output source
gontile::res_string res_3m -leaf xres_long -series 40 -dummies 1 -rows 2
gontile::mos_array cap_n_filter -leaf nfet_long -leaves 140 -rows 7 -dummies 1
gontile::mos_array cap_p_filter -leaf pfet_pair -leaves 140 -rows 7 -dummies 1

# follower, its replica and the conveyor's load
gontile::mos_array follower_long -leaf nfet_long -leaves 20 -rows 2 -dummies 1
gontile::mos_array replica_long -leaf nfet_long -leaves 4 -dummies 1
gontile::mirror mirror_n_load -leaf nfet_short -leaves 8 -units {1 1} -dummies 2
