* integrator output clamp: both ends against vcref, their knees and their leakage

* supply, bias and references
xbias vdd 0 ib_gc ib_out ib_det ibias bias_cgm
xgcin ib_gc ib_gc 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xoutin ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdetin ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
vsup vdd 0 {vdd}
vref vref 0 0.4
vdet vdet 0 0.04

* vcref comes from gain_ctrl's divider, about 100 kOhm
vcsrc vcsrc 0 1.05
rcref vcsrc vcref 100k
cwcref vcref 0 20f

xint vdd 0 vdet vref vctl ibias vcref integrator
vheld vctl 0 1.05

.control
* each clamp output is ten copies of a unit
save i(vheld)
foreach unit a b c d e f g h i j
  save @m.xint.xmhn2{$unit}.msky130_fd_pr__nfet_01v8[id] @m.xint.xmlp2{$unit}.msky130_fd_pr__pfet_01v8[id]
end

* the extremes of vcref over the corners and crossings, and its typical value
* the slew current is kept in a variable, since each dc run starts a new plot
foreach ref 0.92 1.05 1.16
  alter vcsrc dc = $ref

  * top end: vdet far below vref, so the output sources its whole slew current
  alter vdet dc = 0.04
  alter vheld dc = $ref
  op
  let source = i(vheld)
  set slew = $&source
  let from = $ref + 0.19
  let to = $ref + 0.31
  dc vheld $&from $&to 0.001
  let clamp = 0 * i(vheld)
  foreach unit a b c d e f g h i j
    let clamp = clamp + abs(@m.xint.xmhn2{$unit}.msky130_fd_pr__nfet_01v8[id])
  end
  let first = 0.01 * $slew
  let most = 0.9 * $slew
  meas dc level when i(vheld)=0
  meas dc knee_start when clamp=$&first
  meas dc knee_end when clamp=$&most
  let inside = level - 0.04
  meas dc leak find clamp at=$&inside
  let high_mv = 1000 * (level - $ref)
  let high_leak_pct = 100 * leak / $slew
  let high_knee_mv = 1000 * (knee_end - knee_start)
  let high_slew_ua = 1e6 * $slew
  print high_mv high_leak_pct high_knee_mv high_slew_ua

  * bottom end: vdet far above vref, so the output sinks its whole slew current
  alter vdet dc = 0.76
  alter vheld dc = $ref
  op
  let sink = -i(vheld)
  set slew = $&sink
  let from = $ref - 0.31
  let to = $ref - 0.19
  dc vheld $&from $&to 0.001
  let clamp = 0 * i(vheld)
  foreach unit a b c d e f g h i j
    let clamp = clamp + abs(@m.xint.xmlp2{$unit}.msky130_fd_pr__pfet_01v8[id])
  end
  let first = 0.01 * $slew
  let most = 0.9 * $slew
  meas dc level when i(vheld)=0
  meas dc knee_start when clamp=$&first
  meas dc knee_end when clamp=$&most
  let inside = level + 0.04
  meas dc leak find clamp at=$&inside
  let low_mv = 1000 * ($ref - level)
  let low_leak_pct = 100 * leak / $slew
  let low_knee_mv = 1000 * (knee_start - knee_end)
  let low_slew_ua = 1e6 * $slew
  print low_mv low_leak_pct low_knee_mv low_slew_ua
end
.endc

.end
