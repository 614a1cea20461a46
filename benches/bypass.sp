input cell bypass MSH against its degeneration RS along the law over vcref - W to vcref + W
.include include/forward_leaves.sp
.param vctl_v=1.05
vsp src_p 0 dc 0.9 ac 0.5
vsn src_n 0 dc 0.9 ac -0.5

* copy of vga_input's RS carrying 1 uA, for its value at the corner
xrsref rsref 0 0 sky130_fd_pr__res_high_po W=1.41 L=2.8 mult=1 m=1
irsref 0 rsref dc 1u

.control
set half = 0.25
op
let reference = v(vcref)
let rs = v(rsref)/1u
set centre = $&reference
echo vcref $centre
echo half $half
echo rs_ohm $&rs
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let point = $centre - $half + $k * $half / 8
  set at = $&point
  alterparam vctl_v = $at
  reset
  op
  let shunt = 1/@m.x1.xmsh.msky130_fd_pr__nfet_01v8_lvt[gds]
  set ohm = $&shunt
  ac lin 1 5e6 5e6
  let g = db(v(outp)-v(outn))
  echo bypass $at $&g $ohm
end
.endc
