forward path gain law at 5 MHz over the control range, vcref - W to vcref + W
.include include/forward_fixture.sp
.param vctl_v=1.05
vsp src_p 0 dc 0.9 ac 0.5
vsn src_n 0 dc 0.9 ac -0.5

* Steering shares come from a copy of gain_ctrl on a bias of its own at the same vctl, because the
* core may be its extraction, whose devices cannot be probed.
xbias_copy vdd 0 ib_copy ib_copy_out ib_copy_det ib_copy_int bias_cgm
xoutin_copy ib_copy_out ib_copy_out 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xdetin_copy ib_copy_det ib_copy_det 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xintin_copy ib_copy_int ib_copy_int 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=4
xgc_copy vdd 0 vctl ib_copy ca1 cb1 cfix cref ca2 cb2 ca3 cb3 ca4 cb4 csh gain_ctrl

.control
save outp outn top bottom vcref
* control range from the clamp at this corner
op
let reference = v(vcref)
echo vcref $&reference
let clamp_top_v = v(top)
let clamp_bottom_v = v(bottom)
print clamp_top_v clamp_bottom_v
set top = "$&clamp_top_v"
set bottom = "$&clamp_bottom_v"
echo ends $bottom $top

* 17 points from end to end; the step is kept as a variable, since each ac run starts a new plot
let pitch = (clamp_top_v - clamp_bottom_v)/16
set pitch = "$&pitch"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  setplot const
  let point = $bottom + $k*$pitch
  set at = "$&point"
  alterparam vctl_v = $at
  reset
  ac lin 1 5e6 5e6
  let g = db(v(outp)-v(outn))
  echo law $at $&g

  * side a of each pair takes ia, the cell's tail; pair 1 feeds the input cell
  set shares = ""
  foreach pair 1 2 3 4
    let side_a = @m.xgc_copy.xm5_{$pair}.msky130_fd_pr__pfet_01v8_lvt[id]
    let side_b = @m.xgc_copy.xm6_{$pair}.msky130_fd_pr__pfet_01v8_lvt[id]
    let share = side_a / (side_a + side_b)
    set shares = ( $shares $&share )
  end
  echo share $at $shares
end
.endc
