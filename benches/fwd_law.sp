forward path gain law at 5 MHz over the control range
.include include/forward_fixture.sp
.param vctl_v=1.05
vsp src_p 0 dc 0.9 ac 0.5
vsn src_n 0 dc 0.9 ac -0.5

.control
save outp outn
foreach v 0.8 0.83125 0.8625 0.89375 0.925 0.95625 0.9875 1.01875 1.05 1.08125 1.1125 1.14375 1.175 1.20625 1.2375 1.26875 1.3
  alterparam vctl_v=$v
  reset
  ac lin 1 5e6 5e6
  let g = db(v(outp)-v(outn))
  echo law $v $&g
end
.endc
