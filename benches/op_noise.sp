forward path input-referred noise at the 0.5 mV operating point
.include include/forward_fixture.sp
.param vctl_v=1.05

* differential drive from one source; the 50 Ohm source resistors are kept out of the noise
vdiff drive 0 dc 0 ac 1
ep src_p cm drive 0 0.5
en src_n cm drive 0 -0.5
vcm cm 0 0.9

.control
* vctl where the gain at 5 MHz is 200 mV over 0.5 mV, by bisection over vcref - W to vcref + W
op
let reference = v(vcref)
set centre = $&reference
let low_end = reference - 0.25
let high_end = reference + 0.25
set lower = $&low_end
set upper = $&high_end
save outp outn
repeat 12
  let middle = ($lower + $upper) / 2
  set at = $&middle
  alterparam vctl_v = $at
  reset
  ac lin 1 5e6 5e6
  if db(v(outp)-v(outn)) < 52.0412
    set lower = $at
  else
    set upper = $at
  end
end
let middle = ($lower + $upper) / 2
set at = $&middle
alterparam vctl_v = $at
reset
ac lin 1 5e6 5e6
let g = db(v(outp)-v(outn))
echo vcref $centre
echo operating 0p5mv $at $&g

noise v(outp,outn) vdiff lin 1 5e6 5e6
let noise_nv = inoise_spectrum*1e9
echo noise_nv $&noise_nv
.endc
