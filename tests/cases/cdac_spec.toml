# The tables of the embedded specification input that the CDAC's sizing reads, with its values; tests change
# one line at a time.

[conditions]
vdd = 1.8
vcm = 0.9
period_ns = 50
lsb_mv = 1.5625
range_mv = 25

[interface]
cdac_pf = [1.0, 1.25]
plate_cm_mv = [-42, 42]

[phases]
sample_ns = 6
lift_ns = 2
start_ns = 14
gap_ns = 0.5
rst_ns = 27.5

[cdac]
bits = 7
full_scale_v = 1.6
vrefp = 1.3
vrefn = 0.5
track_ns = 8
noise_temp = 125
dnl_3sigma_lsb = 0.5
aim = 0.5
wiring_unit_ff = 0.25
wiring_trunk_ff = 10.0
noise_share = 0.5
logic_ns = 0.4
settling_margin = 4
boost_share = 0.8
boost_rise_share = 0.1

[comparator]
decision_ns = 2.0
decision_input_mv = 1.0

[comparator.budget]
window_mv = 1.0
settling_mv = 2.75
mean_mv = 1.5
three_sigma_mv = 7.5
