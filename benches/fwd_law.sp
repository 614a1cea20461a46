forward path gain law at 5 MHz over the control range
.include include/forward_fixture.sp
.param vctl_v=1.05
vsp src_p 0 dc 0.9 ac 0.5
vsn src_n 0 dc 0.9 ac -0.5

.control
save outp outn top bottom
* control range from the clamp at this corner
op
let clamp_top_v = v(top)
let clamp_bottom_v = v(bottom)
print clamp_top_v clamp_bottom_v
set top = "$&clamp_top_v"
set bottom = "$&clamp_bottom_v"

* 17 points from end to end; the step is kept as a variable, since each ac run starts a new plot
let pitch = (clamp_top_v - clamp_bottom_v)/16
set pitch = "$&pitch"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  setplot const
  let point = $bottom + $k*$pitch
  set v = "$&point"
  alterparam vctl_v=$v
  reset
  ac lin 1 5e6 5e6
  let g = db(v(outp)-v(outn))
  echo law $v $&g
end
.endc
