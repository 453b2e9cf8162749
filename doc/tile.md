# The 4x4 tile

`ms_tile` holds sixteen storage cells (`ms_cell`) in four rows and four columns, the reference cell (`ms_ref`, k = 8), sixteen edge dummies, the two bus sinks with their bias mirror, and one substrate guard ring around all of it. Its schematic is rendered from `templates/tile.sp.j2` and its layout is drawn by `layout/tile.py`, both from `design/chosen.toml`. The layout places the cells as drawn by their own routines (`draw_storage_cell`, `draw_reference_cell`, `draw_dummy`), so each cell is drawn once and placed as an instance.

![Floorplan of the tile, drawn from build/gds/ms_tile.gds by scripts/floorplan.py](tile_floorplan.png)

The figure is drawn from the built GDS by `scripts/floorplan.py` with KLayout's layout view, filler hidden. The tile is 339.36 x 128.88 um, 43,735 um² (`ms_tile.area_um2` of the `signoff run` in the `.ci/run` of commit 9568d76).

## Pins

| Pin | Per | Function |
|---|---|---|
| IN | tile | write line, driven at the middle of its spine on the left |
| VLO | tile | return of Q3 and Q4 |
| VBP | tile | follower mirror: a current drawn from this pin sets Q7 and Q8 in write mode |
| VCAS | tile | gate of every read cascode, tied to the 1.5 V rail (vbuf) |
| WMODE | tile | follower mode: high while the tile is written, low in hold and read |
| VBN | tile | sink mirror: a current fed into this pin sets the two bus sinks |
| OUT, OUTB | tile | the bus pair, with its sinks at the tile's lower edge |
| VDD, VSS | tile | 1.2 V rail and ground, VSS also on the guard ring |
| PHIF_Rr, PHIFN_Rr | row r = 1 to 4 | row clock and its inverse for Q1D; PHIFN rises phifn_lag_ns (0.2 ns) after PHIF starts to fall |
| RST_Rr | row | reset |
| ROWSELN_Rr | row | read select of the row, active low |
| PHIS1_Cc, PHIS1N_Cc | column c = 1 to 4 | column clock of rows 1 and 2 and its inverse for Q2D |
| PHIS2_Cc, PHIS2N_Cc | column | column clock of rows 3 and 4 and its inverse |
| INH1_Cc, INH2_Cc | column | inhibit of rows 1 and 2, and of rows 3 and 4 |
| COLSELN_Cc | column | read select of the column, active low |
| PHIF_REF, PHIFN_REF, PHIS_REF, PHISN_REF, INH_REF, RST_REF | reference cell | its own clocks, inhibit and reset, PHIFN_REF lagging as PHIFN_Rr does |

The tile is specified and checked at VDD = 1.2 V only, the value at which the specification regulates both rails; it leaves the tolerance to the crossing study, which is not run. Below 1.2 V the write fails its row at the slow corners: with VDD and every control at 1.08 V, the write bench on the schematic (`kotka-sizer measure --bench write`, its decks rerun with `vdd` at 1.08) left the written cell 19.2 mV short at ss_cold and 3.7 mV short at ss_hot, against the 0.4 mV of the row, and 0.09 mV at tt.

The row clocks (PHIF_Rr, PHIFN_Rr), the column clocks (PHIS1_Cc, PHIS2_Cc and their inverses), INH1_Cc, INH2_Cc and the reference cell's clocks need the edges of `[timing]` in `design/chosen.toml`: PHIF rising in phif_rise_ns and falling in phif_fall_ns, PHIFN rising phifn_lag_ns after PHIF starts to fall, and PHIS, PHISN and INH in phis_edge_ns. The benches drive them as sources with those edges. The tile holds no drivers, and faster edges, such as a control driven directly by an sg13g2 standard-cell buffer gives, raise the INL above its row.

Row pins are labelled at the left end of their row lines, PHIS1, INH1 and COLSELN at the top of row 1, PHIS2 and INH2 at the bottom of row 4, and the reference cell's pins on its own lines. The row lines run on Metal2 along the rows, and the column clocks, INH, the read selects and the buses run on Metal3 across them. VREF runs on Metal4.

## Read cascodes and follower modes

Each readout half reads through an NMOS cascode at the top of its read branch (Q15 and Q16, drain on VDD, gate on VCAS). While a cell is read, the drain of Q9 sits at VCAS less the cascode's Vgs, so the ripple of VDD no longer reaches it through the read switches. VCAS is tied to the 1.5 V rail. The cascode's gate then sees at most 1.5 V to its bulk and about 0.3 V to its drain, inside the kit's 1.6 V limit on every terminal pair of sg13_lv_nmos.

The followers' current has two modes, set by WMODE at the tile's VBP diode. In write mode only the diode XQbp takes the reference current, so every Q7 and Q8 mirrors follower_ua. In hold and read QMODE joins read_ratio - 1 more Q7 diodes, so every follower takes follower_ua / read_ratio.

| Mode | WMODE | Follower current | Reason |
|---|---|---|---|
| Write | high, from mode_lead_ns before the first PHIF of a write sequence until the reference cell's INH has risen | follower_ua | A finishes its rise after a rising write quickly, so little of it reaches S after isolation (the ghost of the last sample) |
| Hold, read, reset | low | follower_ua / read_ratio | Q7 keeps more drain-source voltage at the top of the span, so the mirror passes less ripple to A |

A read may follow the fall of WMODE at once. The benches select the read 1 ns after it, so the readout settling includes VBP's settling to the read current. When WMODE falls, A drops by the change of Q5's Vsg, and Q5's gate couples that into S. The droop, pedestal and INL benches hold this shift, because each of them reads after the fall.

## Floorplan

- **Array.** Cells abut and share the sides of their guard rings. Rows 2 and 3 are 2 um apart, and there PHIS, PHISN and INH of each column stop, so the upper half (rows 1 and 2) and the lower half (rows 3 and 4) have their own column clocks. OUT, OUTB, COLSELN, VREF and the grounded Metal3 lines cross the gap.
- **Left edge.** IN, VLO, VBP, VCAS and VDD join the rows on Metal3 spines. The write line's spine is 2 um wide and each row's stub lands on it through twelve vias, and the pin is at the spine's middle (see below).
- **Lower edge.** OUT and OUTB join the columns on Metal2 and VREF on Metal4. The sinks, their diode, the follower mirror's diode, its read_ratio - 1 read diodes and the mode switch QMODE are below the bottom dummies, with a well tap after each PMOS (LU.a).
- **Right.** The reference cell sits to the right of the right dummies with its row lines level with row 4's, so IN and VLO reach it straight on Metal2. VREF rises into its first unit's storage-node stack over a grounded Metal3 line.
- **Edge dummies.** Each dummy is a data cell's capacitor and Q1, all on VSS, placed where a neighbour cell would have them: four above row 1, four below row 4 and four on each side. Every edge cell therefore has a capacitor at the cell pitch on each of its four sides, as an inner cell has. The corners of the ring have no dummy.
- **Guard ring.** One closed ring of p+ active, contacts and Metal1 surrounds the tile 2 um outside its outermost shape, and every row's VSS lines reach it on Metal2.
- **Fill.** `layout/fill.py` fills Activ, GatPoly, Metal1 to Metal5 and both top metals towards a density of 45 % on the filler datatype, and the tile passes the kit's density rules (`density = true`). No metal filler is drawn over the placed cells, because Magic drops the part of a wire's capacitance that goes to floating fill under it. With fill everywhere, `signoff extract` gave the storage node of a lone cell 3.69 fF of wiring against 5.59 fF without fill (2026-12-21).

## Shield and guard-ring rule

The project's own rule (`kotka_sizer/shield_rule.py`, `make shield-rule`, run by CI) reads the built GDS, names nets by their labels, and checks two things.

- No clock or control wire (a net whose name begins with PHIF, PHIS, INH, RST, ROWSELN or COLSELN, on Metal2 and above) comes within 0.6 um in plan of a storage node (S of a cell, or VREF, on any metal, the MIM top plate included), unless VSS metal on a level between the two covers every part of the storage node within that distance. On the same or adjacent levels nothing can lie between, so such an approach is a finding. A clock's own Metal1 is its gate contact at the switch and is not judged.
- The tile's own p+ active is one polygon with exactly one hole, and every gate and capacitor of the tile lies in that hole.

The rule found three things in the first drawing, all fixed in the cells.

- VREF ran on Metal3 across the Metal2 row clocks in every cell. It now runs on Metal4 over a grounded Metal3 line, which it leaves only at its via to Q6's gate (oblong pads keep that gap short).
- Q2's storage-node strip reaches 1 um below the write devices, and PHIF and PHIFN ran over and beside it on Metal2. The row clocks moved 0.9 um down, so PHIF keeps 0.65 um from the strip.
- In the reference cell the INH join crossed the VREF strips of Q2, and the TopMetal1 strap between the unit rows crossed the column clocks over a gap between the bottom plates. INH now joins along the cell's top edge, and the bottom plates meet under the strap.

The rule's tests (`tests/test_shield_rule.py`) run on small layouts built at test time. `tests/test_tile_layout.py` builds the tile from copies of the layout scripts with patches from `tests/cases/`: PHIF moved over Q2's strip, PHIF 0.59 um from it, and the ring drawn without its top side each fail, and PHIF 0.61 um from the strip passes.

## The write line

The unselected cells of a pulsing row conduct from IN to VLO through Q1 and Q3. On the extracted tile (`"rc"`) the far cell of row 2 then sees a lower line than the pin, and its write error at tt was:

| Write line | Error at tt |
|---|---|
| 0.3 um Metal2, one via from each row to a 0.3 um spine | 0.674 mV |
| 0.9 um Metal2, the same feed | 0.337 mV |
| 2.05 um Metal2, the same feed | 0.365 mV |
| 2.05 um Metal2, twelve vias from each row to a 2 um spine | 0.013 mV |

The deck of the third run, rerun with ngspice and three more measures, read 24.6 uA from the source at the end of row 2's gate, the line at the far cell's Q1 0.42 mV below the pin, and S 0.05 mV above that local level. Most of the drop was in the single via of each row's stub. The first three lines are each one `signoff sim signoff/microstore.toml write --corner tt` on the layout of that step, and the last is the tt run of `signoff sim signoff/microstore.toml write` at all corners, 2026-12-21.

## Rows measured on the extracted tile

The write and boundary benches hold the extracted tile (`"rc"`) with the clocks of the plan's table: 5.5 ns slots with a 0.5 ns gap, each PHIS falling midway through its idle window, and each half's INH rising one gap after its PHIS is low. The write bench writes the far cell of row 2's lines (column 4) from 0.2 V to 0.6 V, with row 3 pulsing after it. Its row-3 cell stays joined to its M after its own gate until PHIS2 falls, while PHIS1 falls and INH1 rises for the upper half, and with row 4 idle its change over that time is held to the write row's bound (`write_error_lower_half`). The bench leaves row 4 idle, but in every write sequence row 4 takes its sample before PHIS2 falls, and a full-span different sample there moves the row-3 cell by more than the bound, so the row holds for row 4 idle only. The boundary bench writes a row-1 cell of column 1 with 0.2 V and reads it across its row's pulse for column 2 with 0.6 V on the line.

| Row | Bound | Worst | Corner | Margin |
|---|---|---|---|---|
| write_error | 0.4 mV | 0.0828 mV | fs_cold | 0.317 mV |
| write_error_lower_half | 0.4 mV | 0.1017 mV | ff_hot | 0.298 mV |
| column_boundary | 0.4 mV | 0.0129 mV | ss_hot | 0.387 mV |

The figures are from `signoff run signoff/microstore.toml` in the `.ci/run` of commit 9568d76 on a clean clone, four pinned cores, 2026-12-21. The write error at tt was 0.0184 mV there, against 0.0135 mV in a `signoff sim` of the same layout and deck in the working tree. The two extractions of the tile had the same 6,335 resistors, but their values differed (their sum by 3.4 kOhm), as the extraction of the reference cell did between runs (`doc/pedestal_and_supply.md`).

In the same run the planted faults failed their rows on the tile:

| Fault | Row | Figure at the seven corners |
|---|---|---|
| `quarter_width_switch` (Q2 at a quarter of its width, schematic and layout) | write_error | 0.77 to 22.71 mV |
| `one_inh_per_column` (both halves on INH1 in the schematic, the layout and the benches) | write_error_lower_half | 122.3 to 248.9 mV |
| `phis_falls_at_next_column` (PHIS centred on the next column's rising row clock) | column_boundary | 2.83 to 8.81 mV |

## Time

On four pinned cores the `.ci/run` of commit 9568d76 took 1575 s, with 881 s for the specification's benches and 480 s for the faults. One write run of the extracted tile at tt took about 60 s of one core with `"rc"` and 18.5 s with `"c"` before the write deck was shortened, and 29 s with `"rc"` after, on a quiet core (444 time points against about 670), and the bench comments in `signoff/microstore.toml` give every step and solver that was tried. The faults were over their 6-minute line of the plan's budget, because `quarter_width_switch` and `one_inh_per_column` each rerun the write bench on the extracted tile at seven corners. With the shorter write deck the `.ci/run` of commit 11d138f took 259 s for the five faults (the search's own check among them) and 680 s for the specification's benches.
