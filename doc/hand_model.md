# Hand model

The hand model (`kotka_sizer/handmodel.py`) computes the budgets of the plan for a design point at each corner of the specification, from runs of single kit devices at the biases the cell puts them at. `kotka-sizer model` (`make model`) sets beside each hand figure the same quantity simulated on the schematic and exits non-zero when the two differ by more than a factor of two. The model seeds the search of the next issue, and the search will call the same check at its first seed.

## Device sweeps

`kotka_sizer/sweeps.py` runs single sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos devices and the cap_cmim capacitor at a corner, one ngspice process with one thread a corner and the corners side by side. A request either fixes all four terminal voltages (`Point`) or drives the source with a DC current and solves its voltage (`Forced`, which also serves the two mirror diodes). Each request gives the drain and gate currents, gm, gmb, gds, the gate capacitances cgg, cgs and cgd and the source voltage. Results are cached in `build/model/cache/` under the corner's settings, the request and the text of the sweep code, so a second run of the same point runs no ngspice. `tests/test_sweeps.py` holds each kind of figure against a second method (finite differences of the drain current, AC runs, the kit's capacitance per area).

The sweeps use the design's widths and finger counts, because the on-resistance and VGS per micrometre depend on the width per finger. Q2 at 5 um has 7.0 kOhm um at ss_cold (the table below), while `tests/test_sweeps.py` holds a 1 um device at L = 0.25 um between the plan's 9 and 11 kOhm um.

The figures of single devices that the model reads, per unit of size where that is the custom (`build/model/hand.md` of the `make model` run named below; currents are into the drain or gate):

| Figure | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|---|
| Q1 on-resistance at 0.6 V, gate at the rail | kOhm um | 4.114 | 6.145 | 5.717 | 2.951 | 3.436 | 4.933 | 3.446 |
| Q2 on-resistance at 0.6 V, gate at the rail | kOhm um | 4.473 | 7.045 | 6.249 | 3.196 | 3.633 | 5.337 | 3.771 |
| Q2 drain current in hold, S at 0.2 V, M at VLO | pA/um | -0.04877 | 0.0005705 | -0.2813 | 0.01186 | -8.155 | -0.7584 | 0.005609 |
| Q2 drain current in hold, S at 0.6 V, M at VLO | pA/um | 0.1093 | 0.01012 | 0.2036 | 0.1856 | 4.64 | 0.4687 | 0.08958 |
| Q5 gate current, S at 0.6 V | pA/um2 | -0.1514 | -0.1591 | -0.06384 | -0.2564 | 1.45 | 0.5077 | -0.2115 |
| Q5 Vsg at its current, S at 0.6 V | V | 0.401 | 0.4835 | 0.4098 | 0.3902 | 0.3099 | 0.3352 | 0.4608 |
| Q9 Vgs at the sink's current, S at 0.6 V | V | 0.3849 | 0.4829 | 0.3955 | 0.3798 | 0.2893 | 0.3616 | 0.4111 |
| Q5 gm/ID, S at 0.6 V | 1/V | 21.01 | 26.15 | 18.41 | 25.17 | 18.1 | 18.15 | 25.84 |
| Q9 gm/ID, S at 0.6 V | 1/V | 22.83 | 27.38 | 20.19 | 26.91 | 19.96 | 20.16 | 26.74 |
| Q7 output conductance, S at 0.2 V | uS | 0.1828 | 0.2732 | 0.1555 | 0.2324 | 0.1318 | 0.137 | 0.2617 |
| Q7 output conductance, S at 0.6 V | uS | 0.6169 | 1.704 | 0.6803 | 0.681 | 0.3269 | 0.3698 | 1.182 |

In hold, Q2 leaks into S at 0.2 V (below VLO) and out of it at 0.6 V at the hot corners. At the cold corners its gate-drain tunnelling is larger than its channel current, so it draws a little current from S at both levels. Q7's output conductance at 0.6 V is 2.5 to 6.2 times that at 0.2 V, most at ss_cold, where Q7 keeps 0.117 V.

The model runs in six rounds, each round one deck a corner:

1. Q1 and Q2 on at 0.6 V, the capacitor, the two mirror diodes at the read current and the VBP diode at the write current, the read cascode Q15 at the sink's current with its gate on the 1.5 V rail, Q2 and Q4 in hold, Q2D, the gate-charge grids of Q1, Q1D, Q2 and Q2D, and Q5 at the mirror's current in each mode.
2. Q7 at the level of Q5's source, for the current it passes there, in each mode.
3. Q5 again at Q7's current, which falls as Q7's drain-source voltage does.
4. Q7 and Q9 at Q5's source, Q9 with its drain at the cascode's source.
5. The bus sinks at OUT, Q9 as it sits in a write, and Q5 held with its well on its source.
6. Q5 at the instant a full-span write is read.

The followers run at the write current (follower_ua) wherever a write slews A, and at the read current (follower_ua / read_ratio) in hold and read.

The gm/ID tables of Q5 and Q9 are swept beside them, one finger wide.

## Equations

**Write.** The time constant is the on-resistance of Q1 and Q2 in series (1/gds at 0.6 V, gate at the rail) times C at its corner value. PHIF holds its top level for the gate less half of each edge (4.85 ns), which is 8.3 to 22 time constants over the corners, and the settling error of a 0.4 V step is 0.4 V times exp(-N). This is not what sets the write error. A rising write turns Q5 off, and Q7 charges A (Q9's whole gate with the bus held low by the sink, Q5 and Q7's drain, 53 to 58 fF) at its current. Q5 passes I exp(-u), u being the distance A has still to go in units of I/gm, which gives

exp(u) = 1 + (exp(u0) - 1) exp(-t gm / C_A),

so A rises at I/C_A (1 - exp(-u)), 40 to 45 V/us when the write is read. That rise couples into S through Q5's gate to S and its well (cgg - cgd of Q5, 3.5 to 3.8 fF), and the switches hold S above the line by their resistance times that current. The error is the offset less the settling error.

**kT/C.** kT/C at the corner's temperature on C. The differential pair adds the reference cell's sample on k capacitors, a factor of sqrt(1 + 1/k).

**Droop.** The current that leaves S over 10 us, divided by C. It is the drain current of Q2 (gate at 0, M held at VLO by Q3) and of Q4, both at the stored level, and Q5's gate current, less the gate current that Q2D's gate (PHISN high) sends into S. The droop bench reads after WMODE has fallen, so S also takes the mode shift: A drops by the change of Q5's Vsg from the write current to the read current, and S moves by that drop times Q5's gate to its source and well (cgg - cgd of Q5 held) over C plus that gate.

**Pedestal per volt.** A falling gate hands part of its channel to each side and a rising dummy takes its whole channel. The gate charge of each switch is the integral of its cgg from 0 to the rail with drain and source at the level, and the pedestal per volt is (-s dQ1/dV + dQ1D/dV - dQ2/dV/2 + dQ2D/dV)/C. Q1's other side is the driven write line, so less than half of its channel reaches M. The share s = 0.25 is fitted, not derived: the pedestal bench's slope with 10 uA followers, where A's travel after the write no longer adds to it, gives 0.24 to 0.27 at the seven corners (`kotka-sizer measure --bench pedestal` on a copy of the design point with 10 uA, on the work tree of the PHIFN lag, 2026-12-22). The model takes Q1D's whole channel from M, which holds once PHIFN rises after Q1 has turned off. With complementary edges part of Q1D's channel came through Q1 from the line, and the same fit gave 0.41 to 0.46.

**Levels.** A is Q5's source at Q7's current, Q7 keeps VDD less A, OUT is Q9's source at the sink's current, and the sink needs 2 I/gm to stay saturated. The followers' gm is their gm/ID at the current density they run at, times their current, from DC sweeps of one finger over |VDS| and |VSB| (`sweeps.gmid_table`), with Q9's source at OUT above its bulk.

**Readout.** The bus settles with C_L/(gm9 + gmb9 + gds9 + gds of the sink). A rising read takes ln(512) of these, and a falling read first slews the whole step at the sink's current.

**Supply rejection per path.** For each half, the output ripple per volt of ripple on one group of terminals. Q7's current ripple is (gm7 + gmb7 + gds7) per volt on its source, -gmb7 on its well and -gm7 times VBP's ripple. VBP follows each group through the diode's conductances and through the gate capacitance of the mirror devices to their sources and wells, with the nineteen mirror gates that the bench puts on it (the tile has 32). A takes the current through gm5 + gds5 + gds7. A's ripple also reaches the half's own storage node through Q5's gate, which raises A's ripple by 1/(1 - (dA/dS) beta), beta being that gate's share of the node. Q9 passes A's ripple to OUT by gm9 over the output's admittance, the conductance above plus jw of the 10 pF bus load, which turns the two halves' shares by different angles. Its drain's ripple (the select group) reaches OUT by gds9 over the same admittance, and the drain itself sits at the read cascode's source, which follows VDD by the cascode's gds over its gm + gmb + gds. The mirror's diode in read mode is read_ratio Q7s at the read current. QMODE's resistance in series with all but one of them is left out. Q2D couples its gate's ripple into the node by its cgs + cgd over the node's capacitance. PHIFN and INH reach only M, which Q3 holds at VLO in both halves, so their share is zero to first order. The reference half is a data cell at the baseline whose node is VREF, with k capacitors, k Q2D and sixteen Q6 gates. The share of a group is the difference of the two outputs, referred to the input by the end-point gain, as the bench does. The two halves differ in their followers' gains by about 1 %, and that difference multiplies A's ripple, which is about the whole rail in the mirror group, so the end-point gain matters here.

## Agreement stop

A simulated figure agrees when it lies between 0.5 and 2 times the hand figure. Figures that both lie under a floor are printed and not compared: a tenth of the row's limit where there is a row (0.04 mV of write error, 0.5 mV of droop, 0.5 mV/V of pedestal, a tenth of the INL limit over the span, and 0.1 % of the ripple for a path, a tenth of the 40 dB row). Each path's share is compared by its size and its phase at the ripple, and two shares more than 60 degrees apart disagree whatever their sizes, to catch a path of the wrong sense. The sink's margin is the difference of two compared figures and is printed only. A missing figure fails and names the quantity and the corner.

| Quantity | Simulated on the schematic by |
|---|---|
| write time constant | the write bench, from the error 0.5 and 1 ns after PHIF reaches its top level (`write_tau_ns`) |
| write error | the write bench (`error_mv`) |
| kT/C | a `.noise` run of the cell with Q1 and Q2 on (`templates/model_noise.sp.j2`) |
| droop | the droop bench, S of the 0.2 V and 0.6 V cells, scaled to 10 us from its hold (`hold_us`) |
| pedestal per volt | the pedestal bench, S less the line at 0.6 V against 0.2 V |
| levels, gm of Q5 and Q9, the sink's 2 I/gm | an operating point of three cells with their write switches on at 0.2, 0.4 and 0.6 V (`templates/model_readout.sp.j2`) |
| readout settling | the readout bench, both directions |
| supply rejection per path | the path deck below |

## Results at the chosen point

`make model` on commit 9633da4 (2026-12-22, schematic, four cores), at the design point of 4.5 uA written and 1.125 uA read with the read cascodes, hand / simulated:

| Quantity | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|---|
| write_tau_ns | ns | 0.3426 / 0.3308 | 0.5861 / 0.4908 | 0.5257 / 0.4719 | 0.2206 / 0.2189 | 0.2523 / 0.2527 | 0.4094 / 0.3877 | 0.2884 / 0.2826 |
| write_error_mv | mV | 0.2858 / 0.2267 | 0.3213 / 0.3558 | 0.3314 / 0.2953 | 0.2254 / 0.1666 | 0.2242 / 0.1694 | 0.303 / 0.2568 | 0.2458 / 0.208 |
| ktc_uv | uV rms | 118.3 / 118.5 | 99.44 / 99.54 | 123.2 / 124.1 | 109.8 / 109.3 | 136.1 / 136.4 | 129.2 / 129.9 | 104.3 / 104 |
| droop_low_mv | mV | -1.123 / -1.412 | -0.8719 / -1.075 | -1.087 / -1.307 | -1.099 / -1.464 | 0.1473 / 0.4448 (under floor) | -1.137 / -1.383 | -0.9718 / -1.253 |
| droop_high_mv | mV | -1.101 / -1.263 | -0.7663 / -0.8793 | -1.097 / -1.225 | -1.106 / -1.31 | -2.366 / -2.555 | -1.351 / -1.512 | -0.8999 / -1.054 |
| pedestal_per_v_mv | mV/V | 6.967 / 7.163 | 6.934 / 6.629 | 6.278 / 7.563 | 7.742 / 6.106 | 7.075 / 12.73 | 6.763 / 8.335 | 7.206 / 6.138 |
| q5_vsg_top_v | V | 0.3671 / 0.3672 | 0.4572 / 0.4573 | 0.371 / 0.371 | 0.3622 / 0.3622 | 0.2698 / 0.2698 | 0.2954 / 0.2954 | 0.4339 / 0.4339 |
| q7_vds_top_v | V | 0.2329 / 0.2328 | 0.1428 / 0.1427 | 0.229 / 0.229 | 0.2378 / 0.2378 | 0.3302 / 0.3302 | 0.3046 / 0.3046 | 0.1661 / 0.1661 |
| out_low_v | V | 0.2331 / 0.234 | 0.2205 / 0.2213 | 0.2276 / 0.229 | 0.2312 / 0.232 | 0.236 / 0.2372 | 0.1869 / 0.1909 | 0.2712 / 0.2714 |
| out_high_v | V | 0.5751 / 0.5718 | 0.5642 / 0.5606 | 0.5666 / 0.5626 | 0.577 / 0.5741 | 0.5776 / 0.5744 | 0.5273 / 0.5246 | 0.6154 / 0.6116 |
| sink_vdsat_v | V | 0.2393 / 0.2286 | 0.1955 / 0.1832 | 0.3091 / 0.2891 | 0.1864 / 0.1787 | 0.2903 / 0.2783 | 0.3459 / 0.3057 | 0.1866 / 0.1805 |
| sink_margin_v | V | -0.006204 / 0.005424 | 0.02497 / 0.03811 | -0.08155 / -0.06011 | 0.04475 / 0.05333 | -0.05428 / -0.0411 | -0.1589 / -0.1148 | 0.08459 / 0.09094 |
| gm5_us | uS | 27.4 / 27.43 | 33.67 / 33.71 | 23.78 / 23.79 | 33.35 / 33.39 | 23.61 / 23.62 | 23.63 / 23.65 | 33.58 / 33.62 |
| gm9_us | uS | 444.7 / 455.5 | 530.2 / 539.8 | 392.8 / 398.4 | 525.6 / 544 | 393.2 / 404.2 | 393.3 / 397.8 | 521.7 / 541.1 |
| gm9_low_us | uS | 461.1 / 444.1 | 552.4 / 524.3 | 405.9 / 385.1 | 547.6 / 529.5 | 403.6 / 390.4 | 405 / 371.6 | 543.2 / 528 |
| settle_rise_ns | ns | 119.2 / 123.1 | 100.9 / 164.3 | 133.5 / 159.2 | 102.4 / 93.83 | 134.9 / 106.4 | 134.3 / 129.5 | 102.6 / 117.4 |
| settle_fall_ns | ns | 287.2 / 249.3 | 269.9 / 237.7 | 297.9 / 262.1 | 272.1 / 233.2 | 301.4 / 260.3 | 294.5 / 261.8 | 271.9 / 232.9 |

Every quantity above its floor agrees at all seven corners, with every path's share and the sum at every corner and level. The model's history is in git: the table of commit 484ac10 was the point before the cascodes, at 2.5 uA in both modes.

- The write error is set by A's rise in write mode, not by settling. At 4.5 uA A moves faster during the gate, and the hand figure is 0.9 to 1.35 times the bench's. Above 5 uA the hand model overstates the error by more than two times at ss_cold, ff_cold and fs_cold (0.35 against 0.15 mV at 6 uA, `kotka-sizer model` on a copy of the design point, 2026-12-22), so the agreement stop holds the design point below that.
- The droop is the leakage plus the shift of S when WMODE falls (-0.8 to -1.5 mV by hand). At ff_hot the two nearly cancel at 0.2 V, and the figures lie under the floor there.
- The pedestal per volt in the table above took Q1's share s = 0.43, fitted as the equations say, so its agreement is partly by construction. At ff_hot the bench's slope was 1.8 times the hand figure, and the write's A travel is the part we did not model.
- Since PHIFN lags PHIF, the share is 0.25 and the pedestal falls with the level. With PHIF falling in 0.5 ns and PHIFN rising 0.2 ns after it starts to fall, `make model` on the work tree of that change (2026-12-23, cores 4 to 7) agrees at every quantity (259 comparisons). Its pedestal per volt, hand / simulated, is -13.6 / -17.7 mV/V at tt, and the simulated figure lies within 1.11 (ss_hot) to 1.47 (ff_cold) of the hand figure at the seven corners.
- The model, like the pedestal bench it is held against, takes the write line as driven without impedance. With the line from `ms_buffer` the row's Q1 pour their channel charge into the line through the follower's output resistance as PHIF falls, and M follows the line's dip until Q1 is off. The same pedestal bench with the buffer on the line gave +19.4 mV/V at tt (6.9 to 24.4 mV/V at the seven corners), which the share s alone fits only with 0.42 to 0.60. A term N R dQ1/dV / t_f for the dip (N = 4 Q1 of a row, R the follower's Vt/Ic plus its emitter resistance, t_f the fall) with s = 0.35 agreed within 0.58 to 1.56 at the seven corners, in a run of the model by hand. It is not in the committed model, because its reference bench keeps the ideal line.
- The levels agree to 4 mV. At ss_hot, ff_hot and sf_hot OUT at 0.2 V sits below the sink's 2 I/gm (-115 to -41 mV simulated), so the bus sink leaves saturation at the bottom of the span at the hot corners, as before the change. The readout and INL rows pass with it.
- Q9's drain sits at the cascode's source, 0.91 to 1.05 V by hand, which leaves Q9 0.35 to 0.47 V over OUT at the top of the span. The cascode passes 6 to 13 % of VDD's ripple to that source, so the select path is now 0.16 to 0.40 % of the ripple at 0.6 V, against 1.8 to 2.5 % before.
- At 5 uA written and 1.25 uA read the mirror's source and gate shares at sf_hot and 0.6 V (1.0 to 1.4 % each, against 4 to 9 % at the other corners) were 61 and 68 degrees apart in phase, hand against simulation, while their sum agreed to 1.18. That point did not pass the stop. Taking the bus's 10 pF into Q9's output admittance brought the phases at tt within 1 degree.

## Supply rejection path by path

`templates/psrr_paths.sp.j2` writes the three levels through the switches exactly as `benches/psrr.sp` does, renders the cell with its rail terminals split into groups (the devices are drawn once, in `templates/cell_devices.j2`) and puts the 1 MHz ripple on one group at a time:

| Group | Terminals |
|---|---|
| mirror | sources of Q7 and Q8 |
| bias | sources of the VBP diode and of the read diodes |
| select | drains of the read cascodes Q15 and Q16, whose sources feed Q9's drain through the selects, and the gates of the off selects in the VREF load |
| well | n-wells of Q7, Q8, Q11 to Q14, the VBP and read diodes and QMODE |
| phisn | PHIS1N, PHIS2N and the reference cell's PHISN (gates of Q2D) |
| phifn_inh | PHIFN of each row, INH1, INH2 and the reference cell's PHIFN and INH |

`python -m kotka_sizer.psrr_paths` on commit a4aa159 (2026-12-21, schematic) ran the 49 path runs and the seven bench runs in 20 s on four cores. The sum of the six groups lay within 0.22 dB of the bench at every corner and level (worst at ss_cold, 0.6 V), and the run with every group rippling matched the bench to the 0.1 dB that the command prints. The 0.22 dB is a cross term of the mirror and bias groups, which ripple the source and the gate of the same mirror.

The share of each path, in-phase part in % of the ripple, hand / simulated (`scripts/path_table.py` on commit a4aa159, 2026-12-21). The last three columns give the rejection of the hand sum, the simulated sum and the bench:

| Corner | Level | mirror | bias | select | well | phisn | phifn_inh | Hand sum | Simulated sum | psrr bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2 V | -1.77 / -1.89 | +1.74 / +1.83 | +0.00 / -0.00 | +0.02 / +0.04 | +0.00 / +0.01 | +0.00 / +0.00 | 75.3 dB | 66.4 dB | 66.4 dB |
| tt | 0.4 V | -3.63 / -3.70 | +3.77 / +3.79 | +0.91 / +0.97 | +0.03 / +0.06 | -0.12 / -0.10 | +0.00 / +0.00 | 40.4 dB | 39.8 dB | 39.8 dB |
| tt | 0.6 V | -6.70 / -6.72 | +7.49 / +7.41 | +2.21 / +2.36 | +0.04 / +0.09 | -0.49 / -0.45 | +0.00 / -0.00 | 31.9 dB | 31.3 dB | 31.3 dB |
| ss_cold | 0.2 V | -1.63 / -1.74 | +1.61 / +1.71 | +0.00 / +0.00 | +0.01 / +0.02 | +0.00 / +0.00 | +0.00 / +0.00 | 76.6 dB | 67.6 dB | 67.7 dB |
| ss_cold | 0.4 V | -4.03 / -4.12 | +4.28 / +4.33 | +0.74 / +0.80 | +0.02 / +0.04 | -0.28 / -0.25 | +0.00 / -0.00 | 42.8 dB | 41.7 dB | 41.8 dB |
| ss_cold | 0.6 V | -8.60 / -8.74 | +10.90 / +10.97 | +1.78 / +1.95 | +0.04 / +0.08 | -0.43 / -0.40 | +0.00 / -0.00 | 28.6 dB | 28.2 dB | 28.4 dB |
| ss_hot | 0.2 V | -1.50 / -1.57 | +1.47 / +1.51 | +0.00 / +0.00 | +0.02 / +0.04 | +0.00 / +0.00 | +0.00 / +0.00 | 76.0 dB | 66.0 dB | 66.0 dB |
| ss_hot | 0.4 V | -2.66 / -2.62 | +2.81 / +2.73 | +1.03 / +1.12 | +0.02 / +0.05 | -0.15 / -0.13 | +0.00 / -0.00 | 39.5 dB | 38.7 dB | 38.7 dB |
| ss_hot | 0.6 V | -5.74 / -5.66 | +6.85 / +6.65 | +2.48 / +2.70 | +0.05 / +0.10 | -0.41 / -0.38 | +0.00 / +0.00 | 29.8 dB | 29.3 dB | 29.3 dB |
| ff_cold | 0.2 V | -2.13 / -2.29 | +2.11 / +2.25 | +0.00 / -0.00 | +0.02 / +0.03 | +0.00 / +0.01 | +0.00 / -0.00 | 74.6 dB | 67.1 dB | 67.2 dB |
| ff_cold | 0.4 V | -4.40 / -4.51 | +4.54 / +4.61 | +0.75 / +0.79 | +0.02 / +0.05 | -0.09 / -0.07 | +0.00 / -0.00 | 41.6 dB | 41.1 dB | 41.1 dB |
| ff_cold | 0.6 V | -7.63 / -7.70 | +8.32 / +8.32 | +1.82 / +1.94 | +0.03 / +0.08 | -0.59 / -0.54 | +0.00 / -0.00 | 34.1 dB | 33.5 dB | 33.6 dB |
| ff_hot | 0.2 V | -1.94 / -2.05 | +1.90 / +1.97 | +0.00 / -0.03 | +0.03 / +0.09 | +0.00 / +0.01 | +0.00 / +0.00 | 74.0 dB | 65.5 dB | 65.5 dB |
| ff_hot | 0.4 V | -3.17 / -3.11 | +3.25 / +3.13 | +1.02 / +1.07 | +0.03 / +0.07 | -0.07 / -0.06 | +0.00 / +0.00 | 39.6 dB | 39.0 dB | 39.0 dB |
| ff_hot | 0.6 V | -5.67 / -5.51 | +6.04 / +5.77 | +2.46 / +2.58 | +0.05 / +0.11 | -0.45 / -0.39 | +0.00 / +0.00 | 32.3 dB | 31.7 dB | 31.8 dB |
| sf_hot | 0.2 V | -1.69 / -1.76 | +1.66 / +1.70 | +0.00 / +0.00 | +0.02 / +0.05 | +0.00 / +0.01 | +0.00 / -0.00 | 75.1 dB | 65.6 dB | 65.6 dB |
| sf_hot | 0.4 V | -0.85 / -0.55 | +0.98 / +0.67 | +1.00 / +1.08 | +0.00 / +0.00 | -0.11 / -0.09 | +0.00 / -0.00 | 39.8 dB | 39.0 dB | 39.0 dB |
| sf_hot | 0.6 V | -3.27 / -2.89 | +3.76 / +3.33 | +2.33 / +2.50 | +0.02 / +0.04 | -0.45 / -0.41 | +0.00 / -0.00 | 32.4 dB | 31.7 dB | 31.7 dB |
| fs_cold | 0.2 V | -1.83 / -1.95 | +1.80 / +1.91 | +0.00 / -0.00 | +0.01 / +0.03 | +0.00 / +0.01 | +0.00 / -0.00 | 75.7 dB | 67.4 dB | 67.4 dB |
| fs_cold | 0.4 V | -4.30 / -4.40 | +4.52 / +4.58 | +0.82 / +0.88 | +0.02 / +0.04 | -0.11 / -0.09 | +0.00 / -0.00 | 40.4 dB | 39.8 dB | 39.8 dB |
| fs_cold | 0.6 V | -8.42 / -8.53 | +9.89 / +9.91 | +2.00 / +2.16 | +0.04 / +0.08 | -0.52 / -0.49 | +0.00 / -0.00 | 30.5 dB | 30.0 dB | 30.1 dB |

The hand sum at 0.2 V is 7.5 to 10 dB above the simulation, because the simulated mirror and bias paths have larger quadrature parts than the hand model gives them, and at that level little else is left. Both sums are under the floor there. At 0.4 and 0.6 V the hand sum is within 1.1 dB of the simulation.

The top of the span sets the row at every corner. Three parts add there:

- The Q7 mirror (mirror, bias and well together) leaves +0.4 to +2.3 %. Its source and gate terms are each 3 to 11 % and cancel, because VBP follows the rail through its diode. What is left is the drop of Q7's gm as Q7 nears triode at the top of the span, and it is largest at ss_cold, where Q7 keeps 0.117 V.
- Q9's drain, through the selects, adds +1.9 to +2.7 %. It is the larger part at six corners.
- Q2D takes back 0.4 to 0.5 %.

Even without the select path the rest would leave 1.9 % at ss_cold (34 dB), so both the select path and the mirror must shrink to reach the 40 dB row.

What each lever buys by hand, one at a time from the chosen point (`scripts/hand_levers.py` on commit a4aa159, 2026-12-21). The paths are the in-phase shares at ss_cold and 0.6 V:

| Lever | Worst rejection | At | ss_cold, 0.6 V | Q7's drain-source voltage | Mirror paths | Select path | Q2D path | Write error, worst |
|---|---|---|---|---|---|---|---|---|
| chosen point | 28.6 dB | ss_cold, 0.6 V | 28.6 dB | 0.117 V | +2.34 % | +1.78 % | -0.43 % | 0.231 mV (sf_hot) |
| Q7, Q8 twice as long and wide (20/2 um) | 29.7 dB | ss_cold, 0.6 V | 29.7 dB | 0.115 V | +1.91 % | +1.79 % | -0.43 % | 0.215 mV (sf_hot) |
| Q5, Q6 twice as wide (8/0.25 um) | 31.6 dB | ss_hot, 0.6 V | 31.9 dB | 0.139 V | +1.27 % | +1.71 % | -0.43 % | 0.469 mV (ss_hot) |
| follower current twice (5 uA) | 18.2 dB | ss_cold, 0.6 V | 18.2 dB | 0.091 V | +10.82 % | +1.88 % | -0.46 % | 0.350 mV (ss_cold) |
| follower current half (1.25 uA) | 32.2 dB | ss_hot, 0.6 V | 32.9 dB | 0.140 V | +0.99 % | +1.71 % | -0.43 % | 0.120 mV (sf_hot) |
| Q9, Q10 twice as long and wide (32/0.5 um) | 29.2 dB | ss_cold, 0.6 V | 29.2 dB | 0.117 V | +2.35 % | +1.55 % | -0.43 % | 0.064 mV (sf_hot) |
| Q2D twice as wide (2/0.45 um) | 29.8 dB | ss_cold, 0.6 V | 29.8 dB | 0.117 V | +2.34 % | +1.78 % | -0.88 % | 0.231 mV (sf_hot) |
| Q2D four times as wide (4/0.45 um) | 32.6 dB | ss_cold, 0.6 V | 32.6 dB | 0.117 V | +2.34 % | +1.78 % | -1.78 % | 0.231 mV (sf_hot) |
| reference written at 0.4 V | 30.6 dB | ss_cold, 0.6 V | 30.6 dB | 0.117 V | +2.06 % | +1.05 % | -0.15 % | 0.231 mV (sf_hot) |

- A longer Q7 buys 1 dB, because Q7's drain-source voltage stays where it is.
- A wider Q5 lowers its Vsg and leaves Q7 more voltage (3 dB), but its larger gate doubles the hand write error, past the 0.4 mV row.
- A lower follower current does the same for Q7 (4.3 dB at ss_cold), and the worst corner moves to ss_hot at 32.2 dB, 3.6 dB above the chosen point. A higher current puts Q7 in triode and loses 10 dB.
- A longer Q9 trims the select path by 13 % (0.6 dB). It lowers the write error, because it slows A's rise, but the INL bench found that it lengthens the ghost of the last sample (attempt 5 of `doc/pedestal_and_supply.md`), which this model does not hold.
- A wider Q2D cancels more of the other paths at 0.6 V (4 dB at four times the width). Its share grows at every level with its width, and attempt 2 of the same note saw a wider Q2D move the worst corner rather than remove it.
- A reference written at 0.4 V halves the level difference that the select and Q2D paths see (2 dB), and the cells at 0.2 V then see the same difference in the other sense.

No single lever reaches 40 dB. The next attempt should take Q9's drain off the rail (a cascode biased from the 1.5 V rail or a select on Q9's source) and give Q7 more voltage (a lower current with a wider Q5), with the write error held by the model's follower term.

The tables above are of the point before the read cascodes. The third attempt of `doc/pedestal_and_supply.md` took both levers: the cascode on the 1.5 V rail and a read current of a quarter of the write current. In the `make model` run of commit 9633da4 the simulated sum at 0.6 V is 0.03 to 0.57 % of the ripple at the seven corners (worst at ss_cold), against 2.1 to 3.9 % before.

## Tests

`tests/test_handmodel.py` holds the write settling against a hand calculation (1 and 2 kOhm on 200 fF for 4.85 ns, 0.1234 mV), the follower's rise against the closed form, kT/C, the droop's signs, the shift of S when WMODE falls (a 60 mV drop of A through 6 fF onto 200 fF), the readout's slew and settling, and the sum of two paths of opposite sign. A missing sweep, a missing figure and a garbled figure fail with their names. `tests/test_model.py` holds the band at 0.49, 0.51, 1.99 and 2.01 with the hand figure above and below, the phase rule at 59 and 61 degrees, the floors, a missing corner and a missing figure, and the command's exit codes. `tests/test_psrr_paths.py` holds the sum of the paths against the psrr bench at tt.

## Not in the model

- The ghost of the last sample, the INL and the pedestal spread. The pedestal and INL benches and the mismatch rows hold them.
- Extraction. Every simulated figure here is on the schematic.
- The coupling of PHIFN and INH through M, which the path deck puts at 0.001 % of the ripple or less.
