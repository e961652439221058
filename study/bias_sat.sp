* saturation margin of the output devices of csa_bias and of the amplifier's tail

vsupply vdd 0 dc {vdd}

* consumers' voltages, as in the bias bench
vsink sink 0 dc 1.12
vsource source 0 dc 1.12
vfollow follow 0 dc 0.34
vreplica replica 0 dc 0.34
vconveyor conveyor 0 dc 0.9
vib ib 0 dc 0.34
vibcopy ibcopy 0 dc 0.87
vcasn casn 0 dc 1.39
vcasp casp 0 dc 0.85

xdut sink source follow replica conveyor ib ibcopy casn casp vdd 0 csa_bias

.control
* source stepping, as in the bias bench
option noopiter gminsteps=0
op

* Vds - Vdsat of every leaf, Vsd - |Vdsat| for the pfets, whose sources are
* on VDD. The kit's pfets report Vdsat as positive but a level 1 pmos as
* negative, so the pfets take abs(). On a tie the leaf probed first is named.
let least = 10

* amplifier tail, OUT4 of the sources
let margin_tail_mv = 1e4
foreach leaf xm17
  let margin = v(vdd) - v(xdut.amp_tail) - abs(@m.xdut.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_tail_mv = min(margin_tail_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsources.$leaf amp_tail"
  end
end

* SINK, OUT6 of the sources
let margin_sink_mv = 1e4
foreach leaf xm10 xm24
  let margin = v(vdd) - v(sink) - abs(@m.xdut.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_sink_mv = min(margin_sink_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsources.$leaf sink"
  end
end

* CASN, OUT7 of the sources
let margin_casn_mv = 1e4
foreach leaf xm11 xm23
  let margin = v(vdd) - v(casn) - abs(@m.xdut.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_casn_mv = min(margin_casn_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsources.$leaf casn"
  end
end

* CONVEYOR, OUT8 of the sources
let margin_conveyor_mv = 1e4
foreach leaf xm5 xm15 xm19 xm29
  let margin = v(vdd) - v(conveyor) - abs(@m.xdut.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_conveyor_mv = min(margin_conveyor_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsources.$leaf conveyor"
  end
end

* IB, OUT9 of the sources
let margin_ib_mv = 1e4
foreach leaf xm2 xm6 xm12 xm16 xm18 xm22 xm28 xm32
  let margin = v(vdd) - v(ib) - abs(@m.xdut.xsources.{$leaf}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_ib_mv = min(margin_ib_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsources.$leaf ib"
  end
end

* FOLLOW, OUT1 of the sinks
let margin_follow_mv = 1e4
foreach leaf xm2 xm4 xm7 xm12 xm14 xm15 xm17 xm22 xm25 xm27
  let margin = v(follow) - @m.xdut.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_follow_mv = min(margin_follow_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsinks.$leaf follow"
  end
end

* REPLICA, OUT2 of the sinks
let margin_replica_mv = 1e4
foreach leaf xm8 xm21
  let margin = v(replica) - @m.xdut.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_replica_mv = min(margin_replica_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsinks.$leaf replica"
  end
end

* IBCOPY, OUT3 of the sinks
let margin_ibcopy_mv = 1e4
foreach leaf xm3 xm5 xm11 xm13 xm16 xm18 xm24 xm26
  let margin = v(ibcopy) - @m.xdut.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_ibcopy_mv = min(margin_ibcopy_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsinks.$leaf ibcopy"
  end
end

* SOURCE, OUT4 of the sinks
let margin_source_mv = 1e4
foreach leaf xm9 xm20
  let margin = v(source) - @m.xdut.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_source_mv = min(margin_source_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsinks.$leaf source"
  end
end

* CASP, OUT5 of the sinks
let margin_casp_mv = 1e4
foreach leaf xm10 xm19
  let margin = v(casp) - @m.xdut.xsinks.{$leaf}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_casp_mv = min(margin_casp_mv, 1e3 * margin)
  if margin < least
    let least = margin
    set least_at = "xsinks.$leaf casp"
  end
end

print margin_tail_mv margin_sink_mv margin_casn_mv margin_conveyor_mv margin_ib_mv
print margin_follow_mv margin_replica_mv margin_ibcopy_mv margin_source_mv margin_casp_mv
let sat_margin_mv = 1e3 * least
print sat_margin_mv
echo least margin at $least_at
.endc
.end
