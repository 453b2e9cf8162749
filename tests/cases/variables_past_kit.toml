# Q1 has two fingers, so its kit range is 0.3 to 20 um; the bound is 10 nm past it.

[q1_w]
sets = ["device.Q1.w"]
min = 0.3
max = 20.01
