# a design record that lacks the pedestal capacitor
[capacitor.sample]
width = 12.7
length = 12.7
value_ff = 330.2

[capacitor.level_shift_p]
width = 2.68
length = 2.68
value_ff = 16.02

[capacitor.level_shift_n]
width = 2.68
length = 2.68
value_ff = 16.02

[transistor.reference]
width = 2.0
length = 8.0
fingers = 4

[transistor.discharge]
width = 2.0
length = 8.0
fingers = 4

[transistor.steer]
width = 1.0
length = 0.15
fingers = 1
