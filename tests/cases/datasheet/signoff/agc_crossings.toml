# the datasheet tests' crossings, with no tt corner
[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "fwd_ac"
deck = "benches/fwd_ac.sp"

[[spec]]
name = "gain_max"
figure = "fwd_ac.gain_max_db"
min = 55
unit = "dB"
about = "Forward-path gain at 5 MHz, most gain"
