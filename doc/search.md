# Sizing search

The search sizes the bounded variables of `design/variables.toml` against the specification. A point is feasible only when every binding row passes at every corner of its own on the schematic, the mismatch rows with their samples and statistic. The search starts from the hand model, keeps its study in a database, and writes the front of its feasible points. `kotka_sizer/search.py` holds it, `kotka-sizer search` (`make search`) runs it on the benches of `signoff/microstore.toml`, and `make check-search` runs a short search on one storage cell as the check of the typical-only fault.

## A trial

Each trial is one candidate, judged in three stages that stop at the first miss, so that most candidates are rejected cheaply.

1. **Hand model.** The hand model (`doc/hand_model.md`) computes the write error, the droop, the readout settling and the supply rejection at every corner. At the design point the agreement stop holds every simulated figure within 0.5 to 2 times the hand figure, so the hand model rejects a candidate only when the end of that band most in the row's favour still misses the row. A write error of 0.81 mV by hand is rejected (at best 0.405 mV), and 0.79 mV goes on to the benches. For the supply rejection the band applies to the ripple's share, so a hand figure under 33.98 dB is rejected. The hand model never accepts a point, and a point it cannot compute goes on to the benches.
2. **Nominal rows.** Each nominal row is run at its corners in order of how often that row and corner failed in the study so far, so the corner that kills most candidates runs first. The runs go in waves of as many runs as the worker has cores, every row of a bench is judged from the same run, and the stage stops after the first wave with a miss.
3. **Mismatch rows.** The pedestal and supply-rejection rows run their samples (`.option seed=N`, N from 1 to 40) on the `_mismatch` sections and judge the row's statistic. A row without a statistic must pass with every sample, so its worst sample is judged. A sample row that names no corners runs at tt, as signoff draws it.

A row that no bench measures, a run that fails (any error text from ngspice, a crash, an unparsed line) and a run that prints no figure for the row count as violated. Every run has a fixed count of time points (`STEP_LIMITS`, about ten times the most that each bench took at the chosen point over the seven corners). A run that reaches it is stopped by ngspice (`stop after N`, set after each candidate's `reset`) and counts as failed, even when its last point is the Nth, so a run that does not converge cannot hang the search. Each trial records its runs by stage, the rows and corners it missed, its figures and the reasons.

Some failures say nothing of the candidate, and they stop the search instead of marking the point infeasible:

- a deck that never reaches its first candidate, because every process loads the bench at the design point's values and takes the candidate's by `alterparam` after that (a simulator that exits with an error, a missing model file);
- a simulator that stops making progress. The batch runner ends a process that has used no CPU time for 120 s and stops the batches still queued. A run that computes always uses CPU time, however slow or loaded the machine, so this guard can end only a process that sleeps or waits (at a prompt, on a lock) and never changes the verdict of a run that works;
- an interrupt (Ctrl-C).

The trial is then marked failed with the reason, and its point goes back into the queue under a new number, so the next run evaluates the same point first. A seed point is never lost this way.

The buffer bench (`doc/buffer.md`) measures the `npn_vce` row, and the VCE monitor fails a run of a bench that holds an npn13G2 without the largest VCE of each of them, so such a run counts as unmeasured. With the read cascodes and the two follower modes the design point meets every binding row, so the front is no longer empty.

## The sizing of the read cascodes and follower modes

`kotka-sizer search --out build/search18 --study readout --budget 24 --jobs 4` on commit 23d6b08 (2026-12-22, cores 0 to 3, 36 minutes) searched the eight variables of the readout (Q5 and Q6's width, Q7 and Q8's width and length, the cascodes' width and length, the write current, the read ratio and the sink current) with every other entry at the design point. That run read the eight from a second variables file that copied their entries of `design/variables.toml`. The file is gone, and `--free` names the searched variables instead (`--free follower_w --free mirror_w --free mirror_l --free cascode_w --free cascode_l --free follower_ua --free read_ratio --free sink_ua` gives the same problem). The hand model agreed with the simulation at the design point, so the stop passed. Two of the 24 trials were feasible, and both are on the front:

| Trial | Least margin | Array current by hand (mA) | Cell area by hand (um2) | Q5, Q6 w (um) | Q7, Q8 w/l (um) | Q15, Q16 w/l (um) | Written (uA) | Read ratio | Sink (uA) |
|---|---|---|---|---|---|---|---|---|---|
| 0, the design point | 0.088 | 2.34 | 820 | 4 | 10/1 | 4/0.25 | 4.5 | 4 | 20 |
| 12 | 0.021 | 1.83 | 779 | 2.17 | 8.80/0.72 | 1.77/0.63 | 3.50 | 4 | 17.9 |

Of the other 22 trials, twelve missed the INL or its ghost, nine the supply rejection at ss_cold (one of them by hand), three the droop at tt, two the corner mismatch row of the supply rejection, and one each the write error, the readout and `npn_vce` at ff_cold. A trial may miss several rows. The design point keeps the larger least margin, so it stays the chosen point. An earlier run of the same command on commit 7f634f5 found the same two kinds of trial, but its benches still printed late edges with six digits (`doc/design_review.rst`), and its figures are not used.

## Objectives

| Objective | Sense | How it is found |
|---|---|---|
| `margin` | largest | least normalised margin over the binding rows: (bound − figure) / bound for an upper bound, (figure − bound) / bound for a lower one, and −1 for a row that could not be measured |
| `current_ma` | least | the 16x16 array's current by hand: 512 first followers at the follower current and two bus sinks, until the array bench exists |
| `area_um2` | least | the storage cell's area by hand: twice the sum of its devices' footprints, each finger's width plus 0.6 um by its gates and three diffusions of 0.6 um, and the capacitor plus 1.2 um on each side |

At the chosen point the hand area is 794 um², against 897 um² drawn (`ms_cell.area_um2` in the `signoff run` of `.ci/run` on commit bead282). A test holds the hand area within a factor of two of the drawn cell's bounding box, and one holds the current at a hand-worked point (1 uA followers and 25 uA sinks give 0.562 mA).

The constraints that the sampler sees are one value a row: the row's least normalised margin with its sign turned, 1 for a row that could not be measured, and 0 for a row that the stages did not reach. Optuna's TPE sampler prefers feasible trials and ranks the others by their summed violation. Whether a trial is feasible is decided by the rule above and stored with it, and only those trials make the front.

## Seeds and the agreement stop

A new study first runs the agreement stop of `kotka-sizer model` at the design point at every corner (`build/search/agreement/`). If any simulated figure lies outside 0.5 to 2 times the hand figure, the search stops with both figures printed, and no trial runs. The study is stored only after the stop has passed and its seed points are queued, all under the file lock. A first run that fails, is interrupted or is killed before that leaves no study, and the next run starts again from the agreement stop. A study stored by an earlier version of the tool without its seeds (it made the study before the stop) is removed and made anew, with a line that says so. The first trials are the hand model's seed points:

- the design point of `design/chosen.toml`;
- the searched widths of the design point scaled together to the hand model's bound, found by bisection (five halvings) on the hand model's least margin between the widths' lower bounds and the design point. Where the design point itself fails by hand, as the supply rejection does today, this seed is left out and the log says so.

## The study

The study is kept in SQLite (`build/search/<study>.db`) unless `--storage` names another database URL, so a stopped search resumes where it stopped and several workers can share one study. The budget is a count of trials. Each trial has its own sampler seed, made of the study's seed and the trial's number, so a study that is stopped and resumed draws the same candidates as one run through (a test holds this). Workers take trials under a file lock beside the SQLite file, so two workers never take the same trial or run past the budget. A trial left running by a worker of the same machine that has died goes back into the queue with its candidate. On a database server there is no lock, so at the very end of the budget each further worker may run one trial more, and the server's driver for SQLAlchemy (psycopg2 for PostgreSQL, say) must be installed by hand, because the project installs none. Without the lock, a second worker that starts while the first is storing a new study could find it before its seeds are queued and remove it, so on a server the first worker is started alone. Only SQLite was run here.

The command prints each stage as it runs: every bench run of the agreement stop, the hand margin at each step of the seed bisection, and one line a trial with the stage that stopped it and the rows it missed. A resumed study prints how much of its budget is taken, and one whose budget is spent says that no trial runs.

At the end, the worker writes `front.csv` (the feasible trials that no other feasible trial dominates), `trials.csv` (every trial in any state, with its runs, stage and misses, and for a failed trial its reason and the trial that ran its point again) and `front.png`, and prints the front. With no feasible trial it says so and names the rows and corners missed most often.

## The own check and the typical-only fault

`make check-search` (`kotka_sizer/check_search.py`) runs a 16-trial search with sampler seed 1 on the write bench of one storage cell (`templates/write_cell.sp.j2`), with the widths of Q1 and Q2 free, the `write_error` row at the seven corners and the cell area as the only objective. It then reruns the best feasible point at every corner of the specification, apart from the search, and fails, naming each corner, when the point misses the row there. The typical-only fault (`tests/faults/typical_only_search.patch`) makes the search judge tt only, and signoff runs the check on a clean copy and on the patched copy.

| Run (cores 0 to 3 of this machine, commit fdeecc3) | Time | Result |
|---|---|---|
| `make check-search` | 56 s | 16 trials, 4 feasible, 126 bench runs; best point Q1 6.80 um, Q2 9.01 um, 785 um², error 0.114 to 0.202 mV at the seven corners |
| the same under the typical-only patch | 20 s | best point Q1 3.38 um, Q2 4.12 um, 0.227 mV at tt and 5.26, 3.80 and 1.08 mV at ss_cold, ss_hot and sf_hot |

In the `.ci/run` of commit dad69d0 signoff caught the fault with the same three corners and figures.

The single-cell bench runs at TMAX 0.05 ns with KLU, in 0.6 to 0.7 s a run on one core. Near the bound its error is the tail of the settling, and a coarser step makes that tail decay too fast. At ss_cold with Q1 at 10.99 um and Q2 at 3.5 um, TMAX 0.05 ns gave -0.4214 mV, 0.005 ns with the default solver and a fixed 5 ps step both -0.4242 mV, 0.1 ns -0.4143 mV and 0.5 ns -0.3228 mV. At the chosen point every step gave 0.1640 to 0.1641 mV at tt, because there the error is the follower's coupling, which holds S 0.1 to 0.2 mV above the line, and not settling.

## A first run on the full benches

`kotka-sizer search --budget 4 --out /tmp/search_smoke` on commit 651ff5b ran the agreement stop at the design point (every quantity agreed), found no hand-sized seed, because the hand model's least margin is -0.28 at the design point (the supply rejection), and ran four trials:

- Trial 0, the design point, was rejected by the hand model on the supply rejection at six corners (28.6 to 32.4 dB by hand, at best 34.7 to 38.4 dB). At ff_cold the hand figure was 34.1 dB, which the band does not reject.
- Trials 1 to 3 were drawn at random. The hand model could not compute any of them, because a follower's operating point fell outside its gm/ID table (a drain-source voltage of 1.31 V, or a source-bulk voltage outside 0.1 to 0.7 V), so each went on to the benches, where the supply-rejection bench, now first in order, missed at the first four corners it ran. One of those runs failed in ngspice (`argument out of range for log10`) and counted as a miss.
- Every trial also missed `npn_vce`, which has no bench, so the front is empty.

This was a test of the command, not a sizing attempt. The first full search is the next step of the work.

## Findings

- **The tile write bench read low near its bound.** Its TMAX of 0.5 ns had been chosen by comparison runs at the chosen point, where the error does not depend on the step. On the schematic tile at ss_cold with Q1 at 10.99 um and Q2 at 3.5 um, it read -0.3351 mV at 0.5 ns against -0.4043 mV at 0.05 ns, so a search could have accepted a point about 0.07 mV past the write bound. The bench now holds the step at 0.3 ns over the written gate with a source of breakpoints and runs at trtol 10, which gave -0.4012 mV there (the bench comment in `signoff/microstore.toml` has the runs).
- **The write error changes sign.** With wide switches S ends above the line, and near the binding widths the settling error is negative, so the two cancel and `error_mv`, the magnitude, is V-shaped in the widths rather than monotonic.
- **The hand model rejects most candidates of the check.** In the benchmark of `doc/benchmarks.md`, 10 to 12 of the 16 trials of each corner-complete study were rejected by hand, and no trial that reached the benches missed there.
