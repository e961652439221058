* operating point of every device of the CSA, one leaf of each

vsupply vdd 0 dc {vdd}

* detector and load, as in the supply bench
.param cdet = 10p
.param cload = 1p
cdet in 0 {cdet}
cload out 0 {cload}

xdut in out vdd 0 csa

.control
set num_threads=1

* the .op of the checked quiescent point, solved again from its seeds so
* that the device probes read it
op
let in_op = v(in)
let out_op = v(out)
let x_op = v(xdut.x)
print in_op out_op x_op

* Vgs and Vds from node voltages, Vsg and Vsd for the pfets, and the
* model's Vdsat, gm and drain current of one leaf. The run has no mismatch,
* so the leaves of an array that share drain, gate and source carry the
* same bias. A count is the number of such leaves in the built cell, for the
* bias generator's mirrors those on the one output.

* input device
let input_vgs_v = v(vdd) - v(in)
let input_vds_v = v(vdd) - v(xdut.f)
let input_vdsat_v = abs(@m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let input_gm_us = 1e6 * @m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8[gm]
let input_id_ua = 1e6 * abs(@m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8[id])
let input_leaves = 390
print input_vgs_v input_vds_v input_vdsat_v input_gm_us input_id_ua input_leaves

* folding sink
let sink_vgs_v = v(xdut.sink_gate) - v(xdut.sink_s)
let sink_vds_v = v(xdut.f) - v(xdut.sink_s)
let sink_vdsat_v = abs(@m.xdut.xsink.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sink_gm_us = 1e6 * @m.xdut.xsink.xm1.msky130_fd_pr__nfet_01v8[gm]
let sink_id_ua = 1e6 * abs(@m.xdut.xsink.xm1.msky130_fd_pr__nfet_01v8[id])
let sink_leaves = 96
print sink_vgs_v sink_vds_v sink_vdsat_v sink_gm_us sink_id_ua sink_leaves

* folding sink's diode
let sink_diode_vgs_v = v(xdut.sink) - v(xdut.sink_d)
let sink_diode_vds_v = v(xdut.sink) - v(xdut.sink_d)
let sink_diode_vdsat_v = abs(@m.xdut.xsink_diode.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sink_diode_gm_us = 1e6 * @m.xdut.xsink_diode.xm1.msky130_fd_pr__nfet_01v8[gm]
let sink_diode_id_ua = 1e6 * abs(@m.xdut.xsink_diode.xm1.msky130_fd_pr__nfet_01v8[id])
let sink_diode_leaves = 1
print sink_diode_vgs_v sink_diode_vds_v sink_diode_vdsat_v sink_diode_gm_us sink_diode_id_ua sink_diode_leaves

* nfet cascode
let cascode_n_vgs_v = v(xdut.casn_gate) - v(xdut.f)
let cascode_n_vds_v = v(out) - v(xdut.f)
let cascode_n_vdsat_v = abs(@m.xdut.xcascode_n.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let cascode_n_gm_us = 1e6 * @m.xdut.xcascode_n.xm1.msky130_fd_pr__nfet_01v8[gm]
let cascode_n_id_ua = 1e6 * abs(@m.xdut.xcascode_n.xm1.msky130_fd_pr__nfet_01v8[id])
let cascode_n_leaves = 16
print cascode_n_vgs_v cascode_n_vds_v cascode_n_vdsat_v cascode_n_gm_us cascode_n_id_ua cascode_n_leaves

* nfet cascode's diode
let casn_diode_vgs_v = v(xdut.casn) - v(xdut.casn_r)
let casn_diode_vds_v = v(xdut.casn) - v(xdut.casn_r)
let casn_diode_vdsat_v = abs(@m.xdut.xcasn_diode.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let casn_diode_gm_us = 1e6 * @m.xdut.xcasn_diode.xm1.msky130_fd_pr__nfet_01v8[gm]
let casn_diode_id_ua = 1e6 * abs(@m.xdut.xcasn_diode.xm1.msky130_fd_pr__nfet_01v8[id])
let casn_diode_leaves = 1
print casn_diode_vgs_v casn_diode_vds_v casn_diode_vdsat_v casn_diode_gm_us casn_diode_id_ua casn_diode_leaves

* output source
let source_p_vgs_v = v(xdut.source_s) - v(xdut.source_gate)
let source_p_vds_v = v(xdut.source_s) - v(xdut.p)
let source_p_vdsat_v = abs(@m.xdut.xsource_p.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_p_gm_us = 1e6 * @m.xdut.xsource_p.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let source_p_id_ua = 1e6 * abs(@m.xdut.xsource_p.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let source_p_leaves = 64
print source_p_vgs_v source_p_vds_v source_p_vdsat_v source_p_gm_us source_p_id_ua source_p_leaves

* output source's diode
let source_diode_vgs_v = v(xdut.source_d) - v(xdut.source)
let source_diode_vds_v = v(xdut.source_d) - v(xdut.source)
let source_diode_vdsat_v = abs(@m.xdut.xsource_diode.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_diode_gm_us = 1e6 * @m.xdut.xsource_diode.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let source_diode_id_ua = 1e6 * abs(@m.xdut.xsource_diode.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let source_diode_leaves = 4
print source_diode_vgs_v source_diode_vds_v source_diode_vdsat_v source_diode_gm_us source_diode_id_ua source_diode_leaves

* pfet cascode
let cascode_p_vgs_v = v(xdut.p) - v(xdut.casp_gate)
let cascode_p_vds_v = v(xdut.p) - v(out)
let cascode_p_vdsat_v = abs(@m.xdut.xcascode_p.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode_p_gm_us = 1e6 * @m.xdut.xcascode_p.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let cascode_p_id_ua = 1e6 * abs(@m.xdut.xcascode_p.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let cascode_p_leaves = 64
print cascode_p_vgs_v cascode_p_vds_v cascode_p_vdsat_v cascode_p_gm_us cascode_p_id_ua cascode_p_leaves

* pfet cascode's diode
let casp_diode_vgs_v = v(xdut.casp_r) - v(xdut.casp)
let casp_diode_vds_v = v(xdut.casp_r) - v(xdut.casp)
let casp_diode_vdsat_v = abs(@m.xdut.xcasp_diode.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let casp_diode_gm_us = 1e6 * @m.xdut.xcasp_diode.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let casp_diode_id_ua = 1e6 * abs(@m.xdut.xcasp_diode.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let casp_diode_leaves = 4
print casp_diode_vgs_v casp_diode_vds_v casp_diode_vdsat_v casp_diode_gm_us casp_diode_id_ua casp_diode_leaves

* follower
let follower_vgs_v = v(out) - v(xdut.b)
let follower_vds_v = v(vdd) - v(xdut.b)
let follower_vdsat_v = abs(@m.xdut.xfollower.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let follower_gm_us = 1e6 * @m.xdut.xfollower.xm1.msky130_fd_pr__nfet_01v8[gm]
let follower_id_ua = 1e6 * abs(@m.xdut.xfollower.xm1.msky130_fd_pr__nfet_01v8[id])
let follower_leaves = 20
print follower_vgs_v follower_vds_v follower_vdsat_v follower_gm_us follower_id_ua follower_leaves

* replica
let replica_vgs_v = v(xdut.ref_gate) - v(xdut.ref)
let replica_vds_v = v(vdd) - v(xdut.ref)
let replica_vdsat_v = abs(@m.xdut.xreplica.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let replica_gm_us = 1e6 * @m.xdut.xreplica.xm1.msky130_fd_pr__nfet_01v8[gm]
let replica_id_ua = 1e6 * abs(@m.xdut.xreplica.xm1.msky130_fd_pr__nfet_01v8[id])
let replica_leaves = 4
print replica_vgs_v replica_vds_v replica_vdsat_v replica_gm_us replica_id_ua replica_leaves

* conveyor pair, X side
let conveyor_a_vgs_v = v(xdut.conveyor) - v(xdut.x)
let conveyor_a_vds_v = v(xdut.conveyor) - v(xdut.conveyor_load)
let conveyor_a_vdsat_v = abs(@m.xdut.xconveyor.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let conveyor_a_gm_us = 1e6 * @m.xdut.xconveyor.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let conveyor_a_id_ua = 1e6 * abs(@m.xdut.xconveyor.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let conveyor_a_leaves = 48
print conveyor_a_vgs_v conveyor_a_vds_v conveyor_a_vdsat_v conveyor_a_gm_us conveyor_a_id_ua conveyor_a_leaves

* conveyor pair, REF side
let conveyor_b_vgs_v = v(xdut.conveyor) - v(xdut.ref)
let conveyor_b_vds_v = v(xdut.conveyor) - v(xdut.conveyor_out)
let conveyor_b_vdsat_v = abs(@m.xdut.xconveyor.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let conveyor_b_gm_us = 1e6 * @m.xdut.xconveyor.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
let conveyor_b_id_ua = 1e6 * abs(@m.xdut.xconveyor.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let conveyor_b_leaves = 48
print conveyor_b_vgs_v conveyor_b_vds_v conveyor_b_vdsat_v conveyor_b_gm_us conveyor_b_id_ua conveyor_b_leaves

* conveyor load, diode
let conveyor_diode_vgs_v = v(xdut.conveyor_load)
let conveyor_diode_vds_v = v(xdut.conveyor_load)
let conveyor_diode_vdsat_v = abs(@m.xdut.xconveyor_load.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let conveyor_diode_gm_us = 1e6 * @m.xdut.xconveyor_load.xm2.msky130_fd_pr__nfet_01v8[gm]
let conveyor_diode_id_ua = 1e6 * abs(@m.xdut.xconveyor_load.xm2.msky130_fd_pr__nfet_01v8[id])
let conveyor_diode_leaves = 8
print conveyor_diode_vgs_v conveyor_diode_vds_v conveyor_diode_vdsat_v conveyor_diode_gm_us conveyor_diode_id_ua conveyor_diode_leaves

* conveyor load, output
let conveyor_load_vgs_v = v(xdut.conveyor_load)
let conveyor_load_vds_v = v(xdut.conveyor_out)
let conveyor_load_vdsat_v = abs(@m.xdut.xconveyor_load.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let conveyor_load_gm_us = 1e6 * @m.xdut.xconveyor_load.xm3.msky130_fd_pr__nfet_01v8[gm]
let conveyor_load_id_ua = 1e6 * abs(@m.xdut.xconveyor_load.xm3.msky130_fd_pr__nfet_01v8[id])
let conveyor_load_leaves = 8
print conveyor_load_vgs_v conveyor_load_vds_v conveyor_load_vdsat_v conveyor_load_gm_us conveyor_load_id_ua conveyor_load_leaves

* nfet divider, MO on X
let divider_mo_vgs_v = v(xdut.conveyor_out)
let divider_mo_vds_v = v(xdut.x)
let divider_mo_vdsat_v = abs(@m.xdut.xdivider_n.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let divider_mo_gm_us = 1e6 * @m.xdut.xdivider_n.xm2.msky130_fd_pr__nfet_01v8[gm]
let divider_mo_id_ua = 1e6 * abs(@m.xdut.xdivider_n.xm2.msky130_fd_pr__nfet_01v8[id])
let divider_mo_leaves = 240
print divider_mo_vgs_v divider_mo_vds_v divider_mo_vdsat_v divider_mo_gm_us divider_mo_id_ua divider_mo_leaves

* nfet divider, output
let divider_n_vgs_v = v(xdut.conveyor_out)
let divider_n_vds_v = v(xdut.divided)
let divider_n_vdsat_v = abs(@m.xdut.xdivider_n.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let divider_n_gm_us = 1e6 * @m.xdut.xdivider_n.xm12.msky130_fd_pr__nfet_01v8[gm]
let divider_n_id_ua = 1e6 * abs(@m.xdut.xdivider_n.xm12.msky130_fd_pr__nfet_01v8[id])
let divider_n_leaves = 12
print divider_n_vgs_v divider_n_vds_v divider_n_vdsat_v divider_n_gm_us divider_n_id_ua divider_n_leaves

* pfet divider, diode
let divider_diode_vgs_v = v(vdd) - v(xdut.divided)
let divider_diode_vds_v = v(vdd) - v(xdut.divided)
let divider_diode_vdsat_v = abs(@m.xdut.xdivider_p.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let divider_diode_gm_us = 1e6 * @m.xdut.xdivider_p.xm2.msky130_fd_pr__pfet_01v8[gm]
let divider_diode_id_ua = 1e6 * abs(@m.xdut.xdivider_p.xm2.msky130_fd_pr__pfet_01v8[id])
let divider_diode_leaves = 240
print divider_diode_vgs_v divider_diode_vds_v divider_diode_vdsat_v divider_diode_gm_us divider_diode_id_ua divider_diode_leaves

* pfet divider, output into IN
let divider_p_vgs_v = v(vdd) - v(xdut.divided)
let divider_p_vds_v = v(vdd) - v(in)
let divider_p_vdsat_v = abs(@m.xdut.xdivider_p.xm12.msky130_fd_pr__pfet_01v8[vdsat])
let divider_p_gm_us = 1e6 * @m.xdut.xdivider_p.xm12.msky130_fd_pr__pfet_01v8[gm]
let divider_p_id_ua = 1e6 * abs(@m.xdut.xdivider_p.xm12.msky130_fd_pr__pfet_01v8[id])
let divider_p_leaves = 12
print divider_p_vgs_v divider_p_vds_v divider_p_vdsat_v divider_p_gm_us divider_p_id_ua divider_p_leaves

* compensation leg, pfet diode
let compensation_p_diode_vgs_v = v(vdd) - v(xdut.ibcopy)
let compensation_p_diode_vds_v = v(vdd) - v(xdut.ibcopy)
let compensation_p_diode_vdsat_v = abs(@m.xdut.xcompensation_p.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let compensation_p_diode_gm_us = 1e6 * @m.xdut.xcompensation_p.xm2.msky130_fd_pr__pfet_01v8[gm]
let compensation_p_diode_id_ua = 1e6 * abs(@m.xdut.xcompensation_p.xm2.msky130_fd_pr__pfet_01v8[id])
let compensation_p_diode_leaves = 240
print compensation_p_diode_vgs_v compensation_p_diode_vds_v compensation_p_diode_vdsat_v compensation_p_diode_gm_us compensation_p_diode_id_ua compensation_p_diode_leaves

* compensation leg, pfet output
let compensation_p_vgs_v = v(vdd) - v(xdut.ibcopy)
let compensation_p_vds_v = v(vdd) - v(xdut.compensation)
let compensation_p_vdsat_v = abs(@m.xdut.xcompensation_p.xm12.msky130_fd_pr__pfet_01v8[vdsat])
let compensation_p_gm_us = 1e6 * @m.xdut.xcompensation_p.xm12.msky130_fd_pr__pfet_01v8[gm]
let compensation_p_id_ua = 1e6 * abs(@m.xdut.xcompensation_p.xm12.msky130_fd_pr__pfet_01v8[id])
let compensation_p_leaves = 12
print compensation_p_vgs_v compensation_p_vds_v compensation_p_vdsat_v compensation_p_gm_us compensation_p_id_ua compensation_p_leaves

* compensation leg, nfet diode
let compensation_n_diode_vgs_v = v(xdut.compensation)
let compensation_n_diode_vds_v = v(xdut.compensation)
let compensation_n_diode_vdsat_v = abs(@m.xdut.xcompensation_n.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let compensation_n_diode_gm_us = 1e6 * @m.xdut.xcompensation_n.xm2.msky130_fd_pr__nfet_01v8[gm]
let compensation_n_diode_id_ua = 1e6 * abs(@m.xdut.xcompensation_n.xm2.msky130_fd_pr__nfet_01v8[id])
let compensation_n_diode_leaves = 240
print compensation_n_diode_vgs_v compensation_n_diode_vds_v compensation_n_diode_vdsat_v compensation_n_diode_gm_us compensation_n_diode_id_ua compensation_n_diode_leaves

* compensation leg, nfet output
let compensation_n_vgs_v = v(xdut.compensation)
let compensation_n_vds_v = v(in)
let compensation_n_vdsat_v = abs(@m.xdut.xcompensation_n.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let compensation_n_gm_us = 1e6 * @m.xdut.xcompensation_n.xm12.msky130_fd_pr__nfet_01v8[gm]
let compensation_n_id_ua = 1e6 * abs(@m.xdut.xcompensation_n.xm12.msky130_fd_pr__nfet_01v8[id])
let compensation_n_leaves = 12
print compensation_n_vgs_v compensation_n_vds_v compensation_n_vdsat_v compensation_n_gm_us compensation_n_id_ua compensation_n_leaves

* bias generator, amplifier tail
let bias_tail_vgs_v = v(vdd) - v(xdut.xbias.gate)
let bias_tail_vds_v = v(vdd) - v(xdut.xbias.amp_tail)
let bias_tail_vdsat_v = abs(@m.xdut.xbias.xsources.xm17.msky130_fd_pr__pfet_01v8[vdsat])
let bias_tail_gm_us = 1e6 * @m.xdut.xbias.xsources.xm17.msky130_fd_pr__pfet_01v8[gm]
let bias_tail_id_ua = 1e6 * abs(@m.xdut.xbias.xsources.xm17.msky130_fd_pr__pfet_01v8[id])
let bias_tail_leaves = 1
print bias_tail_vgs_v bias_tail_vds_v bias_tail_vdsat_v bias_tail_gm_us bias_tail_id_ua bias_tail_leaves

* bias generator, SINK
let bias_sink_vgs_v = v(vdd) - v(xdut.xbias.gate)
let bias_sink_vds_v = v(vdd) - v(xdut.sink)
let bias_sink_vdsat_v = abs(@m.xdut.xbias.xsources.xm10.msky130_fd_pr__pfet_01v8[vdsat])
let bias_sink_gm_us = 1e6 * @m.xdut.xbias.xsources.xm10.msky130_fd_pr__pfet_01v8[gm]
let bias_sink_id_ua = 1e6 * abs(@m.xdut.xbias.xsources.xm10.msky130_fd_pr__pfet_01v8[id])
let bias_sink_leaves = 2
print bias_sink_vgs_v bias_sink_vds_v bias_sink_vdsat_v bias_sink_gm_us bias_sink_id_ua bias_sink_leaves

* bias generator, CASN
let bias_casn_vgs_v = v(vdd) - v(xdut.xbias.gate)
let bias_casn_vds_v = v(vdd) - v(xdut.casn)
let bias_casn_vdsat_v = abs(@m.xdut.xbias.xsources.xm11.msky130_fd_pr__pfet_01v8[vdsat])
let bias_casn_gm_us = 1e6 * @m.xdut.xbias.xsources.xm11.msky130_fd_pr__pfet_01v8[gm]
let bias_casn_id_ua = 1e6 * abs(@m.xdut.xbias.xsources.xm11.msky130_fd_pr__pfet_01v8[id])
let bias_casn_leaves = 2
print bias_casn_vgs_v bias_casn_vds_v bias_casn_vdsat_v bias_casn_gm_us bias_casn_id_ua bias_casn_leaves

* bias generator, CONVEYOR
let bias_conveyor_vgs_v = v(vdd) - v(xdut.xbias.gate)
let bias_conveyor_vds_v = v(vdd) - v(xdut.conveyor)
let bias_conveyor_vdsat_v = abs(@m.xdut.xbias.xsources.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let bias_conveyor_gm_us = 1e6 * @m.xdut.xbias.xsources.xm5.msky130_fd_pr__pfet_01v8[gm]
let bias_conveyor_id_ua = 1e6 * abs(@m.xdut.xbias.xsources.xm5.msky130_fd_pr__pfet_01v8[id])
let bias_conveyor_leaves = 4
print bias_conveyor_vgs_v bias_conveyor_vds_v bias_conveyor_vdsat_v bias_conveyor_gm_us bias_conveyor_id_ua bias_conveyor_leaves

* bias generator, IB into X
let bias_ib_vgs_v = v(vdd) - v(xdut.xbias.gate)
let bias_ib_vds_v = v(vdd) - v(xdut.x)
let bias_ib_vdsat_v = abs(@m.xdut.xbias.xsources.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let bias_ib_gm_us = 1e6 * @m.xdut.xbias.xsources.xm2.msky130_fd_pr__pfet_01v8[gm]
let bias_ib_id_ua = 1e6 * abs(@m.xdut.xbias.xsources.xm2.msky130_fd_pr__pfet_01v8[id])
let bias_ib_leaves = 8
print bias_ib_vgs_v bias_ib_vds_v bias_ib_vdsat_v bias_ib_gm_us bias_ib_id_ua bias_ib_leaves

* bias generator, FOLLOW on B
let bias_follow_vgs_v = v(xdut.xbias.feed)
let bias_follow_vds_v = v(xdut.b)
let bias_follow_vdsat_v = abs(@m.xdut.xbias.xsinks.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let bias_follow_gm_us = 1e6 * @m.xdut.xbias.xsinks.xm2.msky130_fd_pr__nfet_01v8[gm]
let bias_follow_id_ua = 1e6 * abs(@m.xdut.xbias.xsinks.xm2.msky130_fd_pr__nfet_01v8[id])
let bias_follow_leaves = 10
print bias_follow_vgs_v bias_follow_vds_v bias_follow_vdsat_v bias_follow_gm_us bias_follow_id_ua bias_follow_leaves

* bias generator, REPLICA on REF
let bias_replica_vgs_v = v(xdut.xbias.feed)
let bias_replica_vds_v = v(xdut.ref)
let bias_replica_vdsat_v = abs(@m.xdut.xbias.xsinks.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let bias_replica_gm_us = 1e6 * @m.xdut.xbias.xsinks.xm8.msky130_fd_pr__nfet_01v8[gm]
let bias_replica_id_ua = 1e6 * abs(@m.xdut.xbias.xsinks.xm8.msky130_fd_pr__nfet_01v8[id])
let bias_replica_leaves = 2
print bias_replica_vgs_v bias_replica_vds_v bias_replica_vdsat_v bias_replica_gm_us bias_replica_id_ua bias_replica_leaves

* bias generator, IBCOPY
let bias_ibcopy_vgs_v = v(xdut.xbias.feed)
let bias_ibcopy_vds_v = v(xdut.ibcopy)
let bias_ibcopy_vdsat_v = abs(@m.xdut.xbias.xsinks.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let bias_ibcopy_gm_us = 1e6 * @m.xdut.xbias.xsinks.xm3.msky130_fd_pr__nfet_01v8[gm]
let bias_ibcopy_id_ua = 1e6 * abs(@m.xdut.xbias.xsinks.xm3.msky130_fd_pr__nfet_01v8[id])
let bias_ibcopy_leaves = 8
print bias_ibcopy_vgs_v bias_ibcopy_vds_v bias_ibcopy_vdsat_v bias_ibcopy_gm_us bias_ibcopy_id_ua bias_ibcopy_leaves

* bias generator, SOURCE
let bias_source_vgs_v = v(xdut.xbias.feed)
let bias_source_vds_v = v(xdut.source)
let bias_source_vdsat_v = abs(@m.xdut.xbias.xsinks.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let bias_source_gm_us = 1e6 * @m.xdut.xbias.xsinks.xm9.msky130_fd_pr__nfet_01v8[gm]
let bias_source_id_ua = 1e6 * abs(@m.xdut.xbias.xsinks.xm9.msky130_fd_pr__nfet_01v8[id])
let bias_source_leaves = 2
print bias_source_vgs_v bias_source_vds_v bias_source_vdsat_v bias_source_gm_us bias_source_id_ua bias_source_leaves

* bias generator, CASP
let bias_casp_vgs_v = v(xdut.xbias.feed)
let bias_casp_vds_v = v(xdut.casp)
let bias_casp_vdsat_v = abs(@m.xdut.xbias.xsinks.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let bias_casp_gm_us = 1e6 * @m.xdut.xbias.xsinks.xm10.msky130_fd_pr__nfet_01v8[gm]
let bias_casp_id_ua = 1e6 * abs(@m.xdut.xbias.xsinks.xm10.msky130_fd_pr__nfet_01v8[id])
let bias_casp_leaves = 2
print bias_casp_vgs_v bias_casp_vds_v bias_casp_vdsat_v bias_casp_gm_us bias_casp_id_ua bias_casp_leaves

* gate filter capacitors, 140 leaves each, as gate capacitance at the bias
let sink_cap_vgs_v = v(xdut.sink_gate)
let sink_cap_cgg_pf = 140e12 * (@m.xdut.xsink_cap1.xm1.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xsink_cap2.xm1.msky130_fd_pr__nfet_01v8[cgg])
let source_cap_vgs_v = v(vdd) - v(xdut.source_gate)
let source_cap_cgg_pf = 140e12 * @m.xdut.xsource_cap.xm1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let casn_cap_vgs_v = v(xdut.casn_gate)
let casn_cap_cgg_pf = 140e12 * @m.xdut.xcasn_cap.xm1.msky130_fd_pr__nfet_01v8[cgg]
let casp_cap_vgs_v = v(vdd) - v(xdut.casp_gate)
let casp_cap_cgg_pf = 140e12 * @m.xdut.xcasp_cap.xm1.msky130_fd_pr__pfet_01v8_lvt[cgg]
print sink_cap_vgs_v sink_cap_cgg_pf source_cap_vgs_v source_cap_cgg_pf
print casn_cap_vgs_v casn_cap_cgg_pf casp_cap_vgs_v casp_cap_cgg_pf

* gate capacitance of the input device at its operating point, the kit's
* cgg of one leaf times the 390 leaves
let input_cgg_pf = 390e12 * @m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8[cgg]
print input_cgg_pf
.endc
.end
