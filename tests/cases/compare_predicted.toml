# time gain and supply current 2 % above the figures of tests/fixtures/compare_values.csv; the offset and noise
# tables are values written for the test near the predictions of tisko size

[time_gain_ps_per_mv]
tt_room = 37.91
tt_cold = 38.03
tt_hot = 36.68
ff_room = 37.62
ff_cold = 38.01
ff_hot = 36.48
ss_room = 38.06
ss_cold = 37.72
ss_hot = 36.42
sf_room = 37.39
sf_cold = 37.9
sf_hot = 36.39
fs_room = 37.86
fs_cold = 37.61
fs_hot = 36.81

[supply_current_ua]
tt_room = 82.71
tt_cold = 60.21
tt_hot = 115.82
ff_room = 103.32
ff_cold = 77.2
ff_hot = 140.93
ss_room = 66.83
ss_cold = 48.9
ss_hot = 95.52
sf_room = 73.13
sf_cold = 52.24
sf_hot = 105.81
fs_room = 92.59
fs_cold = 69.73
fs_hot = 125.77

[offset]
sigma_mv = 0.94
mean_mv = 0.0
mean_cdac_max_mv = -1.9
detector_sigma_mv = 0.42

[offset_contributors]
discharge = 0.72
capacitors = 0.18
sampling = 0.22
steering = 0.05
reset = 0.12
auto_zero = 0.31
detector_first = 0.33
detector_second = 0.15
output_gates = 0.21

[noise_mv_rms]
tt_cold = 0.544
tt_room = 0.599
tt_hot = 0.681
ff_cold = 0.566
ff_room = 0.625
ff_hot = 0.713
ss_cold = 0.524
ss_room = 0.575
ss_hot = 0.653
sf_cold = 0.548
sf_room = 0.603
sf_hot = 0.683
fs_cold = 0.54
fs_room = 0.596
fs_hot = 0.68

[offset_sigma_mv]
tt_cold = 1.0
tt_room = 1.02
tt_hot = 1.04
ff_cold = 1.06
ff_room = 1.08
ff_hot = 1.1
ss_cold = 1.12
ss_room = 1.14
ss_hot = 1.16
sf_cold = 1.18
sf_room = 1.2
sf_hot = 1.22
fs_cold = 1.24
fs_room = 1.26
fs_hot = 1.28
