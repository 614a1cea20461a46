forward path gain law at 5 MHz over the tracking control range, vcref - W to vcref + W
.include include/forward_fixture.sp
.param vctl_v=1.05
vsp src_p 0 dc 0.9 ac 0.5
vsn src_n 0 dc 0.9 ac -0.5

.control
* half width W of the clamped range; the ends follow gain_ctrl's own reference at this corner
set half = 0.25
op
let reference = v(vcref)
set centre = $&reference
echo vcref $centre
echo half $half
save outp outn
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let point = $centre - $half + $k * $half / 8
  set at = $&point
  alterparam vctl_v = $at
  reset
  ac lin 1 5e6 5e6
  let g = db(v(outp)-v(outn))
  echo law $at $&g
end
.endc
