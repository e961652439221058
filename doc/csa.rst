csa (pad variant)
=================

csa is the charge-sensitive amplifier of the pad variant: a folded cascode with one wide pfet input device, closed by a 1 pF MiM feedback capacitor and an active feedback resistor, and biased by csa_bias. The schematic is blocks/csa/csa.spice. Every device in it is an instance of lib/instances.tcl, signed off standalone in the primitives configuration, so the layout step only places and routes.

Ports
-----

.. csv-table::
   :header-rows: 1

   "Port", "Direction", "Function"
   "IN", "input", "detector node and feedback summing node, about 0.93 V at tt"
   "OUT", "output", "charge-step output, baseline near 1.05 V"
   "VDD", "supply", "1.8 V"
   "VSS", "supply", "ground and substrate"

Circuit
-------

.. csv-table::
   :header-rows: 1

   "Instances", "Cells", "Function"
   "xbias", "csa_bias", "reference current and the bias legs (doc/bias.rst)"
   "xinput", "input_p", "M1, 390 pfet_input leaves of W 5 um L 0.5 um, W 1950 um, from VDD to the folding node F"
   "xsink, xsink_deg", "sink_n, res_3k", "folding sink, 96 nfet_long leaves over 3.14 kOhm"
   "xsink_diode, xsink_diode_deg", "diode_n, res_298k", "the sink's diode, one leaf over 95 times the sink's degeneration, fed by SINK"
   "xsink_filter1 to xsink_filter4, xsink_cap1, xsink_cap2", "res_3m, cap_n_filter", "gate filter of the sink, four 3.0 MOhm strings in series and two MOS capacitors of 140 nfet_long leaves each"
   "xcascode_n", "cascode_n", "nfet cascode from OUT to F, 16 nfet_short leaves"
   "xcasn_diode, xcasn_res", "diode_n_short, res_628k", "gate of the nfet cascode, one nfet_short diode over 40 segments, fed by CASN"
   "xcasn_filter1 to xcasn_filter4, xcasn_cap", "res_3m, cap_n_filter", "gate filter of the nfet cascode, four 3.0 MOhm strings and one MOS capacitor"
   "xsource_p, xsource_deg", "array_p64, res_8k", "output-branch source, 64 pfet_pair leaves under 7.85 kOhm"
   "xsource_diode, xsource_diode_deg", "diode_p4, res_125k", "the source's diode, four leaves under 16 times the degeneration, fed by SOURCE"
   "xsource_filter1 to xsource_filter4, xsource_cap", "res_3m, cap_p_filter", "gate filter of the source, four 3.0 MOhm strings and 140 pfet_pair leaves to VDD"
   "xcascode_p", "array_p64", "pfet cascode from the source to OUT, 64 pfet_pair leaves"
   "xcasp_diode, xcasp_res", "diode_p4, res_345k", "gate of the pfet cascode, a four-leaf pfet_pair diode under 22 segments, fed by CASP"
   "xcasp_filter, xcasp_cap", "res_3m, cap_p_filter", "gate filter of the pfet cascode, one 3.0 MOhm string and 140 pfet_pair leaves to VDD"
   "xcf", "mim_1p", "Cf, bottom plate on OUT"
   "xfollower", "follower_long", "follower from OUT to B, 20 nfet_long leaves, biased by FOLLOW"
   "xrs", "res_50k", "Rs from B to X"
   "xref_divider, xreplica", "res_ref, replica_long", "REF: the replica follower, 4 nfet_long leaves, a fifth of the follower, on the 1.05 V tap, biased by REPLICA"
   "xconveyor, xconveyor_load", "pair_p_conveyor, mirror_n_load", "conveyor amplifier comparing X with REF, its tail fed by CONVEYOR"
   "xconveyor_comp1, xconveyor_comp2", "mim_2p", "compensation of the conveyor loop, 4 pF from MO's gate to VSS (Stability)"
   "xdivider_n, xdivider_p", "mirror_n_20to1, mirror_p_20to1", "MO, the 20-unit side of the nfet divider with its drain on X, then the pfet divider into IN"
   "xcompensation_p, xcompensation_n", "mirror_p_20to1, mirror_n_20to1", "compensation leg, Ib/400 out of IN, fed by IBCOPY"

The folding node F is set by the nfet cascode's gate, one nfet_short diode at 1 uA over 40 segments (0.64 V), at the same current density as the 16-leaf cascode at 16 uA, which puts F at 0.54 to 0.70 V over the corners. The pfet cascode's gate is set the same way from VDD through 22 segments, which puts the source's drain near 1.45 V. By estimate OUT can then swing from about 0.72 V to about 1.35 V. The pfet sources and cascodes use pfet_pair leaves (pfet_01v8_lvt) at a quarter of a microampere each, because a pfet_long leaf needs about 1.36 V of Vsg at 1 uA, and 16 pfet_pair leaves at 1 uA each left the source 29 mV from the triode region at tt and in it at the hot corners (the first run of the saturation deck).

The sink is mirrored from a one-leaf diode and the source from a four-leaf one, each with its degeneration scaled by the ratio. Every mirrored gate and both cascode gates are fed through res_3m strings and MOS capacitors, because csa_bias's noise reaches IN through each of them. The corners below are at tt, with the capacitors' gate capacitance at their bias from the operating-point study (``signoff sim study/csa.toml op --schematic --corner tt``).

.. csv-table::
   :header-rows: 1

   "Gate", "Series resistance (MOhm)", "Capacitance (pF)", "Time constant (us)", "Corner (kHz)"
   "folding sink", "12.0", "8.47", "101.6", "1.57"
   "output source", "12.0", "3.38", "40.6", "3.92"
   "nfet cascode (CASN)", "12.0", "4.30", "51.7", "3.08"
   "pfet cascode (CASP)", "3.0", "4.11", "12.3", "12.9"

The sink's corner is the lowest because its ratio of 96 multiplies its diode's noise power by 96 squared. The CASP gate keeps one string, and its filter's own parts give 1.6 e- at tt in the shares study (Noise, Shares). No current flows in the filters at DC, so they move no node of the operating point, but they set how fast the CSA settles after power-up (see Quiescent point).

Quiescent point
---------------

Every bench of the CSA starts from one quiescent point, taken by bench/quiescent.py with the bench's 10 pF detector capacitor on IN and 1 pF on OUT. ngspice's .op lands on false roots of the res_xhigh_po body model in this circuit: at tt the node between res_8k and the output source came out near -6e7 V with the supply current within 0.4 % of the true one, and at ff_cold X came out at -0.57 V with OUT at the rail. The point is therefore taken in two parts. A power-up ramps the supply over 0.5 ms and holds it to 1.5 ms, integrating by gear with steps of at most 20 us and the KLU solver, and every node at its end seeds an .op as a .nodeset. The .op runs with ngspice's gmin stepping, source stepping and transient operating point turned off, so that a seed that does not converge fails instead of walking to another root. An attempt passes only when every node of the .op, the devices' own inner nodes included, lies inside the rails (at most 0.1 V beyond them) and within 5 mV of its seed, and when the supply current flows into the CSA and lies within 0.1 % of the power-up's. Otherwise the power-up runs again with steps of 5 us and then 2 us, and the run is voided when no attempt passes. Each run prints the step of the attempt taken as quiet_step_us.

The gate filters set the hold. The sink's filter, 101.6 us, lags the ramp, and in a one-off run of the supply deck at tt held to 4 ms (not committed) the supply current at 1 ms was still 0.38 % and OUT 1.3 mV short of their settled values, while at 1.5 ms they were within 0.007 % and 0.03 mV.

The benches start from the checked point. Each deck includes the seeds and the solver options of the checked .op, so a transient or .noise solves its DC point from the same seeds, and a run is voided when IN, OUT or X at the start of its deck lies more than 0.1 mV from the checked point. In the pulse deck at tt they agreed to seven digits (one-off runs of the deck, not committed). The plan's .ic of every node with uic does not serve, because ngspice starts the devices' own inner nodes, the body networks of the BSIM4 devices, at zero under uic, and neither .ic nor .nodeset can reach them. In a one-off run of the pulse deck at tt IN then jumped from 0.936 V to 1.56 V at the first step. A .ic of every node without uic held the point, but ngspice's load routine clears the row of every .ic node against every node of the circuit at each iteration (CKTload in ngspice's source), and it cost 8 s a transient (48 s against 40 s for the pulse deck at tt, four runs side by side on an idle machine). It was dropped after the CI run at 95ea9f4, in which the linearity bench took 660 s a run. The .noise deck alone uses the sparse solver, because ngspice-45 runs no .noise under KLU, and the .op that it solves just before .noise is held to the checked point as an attempt is.

The supply bench takes idd_ua, baseline_v and the node voltages of the table below from the checked point. For the start-up rows it powers the CSA up a second time from every node at zero (uic), the supply ramped in 10 us and held to 1.5 ms by gear, with steps of 20 us and then 5 us and 2 us while the end leaves OUT, IN, X, B, REF, F, P or the sources of the two degenerated arrays more than 0.1 V outside the rails or drives current back into the supply. The first attempt that ends inside is taken and printed as ramp_step_us, and a run in which none does is voided. The check reads nodes only, so a latch inside the rails is not retried and shows in the start-up rows. idd_tc_ua is idd_ua divided by k(T), as in the bias bench, because every current of the CSA, the REF divider's included, is set by res_xhigh_po strings.

Steps of 20 us by gear cannot carry a swing of csa_bias's start-up leg, whose period was 0.6 us before the leg's comparator got its 2 pF (doc/bias.rst, Start-up). The study study/csa_startup.sp powers the CSA up from zero with the same 10 us ramp by trapezoidal steps of at most 0.2 us to 1 ms, and reads the greatest difference of the supply current and of OUT from the checked point over the last 50 us (``signoff sim study/csa.toml startup_fine --schematic --samples 0``, outside CI). At the five corners the supply current stays within 0.058 to 0.074 % and OUT within 0.16 to 0.24 mV of the checked point there, the tail of the gate filters' settling, and the supply current moves by at most 0.06 uA within that window. With csa_bias as it was before the 2 pF, the study's run at tt had not ended when signoff stopped it after 30 minutes. A run takes about 540 s with five side by side, against about 90 s for the whole supply bench at tt, so the study is not part of CI, and csa_startup and csa_startup_baseline are judged on the supply bench's steps of 20 us. The locked pending list has no row for this, so it stands in the design review (row C35).

The saturation and operating-point studies (study/csa_sat.sp and study/csa_op.sp) run through the same runner and probe the devices at the .op that their deck solves from its seeds, which the runner holds to the checked point at IN, OUT and X. The ramps study keeps power-ups of its own, because the ramps are what it studies.

Every power-up integrates by gear. The kit's res_xhigh_po body is a resistance that falls with the voltage across the unit and turns negative above about 44 V on a unit of l 5 um, so the model has roots far outside the rails, and Newton can leave a time step on one. With trapezoidal steps of 5 us, five of the 40 samples at tt ended a power-up there (B at 200 V with X at -0.73 V, or the supply current at -2.2 A), and gear with steps of 5 us and 2 us still left single samples there (one-off runs of earlier decks, not committed). No source of the circuit reaches such voltages, so these are roots of the model and not states that silicon can hold, but which sample lands on one changes with the steps.

The figures below are from the supply bench with the 2 pF on csa_bias's start-up comparator (``signoff sim signoff/csa_pad.toml supply``, the library cells as extracted), and the margins from the saturation study (``signoff sim study/csa.toml sat --schematic``) of the run before them. The quiescent figures are those of the run of .ci/run on a clean clone of 5774d56 to four digits.

.. csv-table::
   :header-rows: 1

   "Corner", "idd_ua", "idd_tc_ua", "baseline_v", "IN (V)", "X (V)", "REF (V)", "F (V)", "idd_ramp_pct", "baseline_ramp_mv", "sat_margin_mv", "set by"
   "tt", "126.8", "127.4", "1.052", "0.936", "0.342", "0.342", "0.639", "0.0005", "0.0018", "113.7", "output source"
   "ss_cold", "138.8", "118.5", "1.038", "0.766", "0.287", "0.287", "0.695", "0.0008", "0.0021", "60.0", "CASN leg of csa_bias"
   "ss_hot", "106.9", "137.0", "1.061", "1.135", "0.376", "0.376", "0.539", "0.0005", "0.0022", "67.8", "output source"
   "ff_cold", "139.1", "118.7", "1.044", "0.799", "0.322", "0.323", "0.698", "0.0006", "0.0017", "105.0", "CASN leg of csa_bias"
   "ff_hot", "107.2", "137.4", "1.065", "1.172", "0.413", "0.414", "0.538", "0.0005", "0.0020", "58.7", "output source"

sat_margin_mv is the least Vds - Vdsat over M1, the folding sink and cascode, the output source and cascode, the follower and its replica, both sides of the conveyor pair, its load, MO and the divider and compensation outputs, and the outputs and tail of csa_bias, one probed leaf per instance, at the same quiescent point on the schematic (``signoff sim study/csa.toml sat --schematic``). At ss_hot the folding sink is within 0.09 mV of the output source.

The 40 samples at tt give the figures below, from the same ``signoff sim signoff/csa_pad.toml supply``. The 2 pF are one more instance that draws mismatch, so every device after it in the netlist draws other values than before and the 40 samples are not those of earlier runs. Sample 7 took its quiescent point at 5 us, and samples 3, 4, 23, 27, 29, 32 and 38 took their fast power-up at 5 us, every other attempt being at 20 us. Sample 16 misses csa_startup_mc (below), and the start-up rows of the table leave it out, as the other rows do not.

.. csv-table::
   :header-rows: 1

   "Figure", "Mean", "Sigma", "Least", "Greatest"
   "idd_ua", "125.8", "4.52", "117.1", "134.9"
   "idd_tc_ua", "126.4", "4.55", "117.6", "135.6"
   "baseline_v", "1.051", "0.0128", "1.009", "1.085"
   "idd_ramp_pct", "0.00054", "0.00003", "0.00050", "0.00062"
   "baseline_ramp_mv", "0.0018", "0.0002", "0.0016", "0.0023"
   "X (V)", "0.342", "0.0039", "0.335", "0.350"
   "REF (V)", "0.342", "0.0025", "0.337", "0.348"

In sample 16 the CSA has two operating points with every node inside the rails. The quiescent point's 0.5 ms ramp ends at 120.69 uA with OUT at 1.0089 V, and the supply bench's 10 us ramp at 127.07 uA with OUT at 1.0365 V, 5.3 % and 27.6 mV away, so csa_startup_mc misses there. Both are .op solutions, each found again by the seeded .op from its own end, and they differ in csa_bias's current, 5.6 % higher in the second with b 4.3 mV above a, against 1.2 mV below it in the first. The fine power-up of study/csa_startup.sp on sample 16 ends at the second point too, so the steps do not choose it. In signoff's own run the same deck ended at 5.38 mA, a root of the model, where direct runs of the deck ended at 127.07 uA, and this difference was not run down. The cause of the second point was not found, and csa_startup_mc stands on signoff/pending as missed (row C36 of the design review).

The baseline's sigma of 12.8 mV, with sample 16 at its first point, misses the stretch row baseline_mc, which asks for at most 6.66 mV of sigma (20 mV at three sigma), and the run prints it as missed on the schematic. Without sample 16 it is 10.9 mV. Its terms, split under Charge response (Mismatch), are from the samples before the 2 pF.

Branch currents
---------------

Currents at tt from the operating point of the devices (``signoff sim study/csa.toml op --schematic --corner tt``) and from the bias bench, against the plan's table. Their sum, 126.8 uA, is the supply bench's idd_ua at tt.

.. csv-table::
   :header-rows: 1

   "Branch", "Plan (uA)", "Schematic at tt (uA)"
   "input device M1", "80", "80.4"
   "output branch", "16", "16.4"
   "follower and its replica", "6", "6.08"
   "bias core, amplifier and start-up", "10", "8.03"
   "cascode bias legs (CASN, CASP)", "6", "2.05"
   "diodes of the sink and the output source (SINK, SOURCE)", "", "2.07"
   "conveyor amplifier, Ib and its compensation copy", "9", "10.30"
   "second stages of the divider and compensation legs", "", "0.43"
   "REF divider", "1", "1.00"
   "total", "128", "126.8"

Operating point at tt
---------------------

One leaf of each instance at tt (``signoff sim study/csa.toml op --schematic --corner tt``), magnitudes for pfets.

.. csv-table::
   :header-rows: 1

   "Device", "Leaves", "Vgs (V)", "Vds (V)", "Vdsat (V)", "gm (uS)", "Id (uA)"
   "M1", "390", "0.864", "1.161", "0.052", "3.58", "0.206"
   "folding sink", "96", "0.811", "0.334", "0.184", "10.0", "1.008"
   "sink diode", "1", "0.810", "0.810", "0.184", "10.2", "1.022"
   "nfet cascode", "16", "0.751", "0.413", "0.065", "21.6", "1.024"
   "CASN diode", "1", "0.749", "0.749", "0.064", "21.5", "1.017"
   "output source", "64", "0.548", "0.228", "0.115", "3.33", "0.256"
   "source diode", "4", "0.545", "0.545", "0.112", "3.46", "0.262"
   "pfet cascode", "64", "0.596", "0.390", "0.111", "3.52", "0.256"
   "CASP diode", "4", "0.595", "0.595", "0.110", "3.55", "0.258"
   "follower", "20", "0.709", "1.457", "0.102", "4.25", "0.254"
   "replica", "4", "0.708", "1.458", "0.102", "4.22", "0.252"
   "conveyor pair, X side", "48", "0.557", "0.369", "0.052", "0.414", "0.0214"
   "conveyor pair, REF side", "48", "0.557", "0.392", "0.052", "0.412", "0.0213"
   "conveyor load, diode", "8", "0.530", "0.530", "0.044", "2.96", "0.128"
   "conveyor load, output", "8", "0.530", "0.507", "0.044", "2.95", "0.128"
   "MO", "240", "0.507", "0.342", "0.048", "0.397", "0.0173"
   "nfet divider output", "12", "0.507", "1.042", "0.048", "0.424", "0.0187"
   "pfet divider diode", "240", "0.758", "0.758", "0.042", "0.0174", "0.00093"
   "pfet divider output", "12", "0.758", "0.864", "0.042", "0.0175", "0.00094"
   "compensation pfet diode", "240", "0.927", "0.927", "0.062", "0.287", "0.0173"
   "compensation pfet output", "12", "0.927", "1.418", "0.062", "0.289", "0.0175"
   "compensation nfet diode", "240", "0.382", "0.382", "0.040", "0.0219", "0.00087"
   "compensation nfet output", "12", "0.382", "0.936", "0.040", "0.0235", "0.00094"

M1's gate capacitance at this point is 3.27 pF (cgg of one leaf times 390), against the 3.3 pF of the rule Cin = Cdet/3 for 10 pF (Gasplex paper, section 3). The gate filters' capacitors are listed under Circuit.

Noise
-----

ENC is measured by the noise bench, bench/noise.py, a command that signoff runs once for each corner with Cdet 10 pF and Cload 1 pF. It copies the netlist that it is given and wraps every res_xhigh_po unit in it, because the kit writes the body as a resistance that depends on its own voltage and ngspice turns that into a noiseless behavioural source. Only the two heads, about 190 ohm together, would keep their noise. The wrapper adds a resistor of the body's value, from the kit's rbody0 with its current-crowding term below 0.69 um, from a private node to ground, and a transconductance driven by that node across the unit. Its gain is one over the unit's whole resistance, heads included, so the current is the Norton form of the body's noise behind its heads and a short unit reads 4kTR as well as a long one. The private node carries no current, so the wrapper moves no node at DC. It accepts the unit in the forms that the schematic views and Magic's extraction write (``sky130_fd_pr__res_xhigh_po_0p69 l=5``, or the kit's base name with ``w=`` and ``l=``) and stops on any other line that names the resistor.

The bench then takes the checked quiescent point of bench/quiescent.py on the wrapped netlist (Quiescent point), and its deck solves from its seeds. The shaper is an ideal CR-RC of 500 ns peaking behind a voltage-controlled buffer, its resistors being transconductances, so it adds no noise. ENC is the rms output of .noise from 100 Hz to 100 MHz divided by the shaper's peak for 1 fC, a current pulse of 10 ns into IN, from a transient with steps of at most 50 ns. slope_e_pf repeats both at Cdet 15 pF.

The figures below are from ``signoff run signoff/csa_pad.toml`` on the schematic, in a run of .ci/run on a clean clone after 4 pF went onto MO's gate (Stability), which moved ENC by at most 0.6 e-. Every corner meets the enc row (at most 900 e-), and the hot corners stay under the 700 e- of the plan. The slope misses its stretch row (at most 20 e-/pF) at the two hot corners.

.. csv-table::
   :header-rows: 1

   "Corner", "enc_e", "slope_e_pf"
   "tt", "554.5", "19.12"
   "ss_cold", "486.6", "12.60"
   "ss_hot", "664.4", "29.72"
   "ff_cold", "489.5", "12.46"
   "ff_hot", "665.5", "29.52"

.. figure:: csa_enc_cdet.svg

   ENC of the schematic at tt against Cdet, from the noise bench at Cdet 3 to 20 pF (``python3 study/enc_cdet.py``), beside the Gasplex paper's 580 e- plus 15 e-/pF (section 6).

The ENC rises from 444 e- at 3 pF to 752 e- at 20 pF, 18.1 e-/pF on average, against the paper's 625 to 880 e- (15 e-/pF) with its 1.5 um process, 10 mW a channel and its own input capacitance at 0 pF. Each run of the script gives two points, the ENC at its Cdet and, through slope_e_pf, at Cdet + 5 pF, so the runs at 3 to 15 pF cover 3 to 20 pF. A first version of the script ran the bench at 20 pF as well, and that run had not finished after 22 minutes when it was stopped, while the others took about 2.5 minutes; the cause was not found.

Without the wrapper the same deck at tt reads 1627.1 e- (a one-off run of the bench's deck on the unwrapped netlist, not committed), so the bodies add about 430 e- in quadrature. The .op of that run equals the wrapped one within 10 nV at IN, OUT and X, which tests/test_noise_bench.py also holds.

Shares
~~~~~~

The shares study, ``signoff sim study/csa.toml shares --schematic --at cdet=10p --at cload=1p`` at the five corners, runs the same bench with ngspice's noise summary and prints each instance's share of the ENC in electrons, csa_bias as one share with its own bodies, and the bodies of every other instance as a share of their own (``xsink_deg_body``). The lines of the plan's budget table sum the shares in quadrature.

.. csv-table::
   :header-rows: 1

   "Line of the budget", "Instances", "Plan, tt", "tt", "Plan, ff_hot", "ff_hot"
   "M1, channel and flicker", "xinput", "310", "308", "420", "416"
   "folding sink and output source with their degeneration bodies", "xsink, xsink_deg, xsource_p, xsource_deg", "230", "227", "320", "320"
   "nfet cascode and its gate leg", "xcascode_n, xcasn_diode, xcasn_res", "40", "36", "60", "53"
   "the two Ib/400 legs at IN", "xcompensation_n, xdivider_p", "380", "379", "380", "381"
   "nfet divider, MO's side", "xdivider_n", "70", "69", "65", "63"
   "the reference through the gate filters, with the filters' bodies", "csa_bias and the filters' strings and capacitors", "at most 150", "94", "at most 150", "113"
   "the other instances", "", "", "48", "", "50"
   "sum", "", "about 570", "554", "about 680", "665"

csa_bias's share with every part of the four gate filters, at each corner:

.. csv-table::
   :header-rows: 1

   "Corner", "csa_bias alone (e-)", "with the filters' parts (e-)"
   "tt", "77.5", "94.3"
   "ss_cold", "71.4", "80.7"
   "ss_hot", "85.1", "113.8"
   "ff_cold", "72.6", "81.6"
   "ff_hot", "85.3", "113.3"

The five largest shares, in electrons:

.. csv-table::
   :header-rows: 1

   "Corner", "First", "Second", "Third", "Fourth", "Fifth"
   "tt", "xcompensation_n 338", "xinput 308", "xdivider_p 171", "xsink_deg_body 147", "xsink 140"
   "ss_cold", "xcompensation_n 339", "xinput 245", "xdivider_p 150", "xsink_deg_body 103", "xsink 95"
   "ss_hot", "xinput 417", "xcompensation_n 319", "xsink 207", "xsink_deg_body 201", "xdivider_p 200"
   "ff_cold", "xcompensation_n 343", "xinput 244", "xdivider_p 151", "xsink_deg_body 104", "xsink 93"
   "ff_hot", "xinput 416", "xcompensation_n 322", "xsink 204", "xsink_deg_body 203", "xdivider_p 203"

Every line is within the plan at tt, and at ff_hot the two legs at IN are 1 e- over it. Their shot noise is the largest term after M1. The legs carry Ib/400 of the conveyor, 11.3 nA against the plan's 8.5 nA, and Ib Rs must stay at 150 mV or more (row ib_rs), so the legs' current comes down only with Rs up, which moves the decay, and it was left as it is. On copies of the schematic made by tests/test_noise_shares.py, the same share is 1516 e- at tt without the CASN filter and 297 e- with the sink's filter back at 12.5 kHz, against 94.3 e- at tt and 113.3 e- at ff_hot on the CSA itself (the CI run of this landing).

Sizing
~~~~~~

blocks/csa/sizing.tcl sizes M1 from Cdet (``tclsh blocks/csa/sizing.tcl pad 10e-12``). It applies Cin = Cdet/3 (Gasplex paper, section 3) with a gate capacitance of 1.677 fF per um of width, which asks for 1987 um, and rounds down to whole rows of ten leaves, 390 leaves of W 5 um, because M1's current is fixed, so more width adds Ct to the channel term without more gm. It writes the leaf count into blocks/csa/pad.tcl, which lib/instances.tcl reads. With Ct = Cdet + Cin + Cf + 0.5 pF of wiring it evaluates the paper's two series terms for M1 alone: 78.5 e- of flicker and 315.0 e- of channel noise, 324.6 e- in quadrature. Its kit figures come from one input leaf at M1's quiescent point (``signoff sim study/input_leaf.toml leaf --schematic --corner tt``): gm/Id 17.35 /V, the noise factor n = 0.794 from the white drain noise, and an effective Kf from the gate-referred flicker density at the shaper's band. Note that the kit's white drain noise there is 0.47 times 2qId, low for a device at gm/Id 17 /V, so silicon may be noisier than both the script and the bench.

tests/test_noise_sizing.py feeds the equation with M1's gm (1.395 mS), gate capacitance (3.273 pF) and noise factor (0.794) from the shares study at tt, with Ct = Cdet + Cgg + Cf on the schematic. It gives 313.0 e- (75.9 e- of flicker, 303.7 e- of channel noise) against M1's share of 308.1 e-, 1.6 % apart, against a tolerance of 25 %. A copy of the script with gm halved reads about 41 % high and fails.

Bench time
~~~~~~~~~~

Before the gate filters, one run of the noise bench took 56 s at tt on one core (``signoff sim signoff/csa_pad.toml noise --schematic --corner tt -j 1``), against the plan's 30 s. With the filters and the seeding power-up held to 1.5 ms, a run took 215 s on average and 241 s at most in ``signoff run signoff/csa_pad.toml --only spec``, on six jobs with two more runs beside them, and was not timed alone. ngspice's own account of the two decks (``rusage``, a one-off run on an idle machine) gives about 15 s for the seeding power-up with steps of at most 20 us, and 40 s for the noise deck: 5.5 s to read the netlist, 5 s for the seeded .op, and about 6 s for each .noise and 9 s for each transient, at Cdet and at Cdet + 5 pF. The bench runs at the five corners alone.

Charge response
---------------

The pulse, linearity and decay benches (bench/pulse.sp, bench/linearity.sp and bench/decay.sp) are ngspice decks that bench/quiescent.py runs as signoff commands. It takes the checked quiescent point (Quiescent point), inserts the kit, the cells and its seeds after the deck's title line, and runs the deck, whose every transient solves its DC point from those seeds. The decks read node voltages only, so they run unchanged on the extracted netlist.

The charge is a current of 10 ns into IN, between the half-points of 1 ns edges, 0.1 uA for 1 fC, through the bench's 10 pF detector with 1 pF on OUT. A positive charge is a current into IN and moves OUT down. The decks integrate with trapezoidal steps and the KLU solver. In one-off runs of the pulse deck at tt (not committed), gear with steps of at most 10 ns read the rise as 44.5 ns against 46.6 ns with trapezoidal steps of 10 ns and of 2 ns, and gear read inl_pos_pct as 0.27 % where trapezoidal steps give 0.03 %, because gear damps the fast edge.

Pulse
~~~~~

The pulse bench injects 1 fC and runs 2 us with steps of at most 10 ns. gain_mv_fc is the peak of the output step, of either sign, over the charge, and rise_ns the time from 10 % to 90 % of that peak. The step decays with the feedback resistor from the moment it forms, so overshoot_pct compares the output with an exponential through the step at 1 us and 2 us, extended back over the rise, and reports the largest excursion beyond it over the peak (zero when the output never exceeds it). The run is voided if the output has not peaked by 1 us.

The figures below are from ``signoff run signoff/csa_pad.toml`` in a run of .ci/run on a clean clone, on the schematic.

.. csv-table::
   :header-rows: 1

   "Corner", "gain_mv_fc", "rise_ns", "overshoot_pct"
   "tt", "1.0026", "46.3", "0.095"
   "ss_cold", "1.0036", "35.4", "0.080"
   "ss_hot", "1.0010", "59.0", "0.130"
   "ff_cold", "1.0033", "35.8", "0.077"
   "ff_hot", "1.0007", "59.2", "0.127"

Both loops are well damped at every corner (Stability). The rise is 35.4 to 59.2 ns against the row's 100 ns, and it follows temperature more than process. The plan's estimate was about 52 ns at tt and 77 ns at 125 C. The gain lies within 0.5 % under 1/Cf of mim_1p's schematic, 0.99458 pF from the MiM bench (doc/primitives.rst), so Ct/(A0 Cf) and the decay during the rise together stay under the 3 % of finding 1 of the design review. The output's peak comes well after its 90 % point, at 331 ns at tt, 261 to 271 ns at the cold corners and 441 to 451 ns at the hot ones (the pulse runs of ``python3 study/charge_plots.py``), because the step keeps creeping up after the fast rise until the decay takes over. Before the conveyor's compensation the peak came at 261 ns at tt.

.. figure:: csa_pulse.svg

   OUT for 1 fC at the five corners, from the pulse bench (``python3 study/charge_plots.py``).

Linearity
~~~~~~~~~

The linearity bench injects ten charges of 10 to 100 fC of each polarity, each in a transient of its own of 1 us with steps of at most 20 ns. The step of each run is the peak of OUT from its start, in the direction that the polarity sets, and a run whose output moves the other way or peaks after 0.8 us is voided. inl_pos_pct and inl_neg_pct are the largest deviation of the ten steps of a polarity from the best line through zero, over that line's value at 100 fC. x_excursion_mv is the largest move of X against REF from its start, in any of the twenty runs.

The figures below are from the same run.

.. csv-table::
   :header-rows: 1

   "Corner", "inl_pos_pct", "inl_neg_pct", "x_excursion_mv", "Gain of the positive line (mV/fC)", "Gain of the negative line (mV/fC)"
   "tt", "0.027", "0.016", "58.3", "1.0016", "1.0034"
   "ss_cold", "0.037", "0.015", "55.8", "1.0023", "1.0047"
   "ss_hot", "0.014", "0.011", "63.2", "1.0007", "1.0007"
   "ff_cold", "0.037", "0.016", "55.9", "1.0020", "1.0044"
   "ff_hot", "0.016", "0.017", "63.4", "1.0004", "1.0004"

Both INL figures stay far under the rows' 1 %, so MO carries the whole range at every corner, as finding 3 of the design review asked. X is not held within a few mV during the step, because the conveyor's loop is slower than the output. While the output forms, the follower carries it to B and X follows B for about 100 ns before the loop takes it back. At tt X then returns with one undershoot of 2.9 mV after -100 fC and none after +100 fC, and lies within 0.5 mV of its start by 0.45 us. The excursion grows in proportion to the charge, so the conveyor does not slew, and during the lag Rs carries less current, not more, so MO cannot cut off. ngspice's steps of 20 ns place each peak within about 0.004 % of full scale, by estimate.

.. figure:: csa_linearity.svg

   The twenty output steps at tt, the peak step against charge with the best line through zero, the deviation from that line, and X against REF (``python3 study/charge_plots.py``).

Decay
~~~~~

The decay bench injects 1 fC and runs two transients from the checked point. The first runs 3 us with steps of at most 100 ns around the charge step and takes the step, the peak of OUT of either sign, and the run is voided when the output has not peaked by 2 us. The second runs the whole 100 us again with steps of at most 250 ns, which the fit needs only after the peak. tau_us is minus the inverse slope of a least-squares line through the logarithm of the step between the times when it has fallen to 80 % and to 20 % of the first run's peak, on an even grid of 250 ns, and tau_tc_us is tau_us times k(T), because ngspice keeps every res_xhigh_po body at its 25 C value (Quiescent point). When 250 ns leaves fewer than 100 time points between those two times, as it does for a tau under about 18 us (divider_missized, for one), the second transient runs again with a limit of a 120th of that window. The run prints the count as fit_points and the limit taken as decay_limit_ns, and is voided when no run leaves 100 points.


The study bench decay_fine runs the same deck with a limit of 100 ns over the whole decay (``signoff sim study/csa.toml decay_fine --schematic --samples 0 --at cdet=10p --at cload=1p``). Its tau_us against the bench's, both on the schematic:

.. csv-table::
   :header-rows: 1

   "Corner", "100 ns (us)", "Bench (us)", "Difference (%)"
   "tt", "25.2259", "25.2153", "-0.042"
   "ss_cold", "24.7573", "24.7532", "-0.017"
   "ss_hot", "26.5654", "26.5715", "+0.023"
   "ff_cold", "24.5429", "24.5412", "-0.007"
   "ff_hot", "26.3820", "26.3823", "+0.001"

The bench's figures are those of ``signoff run signoff/csa_pad.toml`` in the run of .ci/run at commit 95ea9f4, and the 100 ns runs were made on the working tree of this step before its first commit, with the same deck. The two agree within 0.05 % at every corner, inside the 0.5 % asked of the coarser limit. The 100 ns deck took 162 s at tt with five runs side by side.

The figures below are from the same run.

.. csv-table::
   :header-rows: 1

   "Corner", "tau_us", "k(T)", "tau_tc_us"
   "tt", "25.21", "0.9951", "25.09"
   "ss_cold", "24.75", "1.1720", "29.01"
   "ss_hot", "26.57", "0.7800", "20.73"
   "ff_cold", "24.54", "1.1720", "28.76"
   "ff_hot", "26.38", "0.7800", "20.58"

The simulated tau moves by 8 % over the corners, shorter when cold, while the scaled one follows k(T) from 20.6 us at 125 C to 29.0 us at -40 C, inside the plan's 20 to 29 us and the rows' 10 to 40 us. It is 7 % under the plan's 27 us at tt, which took the chain's 1/400 without the channel-length shift of row P1 of the design review. tests/test_csa_copies.py compares tau_tc_us at ss_hot with a second simulation on copies of every res_xhigh_po cell with each segment's length scaled by k(125 C) = 0.78. In the run of .ci/run the copy gave 21.04 us against the bench's 20.73 us, 1.5 % apart, inside the test's 2 %, and a copy with the sign of the first coefficient turned gave 33.45 us, 61 % off, which the test requires to miss.

.. figure:: csa_decay_temperature.svg

   tau_us as simulated and tau_tc_us scaled by k(T) against temperature at the tt process (``python3 study/charge_plots.py``).

Stability
~~~~~~~~~

The study study/csa_loops.py gives the phase margin and unity-gain frequency of the main loop and of the conveyor's local loop (``signoff sim study/csa.toml loops --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``), and tests/test_csa_loops.py holds each margin to at least 45 degrees at the five corners. It copies the netlist with each loop broken at a gate, M1's on IN for the main loop and MO's on the pair's output for the conveyor, by a 1 GH inductor, and drives the opened gate with 1 V of AC through a 1 F capacitor. A replica of the opened instance, its gate on the driving node and its other pins on copies of the real pins' voltages, keeps the driving node loaded by the gate capacitance that the break removes. Without the replicas the main loop read 9.26 MHz where it reads 7.0 MHz at tt, and the conveyor loop had no crossing at all. The break elements are shorted during the power-up and opened by alter before each .ac, and the .op after each .ac matched the checked one.

The main loop's crossing at tt, 7.0 MHz, is 1.05 times the estimate gm1 (Cf/Ct) / Cout, with gm1 1.39 mS, Cf/Ct 0.069 and 2.3 pF at OUT.

The figures below are from tests/test_csa_loops.py in a run of .ci/run on a clean clone, with the compensation in place.

.. csv-table::
   :header-rows: 1

   "Corner", "Main loop, margin (degrees)", "Main loop, crossing (MHz)", "Conveyor, margin (degrees)", "Conveyor, crossing (MHz)"
   "tt", "85.5", "6.97", "64.5", "1.90"
   "ss_cold", "85.1", "9.22", "56.6", "2.74"
   "ss_hot", "84.6", "5.28", "71.9", "1.08"
   "ff_cold", "85.6", "9.22", "57.0", "2.83"
   "ff_hot", "85.1", "5.32", "72.5", "1.08"

The conveyor's loop first read 36.3 degrees at 4.63 MHz at ss_cold and 36.4 degrees at 4.80 MHz at ff_cold, and 45.2 degrees at tt. MO's gate, the common gate of the divider's 21 units, is the loop's first pole, and X, behind Rs and the follower, its second, which the cold corners bring close to the crossing. Two mim_2p arrays from MO's gate to VSS, 4 pF, lower the crossing to 2.7 MHz at ss_cold and give 56.6 degrees there and 64.5 degrees at tt (the same study on a copy of the schematic, before the arrays went into blocks/csa/csa.spice). A break at the pair's gate, with a replica pair, gave 44.2 degrees at tt and 36.2 degrees at ss_cold before the arrays, within 1 degree of the break at MO's gate.

Mismatch
~~~~~~~~

decay_mc holds the decay bench's tau_us to 10 to 40 us in each of 40 mismatch samples at tt, and baseline_mc, a stretch row, holds the sigma of the supply bench's baseline_v over the same samples to 6.66 mV.

In the run of .ci/run on a clean clone, decay_mc held in all 40 samples: tau_us from 24.15 to 26.17 us, 25.32 us on average with 0.51 us of sigma, and tau_tc_us 0.995 times that at 27 C. Samples 2, 16 and 17 ended their power-up with steps of 20 us outside the rails (sample 2 with F at 2.25 V and the sink's degenerated source at 7346 V, sample 16 with B at 136 V, sample 17 with the output source's at -6.4e7 V) and took the attempt at 5 us. The supply bench's baseline_v in the same 40 samples has 11.9 mV of sigma (Quiescent point), against the 6.66 mV of baseline_mc.

The baseline's spread is split into its terms by the study study/csa_baseline.sp (``signoff sim study/csa.toml baseline --schematic --corner tt --samples 40 --at cdet=10p --at cload=1p``, then ``python3 study/baseline_terms.py`` on its logs). In each sample it reads, at the quiescent point, the current ratios of the two divider chains and of the copy of Ib, the pair's offset (X against REF), the REF tap against 14 of its 24 segments and the follower's Vgs against the replica's, and carries each to OUT. The terms add up to each sample's baseline within 0.55 mV, 4.7 % of the baseline's sigma; the rest is Rs's own mismatch, which the study leaves in a fixed Rs. The figures are from the schematic with the conveyor's compensation.

.. csv-table::
   :header-rows: 1

   "Term", "Instances", "Mean (mV)", "Sigma (mV)", "Share of the variance (%)"
   "divider chain", "xdivider_n, xdivider_p", "-15.0", "3.54", "10.3"
   "compensation chain", "xcompensation_p, xcompensation_n", "16.7", "4.32", "18.3"
   "copy of Ib", "IB against IBCOPY in csa_bias (FEED, xsources, xsinks)", "0.9", "5.68", "36.0"
   "pair's offset", "xconveyor", "-0.4", "2.74", "2.8"
   "REF tap", "xref_divider", "-0.05", "1.67", "-2.1"
   "follower against replica", "xfollower, xreplica", "1.1", "4.25", "34.8"
   "root-sum-square of the terms", "", "", "9.58", ""
   "baseline_v, same run", "", "1053.3", "11.87", ""

The two chains' means, -15.0 and +16.7 mV, are their channel-length shifts of about 8 % (row P1 of the design review), which cancel to 1.7 mV. The sigma of the sum, 11.8 mV, is larger than the terms' root-sum-square because the follower term moves with the current in Rs (correlation 0.93): the follower carries that current, and its source rides on B against a grounded body, so its Vgs grows by about 1/gm + (gmbs/gm) Rs, 21 kOhm at tt by hand and 23 kOhm from the samples' slope. Each current-ratio error therefore reaches OUT about 1.5 times Ib Rs, where the plan's budget took Ib Rs, and the plan's budget left out the copy of Ib, which is the largest term. The follower's own mismatch gives 1.6 mV.

By estimate from the samples, with each mirror's sigma falling as the square root of its gate area, the row's 6.66 mV needs about 3.7 times the gate area of every current-ratio mirror (the four divider mirrors and the IB, FEED and IBCOPY legs of csa_bias), or 1.6 times with Ib Rs at the ib_rs floor of 150 mV and the follower's body on its own source in an isolated p-well. Removing the error of the copy of Ib alone leaves 7.8 mV. The row stays on signoff/pending with its figure.

Faults
~~~~~~

Three planted faults in signoff/csa_pad.toml must each make a row fail, and ``signoff run signoff/csa_pad.toml`` applies each patch of tests/faults/ to a copy of the project and runs that row alone on the copy. All three were caught in the run of .ci/run on a clean clone of b87aa14, with the figures below.

.. csv-table::
   :header-rows: 1

   "Fault", "Patch", "Must fail", "Figures on the copy"
   "feedback_doubled", "Cf built of mim_2p, eight MiM units, in blocks/csa/csa.spice", "spec:gain/schematic", "gain_mv_fc 0.5015 to 0.5023 over the five corners, against at least 0.9"
   "divider_missized", "mirror_n_20to1 built 5:1 in lib/instances.tcl, rebuilt by ``make``", "spec:decay/schematic", "tau_us 6.24 to 6.66 us over the five corners, against at least 10 us"
   "startup_filter_removed", "csa_bias without the 2 pF on its start-up comparator's output, in blocks/csa/bias.spice", "spec:bias_startup/schematic", "startup_error_pct 0.026 to 211.7 % over the five corners, above 1 % at four, against at most 1 %"

mirror_n_20to1 is both MO's divider and the last stage of the compensation leg, so divider_missized leaves the quiescent currents at IN matched and only the signal current four times too large. Once csa is laid out, the same entries judge the layout items gain and decay.

Rows
----

The rows of csa stand in signoff/csa_pad.toml: the locked idd, enc, noise_slope, baseline_mc, gain, rise, inl_pos, inl_neg, decay and decay_mc, and the project's idd_tc, baseline, start-up, decay_tc and overshoot rows, which name their cell with ``cell = "csa"``. Until csa is laid out, ``signoff run signoff/csa_pad.toml`` judges each of them on the schematic as the item ROW/schematic, with the library cells as extracted, and the layout item ROW stands on signoff/pending.

.. csv-table::
   :header-rows: 1

   "Row", "Figure", "Limit", "Judged as"
   "idd", "idd_ua", "at most 150 uA at the five corners (locked)", "spec:idd/schematic"
   "idd_tc", "idd_tc_ua", "at most 150 uA at the five corners", "spec:idd_tc/schematic"
   "baseline", "baseline_v", "1.0 to 1.1 V at the five corners", "spec:baseline/schematic"
   "csa_startup", "idd_ramp_pct", "at most 1 at the five corners", "spec:csa_startup/schematic"
   "csa_startup_baseline", "baseline_ramp_mv", "at most 5 at the five corners", "spec:csa_startup_baseline/schematic"
   "csa_startup_mc", "idd_ramp_pct", "at most 1 in each of 40 samples", "spec:csa_startup_mc/schematic"
   "baseline_mc", "baseline_v", "sigma at most 6.66 mV over 40 samples (locked, stretch)", "spec:baseline_mc/schematic"
   "enc", "enc_e", "at most 900 e- at the five corners (locked)", "spec:enc/schematic"
   "noise_slope", "slope_e_pf", "at most 20 e-/pF at the five corners (locked, stretch)", "spec:noise_slope/schematic"
   "gain", "gain_mv_fc", "0.9 to 1.1 mV/fC at the five corners (locked)", "spec:gain/schematic"
   "rise", "rise_ns", "at most 100 ns at the five corners (locked)", "spec:rise/schematic"
   "overshoot", "overshoot_pct", "at most 10 % at the five corners", "spec:overshoot/schematic"
   "inl_pos", "inl_pos_pct", "at most 1 % at the five corners (locked)", "spec:inl_pos/schematic"
   "inl_neg", "inl_neg_pct", "at most 1 % at the five corners (locked)", "spec:inl_neg/schematic"
   "decay", "tau_us", "10 to 40 us at the five corners (locked)", "spec:decay/schematic"
   "decay_tc", "tau_tc_us", "10 to 40 us at the five corners", "spec:decay_tc/schematic"
   "decay_mc", "tau_us", "10 to 40 us in each of 40 samples (locked)", "spec:decay_mc/schematic"

Area
----

The LEF boxes of the instances add up to 104,885 um2 before placement, routing and rings (``python3 study/area.py`` at 6673a3f): csa's own 80,858 um2 and csa_bias's 24,027 um2, of which 2,894 um2 are the MiM array on the start-up comparator. The four gate filters take 31,868 um2 of it, 18,235 um2 in their thirteen res_3m strings and 13,633 um2 in their five MOS capacitors, against 8,131 um2 for the two filters of 3 MOhm before the noise budget was closed. The four divider mirrors take 23,396 um2, the MiM arrays of csa_bias and Cf 17,366 um2 and M1 6,736 um2. The stretch row area asks for 50,000 um2, so it can be met only with the MiM arrays on met3 and met4 over other devices, the divider units drawn from W 4 L 4 leaves and denser filter strings and capacitors; otherwise it is printed as unmet.

Power-up at other ramp times
----------------------------

The runs below were made before the gate filters and the gear integration of the supply bench (Quiescent point), and were not repeated with them. The supply bench ramps the supply in 10 us, and its quiescent point ends a ramp of 0.5 ms. The ramp study study/csa_ramps.sp powers the CSA up three times in one run, in 10 us, 0.2 ms and 0.5 ms, each held to 1.5 ms, and prints the end state of each (``signoff sim study/csa.toml ramps --samples 8 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``, 8 samples at each corner, outside CI). In 32 of the 40 runs all three ramps end at the normal point. In six runs one ramp ends elsewhere, and in every such end state B, the follower's source and the end of Rs, lies outside the rails, by 0.6 V to 187 V. No source of the circuit reaches such a voltage, so the res_xhigh_po body of Rs has run away in the model. A one-off run of tt sample 3 with the 0.2 ms ramp, which wrote every node (not committed), had Rs's inner nodes near -67 V.

.. csv-table::
   :header-rows: 1

   "Run", "Ramp", "idd (uA)", "OUT (V)", "B (V)", "The other two ramps"
   "tt, sample 3", "0.2 ms", "404.3", "0.061", "-0.81", "normal"
   "ss_cold, sample 4", "0.2 ms", "-7352", "0.000", "46.3", "normal"
   "ss_cold, sample 5", "0.2 ms", "197.6", "0.061", "-0.59", "normal"
   "ss_hot, sample 1", "10 us", "106.5", "1.800", "138.6", "normal"
   "ff_cold, sample 3", "0.5 ms", "213.2", "0.064", "-0.59", "normal"
   "ff_cold, sample 4", "0.5 ms", "131.3", "1.800", "187.1", "normal"

Two more runs end badly. ss_cold sample 6 had not finished its 10 us ramp when signoff stopped it after 30 minutes, and ff_hot sample 7 ended its 10 us ramp with IN at 0.333 V and OUT at 0.992 V, against 1.17 V and 1.071 V after its other two ramps, with B inside the rails, either still settling or held elsewhere. The sign-off runs mismatch samples at tt alone, where the 10 us ramp ended normally in all 40 samples before the 2 pF on csa_bias's start-up comparator changed the draws, and misses in sample 16 since (Quiescent point). Whether silicon locks in these states, or only the body model of Rs leaves its range, is not settled by these runs. The row stands in the design review (row C13).

Bench time
----------

The times below are those of each run in ``signoff run signoff/csa_pad.toml`` during the run of .ci/run on a clean clone of b87aa14, eight runs side by side, from the start of each run's folder to the end of its log, beside the run at 5774d56. The budgets are the plan's for a run on the extracted CSA.

.. csv-table::
   :header-rows: 1

   "Bench", "Runs", "Mean (s)", "Greatest (s)", "Mean at 5774d56 (s)", "Budget (s)"
   "supply", "45", "102", "228", "137", "60"
   "decay", "45", "133", "230", "172", "45"
   "bias", "45", "59", "71", "4", "10"
   "noise", "5", "233", "316", "351", "120"
   "pulse", "5", "126", "199", "133", "30"
   "linearity", "5", "430", "524", "483", "90"

The spec group took 2179 s, the faults 670 s, and .ci/run 3625 s, just over its 60 minutes. The bias bench's runs grew fifteenfold with the steps of 20 ns that its start-up needs (doc/bias.rst, Bench time), and the fault startup_filter_removed adds five of them, but the runs on the whole CSA became cheaper. The bias runs hold about 270 MB against about 2.9 GB for a run on the CSA, and while they run fewer CSA runs share the memory bandwidth, which may be the reason; it was not measured apart. Every bench on the whole CSA still misses its budget. The heavy test modules now start longest first, and the rings and the primitives' run go beside them (README).
