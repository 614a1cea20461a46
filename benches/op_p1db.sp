forward path input 1 dB compression and third harmonic at the 50 mV operating point
.include include/forward_fixture.sp
.param vctl_v=1.05
.param amp=0.01
vsp src_p 0 sin(0.9 {amp/2} 5e6) ac 0.5
vsn src_n 0 sin(0.9 {-amp/2} 5e6) ac -0.5

.control
* vctl where the gain at 5 MHz is 200 mV over 50 mV, by bisection over vcref - W to vcref + W
op
let reference = v(vcref)
set centre = $&reference
let low_end = reference - 0.25
let high_end = reference + 0.25
set lower = $&low_end
set upper = $&high_end
save outp outn
repeat 12
  let middle = ($lower + $upper) / 2
  set at = $&middle
  alterparam vctl_v = $at
  reset
  ac lin 1 5e6 5e6
  if db(v(outp)-v(outn)) < 12.0412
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
echo vcref $centre
echo operating 50mv $at $&g

* amplitude staircase at that vctl; the 50 mV run gives the third harmonic too
save inp inn outp outn
set wr_singlescale
set wr_vecnames
* 10 mV for the small-signal gain, 50 mV for the harmonic, then up to 150 mV (the 1 dB point reads 72 to
* 88 mV over the corners; past 150 mV the post reports the largest step as a lower bound)
foreach a 0.01 0.05 0.06 0.07 0.08 0.09 0.1 0.12 0.15
  alterparam amp=$a
  reset
  tran 1n 3u 0 2n
  wrdata p1db_{$a}.wrdata v(inp) v(inn) v(outp) v(outn)
end
.endc
