supply power of the whole loop at both control ends
.include $ROOT/spice/forward.spice
.include $ROOT/spice/agc.spice
.param vctl_v=1.3

vsup vdd 0 {vdd}
xagc vdd 0 inp inn outp outn vref vctl agc
vref vref 0 0.4
rctl ctl vctl 10k
vctl ctl 0 {vctl_v}
rsrcp src_p inp 50
rsrcn src_n inn 50
vsp src_p 0 sin(0.9 2.5m 5e6)
vsn src_n 0 sin(0.9 -2.5m 5e6)
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* control range from the integrator's clamp, with gain_ctrl's vcref copied out of the loop
.include $ROOT/benches/include/clamp_probe.sp
vcopy vcref_copy 0 1.05
xends vcref_copy top bottom clamp_probe

.control
op
let copy = v(xagc.vcref)
set copy = "$&copy"
alter vcopy dc = $copy
* control range from the clamp at this corner
op
let clamp_top_v = v(top)
let clamp_bottom_v = v(bottom)
print clamp_top_v clamp_bottom_v
set top = "$&clamp_top_v"
set bottom = "$&clamp_bottom_v"
let pitch = (clamp_top_v - clamp_bottom_v)/10
set pitch = "$&pitch"

save vdd vsup#branch
alterparam vctl_v=$top
reset
tran 2n 3u 0 4n
let supply = -v(vdd)*vsup#branch
meas tran power_max avg supply from=2u to=3u
set first = "$&power_max"
alterparam vctl_v=$bottom
reset
tran 2n 3u 0 4n
let supply = -v(vdd)*vsup#branch
meas tran power_min avg supply from=2u to=3u
* the larger of the two
let power_mw = 1e3*({$first}+power_min+abs({$first}-power_min))/2
print power_mw

* supply power over the control range, a row per point in power_sweep.txt
echo vctl_v power_mw > power_sweep.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10
  setplot const
  let point = $bottom + $k*$pitch
  set v = "$&point"
  alterparam vctl_v=$v
  reset
  tran 2n 3u 0 4n
  let supply = -v(vdd)*vsup#branch
  meas tran sweep_power avg supply from=2u to=3u
  let sweep_mw = 1e3*sweep_power
  echo $v $&sweep_mw >> power_sweep.txt
end
.endc
