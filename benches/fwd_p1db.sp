forward path input 1 dB compression at least gain
.include include/forward_fixture.sp
.param vctl_v=0.8
.param amp=0.01
vsp src_p 0 sin(0.9 {amp/2} 5e6)
vsn src_n 0 sin(0.9 {-amp/2} 5e6)

.control
* control range from the clamp at this corner
op
let clamp_top_v = v(top)
let clamp_bottom_v = v(bottom)
print clamp_top_v clamp_bottom_v
set top = "$&clamp_top_v"
set bottom = "$&clamp_bottom_v"
alterparam vctl_v=$bottom

save inp inn outp outn
set wr_singlescale
set wr_vecnames
* 10 mV for the small-signal gain, then steps through the 70 to 150 mV where the 1 dB point lies (75 to
* 100 mV over the corners); past 150 mV the post reports the largest step as a lower bound
foreach a 0.01 0.06 0.07 0.08 0.09 0.1 0.12 0.15
  alterparam amp=$a
  reset
  tran 1n 3u 0 2n
  wrdata p1db_{$a}.wrdata v(inp) v(inn) v(outp) v(outn)
end
.endc
