[pair]
n_fingers = 4
n_width = 6.0
p_fingers = 4
p_width = 10.0
length = 0.5

[tail_dac]
unit_width = 10.0
unit_length = 1.0
reference_fingers = 2
lsb_fingers = 2
base_lsb = 8
dummy_fingers = 4
ibias_nominal_ua = 100.0

[bank1]
bits = 4
unit_side = 5.73
switch_widths = [8.0, 16.0, 32.0, 21.33]
switch_fingers = [1, 1, 1, 3]
switch_length = 0.5
pull_width = 1.0
pull_length = 8.0
fixed_units = 4
fixed_side = 16.98

[bank2]
bits = 6
unit_side = 4.71
switch_widths = 6.5
switch_fingers = [1, 1, 1, 3, 5, 7]
switch_length = 0.5
pull_width = 1.0
pull_length = 8.0
fixed_units = 3
fixed_side = 15.55
