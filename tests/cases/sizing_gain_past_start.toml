# a time gain whose ramp cannot end 2 ns before START falls
# Specification input of tisko size for the VTC: conditions, the locked rows, the interface ranges, the phases,
# the targets that are tighter than the rows (each with its reason), and the parts that the sizing equations of
# this step do not size yet.

[conditions]
vdd = 1.8
vcm = 0.9
period_ns = 50
lsb_mv = 1.5625
range_mv = 25

# the locked rows (signoff/vtc.limits.toml); a test holds them equal
[rows]
time_gain = {figure = "ramp.time_gain_ps_per_mv", min = 30}
inl = {figure = "ramp.inl_lsb", max = 0.5}
offset = {figure = "mc.offset_mv", min = -6, max = 6}
noise = {figure = "tnoise.noise_mv_rms", max = 0.6}
supply_current = {figure = "power.supply_current_ua", max = 150}
wakeup = {figure = "wake.wakeup_ns", max = 200}
pd_leakage = {figure = "wake.pd_leakage_na", max = 50}
area = {figure = "vtc.area_um2", max = 10000}

# top-plate capacitance a side at the nominal cap corner and the plates' common mode against VCM
[interface]
cdac_pf = [1.0, 1.25]
plate_cm_mv = [-42, 42]

# the MIM area term at the cap corners of the crossings, as a fraction of the typical one
[interface.cap_corners]
low = 0.889
high = 1.116

[phases]
sample_ns = 6
lift_ns = 2
start_ns = 14
gap_ns = 0.5
rst_ns = 27.5

[targets.time_gain_ps_per_mv]
value = 70
row = "time_gain"
reason = "the low cap corner takes 11 % of the gain and the plates 42 mV above VCM at ss and -40 C a further 6 %, so 30 ps/mV at those crossings needs about 35.5 at the least of the 15 corners"

[targets.noise_sampling_mv]
value = 0.21
row = "noise"
reason = "share of the sampling kT/C at 125 C in the reworked noise budget (architecture, Budgets, Noise)"

[targets.noise_reset_mv]
value = 0.168
row = "noise"
reason = "share of the reset kT/C of S at 125 C; the noise row binds at the hot corners, so C_S is held where the noise step left it (doc/noise.rst)"

[targets.recovery_ns]
value = 1.45
row = "inl"
reason = "least ramp of the N node at the top of the range, with the plates 42 mV below VCM at 1.25 pF, ss, -40 C and the low cap corner; about 1.44 ns there gave 0.35 LSB and 1.73 ns gave 0.10 LSB"

[targets.margin_ns]
value = 2.0
row = "margin"
reason = "our own rule: the later output edge at least 2 ns before START falls"

[targets.pedestal_mv]
value = 34
row = "offset"
reason = "V_PED above half the range plus the offset limit plus 3 mV, so that the time difference keeps one sign"

[targets.settling]
value = 0.12
row = "time_gain"
reason = "largest share of alpha left unsettled at the end of SAMPLE at ss and -40 C with the plates 42 mV above VCM and 1.25 pF, where the NMOS is weakest; the time gain there must still clear 30 ps/mV at the high cap corner, and a wider switch adds injection that the lift must cover"

[targets.mirror_offset_mv]
value = 0.7
row = "offset"
reason = "the discharge sources' share of the offset budget (architecture, Budgets, Offset)"

[targets.mirror_gm_id]
value = 7.0
row = "inl"
reason = "least g_m/I_D of the mirror at tt and 27 C; in strong inversion a narrower mirror has less offset but its saturation voltage (about 2 / (g_m/I_D)) eats the headroom under the steered drain, so the mirror is held in moderate inversion"

# detector delay from the crossing of S to the output edge at ss and -40 C with the plates 42 mV above VCM at the
# high cap corner, from the crossing ramp run of the sizing step (margin 1.88 ns against a 8.30 ns ramp); the
# detector equations of the next step will predict it
[fixed.detector]
delay_ns = 3.8

# sizes that this step takes from the record as they are: the detector stages, the switches of reset and
# auto-zero, the steering pair, the logic and the output gates
[fixed.capacitor.coupling_first]
width = 21.1
length = 21.1

[fixed.capacitor.coupling_second]
width = 5.0
length = 5.0

[fixed.capacitor.first_load]
width = 1.8
length = 1.8

[fixed.transistor]
steer = {width = 1.0, length = 0.15, fingers = 1}
reset_n = {width = 1.0, length = 0.15, fingers = 4}
reset_p = {width = 1.0, length = 0.15, fingers = 4}
zero_n = {width = 0.42, length = 0.15, fingers = 1}
zero_p = {width = 0.42, length = 0.15, fingers = 1}
detector_n = {width = 2.26, length = 0.5, fingers = 1}
detector_p = {width = 1.14, length = 0.15, fingers = 1}
second_n = {width = 0.76, length = 0.5, fingers = 1}
second_p = {width = 0.42, length = 0.17, fingers = 1}
buffer_n = {width = 1.0, length = 0.15, fingers = 1}
buffer_p = {width = 2.0, length = 0.15, fingers = 1}
delay_n = {width = 0.42, length = 1.0, fingers = 1}
delay_p = {width = 0.42, length = 1.0, fingers = 1}
logic_n = {width = 0.42, length = 0.15, fingers = 1}
logic_p = {width = 0.84, length = 0.15, fingers = 1}
gate_n = {width = 0.42, length = 0.15, fingers = 1}
gate_p = {width = 0.84, length = 0.15, fingers = 1}
driver_n = {width = 0.84, length = 0.15, fingers = 1}
driver_p = {width = 1.68, length = 0.15, fingers = 1}

# the sampling switch is NMOS-dominant, its PMOS a quarter of it, both at the least L
[fixed.switch]
width = 2.0
length = 0.15
pmos_share = 0.25

# the mirror row draws four fingers a device
[fixed.mirror]
fingers = 4
