output offset, gain and load currents at maximum gain, one mismatch sample
.include include/forward_leaves.sp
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
alterparam vctl_v=$top
reset

save outp outn
+ @m.x1.xm3a.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x2.xm3a.msky130_fd_pr__pfet_01v8_lvt[id] @m.x2.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x3.xm3a.msky130_fd_pr__pfet_01v8_lvt[id] @m.x3.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x4.xm3a.msky130_fd_pr__pfet_01v8_lvt[id] @m.x4.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
op
let out_offset_mv = 1e3*(v(outp)-v(outn))
print out_offset_mv

* smallest load current of the eight diode loads
let loads = vector(8)
let loads[0] = abs(@m.x1.xm3a.msky130_fd_pr__pfet_01v8_lvt[id])
let loads[1] = abs(@m.x1.xm3b.msky130_fd_pr__pfet_01v8_lvt[id])
let loads[2] = abs(@m.x2.xm3a.msky130_fd_pr__pfet_01v8_lvt[id])
let loads[3] = abs(@m.x2.xm3b.msky130_fd_pr__pfet_01v8_lvt[id])
let loads[4] = abs(@m.x3.xm3a.msky130_fd_pr__pfet_01v8_lvt[id])
let loads[5] = abs(@m.x3.xm3b.msky130_fd_pr__pfet_01v8_lvt[id])
let loads[6] = abs(@m.x4.xm3a.msky130_fd_pr__pfet_01v8_lvt[id])
let loads[7] = abs(@m.x4.xm3b.msky130_fd_pr__pfet_01v8_lvt[id])
let load_min_ua = 1e6*vecmin(loads)
print load_min_ua

ac lin 1 5e6 5e6
let gain_mm_db = db(v(outp)-v(outn))
print gain_mm_db
.endc
