# A CDAC design record with half a finger on the PMOS to VREFP of C_3, which load_record must refuse.
# Design record of the CDAC (one side), written by `tisko size` from tests/cases/cdac_spec.toml; do not edit, change the
# input and run it again.

[conditions]
vdd = 1.8
vcm = 0.9
vrefp = 1.3
vrefn = 0.5
bits = 7
lsb_mv = 1.5625

# settle_ns: what a bottom plate has of a decision slot after its switch's edge
[timing]
track_ns = 8.0
settle_ns = 2.7429

# cap_mim_m3_1, square, sides in um, value at the nominal cap corner
[unit]
width = 1.87
length = 1.87
value_ff = 8.161

# units of each capacitor; the termination unit's bottom plate is VCM
[units]
c1 = 64
c2 = 32
c3 = 16
c4 = 8
c5 = 4
c6 = 2
c7 = 1
termination = 1

# the sampling switch's boost capacitor, cap_mim_m3_1, as [unit]
[boost]
width = 3.065
length = 3.065
value_ff = 20.672

# nfet_01v8 and pfet_01v8, width per finger and length in um
[transistor.sample]
width = 2.0
length = 0.15
fingers = 1

[transistor.bottom_input]
width = 0.42
length = 0.15
fingers = 1

[transistor.bottom_ground]
width = 0.42
length = 0.15
fingers = 1

[transistor.top_charge]
width = 0.42
length = 0.15
fingers = 1

[transistor.top_gate]
width = 0.42
length = 0.15
fingers = 1

[transistor.control_hold]
width = 0.42
length = 0.15
fingers = 1

[transistor.control_start]
width = 0.42
length = 0.15
fingers = 1

[transistor.control_follow]
width = 0.42
length = 0.15
fingers = 1

[transistor.gate_cascode]
width = 0.42
length = 0.15
fingers = 1

[transistor.gate_ground]
width = 0.42
length = 0.15
fingers = 1

[transistor.stack_hold]
width = 0.42
length = 0.15
fingers = 1

[transistor.refp_1]
width = 0.42
length = 0.15
fingers = 28

[transistor.refn_1]
width = 2.0
length = 0.15
fingers = 1

[transistor.mid_n_1]
width = 5.0
length = 0.15
fingers = 10

[transistor.mid_p_1]
width = 5.0
length = 0.15
fingers = 10

[transistor.refp_2]
width = 0.42
length = 0.15
fingers = 14

[transistor.refn_2]
width = 1.0
length = 0.15
fingers = 1

[transistor.mid_n_2]
width = 5.0
length = 0.15
fingers = 5

[transistor.mid_p_2]
width = 5.0
length = 0.15
fingers = 5

[transistor.refp_3]
width = 0.42
length = 0.15
fingers = 2.5

[transistor.refn_3]
width = 0.75
length = 0.15
fingers = 1

[transistor.mid_n_3]
width = 5.0
length = 0.15
fingers = 3

[transistor.mid_p_3]
width = 5.0
length = 0.15
fingers = 3

[transistor.refp_4]
width = 0.75
length = 0.15
fingers = 2

[transistor.refn_4]
width = 0.42
length = 0.15
fingers = 1

[transistor.mid_n_4]
width = 4.0
length = 0.15
fingers = 2

[transistor.mid_p_4]
width = 4.0
length = 0.15
fingers = 2

[transistor.refp_5]
width = 0.75
length = 0.15
fingers = 1

[transistor.refn_5]
width = 0.42
length = 0.15
fingers = 1

[transistor.mid_n_5]
width = 4.0
length = 0.15
fingers = 1

[transistor.mid_p_5]
width = 4.0
length = 0.15
fingers = 1

[transistor.refp_6]
width = 0.42
length = 0.15
fingers = 1

[transistor.refn_6]
width = 0.42
length = 0.15
fingers = 1

[transistor.mid_n_6]
width = 4.0
length = 0.15
fingers = 1

[transistor.mid_p_6]
width = 4.0
length = 0.15
fingers = 1

[transistor.refp_7]
width = 0.42
length = 0.15
fingers = 1

[transistor.refn_7]
width = 0.42
length = 0.15
fingers = 1

[transistor.mid_n_7]
width = 2.0
length = 0.15
fingers = 1

[transistor.mid_p_7]
width = 2.0
length = 0.15
fingers = 1
