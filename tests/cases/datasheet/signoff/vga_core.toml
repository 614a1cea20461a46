# the datasheet tests' drawn core
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "cm_step"
deck = "benches/cm_step.sp"
post = "PYTHONPATH=python python3 -m howlevelagc.cm_step"

[[spec]]
name = "cm_settle"
figure = "cm_step.settle_ns"
max = 2000
unit = "ns"
about = "Common-mode step, settling to 1 %"
