forward path input-referred noise at maximum gain
.include include/forward_fixture.sp
.param vctl_v=1.3

* differential drive from one source; the 50 Ohm source resistors are kept out of the noise
vdiff drive 0 dc 0 ac 1
ep src_p cm drive 0 0.5
en src_n cm drive 0 -0.5
vcm cm 0 0.9
.control
* control range from the clamp at this corner
op
let clamp_top_v = v(top)
let clamp_bottom_v = v(bottom)
print clamp_top_v clamp_bottom_v
set top = "$&clamp_top_v"
set bottom = "$&clamp_bottom_v"
alterparam vctl_v=$top
reset

noise v(outp,outn) vdiff lin 1 5e6 5e6
setplot noise1
let noise_in_nv = inoise_spectrum*1e9
print noise_in_nv
.endc
