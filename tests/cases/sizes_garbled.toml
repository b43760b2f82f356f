[pair]
n_fingers = 4
n_width = 6.0
p_fingers = 4
p_width = 10.0
length = 0.5

[tail_dac
unit_width = 10.0
