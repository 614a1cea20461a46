# the datasheet tests' lock corners, two of them
include = "signoff/agc.limits.toml"

[[bench]]
name = "fwd_ac"
deck = "benches/fwd_ac.sp"

[[bench]]
name = "fwd_law"
deck = "benches/fwd_law.sp"
post = "PYTHONPATH=python python3 -m howlevelagc.law"

[[bench]]
name = "fwd_p1db"
deck = "benches/fwd_p1db.sp"
post = "PYTHONPATH=python python3 -m howlevelagc.p1db"

[[bench]]
name = "loop"
command = "PYTHONPATH=python python3 -m howlevelagc.loop"

[[bench]]
name = "pwr"
deck = "benches/pwr.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[spec]]
name = "output_offset"
figure = "offset.out_offset_mv"
min = -50
max = 50
unit = "mV"
samples = 3
statistic = "3sigma"
about = "Output offset, mean plus and minus three sigma"

[[spec]]
name = "bias_startup"
figure = "bias.start_ua"
min = 12.5
unit = "uA"
at = {ramp_us = [1, 100]}
about = "Bias current after a supply ramp"
