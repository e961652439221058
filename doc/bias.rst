csa_bias
========

csa_bias sets every current of the CSA. It is a Banba reference on the 1:8 pnp cluster: the current of each branch is Veb/R1 plus dVbe/R2, both on res_xhigh_po strings of the same 0.69 um segment, so that the ratio of the two terms holds over temperature. An amplifier holds the two branch nodes equal through the gate line of a bank of pfet sources, and the sources and a bank of nfet sinks deliver the reference to the consumers. The schematic is blocks/csa/bias.spice, and every device in it is an instance of lib/instances.tcl, signed off standalone in the primitives configuration.

Circuit
-------

.. csv-table::
   :header-rows: 1

   "Instance", "Cell", "Function"
   "xcore", "pnp_1to8", "E1 (4 units) on node a, E2 (32 units) through R2 on node b"
   "xr1a, xr1b", "res_400k_tap", "R1 from a and from b to VSS, 26 segments, tap after place 2"
   "xr2", "res_141k", "R2, 9 segments between b and E2"
   "xpair", "pair_p_bias", "amplifier pair on the two R1 taps, 48 units a side"
   "xload", "mirror_n_1to1", "amplifier load"
   "xdriver", "driver_n", "8 nfet_long leaves that pull the gate line of the pfet sources"
   "xcomp1 to xcomp4", "mim_2p", "8 pF from the amplifier output to VSS, the dominant pole"
   "xsources", "mirror_p_legs", "pfet_long sources, 31 leaves on the gate line"
   "xsinks", "mirror_n_legs", "nfet_long sinks fed by two leaves of the sources"
   "xsense, xtail", "res_start, res_start_tail", "start-up sense string (48 segments) and comparator tail (22 long segments)"
   "xcompare, xstart_load", "pair_p_start, mirror_n_1to1", "start-up comparator of node a against the sense node"
   "xstart_filter", "mim_2p", "2 pF from the comparator's output to VSS"
   "xinject", "driver_n", "start-up injector on the gate line"

A pfet_long leaf of the sources carries about 0.51 uA at tt, and a branch of the core takes four leaves, so the reference current iref is 2.05 uA at tt. About 81 % of the branch current at tt is Veb/R1 (node a at 679 mV), close to the four fifths that the plan's balance of the two temperature views asks for. R2 is 9 segments, one more than res_125k, because E1 of the built cluster sits 38 mV below one unit at 1 uA. The choice was made on the scaled current. With 8 segments a prototype core of ideal sources moved -7.2 % and +8.9 % from 27 C to -40 C and 125 C once divided by k(T) (a run not committed), and csa_bias with 9 moves -6.5 % and +7.2 %.

The amplifier takes its inputs from a tap 24/26 down each R1 string. The taps are equal fractions of equal strings, so holding them equal holds a and b equal, and the pair's common source sits about 60 mV lower than on the branch nodes, which keeps the tail source out of the triode region at ss_cold on a 1.62 V supply. Its tail is one leaf, half a unit, to keep the amplifier's transconductance low, and the driver has eight leaves, so that its Vgs at 1 uA matches the load's at the half tail current and both pair drains sit at the same voltage.

The loop through the amplifier, the driver, the gate line and the two branch nodes has its non-dominant poles at the pair's gates and at the gate line. The 8 pF of the four MiM arrays at the amplifier output put the unity-gain frequency at 157 to 443 kHz with 66.5 to 80.5 degrees of phase margin over the five corners (``signoff sim study/bias.toml loop --schematic``, the loop broken at the driver's gate). With 4 pF, and the inputs still on the branch nodes, the margin was 43.8 degrees at ss_cold, and the first drawing, without compensation, relaxed in the ramp (prototype runs, not committed). The MiM arrays are 11,600 um2 of the generator's area, but they sit on met3 and met4 and can be placed over other devices in the CSA layout.

Start-up
--------

With equal R1 on both branches, a and b are equal at any current while the pnps are off, so the amplifier alone cannot leave a low-current state. A two-leaf copy of the branch current runs into res_start, 1.85 R1, and pair_p_start compares its voltage with a. While the pnp on a carries less than about 8 % of its branch, the sense node sits below a and the comparator turns xinject on, which pulls the gate line down. Once the pnp conducts, the sense node rises above a and xinject turns off. At the operating point the pnp carries 19 % of the branch at tt and 13 % at ss_cold, where the sense node sits 54 mV above a. A leg still partly on at the operating point only takes over part of the driver's current, because the amplifier keeps a and b equal, so it does not move iref.

The comparator's output carries 2 pF (xstart_filter), which its output current charges and discharges. Without them the leg pulled the gate line faster than the branch nodes follow, drove the branch current to about three times its value, let go, and let it fall to about a quarter, with a period of about 0.6 us. Above its value the current puts b above a, so the amplifier read the swing as too much current, held its output near VSS and never took the gate line over. With the 2 pF the leg settles the branch current just under its threshold and holds it there while the amplifier's output rises, at its tail current into the 8 pF, until the amplifier takes over and the comparator turns xinject off. In one-off runs of csa_bias with its nodes written (not committed), iref stood at 1.71 uA at tt, 84 % of its final value, from 15 to 45 us and reached its final value at about 56 us after the start of a 10 us ramp, 93 us at ss_cold and 52 to 68 us at the other three corners, with no overshoot. With a ramp of 1 ms at ss_cold it overshot once, to 3.8 uA while the supply passed 1.4 V, before the amplifier took over at about 1.57 V. The Banba loop is not changed: xinject is off at the operating point, and the 2 pF sit on the comparator's output, away from the loop's nodes.

Ports
-----

Each output is held in the bench at the voltage of its node in the CSA at tt (doc/csa.rst). Currents are from ``signoff sim signoff/csa_pad.toml bias`` at tt, with the library cells as extracted.

.. csv-table::
   :header-rows: 1

   "Port", "Leaves", "Consumer", "Held at", "Current at tt"
   "SINK", "2 pfet", "folding sink's diode", "1.12 V", "1.022 uA out"
   "CASN", "2 pfet", "gate of the nfet cascode, a diode over 40 segments", "1.39 V", "1.017 uA out"
   "CONVEYOR", "4 pfet", "conveyor pair's common source", "0.9 V", "2.048 uA out"
   "IB", "8 pfet", "X, the conveyor's node", "0.34 V", "4.115 uA out"
   "FOLLOW", "10 nfet", "source of the follower at B", "0.34 V", "5.028 uA in"
   "REPLICA", "2 nfet", "source of the replica follower at REF", "0.34 V", "1.006 uA in"
   "IBCOPY", "8 nfet", "pfet diode of Ib's compensation leg", "0.87 V", "4.139 uA in"
   "SOURCE", "2 nfet", "output source's pfet diode", "1.12 V", "1.046 uA in"
   "CASP", "2 nfet", "gate of the pfet cascode, a diode under 22 segments", "0.85 V", "1.034 uA in"
   "VDD", "", "supply", "1.8 V", "16.23 uA, of which 8.03 uA stay in csa_bias"
   "VSS", "", "ground", "", ""

Figures
-------

The bench bench/bias.sp prints iref_ua as twice the SINK current and iref_tc_ua as iref_ua divided by k(T) = 1 - 2.47e-3 (T - 25) + 2.7e-6 (T - 25)^2, the body coefficients of res_xhigh_po in the kit's combined models, which ngspice does not apply. ib_rs_mv is the IB current times the resistance of a res_50k measured in the same run. For the start-up, VDD and every hold ramp from zero in 10 us and are held for 190 us with steps of at most 20 ns, which resolve the 0.6 us period at which the start-up leg once swung (Start-up). startup_error_pct is the greatest difference of iref from its .op value over the last 50 us, which holds the last point, so a swing shows whichever point the run ends on; startup_end_pct is the difference at the last point alone. Steps of 5 us, as the bench took before, sat on the .op through the swing. The .op is found by source stepping alone, and a run whose .op is not at the set supply is voided. The figures below are from ``signoff sim signoff/csa_pad.toml bias``, the library cells as extracted. The same command with ``--schematic`` gives the same figures to four digits.

.. csv-table::
   :header-rows: 1

   "Corner", "iref_ua", "iref_tc_ua", "ib_rs_mv", "startup_error_pct", "sat_margin_mv", "set by"
   "tt", "2.044", "2.054", "194.7", "0.0020", "185.0", "CASN"
   "ss_cold", "2.251", "1.921", "214.4", "0.0023", "197.7", "CASN"
   "ss_hot", "1.718", "2.203", "163.2", "0.0015", "164.8", "CASN"
   "ff_cold", "2.249", "1.919", "214.2", "0.0023", "208.0", "CASN"
   "ff_hot", "1.717", "2.201", "163.2", "0.0013", "177.0", "CASN"

sat_margin_mv is the least Vds - Vdsat over the amplifier's tail and every leaf of every output, from device probes on the schematic (``signoff sim study/bias.toml sat --schematic``). The two CASN leaves tie, and the deck names the first leaf probed. The amplifier's tail keeps 222.2 mV at ss_cold. In the CSA itself CASN sits at 1.53 V at ss_cold, and its margin there is 60 mV (doc/csa.rst). At 1.62 V the least margin is 74.8 mV on the tail at ss_cold and 186.9 mV on CASN at ff_hot (``--at vdd=1.62``). The pair itself keeps 133 mV at ff_hot and 105 mV at ff_hot on 1.62 V between its Vsd and Vdsat (a one-off .op probe of the schematic, not committed).

The scaled figure is checked against a second simulation in tests/test_bias_copies.py. A copy with the l of every res_xhigh_po segment multiplied by k(125 C) = 0.780 gives iref 2.233 uA at ss_hot, 1.4 % above the bench's 2.203 uA. Copies scaled with the wrong sign of tc1 or with tc1 doubled land 40 % and 52 % off.

Mismatch
--------

Forty samples at tt (``signoff sim signoff/csa_pad.toml bias``, the library cells as extracted) cover the delta-Vbe spread of pnp_1to8, the R1 and R2 strings, the amplifier's offset and the pfet sources.

.. csv-table::
   :header-rows: 1

   "Figure", "Mean", "Sigma", "Least", "Greatest"
   "iref_ua", "2.033", "0.066", "1.869", "2.164"
   "ib_rs_mv", "194.7", "5.8", "183.0", "208.3"
   "startup_error_pct", "0.0021", "0.0002", "0.0016", "0.0027"
   "idd_ua", "16.21", "0.41", "15.29", "17.18"

iref_ua is read on the SINK leg, so its sigma holds that leg's two leaves as well as the core. Ib Rs keeps at least 150 mV in every sample, so the separate strings of R1 and R2 stand, and no interleaved array was built.

Rows
----

The five rows of csa_bias stand in signoff/csa_pad.toml with ``cell = "csa_bias"``. signoff judges a row on the cell's layout, so until csa_bias is laid out ``signoff run signoff/csa_pad.toml`` judges each of them on the schematic as the item ROW/schematic (spec:ib_rs_mc/schematic, for example), with the library cells as extracted, and the layout item ROW stands on signoff/pending.

.. csv-table::
   :header-rows: 1

   "Row", "Figure", "Limit", "Judged as"
   "bias_iref_tc", "iref_tc_ua", "1.854 to 2.266 uA (2.06 uA within 10 %) at the five corners", "spec:bias_iref_tc/schematic"
   "ib_rs", "ib_rs_mv", "at least 150 at the five corners", "spec:ib_rs/schematic"
   "ib_rs_mc", "ib_rs_mv", "at least 150 in each of 40 samples", "spec:ib_rs_mc/schematic"
   "bias_startup", "startup_error_pct", "at most 1 at the five corners", "spec:bias_startup/schematic"
   "bias_startup_mc", "startup_error_pct", "at most 1 in each of 40 samples", "spec:bias_startup_mc/schematic"

A reference that is dead at the operating point and after the ramp passes bias_startup, and only bias_iref_tc fails it.

Start-up studies
----------------

The bench's parameters ramp, dip and step_limit power csa_bias up in other ways, outside CI, each at the five corners and in the 40 samples at tt with ``signoff sim signoff/csa_pad.toml bias --schematic`` and the settings below. The dip takes the supply and every hold to 0 V in 100 ns, 200 us after the 10 us ramp, holds them there for 5 us and brings them back in 10 us, and the figure is read over the last 50 us of a hold of 190 us after the return. Before the 2 pF, steps of 50 ns and 100 ns showed the swing at tt as clearly as 20 ns did (150.7 % and 198.7 % against 184.9 %), so the two long runs take those coarser steps.

.. csv-table::
   :header-rows: 1

   "Power-up", "Settings", "startup_error_pct at the corners", "startup_error_pct in 40 samples"
   "ramp of 10 us (the bench)", "", "0.0013 to 0.0023", "0.0016 to 0.0027"
   "ramp of 100 ns", "``--at ramp=100n``", "0.0013 to 0.0024", "0.0017 to 0.0027"
   "ramp of 1 ms", "``--at ramp=1m --at step_limit=100n``", "0.0013 to 0.0023", "0.0016 to 0.0027"
   "dip of 5 us to 0 V", "``--at dip=1 --at step_limit=50n``", "0.0013 to 0.0046", "0.0016 to 0.0027"

In the dip iref falls to zero while the amplifier's output keeps about half of its charge on the 8 pF, and iref comes back within 1 % of its value 5 to 62 us after the supply has returned, 62 us at ss_cold, without passing it (one-off runs with the nodes written, not committed).

Start-up copies
---------------

tests/test_bias_copies.py runs the bench on copies of csa_bias with the start-up leg removed or replaced. The states that these copies end in hold still, so the test runs their power-ups with steps of at most 100 ns (``--at step_limit=100n``), which still showed the leg's swing before the 2 pF (Start-up studies). A run that the bench voids, because source stepping finds no .op at the set supply, fails the bias_startup row as surely as a large error. The figures below are from the test's runs in ``make unit``.

.. csv-table::
   :header-rows: 1

   "Copy", "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"
   "no start-up leg", "voided", ".op 0.634 uA, ramp ends at 0, 100 %", ".op normal, ramp ends at 0, 100 %", "voided", "voided"
   "released on current, one res_start_tail", "normal, 0.002 %", "voided", "normal, 0.005 %", "voided", "normal, 0.010 %"
   "released on current, three res_start_tail in series", "voided", "not run", "not run", "not run", "not run"

The leg released on the reference's current through one res_start_tail lets go only when its sense copy nears the normal current, when the pnps already conduct, so its ramps end normal. With three in series it lets go at a third of that current. In an earlier form of the bench, whose .op used gmin stepping, that copy ended the ramp at 0.63 uA at tt, and a longer direct ngspice run reached the normal current only after about 5 ms, a slow drift out of the low-current state rather than a lock. The .op of the copy without the leg at ss_cold, 0.634 uA and a third of the normal current, shows that a low-current solution exists. A .nodeset of the gate line at VDD and of a and b at 0 V did not hold the .op of that copy in the zero-current state, which stays as an expected failure. With 10 Gohm from every node to ground the zero-current state becomes the copy's .op, while csa_bias keeps its normal one.

Crossings
---------

The crossing corners of study/bias_crossings.toml, run outside CI with ``signoff sim study/bias_crossings.toml bias --schematic`` (and sat and loop), put slow and cold and fast and hot on a 1.62 V supply, and slow or fast transistors against low or high passives at 27 C. The bias and loop runs were repeated with the 2 pF on the start-up comparator and the bench's steps of 20 ns, and the other columns are from before them. The loop does not see the 2 pF, and the loop study gives the same phase margins to 0.1 degree at the five corners and at the crossings.

.. csv-table::
   :header-rows: 1

   "Corner", "iref_ua", "iref_tc_ua", "ib_rs_mv", "startup_error_pct", "sat_margin_mv", "phase margin"
   "ss_cold_low", "2.249", "1.919", "214.4", "0.0015", "17.6 (CASN)", "66.3"
   "ff_hot_low", "1.715", "2.198", "163.1", "0.0011", "-3.2 (CASN)", "81.0"
   "ss_low_passives", "2.405", "2.416", "194.6", "0.0015", "161.3", "69.6"
   "ff_high_passives", "1.777", "1.786", "194.7", "0.0024", "203.8", "74.8"
   "ss_high_passives", "1.779", "1.788", "194.8", "0.0024", "193.3", "74.2"
   "ff_low_passives", "2.402", "2.414", "194.5", "0.0017", "173.5", "70.2"

The reference current follows the sheet resistance of res_xhigh_po: +17.3 % at low and -13.3 % at high passives, outside the 10 % of bias_iref_tc, whose corners keep the passives typical. Ib Rs does not move, because it is a ratio of strings times a pnp voltage. On the 1.62 V supply the CASN leg, held at the 1.39 V that the nfet cascode's gate stack sets from ground, keeps only 17.6 mV over Vdsat at ss_cold and is 3.2 mV into the triode region at ff_hot. The specification's corners are all at 1.8 V, where CASN keeps at least 164.8 mV, so this is listed in the design review and not mended.

Bench time
----------

A run of the bias bench took 59 s on average and 71 s at most in ``signoff run signoff/csa_pad.toml`` during the run of .ci/run on a clean clone of b87aa14, eight runs side by side, against the plan's 10 s. Nearly all of it is the transient, about 10,000 steps of 20 ns at two Newton iterations each. With steps of at most 5 us a run took about 4.9 s.
