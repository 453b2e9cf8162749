# Storage cell ms_cell

`ms_cell` is one Microstore storage cell with both halves of its differential readout, after Fig. 2 of "Microstore: the Stanford Analog Memory Unit" (section 3, Chip Design). A sample is written on the cap_cmim capacitor C only while the row clock PHIF and the cell's column clock PHIS are both high. Q1 sets the sampling instant, Q2 isolates C, and the dummies Q1D (on the middle node M) and Q2D (thick oxide, on the storage node S) take back part of their channel charge. Q3 holds M at VLO while INH is high, and Q4 resets S to VLO. The PMOS follower Q5 and the NMOS follower Q9 drive the bus OUT through the read switches Q11 and Q13 and the NMOS cascode Q15, whose gate is on VCAS and whose drain is on VDD. Q6 to Q14 and Q16 repeat the readout for the reference line VREF onto OUTB. Every size and bias is taken from `design/chosen.toml`.

## Pins

| Pin | Direction | Runs | Function |
|---|---|---|---|
| IN | input | row, Metal2 | write line |
| PHIF, PHIFN | input | row, Metal2 | row clock and its inverse (gate of Q1D), which rises phifn_lag_ns after PHIF starts to fall |
| PHIS, PHISN | input | column, Metal3 | column clock of the cell's half-column and its inverse (gate of Q2D) |
| INH | input | column, Metal3 | holds M at VLO, high except while the column is written |
| RST | input | row, Metal2 | resets S to VLO |
| VLO | supply | row, Metal2 | return of Q3 and Q4 |
| VREF | input | column, Metal3 | reference level, gate of Q6 |
| VBP | bias | row, Metal2 | gate of the mirror sources Q7 and Q8 |
| VCAS | bias | row, Metal2 | gate of the read cascodes Q15 and Q16, tied to the 1.5 V rail |
| ROWSELN, COLSELN | input | row Metal2, column Metal3 | read selects, active low |
| OUT, OUTB | output | column, Metal3 | signal and reference buses, sunk at the tile edge |
| VDD | supply | row, Metal2 | 1.2 V |
| VSS | supply | ring, Metal1 | ground, substrate ring and capacitor bottom plate |

## Specification

Measured by `signoff run signoff/microstore.toml` in `.ci/run` on a clean clone of commit f344de8 (2026-12-20), on the extracted cell (Magic, resistance and capacitance) at the seven corners of the specification.

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| write_error | at most 0.4 mV | 0.197 mV | ss_cold | 0.203 mV |
| column_boundary (the project's own row) | at most 0.4 mV | 0.0022 mV | ff_hot | 0.398 mV |

The column_boundary row holds a first-row cell against its row's pulse for the next column, with a full-span different sample and PHIS falling midway through its idle window (`benches/boundary.sp`). The droop, INL and readout rows hold this cell together with the reference cell and are in `doc/reference_cell.md`. The other rows need the tile, the buffer or benches that are not built yet. They stand in `signoff/pending`.

Two planted faults are caught in the same run. `quarter_width_switch` (Q2 at a quarter of its width in both schematic and layout) raised the write error to 20.2 mV at ss_cold. `phis_falls_at_next_column` (PHIS falling centred on the row's rise for the next column) moved the first-row cell by 0.64 to 4.35 mV.

## Conditions

The write bench (`benches/write.sp`) writes 0.2 V through the switches, steps the write line to 0.6 V and writes it with one 5 ns coincidence of PHIF and PHIS. The error is S minus IN, taken 10 ps before PHIF leaves its top level, and is printed as a magnitude (`error_mv`) and with its sign (`error_signed_mv`). The value at the 50 % point of the PHIF fall is printed as `error_at_fall_mv` for information only, because it holds the fall's feedthrough.

- The write and boundary benches drive the line from an ideal source at the tile's IN pin. The benches of the differential read drive it through `ms_buffer` (`doc/reference_cell.md`), and the buffer bench writes the tile through it (`doc/buffer.md`).
- Clock edges, the follower current and VLO are the `[timing]` and `[bias]` values of `design/chosen.toml`. INH falls one gap before PHIS rises and rises one gap after PHIS has fallen.
- The column boundary bench (`benches/boundary.sp`) takes its clocks from the tile's write sequence (`kotka_sizer/clocks.py`), with 5.5 ns slots and a 0.5 ns gap between row gates.
- Both benches give TMAX (0.5 ns) and use KLU, chosen by the comparison in `doc/benchmarks.md`.
- VBP comes from a diode-connected copy of Q7 fed with the follower current, and each bus has an NMOS mirror sink of the bus current.

PHIFN rises phifn_lag_ns (0.2 ns) after PHIF starts its 0.5 ns fall, so that Q1D forms its channel after Q1 has turned off and takes its charge from M and S, not from the write line through Q1. With complementary edges the share that came through Q1 fell with the level and the corner, and the rail's level at the write reached the cells and the reference cell unequally (`doc/pedestal_and_supply.md`).

The first follower affects the write. A rising write turns Q5 off, its source slews at the follower current, and Q5's gate capacitance couples that slew into S. This is why Q5 and Q6 are short and the follower current is 2.5 uA, so that A finishes its slew within the gate. The sizing of the readout is in `doc/reference_cell.md`. The finding and its figures are in the design review table (`doc/design_review.rst`).

## Layout

The cell is 42.41 um by 21.15 um (896.97 um2, `ms_cell.area_um2` of the `signoff run` on commit 23d6b08). NMOS devices are placed in the lower row and PMOS devices in the upper row, in three n-wells (Q5 on A, Q6 on AB, the rest on VDD). The read cascodes Q15 and Q16 sit in the lower row between Q9 and Q10, each under the select it feeds, and VCAS runs as a Metal2 row line between VLO and OUT, so the cell kept its size when they were added. Row lines run horizontally on Metal2 and column lines vertically on Metal3. The row read select ROWSELN runs along the row with the row clocks, because a vertical one would select a whole column together with COLSELN. S is kept to Metal1 between Q2, Q2D, Q4 and the gate of Q5, under a grounded Metal2 shield. It is framed in x by two VSS lines on Metal3. Column clock lines run outside that frame and reach the gates of Q2 and Q2D from below, and the row clock lines cross it in the lower channel, below the active areas. The capacitor's top plate is S on TopMetal1, and its Metal5 bottom plate is grounded. A closed p+ ring on Metal1 surrounds the cell. Extraction gave 126.2 fF of wiring capacitance (`signoff run --only drc,lvs,pex` of the layout's working tree, 2026-12-22). The readout devices are wired strip by strip, so the readout follows the finger counts of `design/chosen.toml`, and the write path is drawn by `draw_write_unit`, which the reference cell also uses.
