# The tile's edge dummy takes the storage cell's name.

kit = "ihp-sg13g2"
cell = "ms_cell"

# WRITE PATH
# The capacitor, Q1 and Q1D are 1.96 times the project's first sizing
# (10 x 10 um, Q1 8 um), so the write time constant and the pedestal per volt
# stay, while Q5's coupling of A into S is divided by 1.96. That leaves room
# for the Q5, Q6, Q9 and Q10 area that the pedestal spread needs
# (doc/pedestal_and_supply.md). Q2 grew from 3 um by 1.67 only, because its
# leakage sets the droop at ff_hot.

[device.Q1]
model = "sg13_lv_nmos"
w = 15.7
l = 0.25
ng = 2

[device.Q1D]
model = "sg13_lv_nmos"
w = 7.85
l = 0.25
ng = 1

[device.Q2]
model = "sg13_lv_nmos"
w = 5.0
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
w = 14.0
l = 14.0

# READOUT, SIGNAL AND REFERENCE HALVES

[device.Q5]
model = "sg13_lv_pmos"
w = 4.0
l = 0.25
ng = 1

[device.Q7]
model = "sg13_lv_pmos"
w = 10.0
l = 1.0
ng = 5

[device.Q9]
model = "sg13_lv_nmos"
w = 16.0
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
w = 4.0
l = 0.25
ng = 1

[device.Q8]
model = "sg13_lv_pmos"
w = 10.0
l = 1.0
ng = 5

[device.Q10]
model = "sg13_lv_nmos"
w = 16.0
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

# TILE EDGE
# One NMOS mirror sink for OUT and one for OUTB, with a diode-connected copy
# that takes the sink current from the tile's bias pin. They are long, because
# their mismatch enters every cell's pedestal.

[device.QSINK]
model = "sg13_lv_nmos"
w = 10.0
l = 4.0
ng = 1

# REFERENCE CELL
# Its write path and capacitor are k times a data cell's, as k units in
# parallel, and its storage node is the VREF line.

[reference]
cell = "ms_ref"
k = 8

# TILE
# The 4x4 tile of data cells with the reference cell, the bus sinks and their
# bias diodes at its edge, and a ring of tied-off edge dummies.

[tile]
cell = "ms_tile"
dummy = "ms_cell"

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
vlo = 0.25          # V, return of Q3 and Q4
follower_ua = 2.5   # Q7 and Q8, mirrored from the tile's VBP pin
read_ratio = 2
sink_ua = 20.0      # bus sink at the tile edge, one for OUT and one for OUTB
buffer_ua = 200.0   # write-line buffer's sink

[timing]
row_gate_ns = 5.0      # PHIF high, 50 % to 50 %
row_gap_ns = 0.5       # no PHIF high between slots, 50 % to 50 %
phif_rise_ns = 0.1
phif_fall_ns = 0.2
phifn_lag_ns = 0.0
phis_edge_ns = 0.5     # PHIS rise and fall
inh_gap_ns = 1.0       # INH edge to the nearest PHIS edge
mode_lead_ns = 200.0
