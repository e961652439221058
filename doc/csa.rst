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
   "xsink_filter, xsink_cap", "res_3m, cap_n_filter", "gate filter of the sink, 3.0 MOhm and 140 nfet_long leaves as a MOS capacitor"
   "xcascode_n", "cascode_n", "nfet cascode from OUT to F, 16 nfet_short leaves"
   "xcasn_diode, xcasn_res", "diode_n_short, res_628k", "gate of the nfet cascode, one nfet_short diode over 40 segments, fed by CASN"
   "xsource_p, xsource_deg", "array_p64, res_8k", "output-branch source, 64 pfet_pair leaves under 7.85 kOhm"
   "xsource_diode, xsource_diode_deg", "diode_p4, res_125k", "the source's diode, four leaves under 16 times the degeneration, fed by SOURCE"
   "xsource_filter, xsource_cap", "res_3m, cap_p_filter", "gate filter of the source, 3.0 MOhm and 140 pfet_pair leaves to VDD"
   "xcascode_p", "array_p64", "pfet cascode from the source to OUT, 64 pfet_pair leaves"
   "xcasp_diode, xcasp_res", "diode_p4, res_345k", "gate of the pfet cascode, a four-leaf pfet_pair diode under 22 segments, fed by CASP"
   "xcf", "mim_1p", "Cf, bottom plate on OUT"
   "xfollower", "follower_long", "follower from OUT to B, 20 nfet_long leaves, biased by FOLLOW"
   "xrs", "res_50k", "Rs from B to X"
   "xref_divider, xreplica", "res_ref, replica_long", "REF: the replica follower, 4 nfet_long leaves, a fifth of the follower, on the 1.05 V tap, biased by REPLICA"
   "xconveyor, xconveyor_load", "pair_p_conveyor, mirror_n_load", "conveyor amplifier comparing X with REF, its tail fed by CONVEYOR"
   "xdivider_n, xdivider_p", "mirror_n_20to1, mirror_p_20to1", "MO, the 20-unit side of the nfet divider with its drain on X, then the pfet divider into IN"
   "xcompensation_p, xcompensation_n", "mirror_p_20to1, mirror_n_20to1", "compensation leg, Ib/400 out of IN, fed by IBCOPY"

The folding node F is set by the nfet cascode's gate, one nfet_short diode at 1 uA over 40 segments (0.64 V), at the same current density as the 16-leaf cascode at 16 uA, which puts F at 0.54 to 0.70 V over the corners. The pfet cascode's gate is set the same way from VDD through 22 segments, which puts the source's drain near 1.45 V. By estimate OUT can then swing from about 0.72 V to about 1.35 V. The pfet sources and cascodes use pfet_pair leaves (pfet_01v8_lvt) at a quarter of a microampere each, because a pfet_long leaf needs about 1.36 V of Vsg at 1 uA, and 16 pfet_pair leaves at 1 uA each left the source 29 mV from the triode region at tt and in it at the hot corners (the first run of the saturation deck).

The sink is mirrored from a one-leaf diode and the source from a four-leaf one, each with its degeneration scaled by the ratio, and their gates are fed through 3 MOhm and a MOS capacitor, corners of 12.5 and 15.6 kHz at tt. The noise bench is to set the corners.

Quiescent point
---------------

The supply bench bench/supply.sp holds IN only through the bench's 10 pF detector capacitor and loads OUT with 1 pF. ngspice's .op lands on false roots of the res_xhigh_po body model in this circuit: at tt the node between res_8k and the output source came out near -6e7 V with the supply current within 0.4 % of the true one, and at ff_cold X came out at -0.57 V with OUT at the rail. The bench therefore takes the quiescent point at the end of a slow power-up, the supply ramped over 0.5 ms and held to 1 ms, and voids a run whose supply, ports or feedback nodes lie outside the rails there. By 1 ms every run of the ramp study below that reached the normal point lies within 0.009 % of supply current and 0.042 mV of OUT of its value at 1.5 ms. The start-up figures compare the quiescent point with the end of a 10 us ramp held to 1.5 ms. idd_tc_ua is idd_ua divided by k(T), as in the bias bench, because every current of the CSA, the REF divider's included, is set by res_xhigh_po strings.

The figures below are from the supply bench in ``signoff run signoff/csa_pad.toml``, the library cells as extracted.

.. csv-table::
   :header-rows: 1

   "Corner", "idd_ua", "idd_tc_ua", "baseline_v", "IN (V)", "X (V)", "REF (V)", "F (V)", "idd_ramp_pct", "baseline_ramp_mv", "sat_margin_mv", "set by"
   "tt", "126.8", "127.4", "1.052", "0.936", "0.342", "0.342", "0.639", "0.021", "0.13", "113.7", "output source"
   "ss_cold", "138.8", "118.5", "1.038", "0.766", "0.287", "0.287", "0.695", "0.014", "0.20", "60.1", "CASN leg of csa_bias"
   "ss_hot", "106.9", "137.0", "1.061", "1.135", "0.376", "0.376", "0.539", "0.010", "0.06", "67.7", "output source"
   "ff_cold", "139.1", "118.7", "1.044", "0.799", "0.322", "0.323", "0.698", "0.083", "0.00", "105.0", "CASN leg of csa_bias"
   "ff_hot", "107.1", "137.4", "1.065", "1.172", "0.413", "0.414", "0.538", "0.001", "0.06", "58.7", "output source"

sat_margin_mv is the least Vds - Vdsat over M1, the folding sink and cascode, the output source and cascode, the follower and its replica, both sides of the conveyor pair, its load, MO and the divider and compensation outputs, and the outputs and tail of csa_bias, one probed leaf per instance, at the same quiescent point on the schematic (``signoff sim study/csa.toml sat --schematic``). At ss_hot the folding sink is within 0.09 mV of the output source.

The 40 samples at tt of the same run give:

.. csv-table::
   :header-rows: 1

   "Figure", "Mean", "Sigma", "Least", "Greatest"
   "idd_ua", "126.1", "3.87", "118.3", "133.7"
   "idd_tc_ua", "126.7", "3.89", "118.9", "134.4"
   "baseline_v", "1.052", "0.0117", "1.023", "1.081"
   "idd_ramp_pct", "0.024", "0.020", "0.000", "0.075"
   "baseline_ramp_mv", "0.13", "0.06", "0.01", "0.29"
   "X (V)", "0.342", "0.0031", "0.336", "0.349"
   "REF (V)", "0.343", "0.0024", "0.337", "0.348"

The baseline's sigma of 11.7 mV misses the stretch row baseline_mc, which asks for at most 6.66 mV of sigma (20 mV at three sigma), and the run prints it as missed on the schematic. The divider chains' share of it and the other terms are the subject of the mismatch step.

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

M1's gate capacitance at this point is 3.27 pF (cgg of one leaf times 390), against the 3.3 pF of the rule Cin = Cdet/3 for 10 pF (Gasplex paper, section 3). The gate filters' MOS capacitors give 4.24 pF on the sink's gate and 3.38 pF on the source's, corners of 12.5 and 15.6 kHz with 3.0 MOhm.

Noise
-----

ENC is measured by the noise bench, bench/noise.py, a command that signoff runs once for each corner with Cdet 10 pF and Cload 1 pF. It copies the netlist that it is given and wraps every res_xhigh_po unit in it, because the kit writes the body as a resistance that depends on its own voltage and ngspice turns that into a noiseless behavioural source. Only the two heads, about 190 ohm together, would keep their noise. The wrapper adds a resistor of the body's value, from the kit's rbody0 with its current-crowding term below 0.69 um, from a private node to ground, and a transconductance driven by that node across the unit. Its gain is one over the unit's whole resistance, heads included, so the current is the Norton form of the body's noise behind its heads and a short unit reads 4kTR as well as a long one. The private node carries no current, so the wrapper moves no node at DC. It accepts the unit in the forms that the schematic views and Magic's extraction write (``sky130_fd_pr__res_xhigh_po_0p69 l=5``, or the kit's base name with ``w=`` and ``l=``) and stops on any other line that names the resistor.

The bench then powers the CSA up over 0.5 ms, held to 1 ms, and seeds the .op with every node voltage at the end of that run as a .nodeset, because the .op alone lands on the false roots listed under Quiescent point. The run is voided when IN, OUT or X of the .op lies more than 2 mV from the power-up, or when a port or a feedback node ends outside the rails. The shaper is an ideal CR-RC of 500 ns peaking behind a voltage-controlled buffer, its resistors being transconductances, so it adds no noise. ENC is the rms output of .noise from 100 Hz to 100 MHz divided by the shaper's peak for 1 fC, a current pulse of 10 ns into IN, from a transient with steps of at most 50 ns. slope_e_pf repeats both at Cdet 15 pF.

The figures below are from ``signoff run signoff/csa_pad.toml`` on the schematic. The CASN gate is not filtered yet, so every corner misses the enc row (at most 900 e-) and the slope misses its stretch row (at most 20 e-/pF). Both stay on signoff/pending until the noise budget is closed.

.. csv-table::
   :header-rows: 1

   "Corner", "enc_e", "slope_e_pf"
   "tt", "1682.5", "60.63"
   "ss_cold", "1268.0", "39.51"
   "ss_hot", "2170.9", "98.80"
   "ff_cold", "1467.2", "45.90"
   "ff_hot", "2181.9", "97.53"

Without the wrapper the same deck at tt reads 1627.1 e- (a one-off run of the bench's deck on the unwrapped netlist, not committed), so the bodies add about 430 e- in quadrature. The .op of that run equals the wrapped one within 10 nV at IN, OUT and X, which tests/test_noise_bench.py also holds.

Shares
~~~~~~

The shares study, ``signoff sim study/csa.toml shares --schematic --at cdet=10p --at cload=1p`` at the five corners, runs the same bench with ngspice's noise summary and prints each instance's share of the ENC in electrons, csa_bias as one share with its own bodies, and the bodies of every other instance as a share of their own (``xsink_deg_body``). The lines of the plan's budget table sum the shares in quadrature.

.. csv-table::
   :header-rows: 1

   "Line of the budget", "Instances", "Plan, tt", "tt", "Plan, ff_hot", "ff_hot"
   "M1, channel and flicker", "xinput", "310", "308", "420", "416"
   "folding sink and output source with their degeneration bodies", "xsink, xsink_deg, xsource_p, xsource_deg", "230", "232", "320", "327"
   "nfet cascode and its gate leg", "xcascode_n, xcasn_diode, xcasn_res", "40", "271", "60", "438"
   "the two Ib/400 legs at IN", "xcompensation_n, xdivider_p", "380", "379", "380", "381"
   "nfet divider, MO's side", "xdivider_n", "70", "69", "65", "63"
   "the reference through the gate filters, with the filters' bodies", "csa_bias, xsink_filter, xsource_filter", "at most 150", "1566", "at most 150", "2032"
   "the other instances", "", "", "82", "", "111"
   "sum", "", "about 570", "1683", "about 680", "2182"

The five largest shares, in electrons:

.. csv-table::
   :header-rows: 1

   "Corner", "First", "Second", "Third", "Fourth", "Fifth"
   "tt", "csa_bias 1561", "xcompensation_n 338", "xinput 308", "xcasn_res_body 226", "xdivider_p 171"
   "ss_cold", "csa_bias 1154", "xcompensation_n 339", "xinput 245", "xcasn_res_body 152", "xdivider_p 150"
   "ss_hot", "csa_bias 2015", "xinput 414", "xcasn_res_body 365", "xcompensation_n 316", "xcasn_diode 228"
   "ff_cold", "csa_bias 1365", "xcompensation_n 343", "xinput 244", "xcasn_res_body 176", "xdivider_p 151"
   "ff_hot", "csa_bias 2025", "xinput 416", "xcasn_res_body 367", "xcompensation_n 322", "xcasn_diode 228"

csa_bias reaches IN through the unfiltered CASN gate, as the fourth review found, and the CASN leg's own 0.7 MOhm body and diode, 271 e- at tt against the plan's 40 e-, reach it the same way. A filter between the leg and the gate takes both down. Every other line is within a few electrons of the plan.

Sizing
~~~~~~

blocks/csa/sizing.tcl sizes M1 from Cdet (``tclsh blocks/csa/sizing.tcl pad 10e-12``). It applies Cin = Cdet/3 (Gasplex paper, section 3) with a gate capacitance of 1.677 fF per um of width, which asks for 1987 um, and rounds down to whole rows of ten leaves, 390 leaves of W 5 um, because M1's current is fixed, so more width adds Ct to the channel term without more gm. It writes the leaf count into blocks/csa/pad.tcl, which lib/instances.tcl reads. With Ct = Cdet + Cin + Cf + 0.5 pF of wiring it evaluates the paper's two series terms for M1 alone: 78.5 e- of flicker and 315.0 e- of channel noise, 324.6 e- in quadrature. Its kit figures come from one input leaf at M1's quiescent point (``signoff sim study/input_leaf.toml leaf --schematic --corner tt``): gm/Id 17.35 /V, the noise factor n = 0.794 from the white drain noise, and an effective Kf from the gate-referred flicker density at the shaper's band. Note that the kit's white drain noise there is 0.47 times 2qId, low for a device at gm/Id 17 /V, so silicon may be noisier than both the script and the bench.

tests/test_noise_sizing.py feeds the equation with M1's gm (1.395 mS), gate capacitance (3.273 pF) and noise factor (0.794) from the shares study at tt, with Ct = Cdet + Cgg + Cf on the schematic. It gives 313.0 e- (75.9 e- of flicker, 303.7 e- of channel noise) against M1's share of 308.1 e-, 1.6 % apart, against a tolerance of 25 %. A copy of the script with gm halved reads about 41 % high and fails.

Bench time
~~~~~~~~~~

One run of the noise bench takes 56 s at tt on one core (``signoff sim signoff/csa_pad.toml noise --schematic --corner tt -j 1``), against the plan's 30 s. ngspice's own account of the two decks (``rusage``, a one-off run on an idle machine) gives about 15 s for the seeding power-up with steps of at most 20 us, and 40 s for the noise deck: 5.5 s to read the netlist, 5 s for the seeded .op, and about 6 s for each .noise and 9 s for each transient, at Cdet and at Cdet + 5 pF. The bench runs at the five corners alone, so it adds about one minute to the sign-off on six jobs.

Rows
----

The rows of csa stand in signoff/csa_pad.toml: the locked idd, enc, noise_slope and baseline_mc, and the project's idd_tc, baseline and start-up rows, which name their cell with ``cell = "csa"``. Until csa is laid out, ``signoff run signoff/csa_pad.toml`` judges each of them on the schematic as the item ROW/schematic, with the library cells as extracted, and the layout item ROW stands on signoff/pending.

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

Power-up at other ramp times
----------------------------

The supply bench ramps the supply in 10 us, and its quiescent point ends a ramp of 0.5 ms. The ramp study study/csa_ramps.sp powers the CSA up three times in one run, in 10 us, 0.2 ms and 0.5 ms, each held to 1.5 ms, and prints the end state of each (``signoff sim study/csa.toml ramps --samples 8 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``, 8 samples at each corner, outside CI). In 32 of the 40 runs all three ramps end at the normal point. In six runs one ramp ends elsewhere, and in every such end state B, the follower's source and the end of Rs, lies outside the rails, by 0.6 V to 187 V. No source of the circuit reaches such a voltage, so the res_xhigh_po body of Rs has run away in the model. A one-off run of tt sample 3 with the 0.2 ms ramp, which wrote every node (not committed), had Rs's inner nodes near -67 V.

.. csv-table::
   :header-rows: 1

   "Run", "Ramp", "idd (uA)", "OUT (V)", "B (V)", "The other two ramps"
   "tt, sample 3", "0.2 ms", "404.3", "0.061", "-0.81", "normal"
   "ss_cold, sample 4", "0.2 ms", "-7352", "0.000", "46.3", "normal"
   "ss_cold, sample 5", "0.2 ms", "197.6", "0.061", "-0.59", "normal"
   "ss_hot, sample 1", "10 us", "106.5", "1.800", "138.6", "normal"
   "ff_cold, sample 3", "0.5 ms", "213.2", "0.064", "-0.59", "normal"
   "ff_cold, sample 4", "0.5 ms", "131.3", "1.800", "187.1", "normal"

Two more runs end badly. ss_cold sample 6 had not finished its 10 us ramp when signoff stopped it after 30 minutes, and ff_hot sample 7 ended its 10 us ramp with IN at 0.333 V and OUT at 0.992 V, against 1.17 V and 1.071 V after its other two ramps, with B inside the rails, either still settling or held elsewhere. The sign-off runs mismatch samples at tt alone, where the 10 us ramp ends normally in all 40 samples, so csa_startup_mc passes. Whether silicon locks in these states, or only the body model of Rs leaves its range, is not settled by these runs. The row stands in the design review (row C13).

Bench time
----------

One run of the supply bench takes 50.1 s at tt on one core (``signoff sim signoff/csa_pad.toml supply --corner tt --samples 0 -j 1``), 55.6 s with the quiescent power-up held to 1.5 ms as before, both measured side by side on an idle machine. ngspice's own account of the same deck (``rusage all``) gives 7.4 s to read and expand the netlist with the kit's models, 14.6 s for the quiescent power-up (217 time points) and 19.5 s for the 10 us ramp held to 1.5 ms (326 points). Each time point costs about 65 ms, about three Newton iterations over 1,900 MOSFETs and 314 behavioural resistor bodies.

The plan's 10 s a run is out of reach with two power-ups. The quiescent point cannot come from an .op, whose false roots are listed above, and a ramp shorter than 0.5 ms leaves more samples in another state (ramp study). The 10 us ramp keeps its 1.5 ms hold (row T5), and a coarser step limit did not pay: with at most 20 us and 50 us a step the 10 us ramp took 100 and 58 points but 22.4 and 19.9 s, against 21.2 s at 5 us, because each point needed more iterations and ngspice bypassed fewer device evaluations (one-off runs of the deck with ``rusage``, not committed).

The CSA configuration runs the bench at the five corners and in 40 samples, 45 runs, about 6.5 minutes on six jobs. Once csa is laid out the same 45 runs repeat on the extracted netlist. Magic's extraction with "c" parasitics adds wiring capacitance and no devices, so a run is estimated at 55 to 65 s, and the two sets at about 15 minutes on six jobs, before the pulse, decay, noise and linearity benches and the faults.
