# Two variables set the width of Q5.

[follower_w]
sets = ["device.Q5.w", "device.Q6.w"]
min = 0.15
max = 10.0

[q5_w]
sets = ["device.Q5.w"]
min = 0.15
max = 10.0
