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
lsb_fingers = 2.5
base_lsb = 8
dummy_fingers = 4
ibias_nominal_ua = 100.0
