# Design record of the comparator for tests/test_comparator.py, as `tisko size` wrote it from tisko/sizing/vtc.toml

[conditions]
vdd = 1.8
vcm = 0.9
decision_ns = 2.0
decision_input_mv = 1.0
load_ff = 5.0
reset_ns = 2.5
margin = 1.25

# the offset budget in mV, of which the benches hold |mean| to mean_mv
[budget]
window_mv = 1.0
settling_mv = 2.75
mean_mv = 1.5
three_sigma_mv = 7.5

# nfet_01v8 and pfet_01v8, width per finger and length in um
[transistor.input]
width = 2.0
length = 2.0
fingers = 3

[transistor.tail]
width = 0.75
length = 0.75
fingers = 1

[transistor.latch_n]
width = 1.0
length = 0.15
fingers = 1

[transistor.latch_p]
width = 0.42
length = 0.15
fingers = 1

[transistor.reset_drain]
width = 1.0
length = 0.15
fingers = 1

[transistor.reset_output]
width = 1.0
length = 0.15
fingers = 1

[transistor.buffer_n]
width = 0.42
length = 0.15
fingers = 1

[transistor.buffer_p]
width = 1.0
length = 0.15
fingers = 1
