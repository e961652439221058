* stand-in csa, least margin on the input device, the last CASP leaf of the bias generator just above it
.subckt csa IN OUT VDD VSS
* every source has 1 Meg beside it, so each node has a diagonal for its
* .nodeset under KLU; the sources still set every voltage

* nodes, near the CSA's own at tt
vin IN VSS dc 0.85
rin_klu IN VSS 1meg
vout OUT VSS dc 1.05
rout_klu OUT VSS 1meg
vf f VSS dc 0.64
rf_klu f VSS 1meg
vx x VSS dc 0.35
rx_klu x VSS 1meg
vref ref VSS dc 0.35
rref_klu ref VSS 1meg
vb b VSS dc 0.35
rb_klu b VSS 1meg
vp p VSS dc 1.45
rp_klu p VSS 1meg
vsink_s sink_s VSS dc 0.3
rsink_s_klu sink_s VSS 1meg
vsource_s source_s VSS dc 1.7
rsource_s_klu source_s VSS 1meg
vconveyor conveyor VSS dc 0.9
rconveyor_klu conveyor VSS 1meg
vconveyor_load conveyor_load VSS dc 0.5
rconveyor_load_klu conveyor_load VSS 1meg
vconveyor_out conveyor_out VSS dc 0.5
rconveyor_out_klu conveyor_out VSS 1meg
vdivided divided VSS dc 1.0
rdivided_klu divided VSS 1meg
vcompensation compensation VSS dc 0.4
rcompensation_klu compensation VSS 1meg
vsink sink VSS dc 1.0
rsink_klu sink VSS 1meg
vsource source VSS dc 0.8
rsource_klu source VSS 1meg
vibcopy ibcopy VSS dc 1.05
ribcopy_klu ibcopy VSS 1meg
vcasn casn VSS dc 1.2
rcasn_klu casn VSS 1meg
vcasp casp VSS dc 0.6
rcasp_klu casp VSS 1meg

* gates, each from its device's source
vinput_gate VDD input_gate dc 1.58
rinput_gate_klu VDD input_gate 1meg
vsink_gate sink_gate sink_s dc 0.6
rsink_gate_klu sink_gate sink_s 1meg
vcascode_n_gate cascode_n_gate f dc 0.7
rcascode_n_gate_klu cascode_n_gate f 1meg
vsource_p_gate source_s source_p_gate dc 0.57
rsource_p_gate_klu source_s source_p_gate 1meg
vcascode_p_gate p cascode_p_gate dc 0.73
rcascode_p_gate_klu p cascode_p_gate 1meg
vfollower_gate follower_gate b dc 0.7
rfollower_gate_klu follower_gate b 1meg
vreplica_gate replica_gate ref dc 0.75
rreplica_gate_klu replica_gate ref 1meg
vconveyor_a_gate conveyor conveyor_a_gate dc 0.6
rconveyor_a_gate_klu conveyor conveyor_a_gate 1meg
vconveyor_b_gate conveyor conveyor_b_gate dc 0.62
rconveyor_b_gate_klu conveyor conveyor_b_gate 1meg
vconveyor_load_gate conveyor_load_gate VSS dc 0.6
rconveyor_load_gate_klu conveyor_load_gate VSS 1meg
vdivider_mo_gate divider_mo_gate VSS dc 0.54
rdivider_mo_gate_klu divider_mo_gate VSS 1meg
vdivider_n_gate divider_n_gate VSS dc 0.55
rdivider_n_gate_klu divider_n_gate VSS 1meg
vdivider_p_gate VDD divider_p_gate dc 0.76
rdivider_p_gate_klu VDD divider_p_gate 1meg
vcompensation_p_gate VDD compensation_p_gate dc 0.9
rcompensation_p_gate_klu VDD compensation_p_gate 1meg
vcompensation_n_gate compensation_n_gate VSS dc 0.6
rcompensation_n_gate_klu compensation_n_gate VSS 1meg

xbias sink source b ref conveyor x ibcopy casn casp VDD VSS csa_bias
xinput f input_gate VDD VDD standin_leaf_p
xsink f sink_gate sink_s VSS standin_leaf_n
xcascode_n OUT cascode_n_gate f VSS standin_leaf_n
xsource_p p source_p_gate source_s VDD standin_leaf_lvt
xcascode_p OUT cascode_p_gate p VDD standin_leaf_lvt
xfollower VDD follower_gate b VSS standin_leaf_n
xreplica VDD replica_gate ref VSS standin_leaf_n
xconveyor conveyor_a_gate conveyor_b_gate conveyor_load conveyor_out conveyor VDD standin_pair
xconveyor_load conveyor_out conveyor_load_gate VSS standin_load
xdivider_n x divider_mo_gate divided divider_n_gate VSS standin_divider_n
xdivider_p IN divider_p_gate VDD standin_output_p
xcompensation_p compensation compensation_p_gate VDD standin_output_p
xcompensation_n IN compensation_n_gate VSS standin_output_n
.ends csa

* the probed leaves of the CSA's cells, under their built names
.subckt standin_leaf_p D G S B
XM1 D G S B standin_pfet
.ends standin_leaf_p
.subckt standin_leaf_n D G S B
XM1 D G S B standin_nfet
.ends standin_leaf_n
.subckt standin_leaf_lvt D G S B
XM1 D G S B standin_pfet_lvt
.ends standin_leaf_lvt
.subckt standin_pair GA GB DA DB S B
XM1 DA GA S B standin_pfet_lvt
XM2 DB GB S B standin_pfet_lvt
.ends standin_pair
.subckt standin_load OUT G S
XM3 OUT G S S standin_nfet
.ends standin_load
.subckt standin_divider_n MO MO_G OUT G S
XM2 MO MO_G S S standin_nfet
XM12 OUT G S S standin_nfet
.ends standin_divider_n
.subckt standin_output_p OUT G S
XM12 OUT G S S standin_pfet
.ends standin_output_p
.subckt standin_output_n OUT G S
XM12 OUT G S S standin_nfet
.ends standin_output_n

* stand-in csa_bias as for the bias generator's own study, its outputs held by the csa above
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
vtail amp_tail VSS dc 1.0
rtail_klu amp_tail VSS 1meg
xsources amp_tail SINK CASN CONVEYOR IB VDD standin_sources
xsinks FOLLOW REPLICA IBCOPY SOURCE CASP VSS standin_sinks
.ends csa_bias

.subckt standin_sources TAIL SINK CASN CONVEYOR IB S
vtail S gate_tail dc 1.0
rtail_klu S gate_tail 1meg
vsink S gate_sink dc 0.8
rsink_klu S gate_sink 1meg
vcasn S gate_casn dc 0.7
rcasn_klu S gate_casn 1meg
vconveyor S gate_conveyor dc 0.8
rconveyor_klu S gate_conveyor 1meg
vib S gate_ib dc 1.25
rib_klu S gate_ib 1meg
XM17 TAIL gate_tail S S standin_pfet
XM10 SINK gate_sink S S standin_pfet
XM24 SINK gate_sink S S standin_pfet
XM11 CASN gate_casn S S standin_pfet
XM23 CASN gate_casn S S standin_pfet
XM5 CONVEYOR gate_conveyor S S standin_pfet
XM15 CONVEYOR gate_conveyor S S standin_pfet
XM19 CONVEYOR gate_conveyor S S standin_pfet
XM29 CONVEYOR gate_conveyor S S standin_pfet
XM2 IB gate_ib S S standin_pfet
XM6 IB gate_ib S S standin_pfet
XM12 IB gate_ib S S standin_pfet
XM16 IB gate_ib S S standin_pfet
XM18 IB gate_ib S S standin_pfet
XM22 IB gate_ib S S standin_pfet
XM28 IB gate_ib S S standin_pfet
XM32 IB gate_ib S S standin_pfet
.ends standin_sources

.subckt standin_sinks FOLLOW REPLICA IBCOPY SOURCE CASP S
vfollow gate_follow S dc 0.7
rfollow_klu gate_follow S 1meg
vreplica gate_replica S dc 0.65
rreplica_klu gate_replica S 1meg
vibcopy gate_ibcopy S dc 0.75
ribcopy_klu gate_ibcopy S 1meg
vsource gate_source S dc 0.95
rsource_klu gate_source S 1meg
vcasp gate_casp S dc 0.85
rcasp_klu gate_casp S 1meg
vcasp_last gate_casp_last S dc 1.01
rcasp_last_klu gate_casp_last S 1meg
XM2 FOLLOW gate_follow S S standin_nfet
XM4 FOLLOW gate_follow S S standin_nfet
XM7 FOLLOW gate_follow S S standin_nfet
XM12 FOLLOW gate_follow S S standin_nfet
XM14 FOLLOW gate_follow S S standin_nfet
XM15 FOLLOW gate_follow S S standin_nfet
XM17 FOLLOW gate_follow S S standin_nfet
XM22 FOLLOW gate_follow S S standin_nfet
XM25 FOLLOW gate_follow S S standin_nfet
XM27 FOLLOW gate_follow S S standin_nfet
XM8 REPLICA gate_replica S S standin_nfet
XM21 REPLICA gate_replica S S standin_nfet
XM3 IBCOPY gate_ibcopy S S standin_nfet
XM5 IBCOPY gate_ibcopy S S standin_nfet
XM11 IBCOPY gate_ibcopy S S standin_nfet
XM13 IBCOPY gate_ibcopy S S standin_nfet
XM16 IBCOPY gate_ibcopy S S standin_nfet
XM18 IBCOPY gate_ibcopy S S standin_nfet
XM24 IBCOPY gate_ibcopy S S standin_nfet
XM26 IBCOPY gate_ibcopy S S standin_nfet
XM9 SOURCE gate_source S S standin_nfet
XM20 SOURCE gate_source S S standin_nfet
XM10 CASP gate_casp S S standin_nfet
XM19 CASP gate_casp_last S S standin_nfet
.ends standin_sinks

* ideal square-law devices, |Vto| 0.5 V, no body effect, measured at 27 C
.subckt standin_pfet D G S B
msky130_fd_pr__pfet_01v8 D G S B standin_p
.model standin_p pmos level=1 vto=-0.5 tnom=27
.ends standin_pfet
.subckt standin_pfet_lvt D G S B
msky130_fd_pr__pfet_01v8_lvt D G S B standin_p_lvt
.model standin_p_lvt pmos level=1 vto=-0.5 tnom=27
.ends standin_pfet_lvt
.subckt standin_nfet D G S B
msky130_fd_pr__nfet_01v8 D G S B standin_n
.model standin_n nmos level=1 vto=0.5 tnom=27
.ends standin_nfet
