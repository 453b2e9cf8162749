# phif_fall_ns is 0.8 ns, so the 0.1 ns step of the write line has no room between one row's PHIF fall and the next row's rise.

kit = "ihp-sg13g2"
cell = "ms_cell"

# WRITE PATH
# Q1 and Q2 are wider than the first feasible point of the design review
# (6.4 and 2.5 um), which wrote with 0.32 mV of error at ss_cold in our
# schematic bench and left too little margin for extraction.

[device.Q1]
model = "sg13_lv_nmos"
w = 8.0
l = 0.25
ng = 2

[device.Q1D]
model = "sg13_lv_nmos"
w = 4.0
l = 0.25
ng = 1

[device.Q2]
model = "sg13_lv_nmos"
w = 3.0
l = 0.25
ng = 1

[device.Q2D]
model = "sg13_hv_nmos"
w = 1.0
l = 0.45
ng = 1

[device.Q3]
model = "sg13_lv_nmos"
w = 0.3
l = 2.0
ng = 1

[device.Q4]
model = "sg13_lv_nmos"
w = 0.3
l = 0.13
ng = 1

[device.C]
model = "cap_cmim"
w = 10.0
l = 10.0

# READOUT, SIGNAL AND REFERENCE HALVES

[device.Q5]
model = "sg13_lv_pmos"
w = 2.0
l = 0.35
ng = 1

[device.Q7]
model = "sg13_lv_pmos"
w = 2.0
l = 2.0
ng = 1

[device.Q9]
model = "sg13_lv_nmos"
w = 12.0
l = 0.25
ng = 4

[device.Q11]
model = "sg13_lv_pmos"
w = 4.0
l = 0.13
ng = 1

[device.Q13]
model = "sg13_lv_pmos"
w = 4.0
l = 0.13
ng = 1

[device.Q15]
model = "sg13_lv_nmos"
w = 4.0
l = 0.25
ng = 1

[device.Q16]
model = "sg13_lv_nmos"
w = 4.0
l = 0.25
ng = 1

[device.Q6]
model = "sg13_lv_pmos"
w = 2.0
l = 0.35
ng = 1

[device.Q8]
model = "sg13_lv_pmos"
w = 2.0
l = 2.0
ng = 1

[device.Q10]
model = "sg13_lv_nmos"
w = 12.0
l = 0.25
ng = 4

[device.Q12]
model = "sg13_lv_pmos"
w = 4.0
l = 0.13
ng = 1

[device.Q14]
model = "sg13_lv_pmos"
w = 4.0
l = 0.13
ng = 1

# REFERENCE CELL
# Its write path and capacitor are k times a data cell's, as k units in
# parallel, and its storage node is the VREF line.

[reference]
cell = "ms_ref"
k = 8

[tile]
cell = "ms_tile"
dummy = "ms_dummy"

# BIAS AND OPERATING CONDITIONS

# WRITE-LINE BUFFER

[device.QMODE]
model = "sg13_lv_pmos"
w = 1.0
l = 0.13
ng = 1

[device.QB]
model = "npn13G2"
nx = 1

[device.RB]
model = "rppd"
w = 1.0
l = 0.5

[device.QBS]
model = "sg13_lv_nmos"
w = 40.0
l = 0.5
ng = 4

[device.QBD]
model = "sg13_lv_nmos"
w = 4.0
l = 0.5
ng = 1

[buffer]
cell = "ms_buffer"

[bias]
vlo = 0.2           # V, return of Q3 and Q4
follower_ua = 1.0   # Q7 and Q8, mirrored from the tile's VBP pin
read_ratio = 4
sink_ua = 25.0      # bus sink at the tile edge, one for OUT and one for OUTB
buffer_ua = 200.0   # write-line buffer's sink

[timing]
row_gate_ns = 5.0      # PHIF high, 50 % to 50 %
row_gap_ns = 0.5       # no PHIF high between slots, 50 % to 50 %
phif_rise_ns = 0.1
phif_fall_ns = 0.8
phifn_lag_ns = 0.08
phis_edge_ns = 0.5     # PHIS rise and fall
inh_gap_ns = 1.0       # INH edge to the nearest PHIS edge
mode_lead_ns = 200.0

[device.QSINK]
model = "sg13_lv_nmos"
w = 2.0
l = 1.0
ng = 1
