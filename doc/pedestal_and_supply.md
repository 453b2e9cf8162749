# Pedestal spread and supply rejection

Two benches measure the rows that depend on mismatch and on the level of the stored sample. Both hold one extracted `ms_ref`, extracted `ms_cell` instances in column 1 of the tile on their own bus pairs, the tile's other reference halves on VREF as one drawn half at m = 15 or 13, a 20 uA sink on each bus line and 10 pF on each side, as the droop, INL and readout benches do (`templates/dut.j2`). Unlike the droop, INL and psrr_write benches, they keep the write line from an ideal source (below, under Results of the supply rejection through the write). Cells in rows 3 and 4 take PHIS2 and INH2. The clocks come from `kotka_sizer/clocks.py`, with each write sequence cut after column 1 and followed by the reference slot, so that a mismatch sample has about 30 clock edges.

The pedestal spread is met after a resize that scaled the storage capacitor with its switches and gave the followers more area. The supply rejection was not met by sizes alone (attempts 1 and 2 below). The third attempt changed the readout, with a read cascode on the 1.5 V rail and two follower currents, and meets both rows after extraction.

## Benches

**Pedestal** (`benches/pedestal.sp`, figure `pedestal.pedestal_mv`). The row-1 cell is written at 0.6 V and read for 500 ns, then written at 0.2 V, which is the baseline that the reference cell takes in both sequences, and read again for 500 ns. The 0.2 V level is therefore written after the other extreme of the span. The pedestal is the differential output of the second read divided by the gain between the two reads, which is the offset of the cell against the reference referred to the input. The bench also prints S minus the write line at 0.2 V and at 0.6 V (`pedestal_low_mv`, `pedestal_high_mv`) and VREF minus the line (`pedestal_reference_mv`). These show how much of the channel charge the dummies leave at each level.

**Supply rejection** (`benches/psrr.sp`, figure `psrr.psrr_db`). One write sequence puts 0.2, 0.4 and 0.6 V into the cells of rows 1 to 3 and the baseline into the reference cell. The three cells are then read at once, each on its own bus pair, while VDD carries 10 mV at 1 MHz from the read select on. VDD and every control that is high during the read (PHIFN of each row, PHIS1N and PHIS2N on the gates of Q2D, INH1, INH2 and the reference cell's PHIFN, PHISN and INH) follow the same PWL of the ripple, 20 points a period, as drivers on the rippling rail would. The amplitudes are taken over the second period of the read, after the readout has settled. For each cell the rejection is 20 log of the rail's ripple over the differential ripple divided by the gain of the end-point line through the 0.2 V and 0.6 V cells, and the figure is the worst of the three. The bench also prints the ripple of each S node and of VREF, and the drain-source voltage left to Q7 of the 0.6 V cell (`mirror_margin_v`).

The amplitude is computed by `ripple` in `templates/figures.j2`. It takes off the straight line through the window's end points and then takes the first Fourier coefficient over whole periods. `tests/test_figures.py` holds it against a sine of 0.1 mV on an offset of 0.45 V with a drift of 2 mV a period, at three phases and over one and two periods, to 1 %. The drift alone would read 0.64 mV without the line taken off. The rejection and the choice of the worst cell are held against a hand calculation with the worst cell in each position.

signoff draws mismatch samples at tt for a row that names no corners, so `psrr_mismatch` runs at tt only. The project's row `psrr_mismatch_corners` runs the same 40 samples at all seven corners, which is the budget of 280 supply-rejection samples in the plan.

## Results

The results in this section are of the point before the read cascodes. The figures of today's point are under attempt 3 below.

`signoff run signoff/microstore.toml` in `.ci/run` on a clean clone of commit 3b46c15 (2026-12-21, four pinned cores), on the extracted cells of the chosen point:

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| pedestal_spread (sigma of 40 samples) | 5 mV | 4.06 mV | ff_hot | 0.94 mV |
| psrr | 40 dB | 29.0 dB | ss_cold | -11.0 dB, unmet |
| psrr_mismatch (40 samples at tt) | 40 dB | 31.1 dB | tt, sample 10 | -8.9 dB, unmet |
| psrr_mismatch_corners (own, 40 samples at each corner) | 40 dB | 28.3 dB | ss_cold, sample 10 | -11.7 dB, unmet |

The pedestal sigma was 4.03 mV at tt and 4.00 mV at ss_cold. The same run gives the rows that were met before the resize:

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| write_error | 0.4 mV | 0.176 mV | sf_hot | 0.224 mV |
| droop | 5 mV | 3.72 mV | ff_hot | 1.28 mV |
| inl | 2 mV | 1.86 mV | ff_hot | 0.14 mV |
| inl_ghost (own) | 2 mV | 1.59 mV | ff_cold | 0.41 mV |
| readout_settling | 500 ns | 258.2 ns | sf_hot | 241.8 ns |
| column_boundary (own) | 0.4 mV | 0.0043 mV | ss_hot | 0.396 mV |

The three planted faults were caught in the same run: `quarter_width_switch` with 0.48 to 22.5 mV of write error, `phis_falls_at_next_column` with 0.67 to 3.98 mV of shift and `six_microamp_sink` with 687 to 778 ns of settling, each at all seven corners.

The cheaper decks of commit 3a20c83 (`doc/benchmarks.md`) gave, in the `signoff run` of its `.ci/run` on a clean clone (2026-12-21), a pedestal sigma of 4.06 to 4.11 mV (worst at tt), a supply rejection of 28.98 dB at ss_cold nominal, 31.02 dB at tt (sample 15) and 28.34 dB at ss_cold (sample 10) over the samples. The other rows moved by less than 0.01 mV, and the readout's worst case went from 258.2 ns at sf_hot to 257.4 ns at ff_hot.

The rejection of each level at each corner, nominal, in dB, with the drain-source voltage left to Q7 of the 0.6 V cell:

| Corner | 0.2 V | 0.4 V | 0.6 V | Q7 (V) |
|---|---|---|---|---|
| tt | 63.9 | 39.5 | 31.4 | 0.208 |
| ss_cold | 65.6 | 41.5 | 29.0 | 0.124 |
| ss_hot | 63.8 | 38.4 | 29.5 | 0.198 |
| ff_cold | 64.1 | 40.8 | 33.6 | 0.220 |
| ff_hot | 62.7 | 38.7 | 31.7 | 0.300 |
| sf_hot | 63.1 | 38.6 | 31.6 | 0.274 |
| fs_cold | 64.6 | 39.5 | 30.4 | 0.148 |

A cell at the reference's level cancels to 62 dB or more. The rejection falls with the level at every corner, and at the top of the span it is 29 to 34 dB, so the level-dependent paths below set it, not the reference cell. S of a cell takes 0.63 to 0.87 % of the ripple at 0.2 V and 0.26 to 0.46 % at 0.6 V through Q2D, and VREF follows the 0.2 V cell to within 1 %.

## Sizing attempts

The attempts were run on the rendered schematics with the project's `evaluate()` (the runs of 2026-12-21, by a scratch script with the same call as `scripts/sweep_candidates.py`, which gives the same write figures for the first two points of the table). Mismatch figures are the deviation over the same fixed seeds at tt, 1 to 32 where the table names no other count, so the candidates are compared sample by sample. On the schematic the point of commit 86b70d1 writes with 0.148 mV at ss_cold and droops 3.24 mV at ff_hot, where the extracted cells gave 0.197 and 3.63 mV in its sign-off run, and its pedestal sigma over seeds 1 to 40 was 6.07 mV against 6.80 mV on the extracted cells (`signoff run` of commit 1fc8cba).

| Attempt | Change from the point of commit 86b70d1 | Pedestal sigma | Worst psrr | Rows lost |
|---|---|---|---|---|
| 0 | none | 6.07 mV (40 seeds) | 28.0 dB ss_cold | |
| 1 | Q5, Q6 16/0.5 um in 4 fingers, Q7, Q8 30/2 um, Q9, Q10 8/1 um, 1.5 uA | | 41.4 dB sf_hot, all seven corners met | write 0.37 to 0.73 mV, ghost 30 to 40 mV, droop 26 to 33 mV |
| 2 | Q5, Q6 6/0.25 um, Q9, Q10 8/0.25 um, Q2D 2/1 um | 4.49 mV (24 seeds, without the Q2D change) | 33.0 dB ff_cold, 48.1 dB ss_hot | write 1.0 mV at ss_cold |
| 3 | Q9, Q10 8/0.25 um | 4.88 mV | | |
| 4 | Q9, Q10 12/0.25 um, sinks 10/4 um | 4.23 mV | | write 0.409 mV at ss_cold |
| 5 | Q9, Q10 16/0.25 um, sinks 10/4 um | 3.99 mV | | ghost 2.09 to 2.72 mV |
| 6 | attempt 4 with 3 uA followers | 4.24 mV | 24.2 dB ss_cold | write 0.517 mV at ss_cold |
| 7 | attempt 4 with Q2 at 4 um | 4.15 mV | 27.9 dB ss_cold | droop 6.3 mV at ff_hot |
| 8 | Q5, Q6 6/0.5 um, Q9, Q10 12/0.5 um | 2.95 mV (24 seeds) | 29.4 dB ss_cold | write 0.75 mV, ghost 10 to 13 mV |
| 9 | capacitor 12 x 12 um, Q1 11.5 um, Q1D 5.75 um, Q2 4.3 um, Q9, Q10 12/0.25 um, sinks 10/4 um | 4.22 mV | | none at ss_cold, ff_cold and ff_hot (write 0.269 mV, droop 3.79 mV, ghost 1.30 mV) |
| 10 | capacitor 13 x 13 um, Q1 13.5 um, Q1D 6.75 um, Q2 4.6 um, Q9, Q10 14/0.25 um, sinks 10/4 um | 4.03 mV (40 seeds); extracted 5.11 to 5.23 mV (40 seeds) and 4.93 to 4.94 mV (200 seeds) | 27.4 dB ss_cold (extracted) | none at the seven corners, after extraction too (write 0.176 mV, droop 3.92 mV, INL 1.85 mV, ghost 1.28 mV) |
| 11 | attempt 10 with Q5, Q6 3.5 um and Q9, Q10 16 um | 3.75 mV (40 seeds) | | ghost 1.82 mV at ff_cold |
| 12 | capacitor 14 x 14 um, Q1 15.7 um, Q1D 7.85 um, Q2 5 um, Q5, Q6 4/0.25 um, Q9, Q10 16/0.25 um in four fingers, sinks 10/4 um | 3.65 mV (40 seeds); extracted 4.50 mV at ff_hot (40 seeds) | | none at the seven corners on the schematic (write 0.212 mV, droop 3.12 mV, INL 1.50 mV, ghost 1.75 mV); extracted INL 1.90 mV and ghost 1.57 mV at ff_hot |

The pedestal spread comes from the readout halves. The write path's share is 0.8 mV (the sigma of S minus VREF), and the followers give the rest: Q9 against Q10 first, then Q5 against Q6 and the bus sinks. Reaching 4 mV on the schematic takes about 3 um2 of gate on each of Q9 and Q10. That gate loads A, and Q9 is fully on to the idle bus during a write. A then slews for longer after a rising write, Q5's gate couples the slew into S, and the write error at ss_cold passes its 0.4 mV bound (attempt 4, and about a third more after extraction). A larger follower current shortens the slew but moves more charge during the gate (attempt 6). Wider or longer Q5 and Q6 couple more (attempt 8), and a wider Q2 leaks more in hold (attempt 7).

What breaks the tie is the storage capacitor. Scaling C, Q1, Q1D and Q2 together keeps the write time constant and the charge injected per volt, while the charge that Q5's gate couples from A moves S by less. Attempt 10 (commit ce39e81) met every other row after extraction, but its spread on the extracted cells was 20 to 30 % above the schematic's and missed the row in the sign-off run of commit 2dc9e80. Attempt 12 is the chosen point (commit 20757b6). Its capacitor is 1.96 times the old one, and Q2 grew by 1.67 times only, because its leakage sets the droop at ff_hot. Q9 and Q10 are drawn in four fingers, because with 8 um fingers the readout's layout broke six rules of the kit's DRC (`signoff run` of commit cb9d8e8). The storage cell is now 42.4 by 20.3 um and the reference cell 83.0 by 36.9 um. The INL at ff_hot (1.90 mV after extraction in a `signoff sim` run of this point before its commit) is now the row with the least margin after the supply rejection.

Three paths set the supply rejection at the top of the span. The plan's third review found the first two.
- Q7 of a cell at 0.6 V is near triode. Q5 needs 0.43 to 0.50 V of Vsg at ss_cold for the sizes tried, which leaves Q7 100 to 170 mV. At the point of commit 86b70d1, A of the 0.6 V cell rippled 434 uV against 206 uV on the reference half (ss_cold, schematic).
- Q9's drain follows VDD through the selects. A single sg13_lv_nmos at 20 uA and ss_cold moved its source by 3.6 % of its drain's change at a 0.6 V level and 2.5 % at 0.2 V (4/0.25 um), 2.7 and 1.9 % (16/1 um) and 2.3 and 1.6 % (32/2 um). The difference between levels is 0.7 to 1.1 % of the ripple, which alone limits the rejection at the output to 39 to 43 dB.
- Q2D couples PHISN into S by 1.4 % at 0.2 V and 0.5 % at 0.6 V (tt, extracted). This path has the opposite sign to the other two.

`doc/hand_model.md` measures these paths apart at every corner, by hand and with an analysis deck that ripples one group of terminals at a time. At ss_cold and 0.6 V, on the schematic, the Q7 mirror leaves +2.3 % of the ripple, Q9's drain +2.0 % and Q2D -0.4 %, and Q9's drain is the larger part at the other six corners (`scripts/path_table.py` on commit a4aa159, 2026-12-21).

A point that meets 40 dB (attempt 1) does so with a low follower current, wide followers and a long Q9, and it fails the write, ghost and droop rows by large factors. Attempt 2 tunes the opposite sign of the Q2D path and moves the worst corner instead of removing it. A cascode on Q9's drain would remove the second path, but with OUT up to 0.62 V it needs its gate at about 1.3 V, above the 1.2 V rail. The next levers are a read select on Q9's source, so that Q9's gate does not load A during a write, and a cascode biased from the 1.5 V rail.

## Attempt 3: read cascodes and follower modes

The paths of attempts 1 and 2 trade against each other inside the readout as drawn, so the third attempt changes the circuit, as the plan's section "Supply rejection against the ghost" proposes.

- An NMOS cascode (Q15, Q16) at the top of each read branch, drain on VDD, gate on VCAS, source into the column select. VCAS is tied to the 1.5 V rail, so the cascode's source, and Q9's drain behind the on selects, sits near 0.9 V whatever VDD does. This removes the select path.
- Two follower currents set by the tile's pin WMODE (`doc/tile.md`). The write current lets A finish its rise after a rising write quickly, which keeps the ghost small. The read current, a quarter of it, leaves Q7 more drain-source voltage at the top of the span, which shrinks the mirror's level-dependent residue.

The change went to a reviewer before it was drawn (`doc/design_review.rst`). The probes below ran on the schematic with `kotka-sizer measure` at the seven corners (commit 714ba21, or its templates with the design file named, 2026-12-22). A blank is a bench not run in that probe.

| Point | psrr | write | droop | INL | ghost | readout |
|---|---|---|---|---|---|---|
| before the change: no cascode, 2.5 uA always | 28.4 dB (ss_cold) | | | | 1.60 mV (ff_hot) | |
| cascode 4/0.25 um, 2.5 uA written, 1.25 uA read | 43.4 dB (ss_cold) | | 3.17 mV (ff_hot) | 1.41 mV (sf_hot) | 2.23 mV (ff_hot) | 262 ns |
| the same with a 16/0.25 um cascode in four fingers | 42.9 dB (ss_cold) | | | 1.37 mV (sf_hot) | 2.23 mV (ff_hot) | |
| 3.5 uA written, 1.17 uA read | 44.3 dB (ss_cold) | | | 1.60 mV (sf_hot) | 1.48 mV (ff_hot) | |
| 5 uA written, 1.25 uA read | 43.5 dB (ss_cold) | 0.290 mV (ss_cold) | 3.31 mV (ff_hot) | 1.45 mV (sf_hot) | 0.60 mV (ff_hot) | 262 ns |
| 5 uA written, 1.67 uA read | 40.2 dB (ss_cold) | | | 1.51 mV (ff_hot) | 0.61 mV (ff_hot) | |
| 4.5 uA written, 1.125 uA read (design point) | 44.8 dB (ss_cold) | 0.356 mV (ss_cold) | 3.29 mV (ff_hot) | 1.71 mV (sf_hot) | 0.84 mV (ff_hot) | 262 ns |

With the cascode and the read current at 1.25 uA the rejection is above 40 dB at every corner. The ghost grew from 1.60 to 2.23 mV with 2.5 uA written and fell with more write current (1.48 mV at 3.5 uA, 0.60 mV at 5 uA). The read current sets the rejection: 1.67 uA left 40.2 dB at ss_cold. We did not take the ghost's growth at 2.5 uA apart further.

After the layouts of both cells and the tile were drawn with Q15, Q16, VCAS, the read diodes and QMODE, `signoff run signoff/microstore.toml` on commit 23d6b08 (2026-12-22, cores 4 to 7, on the extracted cells of the design point at 4.5 uA written and 1.125 uA read) met every binding and own row:

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| psrr | 40 dB | 45.3 dB | ss_cold | 5.3 dB |
| psrr_mismatch (40 samples at tt) | 40 dB | 53.0 dB | tt, sample 31 | 13.0 dB |
| psrr_mismatch_corners (own, 40 samples at each corner) | 40 dB | 44.3 dB | ss_cold, sample 29 | 4.3 dB |
| pedestal_spread (sigma of 40 samples) | 5 mV | 4.71 mV | ss_cold | 0.29 mV |
| write_error | 0.4 mV | 0.112 mV | ss_hot | 0.288 mV |
| droop | 5 mV | 3.63 mV | ff_hot | 1.37 mV |
| inl | 2 mV | 1.83 mV | sf_hot | 0.17 mV |
| inl_ghost (own) | 2 mV | 0.81 mV | ff_hot | 1.19 mV |
| readout_settling | 500 ns | 260.6 ns | ss_hot | 239.4 ns |
| column_boundary (own) | 0.4 mV | 0.015 mV | ss_hot | 0.385 mV |
| write_error_lower_half (own) | 0.4 mV | 0.092 mV | ff_hot | 0.308 mV |

The rejection of each level in the same run, nominal, in dB, with the drain-source voltage left to Q7 of the 0.6 V cell in read mode:

| Corner | 0.2 V | 0.4 V | 0.6 V | Q7 (V) |
|---|---|---|---|---|
| tt | 63.2 | 58.0 | 54.3 | 0.244 |
| ss_cold | 64.4 | 71.6 | 45.3 | 0.152 |
| ss_hot | 62.6 | 56.1 | 48.3 | 0.239 |
| ff_cold | 64.2 | 58.0 | 66.4 | 0.250 |
| ff_hot | 62.4 | 52.6 | 50.8 | 0.343 |
| sf_hot | 62.7 | 53.4 | 52.7 | 0.316 |
| fs_cold | 64.2 | 56.8 | 49.4 | 0.177 |

The `.ci/run` of commit 5fda735 on a clean clone (four pinned cores, 2026-12-22), where the INL bench writes sequences cut after column 1, gave every row of the first table within 0.01 mV, 0.02 dB and 0.1 ns of these figures (INL 1.831 mV at sf_hot, ghost 0.802 mV at ff_hot).

The top of the span still sets the row, now 11 to 33 dB better than before the change. The pedestal spread grew from 4.06 to 4.71 mV, the least margin of any binding row (6 %), with the INL next (9 %). The planted fault `mode_switch_always_on` (QMODE's gate on VSS, so every write runs at the read current) raised the ghost to 2.36 to 3.10 mV at the seven corners in the same run.

## Supply rejection through the write

The psrr bench starts its ripple at the read select, so whatever the rail did while the cells and the reference cell were written is a constant of its read window and is never counted. The rail ripples while the tile is written too, and each write stores the rail's level at its own instant, in the cells and up to 88 ns later in the reference cell. The own row `psrr_write` holds the psrr row's 40 dB for this case.

**Bench** (`benches/psrr_write.sp`, figure `psrr_write.psrr_db`). The ripple, 10 mV at 1 MHz, runs from time 0 through three cycles. Each cycle resets the cells and the reference cell to VLO for 50 ns, raises WMODE, writes 0.2, 0.4 and 0.6 V into the cells of rows 1 to 3 of column 1 with column 1's clocks of the tile's write sequence, writes the reference cell in its tile slot 16 slots (88 ns) after the first cell, and reads the three cells for 1.4 us. The other columns' row pulses are left out, as they move a first-row cell by microvolts (the column_boundary row). The cycles start 7/3 ripple periods apart, so the ripple's phase at the write moves by 120 degrees from one cycle to the next, and the reset gives each cycle the same history. VDD and every control follow the ripple while they are high, as drivers on the rail would (`rippled` in `kotka_sizer/clocks.py`). The write line comes from `ms_buffer` on the 1.5 V rail, which does not ripple, with the other cells' write paths on it, as in the droop and INL benches (`doc/reference_cell.md`).

The mean of each differential output over one period of its window holds what the write stored. Its dependence on the write's phase is a sine, whose amplitude we take from the three means (`write_rejection` in `templates/figures.j2`). A sample written and read at the worst phases holds both parts, so the figure of each cell is the rail's ripple over the sum of the stored part and the largest read ripple of the three windows, both referred to the input by the end-point gain, and the bench's figure is the worst cell. `tests/test_figures.py` holds this against a hand calculation, with the worst cell and the largest read window in either position. The bench also prints each part, the in-phase and quadrature parts of the stored sine, and the same stored part of S minus VREF.

A cell at the reference cell's level cancels only what the two store alike at the same instant. The reference cell takes its sample later than the cells of column 1, so even equal shares of the rail leave their difference times 2 sin(θ/2), θ being the ripple's phase over 88 ns (0.55 rad at 1 MHz, a factor of 0.55).

**What the buffer adds.** When PHIF falls, the four Q1 of the row (eight in the reference cell) pour their channel charge into the write line faster than the follower holds it. With PHIF falling in 0.2 ns the line dipped 61 mV at tt on the schematic, to 0.146 V from 0.207 V, while Q1 still conducted, and S followed it down before Q1D's rise brought it back. Held 10 mV above and then below 1.2 V through one write sequence (VDD and every control), the stored levels followed the rail by -2.9 to -5.8 % at tt and VREF by -5.6 % (`kotka-sizer measure --bench psrr_write` decks held at each level by hand). The dip, and the channel charge behind it, grow with the gate drive, which is the rail. Equal shares in the cells and the reference cell would still leave 0.55 of them through the 88 ns between their writes. The shares fell with a slower PHIF fall and a stiffer follower (to -0.3 to -3.2 % with the fall at 0.8 ns), but not to the 1 % or so that 40 dB needs.

**Results.** The design point has PHIF falling in 0.5 ns, PHIFN rising 0.2 ns after PHIF starts to fall, and the follower with four emitters at 450 uA (attempt 8 below). `signoff run signoff/microstore.toml` on the work tree of this change (2026-12-23, cores 0 to 3), on the extracted cells with `ms_buffer` on its schematic:

| Corner | 0.2 V stored | 0.4 V stored | 0.6 V stored | 0.6 V read | psrr_write |
|---|---|---|---|---|---|
| tt | 0.209 mV | 0.157 mV | 0.183 mV | 0.019 mV | 33.3 dB |
| ss_cold | 0.201 mV | 0.155 mV | 0.247 mV | 0.053 mV | 30.4 dB |
| ss_hot | 0.209 mV | 0.175 mV | 0.248 mV | 0.040 mV | 30.8 dB |
| ff_cold | 0.197 mV | 0.120 mV | 0.134 mV | 0.004 mV | 33.8 dB |
| ff_hot | 0.212 mV | 0.156 mV | 0.169 mV | 0.028 mV | 33.1 dB |
| sf_hot | 0.203 mV | 0.165 mV | 0.200 mV | 0.023 mV | 33.0 dB |
| fs_cold | 0.201 mV | 0.134 mV | 0.148 mV | 0.032 mV | 33.6 dB |

In the same run, with the line from the buffer, the droop was 3.35 mV (ff_hot), the INL 1.87 mV (sf_hot) and the ghost 0.81 mV, and the write error 0.199 mV and readout 258.6 ns on their own benches. The pedestal and psrr benches of that run drove their line through the buffer too, and gave a pedestal sigma of 4.63 mV (ss_cold, 40 samples) and a psrr of 45.5 dB nominal and 43.6 dB at the worst sample (ss_cold). That run took 44 minutes of four cores for the specification's benches, with other runs on the machine, against 14 minutes before, most of it in the 440 mismatch runs of those two benches, which took 10 s each instead of about 4 s. The committed pedestal and psrr benches therefore keep the ideal line, so that `.ci/run` stays within its time. Every row but psrr_write is met. With the buffer laid out and extracted as well, and the decks at reltol 1e-4, `signoff run` on the work tree of the buffer's layout (2026-12-23, cores 4 to 7) gave psrr_write 30.4 dB at ss_cold to 33.7 dB. With the line trimmed onto its levels and the bus sinks at 20/4 um, `signoff run signoff/microstore.toml --only drawn,spec` on the work tree of the sinks' change (2026-12-23, cores 4 to 7) gave 30.3 dB at ss_cold to 34.0 dB. The row stands unmet in `signoff/pending` under `microstore:spec:psrr*`.

### Attempts

Every run on the schematic was `kotka-sizer measure` or `scripts/sweep_candidates.py` with the design file or the candidates named. Attempts 1 to 5 ran with the write line from an ideal source (2026-12-22): attempts 1 to 3 on the first form of the bench (four phases after a warm-up cycle, every column of the tile's write sequence), attempt 4 and 5 on the committed form, the extracted runs by hand on the extracted cells of a `signoff sim` on commit 7e3f291. Attempts 6 to 9 ran with the line from `ms_buffer` (2026-12-23).

| Attempt | Change | psrr_write, worst | Rows lost |
|---|---|---|---|
| 0 | none (commit 5c30293), ideal line | 32.1 dB ff_hot on the schematic; 31.0 dB ff_hot extracted (34.8 dB at best, ss_cold) | |
| 1 | Q1D 9.0 and 9.8 um instead of 7.85 um | 32.1 and 32.5 dB ff_hot on the schematic | INL 1.64 and 1.91 mV at ff_hot |
| 2 | read current follower_ua / 5, / 6 and / 8 instead of / 4, with the lag of attempt 3 | 42.9, 44.1 and 46.0 dB ss_cold on the schematic | INL 2.22, 2.66 and 3.44 mV at sf_hot |
| 3 | PHIFN's rise 0.05 to 0.2 ns after PHIF starts to fall | on the schematic with the read current at / 8, 40.9 to 46.0 dB for 0.05 to 0.1 ns and 38.7 dB (ff_cold) for 0.15 and 0.2 ns; at / 4, 41.1 dB (ss_cold) at 0.08 ns; extracted 36.6 dB (ff_cold) at 0.08 ns in the `.ci/run` of commit ebb43c0 | none at 0.08 ns |
| 4 | Q1 and Q1D at L = 0.13 um with their on-resistance kept (8.16 and 4.08 um), and Q2 too (2.6/0.13 um) | 16.4 and 4.9 dB ss_cold on the schematic | write 2.76 and 27.1 mV at ss_cold |
| 5 | reference cell of k = 4 units instead of 8, lag 0.04 to 0.16 ns; k = 6 at 0.08 ns | k = 4: extracted 40.1 dB (ff_cold) at 0.08 ns; k = 6: 38.4 dB (ff_cold) | k = 4: droop 4.89 mV at ff_hot |
| 6 | the line from `ms_buffer` (one emitter, 400 uA), PHIF falling in 0.2 ns, lag 0.08 ns | 25.7 dB ss_cold on the schematic | INL 4.18 mV (ss_cold), 2.9 mV at tt |
| 7 | PHIF's fall 0.4, 0.6, 0.8 and 1.0 ns with lags of 0.08 to 0.44 ns; the follower with 1, 4 and 8 emitters and 400 or 450 uA (19 points) | 27.2 to 34.9 dB on the schematic, best 34.9 dB (fall 0.8 ns, lag 0.32 ns, 4 and 8 emitters) | INL 2.29 to 3.18 mV (sf_hot) at the falls of 0.8 and 1.0 ns |
| 8 | fall 0.5 ns, lag 0.2 ns, four emitters at 450 uA, the chosen point | 31.6 dB (ss_hot) on the schematic, 30.4 dB (ss_cold) in the sign-off run above | none: INL 1.94 mV (sf_hot) on the schematic, 1.87 mV after extraction |
| 9 | an NMOS dummy on the line for each row and for the reference cell (half, whole and 1.5 times half of the row's Q1), on an inverse of PHIF without lag, added to the decks of attempt 6 | 28.0 to 32.9 dB on the schematic at tt, ss_cold, ff_cold and sf_hot (half), 30.0 and 32.9 dB at ss_cold and tt (1.5 times half) | not run further: it needs a new row clock |

With complementary edges, Q1D forms its channel while Q1 still conducts near threshold, and part of its charge comes from the write line through Q1; delaying PHIFN's rise makes Q1D take its channel from M and S at every level (attempt 3). The read current of attempt 2 helps only the read part and costs INL. With the ideal line the extracted figure stopped at 36.6 to 38.8 dB, because the reference cell's eight units pour their channel charge into 11 to 36 Ohm of its own IN wiring (scaling only those resistors by 0.01 brought 44.6 dB back at tt), and k = 4 reached 40.1 dB only with the droop within 2 % of its row.

With the buffer on the line the line's dip sets the figure. A slower fall spreads Q1's charge over a longer time, and more emitters lower the follower's resistance, but the fall is bounded by the gap between row gates (PHIF's fall must end before the line moves for the next row, `kotka_sizer/design.py`), and a fall beyond 0.5 ns raised the INL at sf_hot above its row. Dummies on the line cancel part of the dip but not its timing. What is left is the write's share of the rail, common to cells and reference cell but written 88 ns apart, and the analysis above puts 40 dB out of reach of the sizes, edges and buffer that these attempts cover. The structural ways out are outside this tile's plan: clock drivers on a rail that does not ripple (the specification puts logic on the 1.2 V rail) or a reference written with every row.

The row has no mismatch samples yet. A run took about three minutes on the extracted cells with the buffer on the line in the sign-off run above, so the 40 samples of the psrr_mismatch row would add most of an hour of four cores to `.ci/run`, and the row is unmet nominally.

## Checks of the mismatch runs

signoff draws each sample on the kit's `_mismatch` sections with `.option seed=N`, N being the sample's number, and runs nominal decks on the plain sections. We checked both at one point, on the pedestal deck of commit 2dc9e80 at tt with the extracted cells of its 200-sample run. Samples 7 and 8 gave 4.9927 and 3.9012 mV, and each printed exactly the same figure (to the 11 digits that ngspice prints) when its deck was run again by hand. The same deck with the plain sections gave 4.7294 mV with seed 7 and with seed 8, so a nominal run has no spread.

ngspice draws the mismatch of the devices in netlist order. A sample therefore keeps its draws only while the devices before it stay the same. Moving the tile's fifteen reference halves of the pedestal deck of commit d0f8007 from before the bus sinks to after them changed its samples by 0.41 mV rms (at most 0.70 mV, seeds 1 to 10 at tt on one extraction, decks of a `scripts/compare_decks.py` run edited by hand on 2026-12-21), because the sinks took other draws. The VREF load now comes last in every differential bench (`templates/dut.j2`).

signoff extracts the cells afresh in every run, and the resistance extraction of `ms_ref` is not the same from run to run. Six runs of `signoff extract signoff/microstore.toml ms_ref` on the same GDS (2026-12-21) gave six different netlists. Each had the same 64 devices and the same 577 resistors and 220 capacitors by value, but tied the device terminals to other pieces of the VREF and VLO nets. On them the pedestal deck gave 9.67 to 9.83 mV at tt for seed 1. Between two `signoff sim` runs of the same decks the pedestal sigma at tt moved from 4.157 to 4.185 mV and the INL at tt from 1.240 to 1.255 mV. `ms_cell` gave the same netlist three times. Decks are therefore compared on one extraction (`scripts/compare_decks.py`). signoff itself is not changed here.

## Longer Monte Carlo

`make montecarlo` runs `signoff sim` with 200 fixed-seed samples of the pedestal bench at its three corners and of the psrr bench at tt, and `kotka_sizer/montecarlo.py` writes the spread and the worst sample of each corner. It fails when a corner has fewer samples than asked or a sample has no figure.

`make montecarlo` on commit 9633da4 (2026-12-22, the read cascodes and follower modes, extracted cells, seeds 1 to 200, about 40 minutes on cores 4 to 7 beside other runs; the worst pedestal sample is the one farthest from the mean, the worst rejection the least):

Pedestal, `pedestal_mv`:

| Corner | Samples | Mean (mV) | Sigma (mV) | Worst sample | pedestal_mv (mV) |
|---|---|---|---|---|---|
| ff_hot | 200 | 6.648 | 4.268 | seed 161 | -7.557 |
| ss_cold | 200 | 4.861 | 4.361 | seed 161 | -9.118 |
| tt | 200 | 5.858 | 4.351 | seed 161 | -8.249 |

Supply rejection, `psrr_db`:

| Corner | Samples | Mean (dB) | Sigma (dB) | Worst sample | psrr_db (dB) |
|---|---|---|---|---|---|
| tt | 200 | 54.373 | 0.580 | seed 31 | 52.988 |

The pedestal sigma over 200 samples is 4.27 to 4.36 mV, against 4.43 to 4.71 mV over the 40 samples of the sign-off run, and the supply rejection's worst sample at tt is the same seed 31 as in the 40-sample row. The rejection now spreads by 0.58 dB (sigma) over the samples, against 0.14 dB before the change.

The run before the change, `make montecarlo` on commit 3b46c15 (2026-12-21, same seeds):

Pedestal, `pedestal_mv`:

| Corner | Samples | Mean (mV) | Sigma (mV) | Worst sample | pedestal_mv (mV) |
|---|---|---|---|---|---|
| ff_hot | 200 | 5.961 | 4.182 | seed 194 | -6.037 |
| ss_cold | 200 | 4.744 | 4.188 | seed 186 | -6.475 |
| tt | 200 | 5.521 | 4.192 | seed 194 | -6.101 |

Supply rejection, `psrr_db`:

| Corner | Samples | Mean (dB) | Sigma (dB) | Worst sample | psrr_db (dB) |
|---|---|---|---|---|---|
| tt | 200 | 31.391 | 0.138 | seed 148 | 31.033 |


Before the change the pedestal sigma was 4.18 to 4.19 mV at the three corners against the row's 5 mV, and `signoff sim` gave the same 4.19 mV at tt with its own (n - 1) deviation. The worst samples lie 2.7 to 2.9 sigma below the mean. The mean, about 5 mV, is the offset of every data cell against the reference cell, which the spread row does not judge. The 40 samples of the sign-off run gave 4.00 to 4.06 mV. The supply rejection moves by only 0.14 dB over the samples, so mismatch does not change its miss.
