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

**Pedestal per volt.** A falling gate hands part of its channel to each side and a rising dummy takes its whole channel. The gate charge of each switch is the integral of its cgg from 0 to the rail with drain and source at the level, and the pedestal per volt is (-s dQ1/dV + dQ1D/dV - dQ2/dV/2 + dQ2D/dV)/C. Q1's other side is the driven write line, so less than half of its channel reaches M. The share s = 0.43 is fitted, not derived: the pedestal bench's slope with 10 uA followers, where A's travel after the write no longer adds to it, gives 0.41 to 0.46 at the seven corners (`kotka-sizer measure --bench pedestal` on a copy of the design point of commit 4aed34a with 10 uA, 2026-12-22). With half, the hand figure was 2.2 times the bench's at 5 uA.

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

`make model` on commit 484ac10 (2026-12-21, schematic, four cores), hand / simulated:

| Quantity | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|---|
| write_tau_ns | ns | 0.3426 / 0.32 | 0.5861 / 0.4834 | 0.5257 / 0.4528 | 0.2206 / 0.2257 | 0.2523 / 0.2564 | 0.4094 / 0.392 | 0.2884 / 0.2762 |
| write_error_mv | mV | 0.1803 / 0.1722 | 0.1565 / 0.2188 | 0.2167 / 0.226 | 0.1266 / 0.1198 | 0.1551 / 0.1455 | 0.2305 / 0.2194 | 0.1387 / 0.1339 |
| ktc_uv | uV rms | 118.3 / 118.5 | 99.44 / 99.53 | 123.2 / 124.1 | 109.8 / 109.3 | 136.1 / 136.4 | 129.2 / 129.9 | 104.3 / 104 |
| droop_low_mv | mV | 0.03709 / -0.2716 (under floor) | 0.008519 / -0.2156 (under floor) | 0.05375 / -0.1791 (under floor) | 0.0622 / -0.3384 (under floor) | 1.636 / 1.788 | 0.1773 / -0.09202 (under floor) | 0.01363 / -0.2956 (under floor) |
| droop_high_mv | mV | -0.01434 / -0.1193 (under floor) | 0.003223 / -0.07668 (under floor) | -0.03014 / -0.09806 (under floor) | -0.02741 / -0.1873 (under floor) | -0.9438 / -1.052 | -0.09784 / -0.198 (under floor) | -0.008956 / -0.1175 (under floor) |
| pedestal_per_v_mv | mV/V | 14.98 / 10.64 | 13.98 / 9.606 | 13.13 / 10.36 | 17.27 / 9.577 | 16.33 / 15.99 | 14.48 / 11.45 | 15.57 / 9.436 |
| q5_vsg_top_v | V | 0.401 / 0.401 | 0.4835 / 0.4836 | 0.4098 / 0.4098 | 0.3902 / 0.3902 | 0.3099 / 0.3099 | 0.3352 / 0.3352 | 0.4608 / 0.4608 |
| q7_vds_top_v | V | 0.199 / 0.199 | 0.1165 / 0.1164 | 0.1902 / 0.1902 | 0.2098 / 0.2098 | 0.2901 / 0.2901 | 0.2648 / 0.2648 | 0.1392 / 0.1392 |
| out_low_v | V | 0.2709 / 0.2716 | 0.2533 / 0.2545 | 0.2711 / 0.272 | 0.2624 / 0.2631 | 0.2771 / 0.2775 | 0.2298 / 0.2317 | 0.3028 / 0.303 |
| out_high_v | V | 0.6161 / 0.6135 | 0.6006 / 0.5987 | 0.6143 / 0.6116 | 0.6104 / 0.6079 | 0.6206 / 0.6177 | 0.5736 / 0.5714 | 0.6497 / 0.6468 |
| sink_vdsat_v | V | 0.2353 / 0.2277 | 0.1937 / 0.1836 | 0.2907 / 0.2793 | 0.1849 / 0.1791 | 0.2779 / 0.2719 | 0.3042 / 0.2862 | 0.1853 / 0.181 |
| sink_margin_v | V | 0.03556 / 0.04384 | 0.05964 / 0.07086 | -0.01954 / -0.007306 | 0.07752 / 0.08394 | -0.0007864 / 0.005587 | -0.0744 / -0.05446 | 0.1174 / 0.122 |
| gm5_us | uS | 50.91 / 50.91 | 59.95 / 59.97 | 44.6 / 44.6 | 60.83 / 60.83 | 45.13 / 45.14 | 44.98 / 45 | 60.24 / 60.26 |
| gm9_us | uS | 456.5 / 469.9 | 547.7 / 559.8 | 403.9 / 411.8 | 538.2 / 559.9 | 399.2 / 413 | 403.2 / 410.9 | 534.8 / 556.3 |
| gm9_low_us | uS | 472.1 / 459.7 | 573.6 / 550.8 | 416.6 / 403.5 | 559.9 / 546.4 | 409.3 / 402 | 414 / 395.4 | 558.1 / 547.5 |
| settle_rise_ns | ns | 118.3 / 90.02 | 99.71 / 76.93 | 132.8 / 104.9 | 101.4 / 73.55 | 134.4 / 89.65 | 133.2 / 101.4 | 101.9 / 75.74 |
| settle_fall_ns | ns | 287.6 / 244.8 | 269.2 / 233 | 300.6 / 257.7 | 271.7 / 230.7 | 303.2 / 256.4 | 299.5 / 258.1 | 271.5 / 229.2 |

Every quantity above its floor agrees, at all seven corners, so no quantity is listed as a miss. The same run agrees on every path's share and on the sum at every corner and level (the path table below). `make model` on commit a2ce61f, before the followers' gm came from their gm/ID tables, agreed as well.

- The write error is set by A's rise, not by settling. We reran the write decks of that run at ss_cold and ff_hot with S less the line written out. S crosses the line 1.5 to 4 ns into the gate and is still rising when the error is read, and the error is S above the line, as the hand model has it. Q9's gate is most of A's load, so a larger Q9 lowers the write error and a wider Q5 raises it (the lever table).
- The droop is leakage only at ff_hot, where hand and simulation agree (1.6 against 1.8 mV at 0.2 V). At the other corners the leakage moves S by less than 0.2 mV and the bench's S moves 0.08 to 0.34 mV down, which this model does not explain. Both are under the floor.
- The pedestal per volt is 13 to 17 mV/V by hand against 9.4 to 16 mV/V simulated. Half of each channel to each side is a coarse split.
- The levels agree to 3 mV. At ss_hot, ff_hot and sf_hot OUT at 0.2 V sits at or below the sink's 2 I/gm (-54 to +6 mV simulated), so the bus sink leaves saturation at the bottom of the span at the hot corners, where the plan expected about 150 mV. The readout and INL rows pass with it, and the next sizing should keep the sink's margin in view.
- The hand readout settling is 15 to 50 % longer than simulated, because it slews the whole falling step and takes the small-signal constant for the large-signal start of a rising read.

## Supply rejection path by path

`templates/psrr_paths.sp.j2` writes the three levels through the switches exactly as `benches/psrr.sp` does, renders the cell with its rail terminals split into groups (the devices are drawn once, in `templates/cell_devices.j2`) and puts the 1 MHz ripple on one group at a time:

| Group | Terminals |
|---|---|
| mirror | sources of Q7 and Q8 |
| bias | source of the VBP diode |
| select | sources of Q13 and Q14, which feed Q9's drain, and the gates of the off selects in the VREF load |
| well | n-wells of Q7, Q8, Q11 to Q14 and the VBP diode |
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

## Tests

`tests/test_handmodel.py` holds the write settling against a hand calculation (1 and 2 kOhm on 200 fF for 4.85 ns, 0.1234 mV), the follower's rise against the closed form, kT/C, the droop's signs, the readout's slew and settling, and the sum of two paths of opposite sign. A missing sweep, a missing figure and a garbled figure fail with their names. `tests/test_model.py` holds the band at 0.49, 0.51, 1.99 and 2.01 with the hand figure above and below, the phase rule at 59 and 61 degrees, the floors, a missing corner and a missing figure, and the command's exit codes. `tests/test_psrr_paths.py` holds the sum of the paths against the psrr bench at tt.

## Not in the model

- The ghost of the last sample, the INL and the pedestal spread. The pedestal and INL benches and the mismatch rows hold them.
- Extraction. Every simulated figure here is on the schematic.
- The coupling of PHIFN and INH through M, which the path deck puts at 0.001 % of the ripple or less.
