# Batch runner benchmark

The batch runner runs every candidate of one corner in one ngspice process, which reads the model libraries once. The other way is one fresh ngspice process for each candidate. We compared the two with `make benchmark`, which runs `scripts/benchmark_batch.py` pinned to one core (`taskset -c 0`). Both ways run the same deck, the chosen point with Q2 stepped from 2.0 to 3.4 um, and the plain runs take each candidate's values as `.param` lines. The time is the CPU time of the ngspice processes. The script also checks that both ways print the same figures.

## Results

Two runs of `make benchmark` one after the other on 2026-12-20, with nothing else running on the machine. Each figure is candidates a minute of CPU time, and the figures of both ways were equal for every candidate.

| Deck | Candidates | Run | Batch runner | A process a candidate | Ratio |
|---|---|---|---|---|---|
| write bench at tt | 8 | 1 | 15.6 | 15.0 | 1.04 |
| write bench at tt | 8 | 2 | 15.1 | 14.2 | 1.06 |
| follower operating point at tt (`tests/cases/follower_op.sp`) | 20 | 1 | 712.6 | 141.6 | 5.03 |
| follower operating point at tt | 20 | 2 | 751.9 | 220.9 | 3.40 |

An earlier run of the same command, while the project's tests ran on the same machine, gave 0.95 for the write bench and 2.97 for the operating point.

## What it shows

A fresh process spends 0.35 to 0.4 s starting and reading the kit's model libraries (ngspice's `rusage` in a write deck, and the operating-point runs above). After `alterparam`, `reset` parses the whole deck again from memory in about 0.05 s. The write bench spends 3 to 4 s in the transient at its fixed 5 ps step, so the batch saves about a tenth of a run, which is near the spread between runs on this machine (the same 8 batched write runs took from 24 s to 38 s of CPU time at different times of this session). On decks that are mostly loading, such as the operating point, the batch runner is three to five times faster.

For the write bench the batch runner is kept for what it guarantees rather than for its speed. The corner libraries are read once a process, a failed candidate cannot hand its figures on, and a mismatch sample keeps its draw across candidates. The gain grows as benches take larger steps between breakpoints.

# Time step and solver of the benches

ngspice caps the time step at TSTEP unless TMAX is given, so every bench gives TMAX and lets the breakpoints of its PWL sources hold the clock edges. We chose each bench's TMAX and solver with `scripts/compare_step.py BENCH`, which runs the bench as `signoff sim signoff/microstore.toml BENCH --corner tt` does, on the extracted cells, and then the same deck with a ten times smaller TMAX and with KLU side by side, one thread each. The write bench is also run at a fixed 5 ps step. The runs below are of 2026-12-20, on the sizes of `design/chosen.toml` at commit 3376df9, before KLU was written into the decks. Times are wall-clock seconds with the variants of one bench running at once.

| Bench | Variant | s | Figures |
|---|---|---|---|
| write | TMAX 0.5 ns | 1.1 | error_mv 0.1798 |
| write | TMAX 0.05 ns | 2.4 | error_mv 0.1766 |
| write | KLU | 1.1 | error_mv 0.1786 |
| write | fixed 5 ps | 9.9 | error_mv 0.1776 |
| boundary | TMAX 0.5 ns | 1.3 | shift_mv 0.0008 |
| boundary | TMAX 0.05 ns | 3.1 | shift_mv 0 |
| boundary | KLU | 1.7 | shift_mv 0.0004 |
| droop | TMAX 10 ns | 62.1 | droop_mv 0.4378 |
| droop | TMAX 1 ns | 156.9 | droop_mv 0.4425 |
| droop | KLU | 46.2 | droop_mv 0.4361 |
| inl | TMAX 10 ns | 328.1 | inl_mv 0.6978, ghost_mv 0.2142 |
| inl | TMAX 1 ns | 467.3 | inl_mv 0.7075, ghost_mv 0.2176 |
| inl | KLU | 210.9 | inl_mv 0.7059, ghost_mv 0.2225 |
| readout | TMAX 1 ns | 71.2 | settle_ns 281.86 |
| readout | TMAX 0.1 ns | 498.7 | settle_ns 281.87 |
| readout | KLU | 46.0 | settle_ns 281.24 |

Every bench keeps its TMAX and uses KLU, which agreed with the smaller TMAX to within 0.01 mV on the levels and 0.7 ns on the settling. On these ideal-line decks the project's `reltol=1e-4` moved the INL bench's stored levels by up to 0.2 mV between TMAX of 1, 5 and 10 ns on the schematic (INL 0.69, 0.51 and 0.65 mV at tt), and the droop figure of the extracted cells by 0.08 mV between TMAX of 10 and 1 ns (0.40 and 0.48 mV at tt), where `reltol=1e-5` agreed to 0.01 mV. With the buffer on the line the same question was put again, and both decks now run at `reltol=1e-4` (last section of the buffer's benches below).

The pedestal and psrr benches were compared the same way on 2026-12-21, on the sizes of commit 86b70d1, with other runs on the machine. This time the reference variant is the ten times smaller TMAX with the default solver, and the third variant is the default solver at the deck's TMAX.

| Bench | Variant | s | Figures |
|---|---|---|---|
| pedestal | TMAX 10 ns, KLU | 9.1 | pedestal_mv 3.060 |
| pedestal | TMAX 1 ns, default solver | 27.7 | pedestal_mv 2.923 |
| pedestal | TMAX 10 ns, default solver | 12.4 | pedestal_mv 3.043 |
| psrr | TMAX 5 ns, KLU, reltol 1e-5 | 19.8 | psrr_db 33.7826 |
| psrr | TMAX 0.5 ns, default solver, reltol 1e-5 | 66.4 | psrr_db 33.7839 |
| psrr | TMAX 5 ns, default solver, reltol 1e-5 | 27.5 | psrr_db 33.7838 |

The pedestal moved by 0.14 mV with the step, which is 3 % of the row's 5 mV bound on its spread and shifts every sample alike. The supply rejection agreed to 0.002 dB. A mismatch sample of the psrr deck then took 15.4 s on one free core, against the plan's 8 s, so the deck went to TMAX 10 ns at the project's reltol of 1e-4 (12.9 s at 5 ns and 11.2 s at 10 ns for the same sample). On the resized cells of commit ce39e81 it was compared again:

| Bench | Variant | s | Figures |
|---|---|---|---|
| psrr | TMAX 10 ns, KLU | 11.0 | psrr_db 30.9068 |
| psrr | TMAX 1 ns, default solver | 35.3 | psrr_db 30.9041 |
| psrr | TMAX 10 ns, default solver | 17.0 | psrr_db 30.9057 |

Most of a psrr sample is its one write sequence. The same deck stopped at the end of the write took 8.2 s of the 11.2 s. A pedestal sample took 5.1 s against the plan's 3 s. Both decks keep TMAX and KLU. In the psrr deck KLU stopped at the first time step ("timestep too small" at a node of the reference cell) while the controls were sources stacked on the VDD source, and it also failed with controlled sources that add VDD. The deck now gives VDD and every control that is high during the read the same PWL of the ripple, 40 points a period, all referred to ground, and KLU runs it.

With these decks the specification step of `signoff run` took 1619 s on four pinned cores (`.ci/run` on a clean clone of commit 3b46c15), against 642 s before the pedestal and psrr benches were added (commit f344de8). The two benches ran 327 psrr runs (7 nominal and 320 samples) and 120 pedestal samples in about 980 s, where the plan's budget table gives the 400 mismatch samples 600 s. The psrr sample is the larger share, at 11 s against the plan's 8 s, and most of it is the write sequence. This line is the next to be made faster, before the tile benches are added.

# The mismatch benches

The plan's budget gives the mismatch benches 10 minutes of `.ci/run` on four pinned cores. They are the pedestal bench with 40 samples at tt, ss_cold and ff_hot (120 runs) and the psrr bench with 40 samples at each of the seven corners and its seven nominal runs. `psrr_mismatch` and `psrr_mismatch_corners` share the 40 samples at tt, so signoff runs 287 psrr decks. `make mismatch-time` runs the two benches alone with `signoff sim`, pinned to cores 0 to 3, and prints the time of each.

## Where a sample's time went

A psrr sample of commit d0f8007 at tt took 7.9 s on one free core. ngspice's `rusage` and runs stopped early split it into 1.7 s of reading the deck and solving the operating point, 4.7 s for the write sequence (10 to 46 ns) and 1.3 s for the 2 us read. The write already held only the three cells and the reference cell, one sequence cut after column 1 with the tile's edges and gaps. Its cost is the breakpoints of its 48 clock and line edges: after each one ngspice cuts the step to a tenth of the last and then doubles it again, which gave 504 time points in the first 46 ns. The edges were kept. The device count set the cost of each point, and the step control the number of points.

- **VREF load.** The tile's other reference halves were 13 (psrr) or 15 (pedestal) instances of five PSP devices, 65 to 75 of the deck's devices. They are one instance at m = 13 or 15 now (`templates/dut.j2`), which is the same circuit nominally. Removing them altogether gave about the same Newton iterations and 24 % (psrr) to 39 % (pedestal) less time, so they were a quarter to a third of a run.
- **psrr step control.** The deck sets trtol 15 and reltol 3e-4, TMAX 25 ns and TSTEP 1 ns, skips the direct attempt at the operating point (which fell back to gmin stepping in 80 of the earlier deck's 82 runs at tt and ss_cold) and gives the ripple's PWL 20 points a period instead of 40. Its Newton iterations, the operating point's included, went from 2932 to 1630 at tt (seed 1).
- **Pedestal reads.** Each read is 500 ns instead of 1000 ns. The pedestal at 500 ns differed from the one at 1000 ns by 0.002 mV at tt and ss_cold (seeds 1 and 2).

The figures of this section and the list below come from the decks of `signoff sim` runs at tt (and ss_cold where it is named), copied and edited by hand and run with `ngspice -b` under `taskset -c 0-3` or on one free core on 2026-12-21. Those edits were not kept as scripts; the changes that were kept are the committed decks, and `scripts/compare_step.py` and `scripts/compare_decks.py` rerun their comparisons.

Tried and not kept: a sine source for the ripple with the controls stacked on it (KLU stopped at the first step, and the default solver took 6.4 s where the deck with KLU takes 4.1 to 4.8 s on one core), behavioural sources that add the sine to each control (not finished after 120 s), reltol 1e-3 or trtol 10 to 25 in the pedestal deck (each moved single samples by 0.06 to 0.09 mV rms, seeds 1 to 8 at tt), and the halves with Q6 and Q8 only as the plan names them (the pedestal moved by 0.56 mV, because Q10's gate on AB shapes how VREF settles).

How the figures moved, on one extraction and the same seeds, is given in each bench's comment in `signoff/microstore.toml`. Those runs were `scripts/compare_decks.py psrr --against d0f8007 --corner tt --corner ss_cold --samples 40 --figure psrr_db --worst least`, the same for `pedestal` with `--figure pedestal_mv`, and `--figure droop_mv`, `inl_mv` and `settle_ns` for the droop, INL and readout benches at tt, each under `taskset -c 0-3` or `4-7`. The psrr figures moved by at most 0.09 dB. The pedestal's samples moved by up to 1.02 mV, because ngspice draws mismatch in netlist order and the bus sinks now take other draws (`doc/pedestal_and_supply.md`). Its 40-sample sigma went from 4.036 to 4.091 mV at tt and from 3.981 to 4.061 mV at ss_cold.

## Time of the step

`make mismatch-time` does what the runs below did: `taskset -c 0-3 signoff sim signoff/microstore.toml pedestal --samples 40`, then the same for `psrr`, each timed by the wall clock. The runs of 2026-12-21 (times of day in UTC) took, in seconds:

| Decks | Run | Pedestal | psrr | Both |
|---|---|---|---|---|
| commit d0f8007 | 07:00, alone | 226 | 805 | 1031 |
| commit d0f8007 | 08:58, alone | 243 | 693 | 936 |
| commit d0f8007 | 09:30, alone | 232 | 714 | 946 |
| this change | 09:14, alone | 145 | 354 | 500 |
| this change | 09:39, alone | 166 | 375 | 541 |
| this change, `make mismatch-time` in a clean clone of commit 6bcee94 | 10:33, alone | 170 | 429 | 599 |
| commit d0f8007 on cores 0 to 3 and this change on cores 4 to 7 at once | 08:41 | 249 and 165 | 700 and 375 | 948 and 540 |

The mismatch step alone now takes 500 to 599 s where it took 936 to 1031 s, about 0.55 of its time. That is inside its 600 s line, but the last run reached it. This machine is not steady. The same pedestal decks of an earlier form of this change took 169 s and 104 s in runs twenty minutes apart, so a single time is good to about a third. In the `signoff run` of `.ci/run` on a clean clone of commit 3a20c83 (four pinned cores, empty HOME) the 407 mismatch runs took 1490 run-seconds, 372 s of the four cores (pedestal 122 s, psrr 250 s), read from the times of each run's deck and log. The whole specification step took 797 s there, against 1619 s at commit 3b46c15. In `.ci/run` on a clean clone of commit 6bcee94, with the same decks, the mismatch runs took 2017 run-seconds, 504 s of the four cores (pedestal 167 s, psrr 337 s), and the specification step 992 s. Two later `.ci/run`s of the same decks, on clean clones of commits 49dc89e and c92f0b1, gave 534 s and 559 s of the four cores, with specification steps of 999 s and 1053 s. Within `signoff run` the step has therefore been 7 to 38 % inside its line, and it took longer as the session went on. Alone, with signoff's extraction and the tail of its runs, it came to 599 s once. The next cheaper step would be the psrr read, whose window and ripple this change kept.

# Step and solver of the psrr_write bench

The stored part of `benches/psrr_write.sp` is a difference between cycles of tens of microvolts on levels of hundreds of millivolts. ngspice chooses each cycle's steps afresh, so an error of the integration does not cancel between cycles. The first form of the bench (four phases after a warm-up cycle, every column of the tile's write sequence, lag as a variable) showed this on the schematic at tt. With reltol 1e-4, trtol 7 and chgtol 1e-17 the 0.2 V cell's in-phase part read +0.022, -0.115, -0.064, +0.081 and -0.144 mV as PHIFN's rise moved from 0 to 0.4 ns in steps of 0.1 ns. With reltol 1e-5 and chgtol 1e-18 it read +0.023, -0.033, -0.027, -0.032 and -0.030 mV. The ideal-line deck therefore took reltol 1e-5 and chgtol 1e-18 with KLU and TMAX 25 ns. With the buffer on the line it runs at reltol 1e-4 with chgtol 1e-18, after the trial in the last section.

The committed form at tt on the schematic with PHIFN's lag at 0.08 ns, one deck from `kotka-sizer measure` with only its options changed, three runs at once (2026-12-22):

| Variant | s | psrr_db | Stored part at 0.2, 0.4 and 0.6 V |
|---|---|---|---|
| KLU, reltol 1e-5, chgtol 1e-18 (the deck) | 14.5 | 47.12 | 0.020, 0.012, 0.026 mV |
| KLU, reltol 2e-5 | 10.8 | 47.99 | 0.017, 0.021, 0.022 mV |
| KLU, reltol 3e-5 | 11.1 | 47.50 | 0.010, 0.033, 0.018 mV |
| default solver, reltol 1e-5 | 12.0 | 46.31 | 0.009, 0.026, 0.030 mV |
| KLU, reltol 1e-4 | 11.4 | 43.70 | 0.027, 0.042, 0.047 mV |

At reltol 1e-5 the solvers differ by up to 0.015 mV in a stored part, which is the bench's resolution: 0.015 mV moves a figure near 40 dB by about 1.3 dB. The deck of the first row alone on a free core took 11.5 s. After extraction the same point's deck, run by hand with the extracted cells of a `signoff sim` on commit 7e3f291, took 62.6 s at tt.

A fixed 5 ps step did not run through. With TMAX 5 ps or 4.9 ps, with KLU or the default solver, with Gear's method and with minbreak 1e-14, ngspice stopped with "timestep too small" at a point of the ripple's PWL 1.95 to 3.3 us into the run, in eleven runs of this and the first form, also with the ripple's points moved off the 50 ns grid. The bench's step and solver are therefore chosen against the other variable-step variants above, not against a 5 ps step.

# The write line from ms_buffer in the differential benches

The droop, INL and psrr_write benches drive their write line through `ms_buffer` and carry the write paths of the tile's other data cells on it (`doc/reference_cell.md`). Three changes to their decks came with it, each tried on the schematic decks of `kotka-sizer measure` (2026-12-23), where the pedestal and psrr benches then drove their line through the buffer as well:

- **Operating point.** Gmin stepping met "singular matrix" inside the follower's npn13G2 (its inner collector node at the hot corners, and the replica's inner base at ss_cold, ff_cold and fs_cold), which the batch runner takes as a failed run, although the point it reached was right. Source stepping and the sparse solver each failed at another corner. A transient from the sources' start values (`optran 0 0 0 10n 1u 0`) ran at every corner of all five benches and of the buffer bench. On the psrr deck at tt it gave 55.23671 dB, as the gmin-stepped point did, where a 10 us transient in 100 ns steps gave 55.23688 dB and took 1.5 s more.
- **The replica's current.** An ideal current source into the diode-connected replica left its base a singular node at the start of the transient at the cold corners. A resistor from the 1.5 V rail (0.65 V over the buffer's current) sets the replica within a tenth of the buffer's current and its Vbe within 3 mV. The trim of the buffer's input then puts the line on each level (`doc/reference_cell.md`).
- **vntol.** At reltol 1e-5 the operating point of psrr_write did not converge at ss_cold and ss_hot with vntol 1e-6. psrr_write, droop and INL take vntol 1e-4. On the psrr_write deck at tt with the buffer (PHIF falling in 0.2 ns), vntol 1e-5 moved the stored parts by under 0.4 uV against 1e-6, and vntol 1e-4 (with the replica's resistor) gave 27.673 dB with the default solver and 27.665 dB with KLU, each run 49.6 s on a core of its own. KLU's stored parts, 0.3567, 0.3027 and 0.3935 mV, lie within 1.3 uV of those at vntol 1e-6 (0.3561, 0.3029 and 0.3922 mV, 27.696 dB).

`scripts/compare_step.py pedestal --fixed` at tt on the extracted cells, on the pedestal bench with the buffer on its line (2026-12-23, with other runs on the machine), gave a nominal pedestal of 8.465 mV for the deck (9.2 s), 8.360 mV at TMAX 1 ns with the default solver, 8.420 mV with the default solver at the deck's TMAX and 8.391 mV at a fixed 5 ps step (1083 s). The droop, INL and psrr_write decks were compared with the buffer on the line as in the next section.

With the buffer on their lines, the pedestal and psrr benches' 440 mismatch runs took 10 s each in a `signoff run` with other runs on the machine, against about 4 s with the ideal line, and the specification's step took 44 minutes of four cores. The committed pedestal and psrr benches keep the ideal line for that reason.

## Tolerances of the droop, INL and psrr_write decks with the buffer

With the buffer on the line these three decks carried a third of the specification step and, through the ghost fault, a third of the fault step. Their transients are ruled by the clock edges, not by TMAX, so the tolerance sets their cost. We ran each deck of a `signoff run` (extracted cells, 2026-12-23) with only its options or TMAX changed, two to four runs at once on cores 0 to 3 with other runs on cores 4 to 7, so a time is good to about a third.

| Deck, corner | Variant | s | Figures |
|---|---|---|---|
| INL, tt | reltol 1e-5, TMAX 10 ns | 214 | inl_mv 0.6455, ghost_mv 0.6646 |
| INL, tt | reltol 1e-5, TMAX 1 ns | 396 | inl_mv 0.6586, ghost_mv 0.6634 |
| INL, tt | reltol 1e-4, TMAX 10 ns (the deck) | 114 | inl_mv 0.6667, ghost_mv 0.6575 |
| INL, tt | reltol 1e-4, TMAX 1 ns | 297 | inl_mv 0.5458, ghost_mv 0.6682 |
| INL, tt | reltol 3e-5, TMAX 10 ns | 204 | inl_mv 0.6490, ghost_mv 0.6622 |
| INL, sf_hot | reltol 1e-5, TMAX 10 ns | | inl_mv 1.8728, ghost_mv 0.7250 |
| INL, sf_hot | reltol 1e-5, TMAX 1 ns | 389 | inl_mv 1.8739, ghost_mv 0.7248 |
| INL, sf_hot | reltol 1e-4, TMAX 10 ns (the deck) | 104 | inl_mv 1.8849, ghost_mv 0.7340 |
| INL, sf_hot | reltol 1e-4, TMAX 1 ns | 199 | inl_mv 1.9044, ghost_mv 0.7389 |
| INL, sf_hot | reltol 3e-5, TMAX 10 ns | 190 | inl_mv 1.8479, ghost_mv 0.7250 |
| INL, ss_cold | reltol 1e-5, TMAX 10 ns | | inl_mv 1.4366, ghost_mv 0.6731 |
| INL, ss_cold | reltol 1e-5, TMAX 1 ns | 307 | inl_mv 1.4491, ghost_mv 0.6769 |
| INL, ss_cold | reltol 1e-4, TMAX 10 ns (the deck) | 107 | inl_mv 1.4460, ghost_mv 0.7081 |
| INL, ss_cold | reltol 1e-4, TMAX 1 ns | 199 | inl_mv 1.4085, ghost_mv 0.7138 |
| droop, tt | reltol 1e-5, TMAX 10 ns | 85 | droop_mv 1.4064 |
| droop, tt | reltol 1e-5, TMAX 1 ns | 205 | droop_mv 1.4053 |
| droop, tt | reltol 1e-4, TMAX 10 ns (the deck) | 43 | droop_mv 1.4206 |
| droop, tt | reltol 1e-4, TMAX 1 ns | 177 | droop_mv 1.4100 |
| droop, ff_hot | reltol 1e-5, TMAX 10 ns | | droop_mv 3.3514 |
| droop, ff_hot | reltol 1e-5, TMAX 1 ns | 223 | droop_mv 3.3512 |
| droop, ff_hot | reltol 1e-4, TMAX 10 ns (the deck) | 46 | droop_mv 3.3589 |

The rows without a time are the decks' own runs in that `signoff run`. A third of a reltol step (3e-5) cost as much as 1e-5. At the binding corner of each row, reltol 1e-4 reads the INL 0.01 to 0.03 mV above reltol 1e-5 (a twentieth of the row's margin there) and the droop 0.008 mV above it. At tt the four INL variants spread over 0.12 mV, which is the bench's resolution at this tolerance. A fixed 5 ps step was not run: the INL deck is 15.9 us long, about three million such steps.

The psrr_write deck's stored part is a difference between cycles, so an integration error that does not cancel between cycles could move it as a clock edge moves (the first form of the bench, section above). We ran the deck at tt with PHIFN's lag from 0.1 to 0.3 ns at both tolerances, ten runs at once on eight cores:

| PHIFN lag | psrr_db, reltol 1e-5 | psrr_db, reltol 1e-4 | Stored parts at 0.2, 0.4, 0.6 V, reltol 1e-5 | The same, reltol 1e-4 |
|---|---|---|---|---|
| 0.1 ns | 32.470 | 32.646 | 0.2278, 0.1808, 0.2169 mV | 0.2219, 0.1757, 0.2121 mV |
| 0.15 ns | 32.913 | 32.915 | 0.2175, 0.1676, 0.2010 mV | 0.2174, 0.1663, 0.2000 mV |
| 0.2 ns (the design) | 33.251 | 33.222 | 0.2089, 0.1571, 0.1829 mV | 0.2096, 0.1565, 0.1829 mV |
| 0.25 ns | 33.689 | 33.882 | 0.1983, 0.1438, 0.1639 mV | 0.1937, 0.1420, 0.1615 mV |
| 0.3 ns | 34.095 | 34.326 | 0.1889, 0.1346, 0.1490 mV | 0.1837, 0.1335, 0.1478 mV |

## The trim of the write line

The trim of the buffer's input (`write_line_buffer` in `templates/bench.j2`) adds an integrator with a time constant of 0.2 ns to the droop, INL and psrr_write decks. Its value is held outside the trim gates, so it could carry an integration error into every later write. The INL deck of the `signoff run` of the bus sinks' change (extracted cells, 2026-12-23) was run with only its tolerance or TMAX changed, four runs at once on cores 4 to 7 with `.ci/run` on cores 0 to 3:

| Deck, corner | Variant | s | Figures |
|---|---|---|---|
| INL, sf_hot | reltol 1e-4, TMAX 10 ns (the deck) | 156 | inl_mv 0.7872, ghost_mv 0.7987, line_offset_mv 0.1255 |
| INL, sf_hot | reltol 1e-4, TMAX 1 ns | 215 | inl_mv 0.7827, ghost_mv 0.7770, line_offset_mv 0.1296 |
| INL, sf_hot | reltol 1e-5, TMAX 1 ns | 303 | inl_mv 0.7704, ghost_mv 0.7620, line_offset_mv 0.1220 |
| INL, ss_cold | reltol 1e-4, TMAX 10 ns (the deck) | 176 | inl_mv 1.5049, ghost_mv 0.7428, line_offset_mv 0.0941 |
| INL, ss_cold | reltol 1e-4, TMAX 1 ns | 194 | inl_mv 1.4517, ghost_mv 0.7511, line_offset_mv 0.1097 |
| INL, ss_cold | reltol 1e-5, TMAX 1 ns | 297 | inl_mv 1.4997, ghost_mv 0.7170, line_offset_mv 0.1021 |

The first 170 ns of the sf_hot deck, which hold the nine trim gates and the first level's two writes, were run as the deck runs and with TMAX 5 ps. The nine trims (-11.510 mV at 0.2 V to -2.204 mV at 0.6 V) agreed within 0.6 uV, and the line at the end of the first level's two writes within 9 and 8 uV. The deck keeps its tolerance and TMAX: the trim is within a microvolt of the 5 ps run, and the INL and ghost move by up to 0.05 mV between the variants, as before the trim.

Both follow the lag smoothly and agree within 0.006 mV in every stored part and 0.24 dB in the figure. At ss_cold, where the row is worst, reltol 1e-4 gave 30.446 dB against 30.405 dB. With ten runs on eight cores the shortest times were 116 to 122 s at reltol 1e-4 and 213 to 223 s at reltol 1e-5. The deck takes reltol 1e-4 and keeps chgtol 1e-18.

The buffer bench's operating point was tried with a coarser optran step as well. At ss_hot, 50 ns steps over 1 us gave a bandwidth of 1788 MHz where 10 ns steps over 1 us, 10 ns over 3 us and 100 ns over 10 us all gave 1860 to 1862 MHz, so the deck keeps 10 ns steps.

The line's load at first drew each of the other cells' whole write path. With Q1, Q1D and Q3 only (Q2 is off in those cells), `kotka-sizer measure --bench pedestal --bench psrr` on the schematic at the seven corners took 18.5 s on four cores, against 18.1 s for the benches of commit ebb43c0 with the ideal line and 37.8 s with the whole write paths and a 10 us transient for the operating point.

# The search against a typical-first search

The search judges every candidate at every corner, in stages that stop at the first miss. The other way is a typical-first search, which judges tt only and then checks its best points at the other corners. We counted the bench runs each needs until its first corner-complete feasible point with `make benchmark-search` (`scripts/benchmark_search.py`), on the problem of the search's own check: the single-cell write bench, the widths of Q1 and Q2 free, the `write_error` row and the cell area as the objective (`doc/search.md`). Both searches start from the same two seed points of the hand model and have the same trial budget (16) and sampler seed. The typical-first search runs its whole budget at tt, then checks its feasible points in order of area, each at the other six corners up to its first miss, until one passes all seven. Hand-model decks are not counted. They were 98 in each corner-complete study and 23 in each typical-first one, which runs the hand model at tt only.

The run of 2026-12-21 on cores 0 to 3, at commit fdeecc3 (291 s in all), for sampler seeds 1 to 5:

| Sampler seed | Counted from | Corner-complete | Typical-first | Ratio |
|---|---|---|---|---|
| 1 | every trial | 7 (trial 0) | 13 (trial 11) | 1.86 |
| 1 | the seed points' own trials left out | 21 (trial 11) | 13 (trial 11) | 0.62 |
| 2 | every trial | 7 (trial 0) | 13 (trial 9) | 1.86 |
| 2 | the seed points' own trials left out | 21 (trial 9) | 13 (trial 9) | 0.62 |
| 3 | every trial | 7 (trial 0) | 18 (trial 1) | 2.57 |
| 3 | the seed points' own trials left out | 21 (trial 11) | 12, none found | none |
| 4 | every trial | 7 (trial 0) | 14 (trial 10) | 2.00 |
| 4 | the seed points' own trials left out | 21 (trial 10) | 14 (trial 10) | 0.67 |
| 5 | every trial | 7 (trial 0) | 13 (trial 10) | 1.86 |
| 5 | the seed points' own trials left out | 21 (trial 10) | 13 (trial 10) | 0.62 |

Counted over every trial, the typical-first search needed 71 runs against 35 over the five seeds, a ratio of 2.03. The corner-complete search finds the design point feasible in its first trial, while the typical-first search first spends its budget at tt and then checks points smaller than the design point, which fail at ss_cold, ss_hot or sf_hot.

The design point is a seed and is feasible, so we also counted with the seed points' own trials left out as a found point (their runs still count). Then the corner-complete search needed 21 runs in every case: 14 for the two seeds and 7 for its first feasible candidate, because the hand model rejected every infeasible candidate (10 to 12 of the 16) before any bench ran. The typical-first search needed 12 to 14, a ratio of 0.63 over the four seeds where both found a point. With seed 3 none of the typical-first search's own feasible points at tt passed the other corners. On this problem, where one bench run a corner is cheap and the hand model rejects most candidates, judging tt first costs fewer runs but finds points that miss the slow corners, and sometimes none that passes them.
