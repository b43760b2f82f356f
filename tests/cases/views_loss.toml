name = "loss"
process = "tt"
res = "typ"
cap = "typ"
inductor_scale = 1.0
reference_scale = 1.0
temperature = 27.0
vdd = 3.3
tail = 0
cap1 = 18
cap2 = 10
loss1 = 0.35
loss2 = 2.1
