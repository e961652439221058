* saturation margin of every device of the CSA that must stay saturated

* the supply rises from zero; the control section sets the ramp
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* detector and load, as in the supply bench
.param cdet = 10p
.param cload = 1p
cdet in 0 {cdet}
cload out 0 {cload}

xdut in out vdd 0 csa

* the set supply, for the control section
.csparam vdd_set = 'vdd'

* gear integration and finer steps on a false root, as in the supply bench
.option method=gear klu

.control
* the quiescent point of the supply bench, the end of a supply ramped over
* 0.5 ms and held to 1.5 ms, because the .op can land on false roots of the
* res_xhigh_po body model. The device probes read what ngspice keeps from
* the last time point, which is the end of the attempt taken; at ss_cold,
* where the .op holds, Vdsat, gm, Id and Cgg came within 0.12 % of the .op's.
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 0.5m
let ramp[3] = vdd_set
alter @vsupply[pwl] = ramp
set settled = 0
foreach step 5u 2u 1u
  if $settled = 0
    tran $step 1.5m 0 $step
    let last = length(time) - 1
    set inside = 1
    foreach node out in xdut.x xdut.b xdut.ref xdut.f xdut.p xdut.sink_s xdut.source_s
      if v($node)[last] < -0.1
        echo "the slow power-up with steps of $step put $node below ground"
        set inside = 0
      end
      if v($node)[last] > vdd_set + 0.1
        echo "the slow power-up with steps of $step put $node above the supply"
        set inside = 0
      end
    end
    if i(vsupply)[last] > 0
      echo "the slow power-up with steps of $step drove current into the supply"
      set inside = 0
    end
    if $inside = 1
      set settled = 1
      set quiet_plot = $curplot
      set quiet_step = $step
    end
  end
end
if $settled = 0
  echo "no slow power-up ended inside the rails"
  let voided = no_such_vector
  set quiet_plot = $curplot
  set quiet_step = 0
end
setplot $quiet_plot
let last = length(time) - 1
let quiet_step_us = 1e6 * $quiet_step
print quiet_step_us

* a point at the wrong supply is no operating point, and the run is voided
if abs(v(vdd)[last] - vdd_set) > 1m
  echo "the slow power-up did not end at the set supply"
  let voided = no_such_vector
end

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
  let margin = v(vdd)[last] - v(xdut.f)[last] - abs(@m.xdut.xinput.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_input_mv = min(margin_input_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xinput.$leaf input"
  end
end

* folding sink
let margin_sink_mv = 1e4
foreach leaf xm1
  let margin = v(xdut.f)[last] - v(xdut.sink_s)[last] - @m.xdut.xsink.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_sink_mv = min(margin_sink_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsink.$leaf sink"
  end
end

* nfet cascode
let margin_cascode_n_mv = 1e4
foreach leaf xm1
  let margin = v(out)[last] - v(xdut.f)[last] - @m.xdut.xcascode_n.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_cascode_n_mv = min(margin_cascode_n_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xcascode_n.$leaf cascode_n"
  end
end

* output source
let margin_source_p_mv = 1e4
foreach leaf xm1
  let margin = v(xdut.source_s)[last] - v(xdut.p)[last] - abs(@m.xdut.xsource_p.{$leaf}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_source_p_mv = min(margin_source_p_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsource_p.$leaf source_p"
  end
end

* pfet cascode
let margin_cascode_p_mv = 1e4
foreach leaf xm1
  let margin = v(xdut.p)[last] - v(out)[last] - abs(@m.xdut.xcascode_p.{$leaf}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_cascode_p_mv = min(margin_cascode_p_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xcascode_p.$leaf cascode_p"
  end
end

* follower
let margin_follower_mv = 1e4
foreach leaf xm1
  let margin = v(vdd)[last] - v(xdut.b)[last] - @m.xdut.xfollower.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_follower_mv = min(margin_follower_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xfollower.$leaf follower"
  end
end

* replica
let margin_replica_mv = 1e4
foreach leaf xm1
  let margin = v(vdd)[last] - v(xdut.ref)[last] - @m.xdut.xreplica.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_replica_mv = min(margin_replica_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xreplica.$leaf replica"
  end
end

* conveyor pair, the X side into the load's diode
let margin_conveyor_a_mv = 1e4
foreach leaf xm1
  let margin = v(xdut.conveyor)[last] - v(xdut.conveyor_load)[last] - abs(@m.xdut.xconveyor.{$leaf}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_conveyor_a_mv = min(margin_conveyor_a_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xconveyor.$leaf conveyor_a"
  end
end

* conveyor pair, the REF side
let margin_conveyor_b_mv = 1e4
foreach leaf xm2
  let margin = v(xdut.conveyor)[last] - v(xdut.conveyor_out)[last] - abs(@m.xdut.xconveyor.{$leaf}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_conveyor_b_mv = min(margin_conveyor_b_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xconveyor.$leaf conveyor_b"
  end
end

* conveyor load, output
let margin_conveyor_load_mv = 1e4
foreach leaf xm3
  let margin = v(xdut.conveyor_out)[last] - @m.xdut.xconveyor_load.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_conveyor_load_mv = min(margin_conveyor_load_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xconveyor_load.$leaf conveyor_load"
  end
end

* nfet divider, MO on X
let margin_divider_mo_mv = 1e4
foreach leaf xm2
  let margin = v(xdut.x)[last] - @m.xdut.xdivider_n.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_divider_mo_mv = min(margin_divider_mo_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xdivider_n.$leaf divider_mo"
  end
end

* nfet divider, output
let margin_divider_n_mv = 1e4
foreach leaf xm12
  let margin = v(xdut.divided)[last] - @m.xdut.xdivider_n.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_divider_n_mv = min(margin_divider_n_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xdivider_n.$leaf divider_n"
  end
end

* pfet divider, output into IN
let margin_divider_p_mv = 1e4
foreach leaf xm12
  let margin = v(vdd)[last] - v(in)[last] - abs(@m.xdut.xdivider_p.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_divider_p_mv = min(margin_divider_p_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xdivider_p.$leaf divider_p"
  end
end

* compensation leg, pfet output
let margin_compensation_p_mv = 1e4
foreach leaf xm12
  let margin = v(vdd)[last] - v(xdut.compensation)[last] - abs(@m.xdut.xcompensation_p.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_compensation_p_mv = min(margin_compensation_p_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xcompensation_p.$leaf compensation_p"
  end
end

* compensation leg, nfet output out of IN
let margin_compensation_n_mv = 1e4
foreach leaf xm12
  let margin = v(in)[last] - @m.xdut.xcompensation_n.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_compensation_n_mv = min(margin_compensation_n_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xcompensation_n.$leaf compensation_n"
  end
end

* bias generator, amplifier tail
let margin_bias_tail_mv = 1e4
foreach leaf xm17
  let margin = v(vdd)[last] - v(xdut.xbias.amp_tail)[last] - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_tail_mv = min(margin_bias_tail_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_tail"
  end
end

* bias generator, SINK
let margin_bias_sink_mv = 1e4
foreach leaf xm10 xm24
  let margin = v(vdd)[last] - v(xdut.sink)[last] - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_sink_mv = min(margin_bias_sink_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_sink"
  end
end

* bias generator, CASN
let margin_bias_casn_mv = 1e4
foreach leaf xm11 xm23
  let margin = v(vdd)[last] - v(xdut.casn)[last] - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_casn_mv = min(margin_bias_casn_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_casn"
  end
end

* bias generator, CONVEYOR
let margin_bias_conveyor_mv = 1e4
foreach leaf xm5 xm15 xm19 xm29
  let margin = v(vdd)[last] - v(xdut.conveyor)[last] - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_conveyor_mv = min(margin_bias_conveyor_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_conveyor"
  end
end

* bias generator, IB into X
let margin_bias_ib_mv = 1e4
foreach leaf xm2 xm6 xm12 xm16 xm18 xm22 xm28 xm32
  let margin = v(vdd)[last] - v(xdut.x)[last] - abs(@m.xdut.xbias.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_bias_ib_mv = min(margin_bias_ib_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsources.$leaf bias_ib"
  end
end

* bias generator, FOLLOW on B
let margin_bias_follow_mv = 1e4
foreach leaf xm2 xm4 xm7 xm12 xm14 xm15 xm17 xm22 xm25 xm27
  let margin = v(xdut.b)[last] - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_bias_follow_mv = min(margin_bias_follow_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsinks.$leaf bias_follow"
  end
end

* bias generator, REPLICA on REF
let margin_bias_replica_mv = 1e4
foreach leaf xm8 xm21
  let margin = v(xdut.ref)[last] - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_bias_replica_mv = min(margin_bias_replica_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsinks.$leaf bias_replica"
  end
end

* bias generator, IBCOPY
let margin_bias_ibcopy_mv = 1e4
foreach leaf xm3 xm5 xm11 xm13 xm16 xm18 xm24 xm26
  let margin = v(xdut.ibcopy)[last] - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_bias_ibcopy_mv = min(margin_bias_ibcopy_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsinks.$leaf bias_ibcopy"
  end
end

* bias generator, SOURCE
let margin_bias_source_mv = 1e4
foreach leaf xm9 xm20
  let margin = v(xdut.source)[last] - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_bias_source_mv = min(margin_bias_source_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xbias.xsinks.$leaf bias_source"
  end
end

* bias generator, CASP
let margin_bias_casp_mv = 1e4
foreach leaf xm10 xm19
  let margin = v(xdut.casp)[last] - @m.xdut.xbias.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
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
echo least margin at $least_at
.endc
.end
