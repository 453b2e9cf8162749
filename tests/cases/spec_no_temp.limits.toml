# Corner sf_hot has no temp.
# Specification of the Microstore storage tile on IHP SG13G2.
# Rows and corners are fixed. Benches, cells and faults live in signoff/microstore.toml.

kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
# Both rails are regulated: 1.2 V for logic and cells, 1.5 V (vbuf) for the write-line buffer.
# Supply tolerance is a crossing study, run outside CI.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"
params = {vbuf = 1.5}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vbuf = 1.5}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vbuf = 1.5}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vbuf = 1.5}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vbuf = 1.5}

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.2
res = "typ"
cap = "typ"
hbt = "typ"
params = {vbuf = 1.5}

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.2
temp = -40
res = "typ"
cap = "typ"
hbt = "typ"
params = {vbuf = 1.5}

# BINDING ROWS

[[spec]]
name = "write_error"
figure = "write.error_mv"
max = 0.4
unit = "mV"
about = "storage node against the write line at the end of a 5 ns row gate, after a full-span step (0.2 V to 0.6 V)"

[[spec]]
name = "droop"
figure = "droop.droop_mv"
max = 5
unit = "mV"
about = "change of a stored level over a 10 us hold, worst of 0.2 V and 0.6 V"

[[spec]]
name = "inl"
figure = "inl.inl_mv"
max = 2
unit = "mV"
about = "end-point integral nonlinearity of the differential readout over 0.2 V to 0.6 V, referred to the input"

[[spec]]
name = "pedestal_spread"
figure = "pedestal.pedestal_mv"
max = 5
unit = "mV"
samples = 40
statistic = "sigma"
corners = ["tt", "ss_cold", "ff_hot"]
about = "rms spread across cells of the uncorrected pedestal, read differentially against the reference cell"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
unit = "dB"
about = "1 MHz ripple on the 1.2 V rail against the differential output"

[[spec]]
name = "psrr_mismatch"
figure = "psrr.psrr_db"
min = 40
unit = "dB"
samples = 40
about = "the same ripple, every mismatch sample of signal and reference sides"

[[spec]]
name = "readout_settling"
figure = "readout.settle_ns"
max = 500
unit = "ns"
about = "read select to settled within 1/512 of the final differential value, 10 pF on each side"

[[spec]]
name = "npn_vce"
figure = "buffer.vce_max_v"
max = 1.5
unit = "V"
about = "largest collector-emitter voltage of any npn13G2 in the write-line buffer bench"

# STRETCH ROWS

[[spec]]
name = "array_current"
figure = "array.current_ma"
max = 1.5
unit = "mA"
stretch = true
about = "supply current of a 16x16 array with its reference cell, worst operating mode"

[[spec]]
name = "droop_10ms"
figure = "hold.droop_pct"
max = 10
unit = "%"
stretch = true
about = "droop over a 10 ms hold, as a share of the 0.4 V span"

[[spec]]
name = "snr"
figure = "noise.snr"
min = 2000
stretch = true
about = "full span over rms noise, kT/C and switch noise as trnoise sources sized from .noise"

[[spec]]
name = "logic_aggressor"
figure = "aggressor.error_mv"
max = 1
unit = "mV"
stretch = true
about = "error of a stored level while an sg13g2_stdcell shift register toggles on the shared ground"

[[spec]]
name = "buffer_settling"
figure = "buffer.settle_ns"
max = 5
unit = "ns"
stretch = true
about = "far end of the 16-cell write line within 0.4 mV after a full-span step at the buffer input"

[[spec]]
name = "buffer_bandwidth"
figure = "buffer.bandwidth_mhz"
min = 100
unit = "MHz"
stretch = true
about = "-3 dB bandwidth from buffer input to the far end of the write line"

[[spec]]
name = "buffer_current"
figure = "buffer.current_ua"
max = 500
unit = "uA"
stretch = true
about = "quiescent current of the write-line buffer from the 1.5 V rail"
