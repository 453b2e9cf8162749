Design review
=============

The first table keeps the findings of the Design review of the plan (R1 to
R10 and the two minor findings) with their status in this project. The
failing cases and their figures come from the cut-down cell runs of that
review. The fix column says where the fix now sits in the design, or why the
storage cell has none. The last column names the bench or run that covers the
finding. A test that belongs to a part not yet built is written as "not run
yet", followed by the row of ``signoff/pending`` that holds that part.

At this stage the storage cell and the reference cell are built, with their
schematics and layouts, and five benches run on the extracted cells at the
seven corners: write, column boundary, droop, INL and readout. The last three
hold the reference cell, two data cells and the tile's load on VREF. Device
sizes are those of ``design/chosen.toml``, which the templates and the
layout scripts all read. The figures named below come from the sign-off run
in ``.ci/run`` on a clean clone of commit f344de8 (2026-12-20), unless a
row names another run. Two runs with the same cells and the same droop, INL
and readout benches (commits 893ed8c and e49fc99) differed by up to 0.02 mV
in the INL and 1 ns in the readout, and their extracted netlists named the
pieces of a net differently.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - R1. Charge injection lowers the stored level
     - At ff_hot with no dummy, 0.2 V was stored as 0.125 V. Q2 then sat at
       Vgs = -0.12 V in hold and drooped +11.5 mV in 10 us.
     - serious
     - Q1D at half the width of Q1 (4 um against 8 um) on M, and a
       thick-oxide Q2D (sg13_hv_nmos, 1/0.45 um) on S. Both are in the cell
       as drawn (``design/chosen.toml``, ``templates/storage_cell.sp.j2``,
       ``layout/storage_cell.py``).
     - Droop and INL benches (``benches/droop.sp``, ``benches/inl.sp``),
       which write every level through the switches at every corner and
       never use ``.ic``. Worst droop 3.63 mV (ff_hot) and worst INL 1.11 mV (ff_hot). The hand
       model's leakage is not built yet (``kotka:tool:hand-model``).
   * - R2. A single column clock has no legal falling edge
     - With 5 ns row slots back to back, PHIS falling 0.1 ns late rewrote
       row 1 by +68 mV. Falling early moved the last row's pedestal by 21 to
       35 mV.
     - serious
     - Split column clocks PHIS1 and PHIS2. This belongs to the tile, and
       the cell has one PHIS pin that the tile wires to either half.
     - Column-boundary bench, pedestal bench and 8x8 ramp, not run yet
       (``kotka:layout:tile``, ``microstore:spec:pedestal_spread``,
       ``kotka:handover:array8x8``).
   * - R3. Later row pulses drain written cells while INH is low
     - At ff_hot each later pulse pushed M to -0.12 to -0.15 V. S lost
       12.6 mV (0.6 V) and 8.4 mV (0.2 V) over three later columns.
     - serious
     - Q3 is long and weak (0.3/2 um) and is drawn in the cell. Making INH
       per column as the complement of PHIS belongs to the tile.
     - Droop bench: the cells' rows pulse again in columns 2 to 4 of each
       write sequence with INH high, and the change at S is taken from the
       instant its PHIS is low. Worst droop 3.63 mV (ff_hot).
   * - R4. Reading the write error at the PHIF fall measures feedthrough
     - At the 50 % point of the PHIF fall the error was 11.7 mV (ss_cold)
       and 18.4 mV (ff_hot) against 0.004 mV just before the edge.
     - serious
     - The write bench reads S minus IN 10 ps before PHIF leaves its top
       level (``templates/write.sp.j2``).
     - Write bench (``benches/write.sp``), printed as ``error_mv``. The value
       at the 50 % point of the PHIF fall is printed as ``error_at_fall_mv``
       for information only. In ``signoff run signoff/microstore.toml`` on
       the extracted cell the worst error was 0.197 mV (ss_cold), and the
       ``quarter_width_switch`` fault failed ``write_error`` with 20.2 mV
       (ss_cold).
   * - R5. Supply rejection depends on the stored level
     - At ss_cold with the cell at 0.6 V and the reference at 0.2 V, Q7 was
       in triode with 99 to 121 mV and PSRR was 21.6 to 23 dB. A bench at
       the baseline cancels and passes.
     - serious
     - The psrr bench reads cells at 0.2, 0.4 and 0.6 V at once and takes
       the worst, and it prints the drain-source voltage left to Q7 of the
       0.6 V cell (``mirror_margin_v``). Not fixed in the cell. The sizing
       attempts of ``doc/pedestal_and_supply.md`` trade this path against
       the write, ghost and droop rows.
     - ``benches/psrr.sp`` in ``signoff run`` (``.ci/run`` on a clean clone
       of commit 3b46c15): 29.0 dB at ss_cold with Q7 at 0.124 V, nominal,
       and 28.3 dB over the 40 mismatch samples at ss_cold
       (``psrr_mismatch_corners``). The row stays open
       (``microstore:spec:psrr``). ``make model`` on commit a2ce61f
       (schematic) gives Q7 0.1165 V by hand and 0.1164 V simulated at
       ss_cold and 0.6 V, and ``scripts/path_table.py`` on commit a4aa159
       splits the rejection there into the Q7 mirror (+2.3 % of the
       ripple), Q9's drain (+2.0 %) and Q2D (-0.4 %), by hand and
       simulated, at every corner (``doc/hand_model.md``).
   * - R6. The reference node carries the Q6 gates
     - With 16 Q6 gates on VREF, VREF rippled 19 to 30 mV/V against 1.4 to
       1.6 mV/V on a data node (32 to 37 dB). Gate tunnelling moved VREF
       +3.2 mV in 10 us at ff_hot.
     - serious
     - The reference cell ``ms_ref`` is k = 8 data-cell write paths in
       parallel (k is a variable from 1 to 16), and droop is judged on S,
       on S - VREF and on the differential output.
     - Droop and psrr benches with the tile's sixteen Q6 gates on VREF as
       drawn devices. In ``signoff run`` of commit 3b46c15 the worst droop
       was 3.72 mV (ff_hot), and a cell written at the reference's level
       rejected the ripple by 62.7 to 65.6 dB at the seven corners, with
       VREF rippling within 1 % of that cell's S. The psrr row is missed
       at the top of the span by the paths of R5 and minor point 1 of the
       third review.
   * - R7. The readout bench read only the fast direction
     - With a 6 uA sink a rising read settled in 303 to 439 ns, while a
       falling read took 803 to 931 ns.
     - serious
     - Both directions are read, each to 1/512 of its own step. The bus
       sinks are 10/1 um at 20 uA (``design/chosen.toml``).
     - Readout bench (``benches/readout.sp``), worst 302.6 ns (ss_hot). The fault
       ``six_microamp_sink`` failed ``readout_settling`` with 680 to 784 ns at the seven corners (784 ns at sf_hot). The
       slew against C x dV / I plus ln(512) time constants is tested in
       ``tests/test_figures.py`` on a transconductor whose settling time is
       known.
   * - R8. A failed candidate reports the previous candidate's figures
     - In one ngspice process over W = 4, 0 and 1 um, the W = 0 run aborted,
       printed the 4 um figure and exited 0.
     - serious
     - The batch runner (``kotka_sizer/ngspice.py``) runs ``destroy all``
       before each candidate and checks that the plot is ``const`` at the
       start and a new one at the end. Error or abort text, unparsed output
       or a crash fails the candidate and shows none of its figures. Every
       failed candidate ends its ngspice process, and the rest of the batch
       goes on in a fresh one.
     - ``tests/test_ngspice.py``: three candidates of a follower
       operating-point deck (``tests/cases/follower_op.sp``) with Q2 at
       W = 0 in the middle. On the plain sections W = 0 crashed ngspice
       (signal 11). On the mismatch sections it stopped the circuit from
       parsing, and the next valid candidate in the same process failed
       with "No internal deck available" before the restart rule was added.
       With the rule the middle one fails and the third equals a fresh
       process. A stand-in for ngspice (``tests/cases/fake_ngspice.py``)
       covers garbled figures, error text printed together with the last
       candidate's figure, a crash, and a missing or stale plot.
   * - R9. Mismatch is redrawn at every reset
     - Four resets of one circuit on the mismatch sections gave 32.7 to
       37.3 uA. With ``.option seed=5`` every reset gave 35.11 uA.
     - serious
     - One ngspice process per corner and mismatch sample, on the
       ``_mismatch`` sections with ``.option seed=N``. Nominal processes
       load the plain sections.
     - ``tests/test_ngspice.py``: candidates A, B, A and B, A, B in one
       process on mismatch sample 3 give A and B the same figures wherever
       they stand, and in both orders. Two nominal processes give the same
       figures, while seeds 1 and 2 on the mismatch sections give different
       offsets. The same tests count with strace that each corner library
       is opened once a process for a batch of three candidates.
   * - R10. CI had no time budget
     - About 240 tile runs, two fault runs and an 8x8 ramp came to about
       100 CPU minutes, near 60 minutes on two cores.
     - serious
     - The time table of the plan (Architecture of kotka-sizer and the
       Microstore tile, section Budgets).
     - ``.ci/run`` prints the time of each step. On four pinned cores the
       present benches took 975 s for ``signoff run`` and 93 s for the
       tests (``.ci/run`` on a clean clone of commit 3a20c83, 2026-12-21),
       against 1906 s and 94 s at commit 3b46c15. The whole budget can only
       be measured once all benches exist.
   * - Level extremes at corners outside the specification
     - The plan named sf_cold and fs_hot for the level extremes, but the
       worst levels fell at sf_hot, sf_cold and fs_cold in different sizings.
     - minor
     - sf_cold and fs_hot join the crossing study.
     - Crossing study, not run yet (``kotka:study:crossings``).
   * - Droop allowance
     - The allowance was written as 75 pA on 150 fF. At the -10 % capacitor
       it is 67.5 pA on 135 fF.
     - minor
     - The hand model takes 67.5 pA on 135 fF.
     - Hand model, not built yet (``kotka:tool:hand-model``).

Findings of this project
------------------------

This finding came from the schematic runs of the storage cell. The seven
corner figures are from ``signoff sim signoff/microstore.toml write
--schematic``, and the figures at ss_hot alone are from single-corner ngspice
runs of variants of the same deck.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - Follower bootstrap on the storage node
     - With Q5 at 4/0.35 um and 1 uA of follower current, the write error at
       the end of the PHIF gate was +0.23 to +0.31 mV at the seven corners
       (S above IN), against -0.02 mV with Q5 removed (ss_hot).
     - serious
     - First Q5 and Q6 at 2/0.35 um with Q7 and Q8 at 2/2 um. Now Q5 and
       Q6 at 3/0.25 um with 2.5 uA followers, so A finishes its slew within
       the gate (``design/chosen.toml``).
     - Write bench at every corner, worst 0.197 mV (ss_cold). The movement
       after the write is judged by the INL and droop benches, and the
       pedestal bench is not built yet
       (``microstore:spec:pedestal_spread``).
   * - Ghost of the last sample
     - With the first readout sizing (1 uA followers, Q9 12/0.25 um) a
       0.6 V level written after 0.2 V read 3.51 mV higher, referred to the
       input, than one written after 0.6 V (tt, schematic, attempt 0 of the
       sizing table in ``doc/reference_cell.md``).
     - serious
     - Followers at 2.5 uA and Q9 and Q10 at 4/0.25 um, so A finishes its
       slew within the gate. The sizing attempts are in
       ``doc/reference_cell.md``.
     - ``inl_ghost`` row, worst 0.30 mV (ff_hot).
   * - Narrow level window of the two followers
     - The smaller Q9 and the larger follower current compressed the ends
       of the span: INL 9.39 mV at sf_hot (bus sink out of saturation at
       0.2 V) and 8.00 mV at ss_cold (Q7 in triode at 0.6 V) on the
       schematic (attempt 1 of the same table).
     - serious
     - Sinks 10/1 um at 20 uA, Q7 and Q8 10/1 um, Q5 and Q6 3/0.25 um.
     - ``inl`` row, worst 1.11 mV (ff_hot).
   * - Leakage of Q2 at ff_hot
     - A 0.6 V level lost 3.95 mV in the hold at ff_hot with VLO at 0.2 V
       (schematic, attempt 5 of the same table), and VREF's drift enters
       every differential output.
     - serious
     - VLO at 0.25 V. The plan's budget puts Q2's droop near 4 mV at the
       chosen write time constant, so this row stays the closest to its
       bound.
     - ``droop`` row, worst 3.63 mV (ff_hot).
   * - Rail ripple stored at the write
     - Ripple through the write: 31.0 to 34.8 dB after extraction (runs in
       ``doc/pedestal_and_supply.md``).
     - serious
     - PHIFN rises after PHIF starts to fall.
     - ``psrr_write`` row, unmet.
   * - Write line dips under a row's Q1 as PHIF falls
     - With the buffer on the line: INL 4.18 mV, psrr_write 25.7 dB
       (ss_cold, schematic).
     - serious
     - PHIF falls in 0.5 ns; four-emitter follower at 450 uA.
     - Benches with the buffer; ``psrr_write`` unmet.
   * - Bus sink out of saturation at the span's bottom
     - INL 2.59 mV (sf_hot, extracted) once the line was trimmed onto its
       levels.
     - serious
     - Sinks 20/4 um in two fingers.
     - ``inl_line_on_target``; ``inl`` row, worst 1.50 mV (ss_cold).

A rising write turns Q5 off. Its source A then slews at I/C_A for tens of
nanoseconds (0.74 V at the end of the gate against 0.97 V settled, ss_hot),
and the gate capacitance of Q5 couples that slew into S. More follower
current made it worse (0.68 mV at 3 uA, ss_hot) because A moves faster during
the gate.

With Q5 and Q6 at 2/0.35 um and 1 uA followers the write error was 0.08
to 0.15 mV on the schematic in the same seven-corner runs, with the worst
case 0.153 mV at sf_hot. Q7 and Q8 were then 2/2 um to keep the
drain-source margin of Q7, which was 126 mV at ss_cold with S at 0.6 V in an
operating-point run. That sizing left the ghost of the last sample, and the
readout was resized as ``doc/reference_cell.md`` records.

Note that the stored level kept moving after isolation, from 38 ns to 80 ns
at ss_hot by +5.3 mV with Q5 at 4/0.35 um and by +3.0 mV at 2/0.35 um. This
is a shift that depends on the level, so the INL, pedestal and droop benches
must judge it, not the write row.

Second review of the plan
-------------------------

A second review found five cases by reading the plan and the specification.
We ran the shortest simulation that shows each one where the part exists.
The runs below are ngspice runs of the schematic cell (``cells/ms_cell.spice``)
in one-corner decks, except where a signoff run is named. The decks of cases
1, 3 and 4 are kept in ``doc/runs/`` (``column_boundary_plan.sp``,
``inh_other_half.sp``, ``phisn_ripple.sp``) as set for tt. The other corners
change their ``.lib`` sections and ``.temp``, and the other timings and levels
change ``tphis``, ``tinh`` and ``level``. They run with ``ngspice -b`` in that
folder, with the kit's ``.spiceinit`` beside them and ``PDK=ihp-sg13g2``. A rule for a part
that is not built yet stands in the reason of that part's row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 16 36 26 22

   * - Case
     - Run and result
     - Status
     - Covered by
   * - 1. A column clock falls as its first row pulses for the next column
     - Held. A row-1 cell written with 0.2 V, whose row pulses again with
       0.6 V for the next column, stored 0.266 V (tt), 0.300 V (ff_hot) and
       0.233 V (ss_cold) with PHIS falling at that pulse, against 0.190,
       0.187 and 0.192 V with PHIS falling midway through its idle window.
       Falling 0.1 ns before the pulse still moved it by 6 to 31 mV.
     - Fixed in the tile's clocks. The tile has PHIS1 and PHIS2 for each
       column, and its benches take every edge from
       ``kotka_sizer/clocks.py``.
     - ``benches/boundary.sp`` on the extracted tile and the project's row
       ``column_boundary`` (at most 0.4 mV): a row-1 cell read across its
       row's pulse for the next column. In the ``signoff run`` of the
       ``.ci/run`` of commit 9568d76 (clean clone, 2026-12-21) the worst
       shift was 0.0129 mV (ss_hot). The fault
       ``phis_falls_at_next_column`` makes PHIS fall centred on the next
       column's rising row clock, and in the same run it failed the row
       with 2.83 to 8.81 mV.
   * - 2. The droop bench starts after the write disturb
     - Not simulated. The cell has INH, and the case concerns how the droop
       bench reads a cell without it.
     - Fixed in the droop bench.
     - ``benches/droop.sp`` takes the change at S from the instant its own
       PHIS is low, before the later row pulses and the reference write,
       and prints it beside the differential change. Worst droop 3.63 mV (ff_hot).
   * - 3. One INH cannot be the complement of two overlapping halves
     - Held. A row-3 cell written with 0.6 V, whose own PHIS stays high until
       27 ns while INH rises at 18.5 ns, kept 0.279 V (tt), 0.286 V (ff_hot)
       and 0.268 V (ss_cold), against 0.597 V with INH rising after its own
       PHIS.
     - Fixed in the tile. Each column has INH1 for rows 1 and 2 and INH2
       for rows 3 and 4, broken in the gap between rows 2 and 3, each
       rising one gap after its PHIS is low.
     - ``benches/write.sp`` on the extracted tile and the project's row
       ``write_error_lower_half`` (at most 0.4 mV): the row-3 cell of
       column 4 from the end of its gate until its PHIS2 falls, while INH1
       rises, with row 4 idle; a full-span different sample in row 4 moves
       that cell by more than the bound. Worst 0.1017 mV (ff_hot) in the ``signoff run`` of the
       ``.ci/run`` of commit 9568d76. The fault ``one_inh_per_column``
       joins the two INH lines in the schematic, the layout and the
       benches, and in the same run it failed the row with 122.3 to
       248.9 mV.
   * - 4. The ripple bench leaves out the path through the gate of Q2D
     - Held in part. Two cells in one deck, one with 10 mV at 1 MHz on PHISN
       and one quiet, differ on S by 4.4 and 4.3 mV/V (ss_cold), 4.9 and
       4.7 mV/V (tt) and 8.7 and 5.4 mV/V (ff_hot) with S at 0.2 and 0.6 V.
       The difference between levels, 3.4 mV/V at ff_hot, is about 49 dB
       from this path alone. It is smaller than the case feared because Q2D
       is now 1/0.45 um, but it spends margin.
     - Fixed in the psrr bench. VDD and every control that is high during
       the read, PHISN on the gates of Q2D among them, follow the same PWL
       of the ripple (``templates/psrr.sp.j2``, held by
       ``tests/test_netlist.py``).
     - ``benches/psrr.sp`` in ``signoff run`` of commit 3b46c15. S took
       0.63 to 0.87 % of the ripple at 0.2 V and 0.26 to 0.46 % at 0.6 V
       through Q2D at the seven corners, with the 14 x 14 um capacitor.
   * - 5. CI time counts 160 mismatch samples where the specification asks
       400
     - Held, by count. The pedestal row names three corners (120 samples)
       and the psrr_mismatch row runs at all seven (280 samples).
     - Fixed. signoff runs the samples of a row without corners at tt only,
       so the project's row ``psrr_mismatch_corners`` runs the 40 samples
       of ``psrr_mismatch`` at all seven corners. One sample is one run of
       about 30 clock edges.
     - ``signoff run`` of commit 3b46c15 ran 120 pedestal and 320
       supply-rejection samples. The specification step took 1619 s on four
       pinned cores, against 642 s before the two benches (commit f344de8),
       so the new benches took about 980 s where the plan gives the mismatch
       samples 600 s. With the cheaper decks of commit 3a20c83 the same
       samples took 1490 run-seconds in the ``signoff run`` of its
       ``.ci/run`` (2026-12-21), 372 s of four pinned cores (534 and 559 s
       in the ``.ci/run`` of commits 49dc89e and c92f0b1), and the two
       benches alone took 500 to 599 s (``make mismatch-time`` and the
       same commands, against 936 to 1031 s for the decks of commit
       d0f8007, ``doc/benchmarks.md``).

Third review
------------

The third review read the revised plan and found two serious faults and three
minor points. Each is tracked below with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 16 36 26 22

   * - Finding
     - Status
     - Fix
     - Covered by
   * - Fault 1. The next row's turn-on lands on the sampling instant
     - The slots of every bench are 5.5 ns long with a 5 ns gate and a
       0.5 ns gap in which no PHIF is high (``kotka_sizer/clocks.py``,
       ``tests/test_clocks.py``). The write bench holds the extracted tile
       with row 3 pulsing after the written row-2 cell, so the next row's
       gates kick the tile's own write line. The line is still driven by an
       ideal source at the tile's pin.
     - The gap is in ``design/chosen.toml`` (``row_gap_ns``).
     - ``benches/write.sp`` on the extracted tile: worst write error
       0.0828 mV (fs_cold) in the ``signoff run`` of the ``.ci/run`` of
       commit 9568d76. The INL and pedestal-position benches on the tile
       are not built yet. ``benches/buffer.sp`` drives the extracted tile's
       line from the npn13G2 buffer with each row's own PHIF kicking it:
       every written cell ended within 0.19 mV of the line at the end of its
       gate at the seven corners (``signoff sim`` of the buffer bench,
       ``doc/buffer.md``). With the buffer laid out and extracted,
       ``npn_vce`` is 1.326 V at ff_hot (``doc/buffer.md``).
   * - Fault 2. The CI time budget did not close
     - Every bench gives TMAX and uses KLU, chosen by one run at tt against a
       ten times smaller TMAX (``scripts/compare_step.py``, with its runs in
       ``doc/benchmarks.md``). The write bench was also
       held to a fixed 5 ps step.
     - TMAX and solver in each deck, the comparison in the bench's comment
       in ``signoff/microstore.toml``.
     - ``.ci/run`` on four pinned cores, clean clone of commit 3a20c83
       (2026-12-21): 975 s for ``signoff run`` (797 s of it the
       specification's benches, 169 s the faults) and 93 s for the tests.
       The mismatch samples are inside their line of the plan's budget
       table. With the write and boundary benches on the extracted tile
       (``.ci/run`` of commit 9568d76, clean clone, 2026-12-21) the job took
       1575 s: 179 s of tests, 56 s of DRC, LVS and extraction, 881 s of
       the specification's benches and 480 s of faults. The faults are over
       their 6-minute line, because two of them now rerun the write bench
       on the extracted tile at seven corners, so that line must be made
       faster before the other tile benches are added.
   * - Minor 1. Q2D makes supply rejection depend on the level
     - Held. S takes 0.63 to 0.87 % of the ripple at 0.2 V and 0.26 to
       0.46 % at 0.6 V. This path lowers S's ripple at the top of the span,
       against the sign of the Q7 and Q9 paths, and a wider Q2D tuned the
       sum at some corners only (attempt 2 of
       ``doc/pedestal_and_supply.md``).
     - None. Q2D is 1/0.45 um, and the capacitor grew to 14 x 14 um.
     - ``benches/psrr.sp`` in ``signoff run`` of commit 3b46c15, 29.0 dB
       at ss_cold. The row stays open (``microstore:spec:psrr``). The path
       deck of ``doc/hand_model.md`` (``python -m kotka_sizer.psrr_paths``
       and ``scripts/path_table.py`` on commit a4aa159, schematic) puts the
       Q2D path at -0.38 to -0.54 % of the ripple at 0.6 V over the seven
       corners, against -0.41 to -0.59 % by hand.
   * - Minor 2. Writing every INL level after the other extreme hides the
       ghost
     - Fixed. The INL bench writes every level after the same level and
       after the other extreme, and the project's row ``inl_ghost`` holds
       the difference at the INL bound.
     - ``benches/inl.sp`` and ``inl_ghost`` in ``signoff/microstore.toml``.
     - Worst ghost 0.30 mV (ff_hot), worst INL 1.11 mV (ff_hot).
   * - Minor 3. The reference cell had no RST pin
     - Fixed. ``ms_ref`` has RST on Q4, which resets VREF to VLO.
     - ``templates/reference_cell.sp.j2``, ``layout/reference_cell.py``.
     - LVS of ``ms_ref`` in the sign-off run matched its 10 ports.

Review of the read cascodes and follower modes
----------------------------------------------

The third attempt at the supply rejection changes the readout (commit
714ba21): an NMOS cascode at the top of each read branch with its gate on
VCAS, the 1.5 V rail, and two follower currents set by a new tile pin WMODE
(``doc/tile.md``, ``doc/pedestal_and_supply.md``). Before the layouts were
drawn, the specification, the plan and a note of the change went to one
reviewer who had no part in it, with the brief to work concrete cases at the
worst corner and report only faults shown by a failing case. The reviewer
ran the project's benches and small decks of its own on the schematic of
714ba21 (5 uA written, 1.25 uA read) at the seven corners. Its decks and run
folders were kept outside the project and are not committed.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - The array's current in write mode
     - The tile in reset, every cell at VLO, VBP fed 5 uA and VBN 20 uA,
       an operating point at each corner: 183.5 to 188.3 uA with WMODE high
       and about 65.5 uA with it low. Less the two references and scaled
       by 16, the 512 followers of a 16x16 array take 2.54 mA (ss_cold) to
       2.61 mA (ff_hot) in write mode, against the 1.5 mA of the
       ``array_current`` row.
     - stretch row
     - Not fixed in this issue. Every follower of the array takes the write
       current while any column is written. The reviewer's fix is one mode
       line per column, timed like that column's INH, so that the other
       columns stay at the read current (about 1.0 mA for the array). The
       design point now writes at 4.5 uA, which scales to about 2.3 mA.
     - ``kotka:stretch:array_current`` in ``signoff/pending``, whose bench
       is not built yet.
   * - Late edges of the rendered benches rounded
     - The reviewer's INL deck with the last cells of a sequence (column 4)
       gave 1.99 mV at ff_hot against 2 mV, where the INL bench's first
       column gave 1.29 mV (5 uA written). Delaying the fall of WMODE by
       50 ns left it at 1.99 mV. At the design point of 4.5 uA the INL
       bench itself gave 1.944 mV at ff_hot rendered with
       numbers, as signoff runs it, and 1.197 mV with the design's values
       as parameters, as ``kotka-sizer measure`` runs it, with the same
       circuit and TMAX from 0.3 to 10 ns moving either by under 0.02 mV.
       The renderer printed six significant digits, so past 10 us every
       edge moved by up to 0.05 ns against the line steps and gates it is
       timed from.
     - serious
     - Numbers are printed with ten digits (commit 23d6b08). Only the INL
       and droop benches, the two that run past 10 us, changed. Every INL
       figure of an earlier sign-off run had its levels after 10 us
       written with these shifted edges.
     - ``tests/test_netlist.py::test_late_edges_keep_their_resolution``.
       With the fix, at the design point of 4.5 uA written and 1.125 uA
       read, the last-column deck gave 1.21 mV at ff_hot and
       1.71 mV at sf_hot, the INL bench 1.20 and 1.70 mV (ngspice runs of
       the rendered decks, 2026-12-22).

The cases below passed in the reviewer's runs (5 uA written, 1.25 uA read).

- The project's benches at the seven corners: write error 0.290 mV
  (ss_cold), droop 3.31 mV (ff_hot), INL 1.45 mV (sf_hot), ghost 0.60 mV
  (ff_hot), supply rejection 43.5 dB (ss_cold), readout 262 ns (ss_hot).
- The voltages of Q15 and Q16 against the kit's 1.6 V limit on every
  terminal pair of sg13_lv_nmos: gate to bulk 1.5 V in every mode, gate to
  drain 0.3 V, gate to source at most 0.67 V in a read that starts from a
  bus at 0 V.
- S at the fall of WMODE moves -1.0 to -1.7 mV as A falls 51 to 77 mV, and
  the 0.2 V and 0.6 V levels differ by at most 0.26 mV (ff_hot). VREF moves
  -2.1 to -3.2 mV. The droop and INL figures hold this shift.
- The droop of the last cells of a sequence (column 4, rows 3 and 4,
  written 13 ns before WMODE falls): 3.31 mV (ff_hot).
- Each sample written 200 ns after WMODE rises, with the tile's fourteen
  further Q7 gates on VBP: INL 1.47 mV (sf_hot), ghost 0.60 mV.
- The first read after WMODE falls, a 0.6 V cell from an idle bus with the
  tile's VBP load: settled to 1/512 in 223 ns (ss_cold), VBP settled by
  500 ns at every corner.
- Q9's headroom at 0.6 V in read: Vgd of Q9 is 0.20 V at ss_cold (its drain
  at 0.86 V, A at 1.06 V).
- The mode ratio: 5.03 and 1.27 uA a follower at tt with S at VLO, and 4.31
  and 1.18 uA at 0.6 V and ss_cold, where Q7 has only 90 mV in write mode.
- 40 mismatch samples: pedestal sigma at most 3.78 mV (ss_cold), supply
  rejection at least 42.3 dB (ss_cold).
