* stand-in csa, least margin on the input device, the last CASP leaf of the bias generator just above it
.subckt csa IN OUT VDD VSS

* nodes, near the CSA's own at tt
vin IN VSS dc 0.85
vout OUT VSS dc 1.05
vf f VSS dc 0.64
vx x VSS dc 0.35
vref ref VSS dc 0.35
vb b VSS dc 0.35
vp p VSS dc 1.45
vsink_s sink_s VSS dc 0.3
vsource_s source_s VSS dc 1.7
vconveyor conveyor VSS dc 0.9
vconveyor_load conveyor_load VSS dc 0.5
vconveyor_out conveyor_out VSS dc 0.5
vdivided divided VSS dc 1.0
vcompensation compensation VSS dc 0.4
vsink sink VSS dc 1.0
vsource source VSS dc 0.8
vibcopy ibcopy VSS dc 1.05
vcasn casn VSS dc 1.2
vcasp casp VSS dc 0.6

* gates, each from its device's source
vinput_gate VDD input_gate dc 1.58
vsink_gate sink_gate sink_s dc 0.6
vcascode_n_gate cascode_n_gate f dc 0.7
vsource_p_gate source_s source_p_gate dc 0.57
vcascode_p_gate p cascode_p_gate dc 0.73
vfollower_gate follower_gate b dc 0.7
vreplica_gate replica_gate ref dc 0.75
vconveyor_a_gate conveyor conveyor_a_gate dc 0.6
vconveyor_b_gate conveyor conveyor_b_gate dc 0.62
vconveyor_load_gate conveyor_load_gate VSS dc 0.6
vdivider_mo_gate divider_mo_gate VSS dc 0.54
vdivider_n_gate divider_n_gate VSS dc 0.55
vdivider_p_gate VDD divider_p_gate dc 0.76
vcompensation_p_gate VDD compensation_p_gate dc 0.9
vcompensation_n_gate compensation_n_gate VSS dc 0.6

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
xsources amp_tail SINK CASN CONVEYOR IB VDD standin_sources
xsinks FOLLOW REPLICA IBCOPY SOURCE CASP VSS standin_sinks
.ends csa_bias

.subckt standin_sources TAIL SINK CASN CONVEYOR IB S
vtail S gate_tail dc 1.0
vsink S gate_sink dc 0.8
vcasn S gate_casn dc 0.7
vconveyor S gate_conveyor dc 0.8
vib S gate_ib dc 1.25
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
vreplica gate_replica S dc 0.65
vibcopy gate_ibcopy S dc 0.75
vsource gate_source S dc 0.95
vcasp gate_casp S dc 0.85
vcasp_last gate_casp_last S dc 1.01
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
