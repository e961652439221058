* stand-in csa_bias, least margin on the tail, the CASP leaves just above it
.subckt csa_bias SINK SOURCE FOLLOW REPLICA CONVEYOR IB IBCOPY CASN CASP VDD VSS
vtail amp_tail VSS dc 1.0
xsources amp_tail SINK CASN CONVEYOR IB VDD standin_sources
xsinks FOLLOW REPLICA IBCOPY SOURCE CASP VSS standin_sinks
.ends csa_bias

.subckt standin_sources TAIL SINK CASN CONVEYOR IB S
vtail S gate_tail dc 1.22
vsink S gate_sink dc 0.68
vcasn S gate_casn dc 0.51
vconveyor S gate_conveyor dc 0.8
vib S gate_ib dc 1.26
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
vfollow gate_follow S dc 0.69
vreplica gate_replica S dc 0.64
vibcopy gate_ibcopy S dc 0.57
vsource gate_source S dc 1.27
vcasp gate_casp S dc 1.265
vcasp_last gate_casp_last S dc 1.26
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
.subckt standin_nfet D G S B
msky130_fd_pr__nfet_01v8 D G S B standin_n
.model standin_n nmos level=1 vto=0.5 tnom=27
.ends standin_nfet
