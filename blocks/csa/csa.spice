* csa, the charge-sensitive amplifier of the pad variant

.subckt csa IN OUT VDD VSS

xbias sink source B REF conveyor X ibcopy casn casp VDD VSS csa_bias

* input device
xinput F IN VDD VDD input_p

* folding sink, 96 leaves over res_3k, mirrored from one leaf over 95 times
* that resistance through the gate filter
xsink F sink_gate sink_s VSS sink_n
xsink_deg sink_s VSS VSS res_3k
xsink_diode sink sink sink_d VSS diode_n
xsink_diode_deg sink_d VSS VSS res_298k

* sink gate filter, 12 Mohm into two filter capacitors
xsink_filter1 sink sink_f1 VSS res_3m
xsink_filter2 sink_f1 sink_f2 VSS res_3m
xsink_filter3 sink_f2 sink_f3 VSS res_3m
xsink_filter4 sink_f3 sink_gate VSS res_3m
xsink_cap1 VSS sink_gate VSS VSS cap_n_filter
xsink_cap2 VSS sink_gate VSS VSS cap_n_filter

* nfet cascode, its gate one diode over 40 segments, which puts F near 0.64 V
xcascode_n OUT casn_gate F VSS cascode_n
xcasn_diode casn casn casn_r VSS diode_n_short
xcasn_res casn_r VSS VSS res_628k

* casn gate filter, 12 Mohm into one filter capacitor
xcasn_filter1 casn casn_f1 VSS res_3m
xcasn_filter2 casn_f1 casn_f2 VSS res_3m
xcasn_filter3 casn_f2 casn_f3 VSS res_3m
xcasn_filter4 casn_f3 casn_gate VSS res_3m
xcasn_cap VSS casn_gate VSS VSS cap_n_filter

* output source, 64 pfet leaves under res_8k, mirrored from four leaves
* under res_125k through the gate filter; a quarter of a microampere a leaf
* keeps Vdsat near 0.1 V
xsource_p P source_gate source_s VDD array_p64
xsource_deg VDD source_s VSS res_8k
xsource_diode source source source_d VDD diode_p4
xsource_diode_deg VDD source_d VSS res_125k

* source gate filter, 12 Mohm into one filter capacitor
xsource_filter1 source source_f1 VSS res_3m
xsource_filter2 source_f1 source_f2 VSS res_3m
xsource_filter3 source_f2 source_f3 VSS res_3m
xsource_filter4 source_f3 source_gate VSS res_3m
xsource_cap VDD source_gate VDD VDD cap_p_filter

* pfet cascode, its gate one diode under 22 segments, which puts P near 1.45 V
xcascode_p OUT casp_gate P VDD array_p64
xcasp_diode casp casp casp_r VDD diode_p4
xcasp_res VDD casp_r VSS res_345k

* casp gate filter, 3 Mohm into one filter capacitor
xcasp_filter casp casp_gate VSS res_3m
xcasp_cap VDD casp_gate VDD VDD cap_p_filter

* feedback capacitor, bottom plate on OUT
xcf IN OUT mim_1p

* follower into Rs, and its replica on the REF tap
xfollower VDD OUT B VSS follower_long
xrs B X VSS res_50k
xref_divider VDD VSS ref_gate VSS res_ref
xreplica VDD ref_gate REF VSS replica_long

* conveyor: the pair holds X at REF through MO, the 20-unit side of the
* nfet divider, whose current is divided again by 20 into IN
xconveyor X REF conveyor_load conveyor_out conveyor VDD pair_p_conveyor
xconveyor_load conveyor_load conveyor_out VSS VSS mirror_n_load
xdivider_n X conveyor_out divided VSS VSS mirror_n_20to1
xdivider_p divided IN VDD VDD mirror_p_20to1

* MO's gate is the conveyor loop's dominant pole, and X, behind Rs, its
* second one; 4 pF more on the gate hold the loop's phase margin above
* 45 degrees at the cold corners
xconveyor_comp1 conveyor_out VSS mim_2p
xconveyor_comp2 conveyor_out VSS mim_2p

* compensation leg, Ib/400 out of IN
xcompensation_p ibcopy compensation VDD VDD mirror_p_20to1
xcompensation_n compensation compensation IN VSS VSS mirror_n_20to1

.ends csa
