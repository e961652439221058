* saturation margin of every device of the CSA that must stay saturated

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

* Vds - Vdsat of a leaf, Vsd - |Vdsat| for the pfets. The kit's pfets report
* Vdsat as positive but a level 1 pmos as negative, so the pfets take abs().
* The run has no mismatch, so the parallel leaves of an array, which share
* drain, gate and source, have the same bias and one leaf stands for all.
* The degenerated arrays' sources are sink_s and source_s. On a tie the
* leaf probed first is named.
let least = 10

* input device
let margin_input_mv = 1e4
foreach leaf xm1
  let margin = v(vdd) - v(xdut.f) - abs(@m.xdut.xinput.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_input_mv = min(margin_input_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xinput.$leaf input"
  end
end

* folding sink
let margin_sink_mv = 1e4
foreach leaf xm1
  let margin = v(xdut.f) - v(xdut.sink_s) - @m.xdut.xsink.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_sink_mv = min(margin_sink_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsink.$leaf sink"
  end
end

* nfet cascode
let margin_cascode_n_mv = 1e4
foreach leaf xm1
  let margin = v(out) - v(xdut.f) - @m.xdut.xcascode_n.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_cascode_n_mv = min(margin_cascode_n_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xcascode_n.$leaf cascode_n"
  end
end

* output source
let margin_source_p_mv = 1e4
foreach leaf xm1
  let margin = v(xdut.source_s) - v(xdut.p) - abs(@m.xdut.xsource_p.{$leaf}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_source_p_mv = min(margin_source_p_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsource_p.$leaf source_p"
  end
end

* pfet cascode
let margin_cascode_p_mv = 1e4
foreach leaf xm1
  let margin = v(xdut.p) - v(out) - abs(@m.xdut.xcascode_p.{$leaf}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_cascode_p_mv = min(margin_cascode_p_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xcascode_p.$leaf cascode_p"
  end
end

* follower
let margin_follower_mv = 1e4
foreach leaf xm1
  let margin = v(vdd) - v(xdut.b) - @m.xdut.xfollower.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_follower_mv = min(margin_follower_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xfollower.$leaf follower"
  end
end

* replica
let margin_replica_mv = 1e4
foreach leaf xm1
  let margin = v(vdd) - v(xdut.ref) - @m.xdut.xreplica.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_replica_mv = min(margin_replica_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xreplica.$leaf replica"
  end
end

* conveyor pair, the X side into the load's diode
let margin_conveyor_a_mv = 1e4
foreach leaf xm1
  let margin = v(xdut.conveyor) - v(xdut.conveyor_load) - abs(@m.xdut.xconveyor.{$leaf}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_conveyor_a_mv = min(margin_conveyor_a_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xconveyor.$leaf conveyor_a"
  end
end

* conveyor pair, the REF side
let margin_conveyor_b_mv = 1e4
foreach leaf xm2
  let margin = v(xdut.conveyor) - v(xdut.conveyor_out) - abs(@m.xdut.xconveyor.{$leaf}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_conveyor_b_mv = min(margin_conveyor_b_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xconveyor.$leaf conveyor_b"
  end
end

* conveyor load, output
let margin_conveyor_load_mv = 1e4
foreach leaf xm3
  let margin = v(xdut.conveyor_out) - @m.xdut.xconveyor_load.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_conveyor_load_mv = min(margin_conveyor_load_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xconveyor_load.$leaf conveyor_load"
  end
end

* nfet divider, MO on X
let margin_divider_mo_mv = 1e4
foreach leaf xm2
  let margin = v(xdut.x) - @m.xdut.xdivider_n.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_divider_mo_mv = min(margin_divider_mo_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xdivider_n.$leaf divider_mo"
  end
end

* nfet divider, output
let margin_divider_n_mv = 1e4
foreach leaf xm12
  let margin = v(xdut.divided) - @m.xdut.xdivider_n.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_divider_n_mv = min(margin_divider_n_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xdivider_n.$leaf divider_n"
  end
end

* pfet divider, output into IN
let margin_divider_p_mv = 1e4
foreach leaf xm12
  let margin = v(vdd) - v(in) - abs(@m.xdut.xdivider_p.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_divider_p_mv = min(margin_divider_p_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xdivider_p.$leaf divider_p"
  end
end

* compensation leg, pfet output
let margin_compensation_p_mv = 1e4
foreach leaf xm12
  let margin = v(vdd) - v(xdut.compensation) - abs(@m.xdut.xcompensation_p.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_compensation_p_mv = min(margin_compensation_p_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xcompensation_p.$leaf compensation_p"
  end
end

* compensation leg, nfet output out of IN
let margin_compensation_n_mv = 1e4
foreach leaf xm12
  let margin = v(in) - @m.xdut.xcompensation_n.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_compensation_n_mv = min(margin_compensation_n_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xcompensation_n.$leaf compensation_n"
  end
end

* bias generator, amplifier tail
let margin_bias_tail_mv = 1e4
foreach leaf xm17
  let margin = v(vdd) - v(xdut.xbias.amp_tail) - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_tail_mv = min(margin_bias_tail_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_tail"
  end
end

* bias generator, SINK
let margin_bias_sink_mv = 1e4
foreach leaf xm10 xm24
  let margin = v(vdd) - v(xdut.sink) - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_sink_mv = min(margin_bias_sink_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_sink"
  end
end

* bias generator, CASN
let margin_bias_casn_mv = 1e4
foreach leaf xm11 xm23
  let margin = v(vdd) - v(xdut.casn) - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_casn_mv = min(margin_bias_casn_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_casn"
  end
end

* bias generator, CONVEYOR
let margin_bias_conveyor_mv = 1e4
foreach leaf xm5 xm15 xm19 xm29
  let margin = v(vdd) - v(xdut.conveyor) - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_conveyor_mv = min(margin_bias_conveyor_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_conveyor"
  end
end

* bias generator, IB into X
let margin_bias_ib_mv = 1e4
foreach leaf xm2 xm6 xm12 xm16 xm18 xm22 xm28 xm32
  let margin = v(vdd) - v(xdut.x) - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_ib_mv = min(margin_bias_ib_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_ib"
  end
end

* bias generator, FOLLOW on B
let margin_bias_follow_mv = 1e4
foreach leaf xm2 xm4 xm7 xm12 xm14 xm15 xm17 xm22 xm25 xm27
  let margin = v(xdut.b) - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_bias_follow_mv = min(margin_bias_follow_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsinks.$leaf bias_follow"
  end
end

* bias generator, REPLICA on REF
let margin_bias_replica_mv = 1e4
foreach leaf xm8 xm21
  let margin = v(xdut.ref) - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_bias_replica_mv = min(margin_bias_replica_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsinks.$leaf bias_replica"
  end
end

* bias generator, IBCOPY
let margin_bias_ibcopy_mv = 1e4
foreach leaf xm3 xm5 xm11 xm13 xm16 xm18 xm24 xm26
  let margin = v(xdut.ibcopy) - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_bias_ibcopy_mv = min(margin_bias_ibcopy_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsinks.$leaf bias_ibcopy"
  end
end

* bias generator, SOURCE
let margin_bias_source_mv = 1e4
foreach leaf xm9 xm20
  let margin = v(xdut.source) - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_bias_source_mv = min(margin_bias_source_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsinks.$leaf bias_source"
  end
end

* bias generator, CASP
let margin_bias_casp_mv = 1e4
foreach leaf xm10 xm19
  let margin = v(xdut.casp) - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_bias_casp_mv = min(margin_bias_casp_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsinks.$leaf bias_casp"
  end
end

print margin_input_mv margin_sink_mv margin_cascode_n_mv margin_source_p_mv margin_cascode_p_mv
print margin_follower_mv margin_replica_mv margin_conveyor_a_mv margin_conveyor_b_mv margin_conveyor_load_mv
print margin_divider_mo_mv margin_divider_n_mv margin_divider_p_mv margin_compensation_p_mv margin_compensation_n_mv
print margin_bias_tail_mv margin_bias_sink_mv margin_bias_casn_mv margin_bias_conveyor_mv margin_bias_ib_mv
print margin_bias_follow_mv margin_bias_replica_mv margin_bias_ibcopy_mv margin_bias_source_mv margin_bias_casp_mv
let sat_margin_mv = 1e3 * least
print sat_margin_mv
* the runner passes on a line that starts with 'bench:'
echo bench: least margin at $least_at
.endc
.end
