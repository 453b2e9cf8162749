# With Q2D left out of the design point, its length reaches no netlist.

[q2_w]
sets = ["device.Q2.w"]
min = 0.15
max = 10.0

[q2d_l]
sets = ["device.Q2D.l"]
min = 0.45
max = 2.0
