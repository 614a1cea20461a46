input cell bypass MSH against its degeneration RS at the 50 mV and 0.5 mV operating points
.include include/forward_leaves.sp
.param vctl_v=1.05
vsp src_p 0 dc 0.9 ac 0.5
vsn src_n 0 dc 0.9 ac -0.5

* copy of vga_input's RS carrying 1 uA, for its value at the corner
xrsref rsref 0 0 sky130_fd_pr__res_high_po W=1.41 L=2.8 mult=1 m=1
irsref 0 rsref dc 1u

.control
op
let rs = v(rsref)/1u
echo rs_ohm $&rs
let reference = v(vcref)
set centre = $&reference
echo vcref $centre
let low_end = reference - 0.25
let high_end = reference + 0.25
set low = $&low_end
set high = $&high_end

* vctl where the gain at 5 MHz holds 200 mV out, by bisection over vcref - W to vcref + W
foreach point 50mv 0p5mv
  if $point eq 50mv
    set target = 12.0412
  else
    set target = 52.0412
  end
  set lower = $low
  set upper = $high
  repeat 12
    let middle = ($lower + $upper) / 2
    set at = $&middle
    alterparam vctl_v = $at
    reset
    ac lin 1 5e6 5e6
    if db(v(outp)-v(outn)) < $target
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
  let shunt = 1/@m.x1.xmsh.msky130_fd_pr__nfet_01v8_lvt[gds]
  echo operating $point $at $&g $&shunt
end
.endc
