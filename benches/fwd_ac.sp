forward path gain and bandwidth at both control ends
.include include/forward_fixture.sp
.param vctl_v=1.3
vsp src_p 0 dc 0.9 ac 0.5
vsn src_n 0 dc 0.9 ac -0.5

.control
* control range from the clamp at this corner
op
let clamp_top_v = v(top)
let clamp_bottom_v = v(bottom)
print clamp_top_v clamp_bottom_v
set top = "$&clamp_top_v"
set bottom = "$&clamp_bottom_v"

save outp outn top bottom
set wr_singlescale
set wr_vecnames
alterparam vctl_v=$top
reset
ac dec 40 1e5 1e10
let gain = db(v(outp)-v(outn))
meas ac gain_max_db find gain at=5e6
let edge = gain_max_db-3
meas ac bw_hz when gain=edge fall=last
let bw_mhz = bw_hz/1e6
print bw_mhz
wrdata response_max.wrdata gain

alterparam vctl_v=$bottom
reset
ac dec 40 1e5 1e10
let gain = db(v(outp)-v(outn))
meas ac gain_min_db find gain at=5e6
wrdata response_min.wrdata gain
.endc
