# Reference cell and the differential read

The reference cell `ms_ref` is the single reference of the Microstore paper ("Microstore: the Stanford Analog Memory Unit", section 3). It is a storage cell whose storage node is the VREF line, written once after the data cells of a write sequence with the write line at the baseline (0.2 V). Every data cell reads its own storage node S through its signal half onto OUT and VREF through its reference half onto OUTB, so the differential output OUT - OUTB cancels what the two nodes share: the pedestal, the leakage drift and the temperature.

## Reference cell

Its write path and capacitor are k data-cell write paths in parallel (Q1, Q1D, Q2, Q2D, Q3, Q4 and C, each with `m = k`, with one middle node M and VREF as the storage node). With k = 8 (`[reference]` of `design/chosen.toml`) the charge injected per volt and the leakage per volt equal a data cell's, while the sixteen Q6 gates that the tile hangs on VREF couple into a node eight times larger. The scale is also the variable `k` of `design/variables.toml` (whole numbers from 1 to 16).

The reference cell has no readout halves of its own. Its level is read through the reference half (Q6 to Q14) of every data cell, and the tile never selects the reference cell. Followers of its own would add two more gates, their tunnelling current and their follower coupling to VREF, and would draw current, without being read.

| Pin | Direction | Function |
|---|---|---|
| IN | input | write line |
| PHIF, PHIFN | input | the reference cell's own row clock and its inverse |
| PHIS, PHISN | input | its own column clock and its inverse |
| INH | input | holds M at VLO outside the reference slot |
| RST | input | resets VREF to VLO |
| VLO | supply | return of Q3 and Q4 |
| VREF | output | storage node, the gate of every Q6 |
| VSS | supply | ground and capacitor bottom plates |

The layout (`layout/reference_cell.py`) places the k units in two rows of four. Each unit is drawn by `draw_write_unit` of `layout/storage_cell.py`, the routine that draws the write path of `ms_cell`. The units share M, VREF and every control line. VREF runs on TopMetal1 from one capacitor's top plate to the next.

## Benches

The three benches hold the extracted `ms_ref` and two extracted `ms_cell` in rows 1 and 2 of column 1 (`templates/dut.j2`). The tile's other data cells are drawn as one reference half on VREF (Q6, Q8, Q10, Q12 and Q14, not selected) at m = 14, so VREF carries sixteen Q6 gates as in the tile. The kit draws the threshold and mobility of a device at m with the deviation of its whole area, as for the sum of separate devices, but its w and l once for all of them. Each bus has its NMOS mirror sink and 10 pF. The write line IN is driven by `ms_buffer` (`doc/buffer.md`), as in the tile: 112.5 uA into its VBN, its input from a 50 Ohm source at the line's level plus the Vbe of a replica npn13G2 plus a trim (`write_line_buffer` in `templates/bench.j2`). The follower carries the line's load and the replica does not, so without the trim the settled line sits up to 11 mV above 0.2 V (sf_hot). Before the writes, one row-1 gate at each level of the bench (`TrimGates` in `kotka_sizer/clocks.py`), with PHIS low so that no cell stores anything and INH of row 1's half low as in a write, lets an integrator of that level take the level less the line at the cells' IN over the last 2 ns of the gate. It holds that value afterwards, and the trim added to the input is the integrators' values weighted linearly by how near the level lies to each. The INL bench prints the largest distance of the line from its level at the end of the gates whose levels it reads (`line_offset_mv`), which the own row `inl_line_on_target` bounds at 0.5 mV. The line also carries the write paths of the tile's other data cells (Q1, Q1D and Q3 of each, at m = 3 in a row that holds a cell of the bench and m = 4 in the others), each row on its own row clock, so a row's PHIF pulls on the line with four Q1 as in the tile. The line's wiring between the cells is not drawn. The clocks follow the tile's write sequence (`kotka_sizer/clocks.py`): sixteen 5.5 ns slots with a 5 ns gate, column by column, each half-column clock falling one slot after its last row's slot, INH one gap outside its PHIS, and the reference slot last. The cells' own rows pulse again in columns 2 to 4, with the line at the baseline. When the tile is drawn, `dut.j2` is the one include that changes.

| Bench | Sequence | Figures |
|---|---|---|
| droop (`benches/droop.sp`) | reset, then two write sequences: the row-1 cell takes 0.6 V then 0.2 V, the row-2 cell 0.2 V then 0.6 V; both read on their own bus pairs for 11 us | `droop_mv`, the largest of the change at S from the instant its PHIS is low, the change of S - VREF from the reference write, and the change of the differential output referred to the input from 1 us after the read starts, each to the end of the hold |
| inl (`benches/inl.sp`) | for each of nine levels from 0.2 to 0.6 V, two write sequences cut after column 1 and a 1.5 us read: the row-1 cell takes the level twice, the row-2 cell the other extreme and then the level | `inl_mv`, the largest deviation of the row-1 cell from the end-point line through its outputs at 0.2 and 0.6 V, against the line at the cells' IN at the end of the gate that wrote each level, divided by the line's gain; `ghost_mv`, the largest difference between the two cells at one level, less the gain times the difference of their lines, divided by the same gain |
| readout (`benches/readout.sp`) | one write sequence (0.2 V in row 1, 0.6 V in row 2), then row 1, row 2 and row 1 again selected on one bus pair, 2 us each | `settle_ns`, the worse of the rising and the falling read, each timed from its select edge until the differential output stays within 1/512 of its own step |

The middle level is written after 0.2 V, because a rising write leaves the larger ghost. The droop bench's hold is 11 us from the reference write, so each of its three changes spans at least 10 us.

The figures are computed in the decks by the macros of `templates/figures.j2`. `tests/test_figures.py` runs each macro in a small ngspice deck against a hand calculation: a slewing transconductor whose settling time is (dV - I/gm) C / I plus C/gm ln((I/gm)/(dV/512)), with the faster slew in either direction; a straight line with bumps of known size at two levels, in both orders; a bump on the last level that tilts the end-point line; four cells whose largest change lies in each place in turn; the line's largest distance from its level, with the larger in either place; and the trim, with a stand-in follower of known offset, against the trim and the line computed by hand, at the trimmed levels and between two of them. A measure past the end of the run fails the deck and prints no figure.

## Specification

Measured by `signoff run signoff/microstore.toml` in `.ci/run` on a clean clone of commit f344de8 (2026-12-20), on the extracted cells (Magic, resistance and capacitance) at the seven corners of the specification.

| Row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| droop | at most 5 mV | 3.63 mV | ff_hot | 1.37 mV |
| inl | at most 2 mV | 1.11 mV | ff_hot | 0.89 mV |
| inl_ghost (the project's own row) | at most 2 mV | 0.30 mV | ff_hot | 1.70 mV |
| readout_settling | at most 500 ns | 302.6 ns | ss_hot | 197.4 ns |
| write_error | at most 0.4 mV | 0.197 mV | ss_cold | 0.203 mV |
| column_boundary (the project's own row) | at most 0.4 mV | 0.0022 mV | ff_hot | 0.398 mV |

With the write line from `ms_buffer` and trimmed onto its levels (the benches as described above, PHIF falling in 0.5 ns and PHIFN rising 0.2 ns after it starts to fall, four emitters at 450 uA) and the bus sinks at 20/4 um, `signoff run signoff/microstore.toml --only drawn,spec` on the work tree of the sinks' change (2026-12-23, cores 4 to 7) gave, with the cells and the buffer extracted:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|---|
| droop (mV) | 5 | 1.41 | 1.03 | 1.29 | 1.46 | 4.31 | 1.55 | 1.25 |
| inl (mV) | 2 | 0.61 | 1.50 | 1.47 | 0.67 | 0.60 | 0.79 | 0.30 |
| inl_ghost (mV) | 2 | 0.72 | 0.74 | 0.76 | 0.72 | 0.87 | 0.80 | 0.75 |
| inl_line_on_target (mV) | 0.5 | 0.11 | 0.09 | 0.11 | 0.11 | 0.12 | 0.13 | 0.11 |
| readout_settling (ns) | 500 | 240.0 | 230.9 | 255.7 | 223.4 | 250.3 | 254.3 | 223.3 |

Every row is met. The readout bench keeps its ideal write line.

The run of commit f344de8 passed DRC, LVS and extraction of both cells. `ms_ref` is 68.2 by 28.9 um (1971 um2), with 251.2 fF of wiring capacitance, and LVS matched its 7 devices (after the parallel units are merged) and 10 ports. The fault `six_microamp_sink`, which sets the bus sinks to 6 uA, failed `readout_settling` at every corner, with 680 to 784 ns (784 ns at sf_hot). The droop is the row with the least margin. At ff_hot its worst part is the change of S - VREF of the 0.6 V cell (-3.63 mV), because Q2 leaks that cell down while VREF, below VLO, drifts up (see below).

The falling read is the slow one at every corner, as the plan expects. At tt it took 282 ns, of which the slew of 0.330 V on 10 pF at the 20 uA sink (C x dV / I) is 165 ns.

## Sizing

The first sizing of the readout (Q5 and Q6 2/0.35 um, Q7 and Q8 2/2 um, Q9 and Q10 12/0.25 um, 1 uA followers, 2/1 um sinks at 25 uA, VLO 0.2 V) met the INL row but not the ghost. A rising write turns Q5 off, its source A slews up at the follower current into the gates of Q9 and Q5, and the part of that slew left after PHIF falls couples into S through Q5's gate. A 0.6 V level written after 0.2 V was therefore 3.5 mV (referred to the input) above one written after 0.6 V. The same motion showed in the droop bench as a 1.8 mV rise of S after its PHIS had fallen.

We resized by hand through the tool's batch runner (`kotka_sizer.evaluate`) on the schematic at all seven corners on 2026-12-20, with the candidate values named below and everything else as in the line before. These runs used `reltol=1e-4` and TMAX 10 ns in the INL deck, so their INL figures carry about 0.2 mV of numerical spread.

| Attempt | Change | Worst figures on the schematic |
|---|---|---|
| 0 | first sizing | ghost 3.51 mV, INL 0.69 mV (tt only, `signoff sim ... inl --corner tt --schematic`) |
| 1 | Q9 and Q10 3 um, followers 2.5 uA | ghost 0.30 mV; INL 9.39 mV (sf_hot) and 8.00 mV (ss_cold) |
| 2 | Q9 and Q10 6 um, followers 2.0 uA, sinks 8/1 um | ghost 0.73 mV; INL 5.41 mV (ss_cold) |
| 3 | Q9 and Q10 4 um, Q7 and Q8 8/1 um | INL 2.20 mV (sf_hot) |
| 4 | sinks 10/1 um at 20 uA | INL 1.00 mV (sf_hot), ghost 0.58 mV; write error 0.353 mV (ss_cold) |
| 5 | followers 2.5 uA | write error 0.17 mV (ss_hot), INL 1.62 mV (ss_cold), droop 4.29 mV (ff_hot) |
| 6 | VLO 0.22 V | droop 3.64 mV (ff_hot), INL 1.54 mV (ss_cold) |
| 7 | Q5 and Q6 3/0.35 um, Q7 and Q8 10/1 um in five fingers, Q9 and Q10 in two fingers | INL 1.05 mV (ff_cold), ghost 0.46 mV (ff_hot), droop 3.71 mV (ff_hot), write error 0.244 mV (ss_cold), readout 303 ns (sf_hot), boundary 0.002 mV; after extraction (`signoff run` at commit 3376df9) the write error was 0.353 mV (ss_cold) |
| 8 | Q5 and Q6 at L = 0.25 um | write error 0.156 mV (ss_cold), INL 1.10 mV (sf_hot), ghost 0.25 mV (ff_hot), droop 3.68 mV (ff_hot), readout 304 ns (ss_hot); after extraction (`.ci/run` at commit e49fc99) droop 4.01 mV (ff_hot) |
| 9 | VLO 0.25 V | droop 3.24 mV (ff_hot), write error 0.148 mV (ss_cold), INL 1.08 mV (sf_hot); VLO 0.28 V gave 3.14 mV of droop; after extraction droop 3.63 mV (ff_hot), the table above |

Attempt 9 is the chosen point. The shorter Q5 of attempt 8 couples less of A's slew into S during the gate, which gave the write row back its margin after extraction. It also makes Q5 and Q6 smaller in area, which the pedestal spread will have to bear. A smaller Q9 shortens the slew of A, and the larger follower current speeds it. Both lower the window of levels that the two followers pass. At the bottom of the span OUT fell to where the bus sink left saturation (sf_hot), and at the top Q7 ran out of drain-source voltage (ss_cold), so the INL grew at the two ends until the sinks and Q7 and Q8 were made wider and the sink current lower. Q5 and Q6 at 3 um lower A and give Q7 its margin at ss_cold. The faster follower also removed most of the write error that its slew leaves on S during the gate.

The droop at ff_hot is leakage of Q2 from a 0.6 V level to M, which Q3 holds at VLO. Raising VLO makes Q2's gate-source voltage more negative for that cell, but cells and the reference below VLO then drift up, and VREF's rise enters every differential output. With the sizes of attempt 5 the figure fell from 4.29 mV at 0.2 V to 3.64 mV at 0.22 V. With those of attempt 8 it fell from 3.68 mV at 0.22 V to 3.24 mV at 0.25 V, and 0.28 V gained only 0.1 mV more, so VLO is 0.25 V. The plan's write budget puts the droop of Q2 alone at about 4 mV when Q2 takes 0.45 ns of the write time constant, so this row stays close to its bound.

Attempt 9 was later resized for the pedestal spread. The capacitor is now 13 by 13 um with Q1, Q1D and Q2 scaled with it, Q9 and Q10 are 14/0.25 um and the sinks 10/4 um (`doc/pedestal_and_supply.md`). The figures and sizes of this note are those of attempt 9 at commit f344de8.

The storage cell grew to 768 um2 (42.4 by 18.1 um in the sign-off run above, against 602 um2 before), because Q7 and Q8 now have five fingers. The readout of the layout is wired strip by strip, so it follows the finger counts of `design/chosen.toml`. The write path still takes Q1 in two fingers and the other write devices in one.

### The bus sinks

At the bottom of the span OUT sits near 0.18 V at sf_hot, and there the bus sinks of 10/4 um left saturation. In an ngspice DC sweep of the storage node of one readout half with its sink on the schematic (VREF at 0.1795 V, a scratch deck that is not committed, 2026-12-23), the gain from the storage node to OUT - OUTB fell from 0.84 over mid-span to 0.79 at 0.2 V. Over the span that the cells store at sf_hot (0.186 to 0.591 V, the stored levels of the droop bench there) that readout alone had an end-point INL of 2.33 mV at sf_hot and at most 0.99 mV at the other corners, and with 20/4 um sinks at most 1.02 mV at any corner (0.62 mV at sf_hot). With the line trimmed onto its levels and these sinks, the INL deck gave 2.59 mV at sf_hot, run with ngspice on the extracted cells and buffer of a `signoff run signoff/microstore.toml --only spec` of commit dac77b2 (2026-12-23). The sinks were sized with the tool as follows, each attempt on a copy of `design/chosen.toml` (COPY) with only the sinks and their diode changed, and with `sink_w` bounded at 0.3 to 20 um, which two fingers allow (a copy of `design/variables.toml` given by `--variables` to `model`, and the work tree's file for `measure`):

| Attempt | Sinks | Command (2026-12-23, cores 0 to 3) | Result |
|---|---|---|---|
| 0 | 10/4 um, one finger | `kotka-sizer model` on the work tree that became commit f2245a5 | sink margin (OUT at 0.2 V less the sink's 2 I/gm) -0.159 V by hand and -0.115 V simulated at sf_hot, negative also at tt, ss_hot and ff_hot; every quantity agrees |
| 1 | 20/4 um, two fingers | `kotka-sizer model --chosen COPY --variables COPY` | sink margin -0.040 V by hand and -0.025 V simulated at sf_hot, 0.009 to 0.131 V by hand at the other corners; every quantity agrees |
| 1 | the same | `kotka-sizer measure --chosen COPY --bench inl --bench readout --bench write --bench droop` | on the schematic: INL 0.57 to 1.48 mV (ss_hot), 0.87 mV at sf_hot; ghost at most 0.89 mV; write error at most 0.353 mV (ss_cold); droop at most 4.02 mV (ff_hot); readout at most 255.6 ns |
| 1 | the same | `signoff run signoff/microstore.toml --only drawn,spec` on the work tree | the table above, DRC, LVS and extraction pass |

Two fingers of 10 um, the kit's widest finger, keep the edge row of the tile at its height, so the tile stays 339.36 by 128.88 um. At sf_hot OUT still lies under the 2 I/gm measure, but the sink is then in moderate inversion, where it saturates at a lower drain voltage than 2 I/gm, and the INL there fell from 2.59 to 0.79 mV after extraction. `kotka-sizer search` was not used for this attempt: every point misses `psrr_write`, so its front is empty and it cannot rank the sinks.
