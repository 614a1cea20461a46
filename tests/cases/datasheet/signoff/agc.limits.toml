# corners and the lock's rows of the datasheet tests' configuration
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "gain_max"
figure = "fwd_ac.gain_max_db"
min = 55
unit = "dB"
about = "Forward-path gain at 5 MHz, most gain"

[[spec]]
name = "bandwidth"
figure = "fwd_ac.bw_mhz"
min = 30
unit = "MHz"
about = "Forward-path -3 dB bandwidth"

[[spec]]
name = "bandwidth_stretch"
figure = "fwd_ac.bw_mhz"
min = 70
unit = "MHz"
stretch = true
about = "Forward-path -3 dB bandwidth (stretch)"

[[spec]]
name = "p1db"
figure = "fwd_p1db.p1db_in_mv"
min = 70
unit = "mV"
about = "Input 1 dB compression at least gain"

[[spec]]
name = "loop_low"
figure = "loop.out_lo_mv"
min = 158.9
max = 251.8
unit = "mV"
about = "Closed loop, 0.5 mV input"

[[spec]]
name = "settle_up"
figure = "model.settle_up_us"
min = 20
max = 100
unit = "us"
about = "Settling after a 20 dB step up, model"

[[spec]]
name = "power"
figure = "pwr.power_mw"
max = 8
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "Supply power at typical"
