# a START 1 ns shorter, too short for the ramp of the time gain to end 2 ns before START falls
# Specification input of tisko size for the VTC: conditions, the locked rows, the interface ranges, the phases,
# the targets that are tighter than the rows (each with its reason), and the parts that the sizing equations of
# this step do not size yet. The CDAC unit and the comparator's input pair are sized from the last two tables.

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
lift_ns = 3.5
start_ns = 20
gap_ns = 0.5
rst_ns = 20

[targets.time_gain_ps_per_mv]
value = 60
row = "offset"
reason = "the detector stages leave their delay mismatch at the residue divided by the time gain, and at ss and -40 C, where stage 1 runs in weak inversion, 35.5 ps/mV left 2.3 mV of it; 60 ps/mV brings it near 1 mV, the ramp then takes most of a 21 ns START, and the low cap corner with the plates 42 mV above VCM still clears 30 ps/mV"

[targets.noise_sampling_mv]
value = 0.21
row = "noise"
reason = "share of the sampling kT/C at 125 C in the reworked noise budget (architecture, Budgets, Noise)"

[targets.noise_reset_mv]
value = 0.168
row = "noise"
reason = "share of the reset kT/C of S at 125 C; the noise row binds at the hot corners, so C_S is held where the noise step left it (doc/noise.rst)"

[targets.recovery_ns]
value = 2.6
row = "inl"
reason = "least ramp of the N node at the top of the range, with the plates 42 mV below VCM at 1.25 pF, ss, -40 C and the low cap corner; the detector recovers from its trip during SAMPLE as fast as the lift overdrives it, and at 20 mV/ns about 1.44 ns (29 mV) gave 0.35 LSB and 1.73 ns gave 0.10 LSB, so at 60 ps/mV, about 11.5 mV/ns, the same lift takes 2.6 ns"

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
value = 0.8
row = "offset"
reason = "the discharge sources' share of the offset at tt and 27 C; the 0.7 mV of the budget (architecture, Budgets, Offset) would take the next table width and twice the gate on NB, and the total is held at every corner by offset_sigma_mv"

[targets.mirror_gm_id]
value = 6.0
row = "inl"
reason = "least g_m/I_D of the mirror at tt and 27 C; a narrower mirror has less noise and a lighter NB, but its saturation voltage (about 2 / (g_m/I_D)) eats the headroom under the steered drain, which the steering pair holds within a few tens of mV of S, and S ends START about 0.2 V below VCM"

[targets.first_gain]
value = 35
row = "noise"
reason = "least gain of stage 1 at tt and 27 C; its noise at the crossing goes as 1/sqrt(A C_L), and at the lengths below the widest PMOS that keeps this gain puts the threshold about 40 mV under VCM, where the auto-zeroed stage still sits in its high-gain region"

[targets.noise_first_mv]
value = 0.43
row = "noise"
reason = "stage 1's share at the crossing at tt and 125 C (0.35 to 0.50 mV in the reworked budget); its load sets it, and the same load sets the stage's delay, so it is held where the noise step left it (doc/noise.rst, Mending)"

[targets.noise_zero_mv]
value = 0.26
row = "noise"
reason = "share of stage 1's auto-zero (its switch and the stage's own noise held on C_C1) at tt and 125 C, the low end of the reworked budget"

[targets.coupling_second_share]
value = 0.95
row = "margin"
reason = "least share of Y1's edge that reaches X2 through C_C2 at any corner; what is lost slows stage 2"

[targets.detector_sigma_ps]
value = 36
row = "offset"
reason = "sigma of the two sides' detector delay difference, the detector's 1.0 mV share of the offset budget times the time gain (architecture, VTC circuit)"

[targets.first_delay_ns]
value = 2.0
row = "margin"
reason = "stage 1's delay at ss and -40 C with its noise load, the detector delay of the timing budget; the margin and the N edge's recovery bind there, and the 3.5 ns lift phase gives the slower stage of the long NMOS the time to recover from its trip during SAMPLE"

[targets.first_sigma_ps]
value = 30
row = "offset"
reason = "stage 1's part of the detector's 36 ps at tt and 27 C, leaving about 20 ps to stage 2 and the output gates, which sit at the least widths; a check point of the offset study"

[targets.first_offset_mv]
value = 1.0
row = "offset"
reason = "stage 1's share of the offset at ss and -40 C, where its delay mismatch is largest because both devices are near weak inversion; with the other shares there the total stays near 1.5 mV"

[targets.reset_offset_mv]
value = 0.3
row = "offset"
reason = "the reset switches' share of the offset at the slowest of the 15 corners: S short of VCM when RST ends is the auto-zero's reference, and each side's shortfall follows its switches' thresholds"

[targets.reset_constants]
value = 10
row = "offset"
reason = "time constants of the reset gate at VCM, with C_S and the coupling capacitor, in the RST phase at the slowest of the 15 corners: stage 1's auto-zero drags S through the coupling capacitor until late in RST, and 5.3 of them left 0.63 mV of offset sigma at ss and -40 C in the shifted runs where the shortfall equation gave 0.3 mV; the drag goes as the inverse of the gate's conductance"

[targets.steering_offset_mv]
value = 0.35
row = "offset"
reason = "the steering pairs' share of the offset at the slowest of the 15 corners, the charge that their threshold moves from the mirror drain into S when START rises"

[targets.offset_sigma_mv]
value = 1.75
row = "offset"
reason = "predicted offset sigma at every one of the 15 corners: three sigma of 5.25 mV leaves 0.75 mV for the mean, which stays within about 0.5 mV of V_PED at the corners, inside the 6 mV row"

# the lengths of the detector stages, every one a table point, since pfet_01v8 changes too fast between 0.15
# and 0.2 um for a look-up at the nearest length. The PMOS are short because pfet_01v8's threshold rises from
# 0.63 V at 0.15 um to 0.92 V at 0.5 um and a longer one would barely conduct at the stage's threshold. Stage 1's
# NMOS is at 2 um, where its current at ss and -40 C is 0.64 of the one at ff and 125 C against 0.50 at 0.5 um
# (V_GS 0.86 V), and its PMOS at 0.2 um, the next table length, whose output resistance raises the stage's gain.
# The P ramp's margin check takes the detector delay as delay_ns, which the crossing ramp run measured at ss and
# -40 C with the plates 42 mV above VCM at the high cap corner
[fixed.detector]
delay_ns = 3.8
first_lengths = [2.0, 0.2]
second_lengths = [0.5, 0.15]

# the reset gate of S: NMOS and PMOS fingers of this size, as many of each as its offset share needs, and the
# two RST buffers that drive it, one of their fingers for every `fanout` fingers of the gate. The fingers are
# wide so that the gate takes few instances: at 1 um, the 36 + 36 fingers of each gate and their buffers made
# the whole VTC 288 instances and its ramp run 1.7 times as long as at 4 um
[fixed.reset]
width = 4.0
length = 0.15
driver_n = 2.0
driver_p = 4.0
fanout = 2

# the steering pair: one finger each at the least L, as wide a table width as its offset share needs
[fixed.steer]
length = 0.15
fingers = 1

# sizes that no equation of this step needs: the logic, the output gates and the input buffers
[fixed.transistor]
buffer_n = {width = 1.0, length = 0.15, fingers = 1}
buffer_p = {width = 2.0, length = 0.15, fingers = 1}
# the RST delay ends stage 2's auto-zero about 0.15 ns to 0.19 ns after RST_I falls, so that stage 2 is open before
# SAMPLE_I rises even with RST only 0.3 ns ahead of SAMPLE
delay_n = {width = 0.42, length = 0.3, fingers = 1}
delay_p = {width = 0.42, length = 0.3, fingers = 1}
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

# coarse CDAC, one side: 7 switched binary capacitors and a termination unit, Vcm-based switching and top-plate
# sampling; the top-plate total a side (parasitics and the comparator's input included) must lie inside
# [interface] cdac_pf at the nominal cap corner
[cdac]
bits = 7
full_scale_v = 1.6
vrefp = 1.3
vrefn = 0.5
track_ns = 8
noise_temp = 125
dnl_3sigma_lsb = 0.5
# aim of C_top inside [interface] cdac_pf: the wiring is an estimate until the array is drawn, so the middle
# leaves room on both sides
aim = 0.5
# top-plate wiring: a met4 strap over every unit, about 0.25 fF each, and a trunk to the comparator of about
# 10 fF; vtc_cap measured 39.9 fF for six capacitors and two guard rings, the same scale for 128 small units
wiring_unit_ff = 0.25
wiring_trunk_ff = 10.0
# the differential sampled kT/C at noise_temp at most half of the quantisation noise of the 10-bit LSB
# (lsb_mv / sqrt(12)), so that it adds under 12 % to it
noise_share = 0.5
# SAR register and switch driver between the comparator's decision and the bottom-plate switch
logic_ns = 0.4
# the switches are sized for a quarter of the settling budget: the error goes as exp(-t/tau), so a time constant
# 20 % slower than the tables give still leaves the step inside [comparator.budget] settling_mv
settling_margin = 4
# the bootstrapped sampling switch's gate at least 80 % of VDD above its input: at ss and -40 C with V_SB = 1.3 V
# that leaves M_S about 0.5 V over its V_T of 0.96 V, and C_B stays four times the gate's own capacitance
boost_share = 0.8
# the boost reaches its level within a tenth of track_ns, so M_S keeps the other nine tenths to track
boost_rise_share = 0.1

[comparator]
decision_ns = 2.0
decision_input_mv = 1.0
# each output drives the SAR logic's bit register and its ready gate
load_ff = 5.0
# the clock is low this long between decisions: each of the 7 decisions gets 5.1 ns, of which 2 ns decide and
# about 0.6 ns go to the SAR logic, so the resets must restore the latch in what is left
reset_ns = 2.5
# the sizing holds the predicted decision at ss and -40 C under decision_ns / margin, so that a bench up to 25 %
# slower than the prediction, the most the comparison accepts, still decides in time
margin = 1.25

# what a coarse decision error may be made of before the fine range runs out: the +-25 mV fine range less the
# ideal +-6.25 mV coarse residue and the VTC's +-6 mV offset leaves 12.75 mV, shared as below
[comparator.budget]
window_mv = 1.0
settling_mv = 2.75
mean_mv = 1.5
three_sigma_mv = 7.5
