# The bound of q2_w is not a number.

[q2_w]
sets = ["device.Q2.w"]
min = 0.15
max = "ten"
