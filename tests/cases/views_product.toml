name = "product"
process = "tt"
res = "typ"
cap = "typ"
inductor_scale = 1.0
reference_scale = 1.0
temperature = 27.0
vdd = 3.3
tail = 5
cap1 = 13
cap2 = 10
loss1 = 1.0
loss2 = 1.0
