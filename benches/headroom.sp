operating points of the forward path at both control ends
.include include/forward_leaves.sp
.param vctl_v=1.3
vsp src_p 0 dc 0.9
vsn src_n 0 dc 0.9

.control
* control range from the clamp at this corner
op
let clamp_top_v = v(top)
let clamp_bottom_v = v(bottom)
print clamp_top_v clamp_bottom_v
set top = "$&clamp_top_v"
set bottom = "$&clamp_bottom_v"

foreach end $top $bottom
  alterparam vctl_v=$end
  reset
  op
  echo end $end
  print v(o1p) v(o2p) v(o3p) v(o4p) v(outp)
  foreach tail x1.xm2a x1.xm2b x2.xm2 x3.xm2 x4.xm2
    print @m.{$tail}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.{$tail}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  foreach cell x1 x2 x3 x4
    foreach device xm5a xm5b xm1a xm1b
      print @m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      print @m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.{$cell}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vth]
    end
    foreach device xm4a xm4b xm8a
      print @m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
      print @m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vth]
    end
  end
  foreach device xm3_1 xm4_1 xm3_2 xm4_2 xm3_3 xm4_3 xm3_4 xm4_4
    print @m.xgc.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xgc.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  foreach device xm1 xm2 xmt
    print @m.xout.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xout.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  print @m.xout.xms.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xout.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
.endc
