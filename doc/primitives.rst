Primitives
==========

The primitives of gontile are tiled from a few leaf cells drawn by hand in Magic. A generator is a Tcl proc that runs inside Magic, places the leaves in rows on a common grid, routes them in one fixed scheme and writes the primitive as a Magic layout, a SPICE subcircuit and a LEF abstract.

Grid and leaves
---------------

All geometry sits on the 0.005 um manufacturing grid, and coordinates in the leaf files and the generators are Magic internal units of 0.005 um. The tap pieces are 1.04 um long, which is the placement pitch. Every device leaf is a whole number of pitches wide, so leaves and tap pieces abut without spacing checks of their own.

A device leaf is one finger with its gate poly vertical, the source on the left, the drain on the right and the gate contact above the channel. Every terminal is a labelled met1 shape. The cell box is the FIXED_BBOX of the drawing.

.. csv-table::
   :header-rows: 1

   "Leaf", "Device", "Size", "Cell box", "Terminals"
   "nfet_long", "sky130_fd_pr__nfet_01v8", "W 1 um, L 4 um", "5.20 um by 2.35 um", "D, G, S"
   "nfet_short", "sky130_fd_pr__nfet_01v8", "W 2 um, L 0.5 um", "2.08 um by 3.40 um", "D, G, S"
   "pfet_long", "sky130_fd_pr__pfet_01v8, in its own n-well", "W 1 um, L 4 um", "5.20 um by 2.35 um", "D, G, S"
   "pfet_pair", "sky130_fd_pr__pfet_01v8_lvt, in its own n-well", "W 2 um, L 2 um", "3.12 um by 3.35 um", "D, G, S"
   "pfet_input", "sky130_fd_pr__pfet_01v8, in its own n-well", "W 5 um, L 0.5 um", "2.08 um by 6.40 um", "D, G, S"
   "ptap_piece", "p+ substrate tap, one contact to met1", "1.04 um by 0.41 um of diffusion", "1.04 um by 0.61 um", "B"
   "ntap_piece", "n+ tap in n-well, one contact to met1", "1.04 um by 0.41 um of diffusion", "1.04 um by 0.61 um", "B"
   "tap_corner", "p+ substrate tap, one contact to met1", "0.41 um by 0.41 um of diffusion", "0.61 um by 0.61 um", "B"
   "mim_unit", "sky130_fd_pr__cap_mim_m3_1", "11 um by 11 um", "13 um by 13 um", "TOP (met4), BOT (met3)"
   "xres_unit", "sky130_fd_pr__res_xhigh_po_0p69", "0.69 um by 5 um", "1.04 um by 10.16 um", "A (bottom head), B (top head)"
   "xres_long", "sky130_fd_pr__res_xhigh_po_0p69", "0.69 um by 24 um", "1.04 um by 29.16 um", "A (bottom head), B (top head)"
   "pnp_unit", "sky130_fd_pr__pnp_05v5_W0p68L0p68", "emitter 0.68 um by 0.68 um", "4.08 um by 4.08 um", "E, B, C"
   "ntap_corner", "n+ tap in n-well, one contact to met1", "0.41 um by 0.41 um of diffusion", "0.61 um by 0.61 um", "B"

The generators take the model, W and L of each device leaf from a table in lib/leaves.tcl, and the box and terminal positions from the drawing itself.

The MiM leaf mim_unit is tiled on its own 13 um pitch and never shares a row with the device leaves. Its bottom plate is met3 over the whole cell box, 1 um wider than the capacitor on every side. The top plate is contacted by a met4 band 1 um wide that runs over the middle of the capacitor from edge to edge, with one long contact area under it. Magic's extraction counts met4 over met3 as wiring capacitance even where the capacitor layer lies between them, which it cannot in silicon, so the band is kept narrow. With a met4 plate over the whole capacitor, ``signoff sim signoff/primitives.toml mim`` gave 1.0664 pF for mim_1p, 46 fF more than with the band and 1.6 % over the row's 1.05 pF. That first drawing of the leaf was not committed, so the figure cannot be rerun from the history.

The resistor leaves are one segment each, standing upright in a cell one pitch wide. The heads are the kit's 2.16 um poly contacts, each with a column of contacts to a met1 pad that carries the label. The body between the heads is drawn 0.16 um shorter than the segment's l, because Magic's extraction adds 0.16 um to the drawn body of a res_xhigh_po, so xres_unit extracts as l = 5 and xres_long as l = 24. Each cell box leaves 0.5 um above and below the heads, which keeps the heads 0.6 um from the diffusion of a tap row abutted to the box. xres_long serves the REF divider, which would need about 115 segments of xres_unit.

The pnp leaf is the kit's vertical pnp with the emitter of W0p68L0p68 in the middle: a 0.68 um square of p+ with one contact, inside an n+ base ring that sits in the base well, inside a p+ collector ring in the substrate. Magic takes the device from the base well layer and the emitter area (0.4624 um2), so the leaf extracts as sky130_fd_pr__pnp_05v5_W0p68L0p68. The collector ring and its li reach the cell box, so abutted leaves share one collector grid. E is the met1 pad over the emitter, B a met1 strip over the top of the base ring and C a met1 strip over the bottom of the collector ring. The collector is the substrate, so C must go to VSS wherever a cluster is placed. Extraction takes every collector ring as the one substrate node, so LVS cannot see a break in the collector grid. The other sides of the base ring carry li only, which lets the emitter leave on met2.

Rows
----

A generator builds a primitive from one or more device rows of abutted leaves. Rows come in pairs that share one routing channel of horizontal met2 tracks, one track per routed net. The first row of a pair stands upright on a tap row, the channel lies above it, and the second row hangs upside down over the channel with the next tap row on its top, which the following pair stands on. Every device row therefore sits beside a tap row and a channel. A met1 stub runs from every leaf terminal to the track of its net and joins it through a via. On the left of the rows, one vertical met3 spine per routed net and one for the body B join the tracks of every channel through vias, and the met1 of each tap row joins the B spine at its left end. Each port is labelled on met3 at the top of its spine, and the labels are numbered in the order of the SPICE subcircuit. Rows of p-type leaves sit in one n-well drawn over every row. Where dummies are tied to the body, the body also gets a track, and its spine joins both the track and the tap rows.

The two rows of a pair share the x positions of their terminals, so the stubs of one column meet in the channel. The lower row's stub must end on a track below the upper row's stub, or the two nets are shorted. Every generator therefore checks each column of each row pair before it draws (gontile::check_channels) and stops with a message that names the rows, the column and the two nets. A mirror of units {1 3} in two rows is refused this way.

.. csv-table::
   :header-rows: 1

   "Routing", "Value"
   "tap row height", "0.61 um"
   "first track centre from the leaf row", "0.30 um"
   "track pitch and width (met2)", "0.50 um and 0.30 um"
   "spine pitch and width (met3)", "0.70 um and 0.40 um"

Current mirror
--------------

``gontile::mirror NAME ?option value ...?`` builds a current mirror of one device leaf. The SPICE ports are IN, G (only with split or common gates), OUT1 to OUTk, S and B.

.. csv-table::
   :header-rows: 1

   "Option", "Default", "Meaning"
   "-leaf", "none", "device leaf, one of nfet_long, nfet_short and pfet_long"
   "-leaves", "1", "leaves in parallel per unit"
   "-units", "none", "unit counts, input first and then each output, for example {20 1}"
   "-dummies", "1", "dummy leaves at each end of every row, 0 allowed"
   "-rows", "1", "number of rows, which must divide the number of leaves evenly"
   "-gates", "diode", "diode, split or common"

With diode gates every gate is on IN. With split gates IN stays a diode and the output gates are brought out on G, so that an output can be driven through a filter. With common gates every gate is brought out on G and IN is a plain drain.

The slots are ordered by gontile::disperse. A branch of n leaves out of T in all places its k-th leaf near position (k + 1/2) T / n, and leaves that want the same position are taken in branch order on the left half of the order and in reverse order on the right half. Every branch then has its centroid in the middle of the order. The order is cut into the rows in turn, and each row gets its dummies at both ends with D, G and S on S. The SPICE subcircuit names the devices XM and the dummies XDUMMY, numbered by slot.

Bad parameters stop the generator with a message that names the proc and the parameter. This happens for a cell name that is missing or not in lower-case words, an unknown option or an option without a value, a leaf that is not a device leaf, a count that is not a positive integer (dummies may be 0), fewer than two unit counts, a gates mode other than the three above, and a row count that does not divide the leaves. A leaf drawing that is missing or has no FIXED_BBOX stops it as well. ``make`` then fails, because build.log lacks the line that reports the cells built.

Device array
------------

``gontile::mos_array NAME ?option value ...?`` builds one device from many leaves in parallel, with the ports D, G, S and B. It takes -leaf, -leaves, -dummies and -rows with the same meaning and checks as the mirror, and places the dummies at both ends of every row with every terminal on S.

Common-centroid pair
--------------------

``gontile::pair NAME ?option value ...?`` builds a differential pair of one device leaf with its two sides, A and B, in a common-centroid pattern. The SPICE ports are GA, GB, DA, DB, then S with common sources or SA and SB with separate sources, and B for the body. B is the n-well of a p-type leaf and is never joined to a source inside the primitive, so a short between a source and the well tap changes the extracted netlist.

.. csv-table::
   :header-rows: 1

   "Option", "Default", "Meaning"
   "-leaf", "pfet_pair", "device leaf"
   "-units", "2", "leaves on each side"
   "-pattern", "abba", "abba or cross"
   "-rows", "1 for abba, 4 for cross", "number of rows"
   "-sources", "common", "common (port S) or separate (ports SA and SB)"
   "-dummies", "1", "dummy leaves at each end of every row, 0 allowed"

In the abba pattern every row holds the group A B B A repeated, so each row has both centroids in its middle, and the units must be a multiple of twice the rows. The cross pattern places the sides in quadrants, A then B in the lower two rows of every four and B then A in the upper two. Its rows must be a multiple of 4, because the two rows around one channel must hold the same side in each column (see Rows), and the units a multiple of the rows. The dummies have D, G and S on B, which holds a pfet dummy off with its gate on the well.

A pair of 2 units in the abba pattern with one dummy at each end is one row of six leaves. The bad parameters that stop the generator are those of the mirror, plus a pattern other than abba and cross, a sources mode other than common and separate, a cross with rows that are not a multiple of 4, and units that do not fill the rows of the pattern.

MiM capacitor array
-------------------

``gontile::mim NAME ?option value ...?`` builds an array of mim_unit leaves with ports TOP and BOT. The leaves abut, so their met3 forms one bottom plate under the whole array. The used units are taken from the centre outwards by distance from the middle of the array, nearer rows first on a tie, and each is taken together with its mirror image through the middle while the count allows. The used units then share the centroid of the array, except for an odd count in an array with no middle unit. The rest are dummies.

.. csv-table::
   :header-rows: 1

   "Option", "Default", "Meaning"
   "-leaf", "mim_unit", "capacitor leaf"
   "-rows", "1", "rows of units"
   "-columns", "1", "columns of units"
   "-used", "1", "units between TOP and BOT, at most rows times columns"

Rows come in pairs around a horizontal met4 strap of TOP in the 2 um gap between them. Every used unit runs its band into that strap, and every dummy runs its band the other way into the gap beside the next pair, where a via3 ties it to the bottom plate. A dummy therefore has both plates on BOT and adds nothing between the ports. A vertical met4 spine left of the array joins the straps and ends below the array on a via3 of four cuts to a met3 pad, where TOP is labelled, clear of the capacitor by more than the 1.34 um that unrelated met3 needs. BOT is labelled on the bottom plate at its lower left corner. The SPICE subcircuit names the used units XC and the dummies XDUMMY, numbered by place in the array row by row from the bottom left, with each dummy's two plates on BOT.

The bad parameters that stop the generator are a missing or badly formed cell name, an unknown option, a leaf that is not a capacitor leaf, rows, columns or used units that are not a positive integer, and more used units than the array holds.

Resistor string
---------------

``gontile::res_string NAME ?option value ...?`` builds a string of resistor leaves with ports A, B, one port T1 to Tk for each tap, and SUB, the substrate terminal of the kit's device, which is also the string's p+ tap rows. SUB ties the substrate, so it must go to VSS wherever the string is placed.

.. csv-table::
   :header-rows: 1

   "Option", "Default", "Meaning"
   "-leaf", "xres_unit", "resistor leaf"
   "-series", "1", "places in series from A to B"
   "-parallel", "1", "segments in parallel at each place"
   "-dummies", "1", "dummy segments at each end of every row"
   "-rows", "1", "rows of places, each holding the same number"
   "-taps", "empty", "places after which a tap is brought out, rising, within 1 to series - 1"

The segments of one place stand side by side, and their bottom heads and top heads are joined by met1 bars. Place s enters at its bottom heads when s is even and at its top heads when it is odd, so neighbouring places share one bar and the string snakes through the row. Rows run left to right and right to left in turn, so a row ends where the next one starts, and a met2 jump over the outer column joins them. A row of p+ tap pieces lies under every row of segments and over the last one, and a met1 strap on the left joins the tap rows. Each dummy ties both heads to the tap rows beside it, so dummies never float.

A, B and each tap are labelled on a met2 pad over a via on the node's bar, or on the jump where a tap falls at a row end. The pad of a shared bar sits on the head away from the row end that a jump crosses, so no jump meets a pad of another net. SUB is labelled on a pad over the strap. The SPICE subcircuit names the segments XR and the dummies XDUMMY, numbered by place row by row from the bottom left, each written bottom head first, and names the inner nodes N1 to N(series - 1) except where a tap takes the node.

The bad parameters that stop the generator are a missing or badly formed cell name, an unknown option, a leaf that is not a resistor leaf, a count that is not a positive integer (dummies may be 0), rows that do not divide the series places or leave fewer than two places in a row, and a tap outside 1 to series - 1, out of order or repeated.

pnp cluster
-----------

``gontile::pnp_cluster NAME ?option value ...?`` builds a square cluster of pnp leaves with ports E1, E2 (not with pattern 1), B and C.

.. csv-table::
   :header-rows: 1

   "Option", "Default", "Meaning"
   "-leaf", "pnp_unit", "bipolar leaf"
   "-pattern", "3", "1 (E1 alone), 2 (E1 and E2 on the two diagonals of 2 by 2) or 3 (E1 in the middle of 3 by 3, E2 around it)"
   "-block", "1", "units in each place of the pattern, a block this many units square"
   "-dummies", "1", "rings of dummy units around the pattern"

Every emitter goes up through a via to a met2 lane over its row, 1.5 um above the row's middle for E1 and 1.5 um below for E2, so no lane passes over an emitter of the other net. The bases of a row are joined by a met1 lane over the base strips. Left of the array, one met3 spine per port joins the lanes through vias, C farthest out and E1 nearest, so no lane crosses a via of another net. C is brought out once from the bottom left leaf, because every collector ring is part of one grid. Each spine is labelled above the array, and the labels are numbered in the order of the SPICE subcircuit. A dummy has its emitter tied to its base by met1, so it carries no current and its base lane can run on. The SPICE subcircuit names the units XQ and the dummies XDUMMY, numbered row by row from the bottom left, with the ports of the kit's device in its order (collector, base, emitter).

The bad parameters that stop the generator are a missing or badly formed cell name, an unknown option, a leaf that is not a bipolar leaf, a pattern other than 1, 2 and 3, a block that is not a positive integer and a dummy count that is not a non-negative integer.

Guard ring
----------

``gontile::guard_ring NAME ?option value ...?`` builds a closed ring of p+ taps in the substrate or of n+ taps in an n-well around a hole of whole placement pitches, either empty or holding a cell that a generator has built.

.. csv-table::
   :header-rows: 1

   "Option", "Default", "Meaning"
   "-type", "p", "p (ptap_piece and tap_corner) or n (ntap_piece and ntap_corner)"
   "-width, -height", "the least that holds -cell, else 1 (p) or 2 (n)", "hole in pitches of 1.04 um"
   "-contacts", "1", "1 or 2 contacts across the ring"
   "-cell", "none", "a built cell to place in the middle of the hole"
   "-joined", "none", "ports of the cell that the ring takes over, such as a body that taps the substrate"

Each band of the ring is a loop of tap leaves whose diffusion starts at the edge of the hole: side pieces along the hole, turned upright on the left and right, and a corner leaf at each corner. A second band lies outside the first, and corner leaves fill it out along the sides. A band of li and one of met1 are painted over the full width of the ring, so the diffusion, the li and the met1 each close on themselves. The n+ leaves carry their n-well, which reaches 0.25 um into the hole and forms a closed well loop. The well's hole must keep the 1.27 um of the n-well spacing rule, so an n+ ring has a hole of at least 2 pitches on each side.

A cell in the hole keeps 0.5 um from a p+ ring and 1.6 um from an n+ ring, which covers the 1.27 um between the ring's well and the well of a p-type cell inside. The hole is that much larger than the cell, rounded up to whole pitches, or as given if that is larger. The cell's ports run up on met3 over the ring and are labelled above it in the cell's order. This needs each port labelled on a met3 spine, as the row engine and the pnp cluster label them, and the generator refuses other cells, such as a MiM array, whose plates would meet the met3 that rises past them. A joined port ends on the ring's met1 through vias and is labelled R, and without one R is brought up the same way at the right end of the top side. R is also labelled on the ring's met1. The SPICE subcircuit holds the cell's instance with its joined ports on R, and no device of the ring, because taps are wires.

A p+ ring in the substrate and the body taps of an nfet cell inside are one substrate node, so every port of the cell that taps the substrate must be joined, or LVS finds it shorted to R. ring_p_follower joins follower_n's B to R with metal as well. The ring areas in the table of Instances are the area figures of ``signoff run signoff/primitives.toml``. The bad parameters that stop the generator are a missing or badly formed name, a name that a leaf or a built cell already has, the name of the cell in the hole, an unknown option, a type other than p and n, contacts other than 1 and 2, a size that is not a positive decimal integer, an n+ ring under 2 pitches, a hole too small for the cell, a cell that is not built or not on met3 spines, and a joined port that the cell does not have. Every generator reads counts as decimal digits only, because Tcl reads 010 as octal.

Ring check
----------

rules/guard_ring.py checks a ring on the GDS that ``make`` writes for every ring instance into build/gds/, with Magic's ``gds write``. build/gds/rings.list names each ring and the cell in its hole, and ``make rings``, which ``make test`` runs, checks each of them.

::

    $PYTHON_EXE rules/guard_ring.py build/gds/ring_p_follower.gds ring_p_follower follower_n

The ring is every shape under the ring's top cell except those of the cell in the hole. It passes when its tap diffusion (65/44), its li (67/20) and its met1 (68/20) each merge into one polygon with one hole, when no point of the diffusion lies farther than 0.6 um from a contact (66/44) and no point of the li farther than 0.6 um from an mcon (67/44), when the met3 label R sits on met3 that reaches the met1 loop through a via2 over a via, and, with a cell, when every diffusion, tap, poly, n-well and MiM capacitor shape of the cell lies inside the hole of the diffusion. Shapes that touch only at a corner point are not merged, so a missing corner leaf opens the loop. Each piece holds its contact within 0.45 um of every point of it, and a piece without contacts lies 0.95 um from the contacts of its neighbours. The script prints one line that starts with ``guard_ring: pass`` or ``guard_ring: fail`` and the reason, and exits with 0, 1, or 2 for a wrong number of arguments. A missing or unreadable GDS, a name that is not a cell name, a ring or cell that the GDS does not hold, a cell that the ring does not place, a cell without device shapes and a ring without tap diffusion all fail.

tests/test_guard_ring.py builds three ring instances in a copy of the library and runs the check on each, which passes. It fails on a copy of each with one side piece or one corner leaf deleted, with one piece swapped for a copy without contacts, with the via2 of R removed, on ring_p_follower with the follower moved 3 um onto the ring or one grid step past the edge of the hole (at the edge it passes), and on each bad input above. A ring of two contacts still passes with one piece deleted, because the other band closes round the gap, and fails with both pieces at one place deleted. The test holds that behaviour.

Check views
-----------

Every leaf is also built into a check view named check_LEAF, so that DRC and LVS run on each leaf in a cell of its own. A device leaf is built alone as a one-leaf array without dummies, on a row of its well's tap pieces. A tap leaf is placed once as the only body tie of one device leaf, ptap_piece and tap_corner under nfet_short and ntap_piece under pfet_long. These check views have the ports D, G, S and B. The MiM leaf's check view, check_mim_unit, is a one-unit array with the ports TOP and BOT. The resistor leaves' check views, check_xres_unit and check_xres_long, are strings of one segment without dummies, with the ports A, B and SUB. check_res_taps is a string of four places in two rows with a tap at every node, one of them on the jump between the rows, so that every way a tap is padded passes DRC and LVS. The pnp leaf's check view, check_pnp_unit, is a cluster of pattern 1 without dummies, with the ports E1, B and C.

Instances
---------

lib/instances.tcl lists every primitive that the project builds, and the primitives configuration lists the same cells.

.. csv-table::
   :header-rows: 1

   "Cell", "Generator and parameters", "Ports", "Purpose"
   "mirror_n_20to1", "mirror, nfet_long, 12 leaves per unit, units {20 1}, 2 dummies, 12 rows, common gates", "IN G OUT1 S B", "first 20:1 stage of the conveyor divider, with every gate driven from G"
   "mirror_p_20to1", "mirror, pfet_long, 12 leaves per unit, units {20 1}, 2 dummies, 12 rows, diode gates", "IN OUT1 S B", "second 20:1 stage of the conveyor divider"
   "mirror_n_1to1", "mirror, nfet_long, 2 leaves per unit, units {1 1}, 2 dummies, diode gates", "IN OUT1 S B", "unity copy of a bias current"
   "mirror_n_bias", "mirror, nfet_long, 1 leaf per unit, units {1 1 3 4}, 2 dummies, diode gates", "IN OUT1 OUT2 OUT3 S B", "reference current copied to three outputs in the ratios 1, 3 and 4"
   "follower_n", "mos_array, nfet_short, 4 leaves, 1 dummy", "D G S B", "nfet source follower from OUT to node B of the feedback network"
   "pair_p_conveyor", "pair, pfet_pair, 48 units a side, abba in 8 rows, common sources, 1 dummy", "GA GB DA DB S B", "input pair of the conveyor, comparing X with REF"
   "pair_p_bias", "pair, pfet_pair, 48 units a side, cross in 8 rows, common sources, 1 dummy", "GA GB DA DB S B", "input pair of the bias generator's amplifier, at the pnp emitters"
   "mim_1p", "mim, 4 rows, 4 columns, 4 used", "TOP BOT", "1 pF feedback capacitor Cf, four units inside a ring of twelve dummies"
   "mim_2p", "mim, 4 rows, 4 columns, 8 used", "TOP BOT", "doubled feedback capacitor of the fault feedback_doubled, on the footprint of mim_1p"
   "res_50k", "res_string, xres_unit, 3 in series, 1 dummy", "A B SUB", "Rs of the feedback network, 47.08 kOhm"
   "res_ref", "res_string, xres_long, 24 in series, 1 dummy, 2 rows, tap after 10", "A B T1 SUB", "REF divider of VDD, 1.808 MOhm, A on VDD and B on VSS put T1 at 14/24 of VDD (1.05 V of 1.8 V)"
   "res_400k", "res_string, xres_unit, 26 in series, 1 dummy, 2 rows", "A B SUB", "Veb/R1 leg of the bias generator, 408.0 kOhm, built with a tap in csa_bias as res_400k_tap"
   "res_125k", "res_string, xres_unit, 8 in series, 1 dummy, 2 rows", "A B SUB", "first dVbe/R2 leg of the bias generator, 125.5 kOhm, replaced in csa_bias by res_141k"
   "res_3k", "res_string, xres_unit, 1 place of 5 in parallel, 1 dummy", "A B SUB", "degeneration of the folding sink, 3.139 kOhm"
   "pnp_1to8", "pnp_cluster, pattern 3, blocks of 2 by 2, 1 dummy ring", "E1 E2 B C", "1:8 pnp pair of the bias generator, four units on E1 against 32 on E2"
   "ring_p_bare", "guard_ring, p, 4 by 3 pitches, 1 contact", "R", "bare p+ ring, 31.7 um2"
   "ring_n_bare", "guard_ring, n, 4 by 3 pitches, 1 contact", "R", "bare n+ ring in its n-well, 33.9 um2"
   "ring_p_follower", "guard_ring, p, around follower_n, B joined", "D G S R", "follower_n in a p+ ring, 181.1 um2"
   "ring_n_pfet", "guard_ring, n, around check_pfet_long", "D G S B R", "n+ ring with its own well around a pfet in its own well, 157.2 um2"
   "input_p", "mos_array, pfet_input, 390 leaves, 1 dummy, 10 rows", "D G S B", "input device M1 of the pad CSA, W 1950 um, 6735.9 um2"
   "check_pfet_input", "mos_array, pfet_input, 1 leaf, no dummies", "D G S B", "pfet_input in a cell of its own (see Check views)"
   "mirror_p_legs", "mirror, pfet_long, 1 leaf per unit, units {2 4 4 2 1 2 2 2 4 8}, 2 dummies, diode gates", "IN OUT1 to OUT9 S B", "pfet sources of csa_bias: the two core branches, the start-up sense copy, the amplifier tail, the feed of the sinks and the outputs SINK, CASN, CONVEYOR and IB"
   "mirror_n_legs", "mirror, nfet_long, 1 leaf per unit, units {2 10 2 8 2 2}, 2 dummies, diode gates", "IN OUT1 to OUT5 S B", "nfet sinks of csa_bias: FOLLOW, REPLICA, IBCOPY, SOURCE and CASP"
   "driver_n", "mos_array, nfet_long, 8 leaves, 1 dummy", "D G S B", "driver of the gate line of csa_bias, and its start-up injector"
   "pair_p_start", "pair, pfet_pair, 4 units a side, abba in 1 row, common sources, 1 dummy", "GA GB DA DB S B", "start-up comparator of csa_bias"
   "res_141k", "res_string, xres_unit, 9 in series, 1 dummy, 3 rows", "A B SUB", "dVbe/R2 leg of csa_bias, 141.2 kOhm"
   "res_400k_tap", "res_string, xres_unit, 26 in series, 1 dummy, 2 rows, tap after 2", "A B T1 SUB", "Veb/R1 leg of csa_bias, with T1 at 24/26 of A for the amplifier's input"
   "res_start", "res_string, xres_unit, 48 in series, 1 dummy, 2 rows", "A B SUB", "start-up sense string of csa_bias, 1.85 R1"
   "res_start_tail", "res_string, xres_long, 22 in series, 1 dummy, 2 rows", "A B SUB", "tail of the start-up comparator of csa_bias"
   "check_LEAF", "see Check views", "D G S B, TOP BOT, A B SUB, or E1 B C", "each leaf in a cell of its own"

The divider mirrors use 12 leaves of W 1 um L 4 um per unit, 48 um2 of gate. The baseline row needs each divider chain under 2.5 % sigma, and a single W 1 L 4 leaf gave about 4 % at 100 nA and 5 % at 5 nA (architecture, The CSA).

Views
-----

``make`` writes three files for every cell into build/lib. NAME.mag is the layout. NAME.spice is written from the parameters and not from the layout, so a geometry fault shows up as an LVS mismatch. NAME.lef is written by Magic's ``lef write`` from the finished layout. The SPICE and LEF files start with a comment that names the generator. The folder views/ holds the committed SPICE and LEF views, and the rebuilt check of ``signoff`` holds them equal to the ones that ``make`` writes.

Characterisation
----------------

The mirror bench holds the output drain of each divider mirror at the voltage of its input drain and prints the ratio error. On the extracted netlists (``signoff run signoff/primitives.toml``) the error stays below 1e-5 % at all five corners, because every leaf of a mirror is drawn alike and its dummies keep the row ends out of the devices. At 1.62 V (``signoff sim signoff/primitives.toml mirror --at vdd=1.62``) the largest error is 7.4e-6 %, at ff_hot.

The bench also runs both mirrors in a chain at the drain voltages of the conveyor. A loop on G holds the drain of the 20-unit nfet side at 0.5 V, the nfet output feeds the pfet diode, and the pfet output is held at 0.93 V, where the CSA input sits. The output drains then sit higher than the input drains (the pfet diode at about 1.08 V at tt), and channel-length modulation raises the chain's current above 1/400 of its input. The figures below come from ``signoff sim signoff/primitives.toml mirror`` on the extracted netlists.

.. csv-table::
   :header-rows: 1

   "Corner", "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"
   "chain_shift_pct", "7.55", "6.02", "8.29", "6.54", "8.59"

The shift scales the feedback resistor and so shortens the decay time constant by the same fraction. The compensation leg must run its mirrors at the same drain voltages as the signal leg, or the difference of the two shifts flows into IN as a baseline error of Ib/400 times that difference.

Mismatch decides the divider ratio. The bench was run with ``signoff sim signoff/primitives.toml mirror --samples 200 --corner tt`` on the extracted netlists, and its signed figures give the sigma of each ratio below. The estimate scales the single-leaf figures of the architecture (4 % at 100 nA and 5 % at 5 nA) by the square root of 12 leaves, with a factor of the square root of 1.05 for the 20-unit side.

.. csv-table::
   :header-rows: 1

   "Mirror", "Input current", "Sigma, 200 samples", "Estimate"
   "mirror_n_20to1", "2 uA", "1.52 %", "1.18 %"
   "mirror_p_20to1", "100 nA", "1.60 %", "1.48 %"
   "chain of both", "", "2.21 %", "1.90 %"

The chain stays under the 2.5 % that the baseline row needs, with little margin. A larger unit is the remedy if the CSA's baseline_mc run misses.

The pair bench runs each pair at 1 uA a side from an ideal 2 uA tail, with both drains held at 0.3 V. GA of the conveyor pair is held at 0.5 V, and GA of the bias pair sits on the emitter of a kit pnp_05v5 fed with 1 uA, so that its input follows Veb over temperature. An ideal loop moves GB until the two drain currents are equal, and the bench prints 1000 (V(GB) - V(GA)) as offset_mv for the conveyor pair and offset_bias_mv for the bias pair. This is the source in series with GA that a perfect pair would need. The locked row pair_offset_mc judges offset_mv, and the primitives configuration holds offset_bias_mv to the same 5 mV at three sigma in a row of its own, pair_offset_bias_mc, because a statistic row takes one value a sample.

Without mismatch both offsets stay below 1e-7 mV at all five corners on the extracted netlists. The bench also prints the source-gate voltage of each pair, Veb, and the voltage left for each tail source between VDD and the common source (``signoff sim signoff/primitives.toml pair --samples 0``, and ``--at vdd=1.62`` for the last row).

.. csv-table::
   :header-rows: 1

   "Figure", "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"
   "vsg_conveyor_mv", "528", "714", "450", "568", "303"
   "vsg_bias_mv", "486", "650", "439", "508", "292"
   "veb_mv", "743", "854", "567", "853", "567"
   "tail_conveyor_mv", "772", "586", "850", "732", "997"
   "tail_bias_mv", "571", "296", "794", "439", "942"
   "tail_bias_mv at 1.62 V", "423", "151", "645", "291", "791"

The bias pair's tail keeps only 296 mV at ss_cold and 151 mV at 1.62 V, because Veb and the pair's source-gate voltage both rise in the cold. The bias generator must size its tail source for that, which design review row P5 carries. The well sits on VDD and not on the sources, so the body effect raises the source-gate voltage by about 30 mV at 1.8 V against 1.62 V.

Mismatch sets the size. The first trial pairs were run on the schematic with ``signoff sim signoff/primitives.toml pair --schematic --corner tt --samples 200``, the bias pair then with GA at a fixed 0.65 V. The sigma of the offset fell as one over the square root of the units a side, which puts the sigma of a pair of one unit a side near 7.5 mV (a Pelgrom coefficient near 15 mV um for the difference). The 5 mV row at three sigma then needs at least 20 units a side. A 32-unit trial gave 4.4 and 4.9 mV over the row's 40 samples after extraction, so the instances use 48 units a side.

.. csv-table::
   :header-rows: 1

   "Units a side", "Sigma, schematic, 200 samples", "Scaled from 8 units"
   "4", "3.69 mV", "3.75 mV"
   "8", "2.65 mV", ""
   "32", "1.25 and 1.17 mV", "1.33 mV"
   "48", "1.05 and 1.10 mV", "1.08 mV"

On the extracted netlists of the 48-unit pairs with the bench as committed, ``signoff run signoff/primitives.toml`` gives 2.99 mV for pair_offset_mc and 2.99 mV for pair_offset_bias_mc over the row's 40 samples, and ``signoff sim signoff/primitives.toml pair --corner tt --samples 200`` gives 3.10 and 2.79 mV. Each pair is 2063 um2.

The runs model mismatch as a random draw for each device, and every leaf extracts alike, so they cannot tell the abba pattern from the cross or show what the dummies do against gradients. The patterns rest on their geometry alone.

The MiM bench drives TOP of mim_1p and mim_2p with 1 V of AC at 100 kHz, holds each BOT at ground through its own sense source, and prints the imaginary part of the sense current over 2 pi f as cap_pf for mim_1p and double_cap_pf for mim_2p. Charge from either plate to the substrate returns through ground and not through the sense source, so only the capacitance between the plates is read, wiring included. The locked row mim_cap judges cap_pf at 0.95 to 1.05 pF, and the primitives configuration holds double_cap_pf to 1.90 to 2.10 pF in a row of its own, mim_cap_double.

``signoff run signoff/primitives.toml`` gives 1.0206 pF for mim_1p and 2.0302 pF for mim_2p at all five corners, because the corners keep the capacitors typical. The same bench on the schematic (``signoff sim signoff/primitives.toml mim --schematic``) gives 0.99458 and 1.98916 pF, so the extracted wiring between the plates is 26.0 fF and 41.0 fF. With mismatch (``--samples 40 --corner tt``) the sigma is 0.19 fF on mim_1p. Each array is 2894 um2. In mim_2p the two middle rows are used from edge to edge, so its outer used units have no dummy at their sides.

The hand figure takes the units from the kit's models and the wiring from the met4-to-met3 coefficients of Magic's sky130A extraction rules. The model that the runs use (the kit's combined models) has a unit of 2.00 fF/um2 times (11 + 0.15 um) squared, 248.65 fF. The model of the device library, 2.00 fF/um2 over (11 - 0.025 um) squared plus 0.19 fF/um over its perimeter, gives 249.24 fF. The met4 of TOP lies over the bottom plate in the bands (11 um2 a unit), in the bits of the band stubs outside the straps (0.6 um2 a unit) and in the straps of 0.8 um by 33 um (46 um in mim_2p). It is taken at 84.03 aF/um2, and its edges over met3 at 70.52 aF/um.

.. csv-table::
   :header-rows: 1

   "Part", "mim_1p", "mim_2p"
   "units, combined model", "994.58 fF", "1989.16 fF"
   "met4 over met3", "99.2 um2, 8.34 fF", "166.4 um2, 13.98 fF"
   "met4 edges over met3", "226.4 um, 15.97 fF", "371.2 um, 26.18 fF"
   "hand total", "1018.9 fF", "2029.3 fF"
   "extracted", "1020.6 fF", "2030.2 fF"

The hand total falls 0.2 % short of the extracted figure in mim_1p and 0.04 % in mim_2p, and the hand wiring is 7 % and 2 % short of Magic's. Of the 26.0 fF in mim_1p, the bands over the capacitor account for about 9.9 fF (44 um2 and 88 um of edge), which the capacitor layer screens in silicon, so the silicon figure is nearer 1.011 pF.

The kit moves the MiM density at its capacitor corners. A run of the bench outside CI on the extracted netlists, with the configuration study/passives.toml that sets cap low and cap high at 27 C (``signoff sim study/passives.toml mim``), gave 0.896 pF at cap low and 1.154 pF at cap high for mim_1p, -12.2 % and +13.1 %. mim_cap holds at the five corners of the specification, which keep the capacitors typical. The crossing runs of the CSA carry the spread into the gain row.

The design value of each resistor is the kit model's value at tt and 27 C for the segments used. The model of sky130_fd_pr__res_xhigh_po gives a segment a body of 2000 ohm/sq over an effective length l - 0.0592 um and width w - 0.056 um, and two heads of 188.2 / (w - 0.056 + 1.41) ohm each. The body's temperature coefficients are -2.47e-3/K and 2.7e-6/K2 and the heads' -4.3e-4/K and -1.3e-5/K2, both from 25 C.

.. csv-table::
   :header-rows: 1

   "Segment of xres_unit (w 0.69 um, l 5 um)", "Value"
   "body at 25 C, 2000 x 4.9408 / 0.634", "15586.1 ohm"
   "two heads at 25 C, 2 x 188.2 / 2.044", "184.1 ohm"
   "body at 27 C, factor 0.995071", "15509.3 ohm"
   "two heads at 27 C, factor 0.999088", "184.0 ohm"
   "segment at 27 C", "15693.3 ohm"

The same sum for xres_long (l 24 um) gives 75334.7 ohm, and the design values of the instances follow from the counts (table of Instances). The res bench on the schematic (``signoff sim signoff/primitives.toml res --schematic``) reads res_3k, five segments in parallel, 0.490 % above its design value, which puts one simulated segment at 15770 ohm, 0.49 % above the hand figure. The difference is the body's temperature coefficient, which ngspice does not apply to a resistor whose value depends on node voltages, as the kit's body does (the kit's issue "ngspice does not apply tc1, tc2 to resistors with equation for r"). The simulated segment is therefore the model's 25 C value at every temperature, 15770.3 ohm by the table above.

The res bench holds 10 mV across each string with B and SUB at ground, reads the current through a sense source on B, and prints the signed shift of each string from its design value and then error_pct, its magnitude, once for each string in the order res_50k, res_ref, res_400k, res_125k, res_3k. The locked row res_value judges every error_pct at tt. A second res_ref across the supply gives ref_tap_fraction, the voltage of T1 over VDD.

``signoff run signoff/primitives.toml`` gives the figures below after extraction at tt. Wire resistance is not extracted (the primitives use capacitance extraction only), and the met1 bars and jumps add milliohms to strings of kilohms.

.. csv-table::
   :header-rows: 1

   "Cell", "Design value", "Shift after extraction", "Area"
   "res_50k", "47079.8 ohm", "+0.489 %", "66.6 um2"
   "res_ref", "1808033.8 ohm", "+0.494 %", "914.1 um2"
   "res_400k", "408025.1 ohm", "+0.489 %", "360.2 um2"
   "res_125k", "125546.2 ohm", "+0.489 %", "152.4 um2"
   "res_3k", "3138.65 ohm", "+0.489 %", "90.4 um2"

The worst error_pct is 0.494 %, on res_ref, whose long segments have a smaller share of head. Rs is 47.08 kOhm rather than the plan's 50 kOhm, because three segments are the nearest whole string, so the decay time constant 400 Rs Cf / af comes to about 22.6 us with the extracted mim_1p and af = 0.85, within the 10 to 40 us of the decay row. ref_tap_fraction is 0.58345 at 1.8 V against 14/24 = 0.58333, because the kit's substrate voltage coefficient lowers the segments nearer VDD a little. The primitives configuration holds it to 0.578 to 0.588 in a row of its own, ref_tap, at all five corners, which keeps REF within 9 mV of 1.05 V and fails a tap one place off (13/24 or 15/24).

Mismatch was run with ``signoff sim signoff/primitives.toml res --corner tt --samples 200`` on the extracted netlists.

.. csv-table::
   :header-rows: 1

   "Figure", "Sigma, 200 samples"
   "res_50k", "1.41 %"
   "res_ref", "0.229 %"
   "res_400k", "0.496 %"
   "res_125k", "0.819 %"
   "res_3k", "1.08 %"
   "ref_tap_fraction", "0.00108, 1.9 mV of REF at 1.8 V"

REF's 1.9 mV sigma (5.8 mV at three sigma) goes straight into the output baseline, beside the divider chains of the mirrors.

Over temperature the simulated strings stay 0.46 to 0.49 % above their design values at -40 C and 0.29 to 0.45 % above at 125 C (``signoff sim study/passives.toml res --corner tt --at temp=-40,125``, outside CI), where the model's own coefficients would move a segment of xres_unit by +17.5 % and -21.6 %. These figures take the body's coefficient with its dependence on the sheet resistance (-1.47e-3 - 5e-7 x 2000 = -2.47e-3/K), and so replace the +11 % and -12 % of the plan's decay budget. With them the decay time constant at 125 C and the low resistor corner comes to about 15 us, still inside the decay row. ``signoff sim study/passives.toml res`` gave -14.6 % at the kit's low resistor corner and +15.5 % at its high corner. res_value is specified at tt and 27 C only.

The pnp bench feeds equal currents into E1 and E2 of pnp_1to8 with B and C on ground, 1 uA into each and, in a second copy, 0.25 uA into each. For each current it prints dvbe_mv, V(E1) - V(E2), and dvbe_ratio, that difference over (kT/q) ln 8 at the circuit temperature, which a behavioural source reads from ngspice. The locked row pnp_dvbe judges every dvbe_ratio at 0.95 to 1.05 at all five corners. The bench also prints vbe_mv, V(E1) of pnp_1to8 at 1 uA, vbe_unit_mv, the emitter voltage of check_pnp_unit (one unit alone) at 1 uA, and temp_c.

By hand, kT/q at 27 C (300.15 K) is 25.865 mV and (kT/q) ln 8 is 53.785 mV. The calibration case of tests/test_pnp_bench.py with ideal diodes of area 1 and 8 prints 53.785 mV, and the kit's devices give 56.050 mV at 1 uA (``signoff sim signoff/primitives.toml pnp --schematic``, tt), 4.2 % more. The kit's model has an emission coefficient of 1.028, which alone gives 2.8 %. The rest comes from terms that raise the Vbe of the more densely fed E1 side. In a one-off run of the independent review of step 5, with one term of a copy of the kit's model switched off at a time (tt, 27 C, 1 uA), pnp_1to8 owed 0.79 % to the reverse Early voltage var of 4.3 V, 0.34 % to the knee current ikf, 0.26 % to the leakage terms ise and ne and 0.09 % to the emitter resistance re. For single units the knee current took 1.35 %, var 0.95 % and re 0.36 %. var sets a floor near 1.035 to 1.04 that larger blocks do not lower, which is why 0.25 uA still gives 1.0405.

The first cluster used single units, one against eight in a 3 by 3 core. Its dvbe_ratio reached 1.0542 at 1 uA at tt and 1.0544 at ss_hot, over the row's 1.05 (``signoff sim signoff/primitives.toml pnp`` on the extracted netlists of that cell, which was not committed). With blocks of 2 by 2 the E1 side carries a quarter of the current a unit, and the row is met. ``signoff sim signoff/primitives.toml pnp`` on the extracted netlists gives the figures below, equal to the schematic's because the cell has no device that its wiring capacitance can move at DC.

.. csv-table::
   :header-rows: 1

   "Corner", "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"
   "dvbe_ratio at 1 uA", "1.0421", "1.0381", "1.0364", "1.0376", "1.0362"
   "dvbe_ratio at 0.25 uA", "1.0405", "1.0386", "1.0324", "1.0380", "1.0323"
   "dvbe_mv at 1 uA", "56.050", "43.370", "73.945", "43.350", "73.928"
   "vbe_mv of E1 at 1 uA", "704.57", "824.69", "516.60", "823.89", "516.18"
   "vbe_unit_mv, one unit at 1 uA", "742.54", "853.99", "567.08", "853.16", "566.62"

The worst dvbe_ratio is 1.0421, at tt and 1 uA. pnp_1to8 is 1208 um2, against 506 um2 for the first cluster (a one-off build in the independent review of step 5).

Mismatch was run with ``signoff sim signoff/primitives.toml pnp --corner tt --samples 40`` on the extracted netlists. dvbe_ratio spread from 1.0315 to 1.0541 with a sigma of 0.005, and dvbe_mv had a sigma of 0.27 mV. pnp_dvbe takes no samples, so the row judges the nominal figure, which sits about 1.5 sigma below 1.05. The review found 4 of the 40 samples above 1.05.
