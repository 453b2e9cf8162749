# kotka-sizer

kotka-sizer sizes a switched-capacitor analog sampling memory of the Microstore kind on the IHP SG13G2 process and carries the chosen point through layout, extraction and sign-off. The block it is proved on is a 4x4 tile of storage cells with a reference cell, read differentially, specified and checked at VDD = 1.2 V only: below it the write fails its row at the slow corners (`doc/tile.md`). The storage cell `ms_cell`, the reference cell `ms_ref`, the tile `ms_tile` (`doc/tile.md`) and the write-line buffer `ms_buffer` are drawn and clean in DRC and LVS, the tile with the kit's density rules and the project's own shield and guard-ring rule. After extraction the write and column-boundary rows are measured on the extracted tile. The droop, INL and readout rows are still measured in benches that hold one to three data cells, the reference cell and the tile's load on VREF, and the pedestal and supply-rejection benches run with 40 fixed-seed mismatch samples. The droop, INL and psrr_write benches drive the write line through the write-line buffer with the other cells' write paths on it, as the tile is used, and trim the buffer's input so that the line at the cells sits on each level the bench writes. With the cells and the buffer extracted the droop and INL rows are met (INL at most 1.50 mV, at ss_cold, in the sign-off run named in `doc/reference_cell.md`). The pedestal and supply-rejection benches keep an ideal write line, because with the buffer their mismatch runs took more than twice as long (`doc/benchmarks.md`). Each readout half reads through an NMOS cascode on the 1.5 V rail, and the followers take a write current while the tile is written and a quarter of it in hold and read (pin WMODE, `doc/tile.md`), which meets the supply rejection of the read after extraction. A ripple that runs through the write as well is stored by each write, and the own row `psrr_write` for it is unmet after extraction (`doc/pedestal_and_supply.md`). Sign-off ends `SIGNOFF OPEN`, because the rows in `signoff/pending` are still open, among them `psrr_write` (under `microstore:spec:psrr*`). A hand model of the cell (`doc/hand_model.md`) computes every budget of the plan from single-device sweeps at each corner and stops when the simulated figure is off by more than a factor of two, and an analysis deck takes the supply rejection apart path by path. A search (`doc/search.md`) sizes the bounded variables with every binding row as a constraint at every corner, seeded by the hand model, and writes the front of its feasible points. The write-line buffer `ms_buffer` (`doc/buffer.md`), an npn13G2 follower on the 1.5 V rail, is sized, drawn and extracted, and simulated driving the extracted tile, and a VCE monitor fails any run of a bench that holds an npn13G2 without its largest VCE. The other benches on the tile and the choice of a point from the front come later, and every open item stands in `signoff/pending`.

## Set-up and use

On a fresh machine, from a clone:

```
make          # netlists, layouts and sign-off
make test     # the project's tests
```

Both make their own Python environment in `build/venv` on first use. The make targets:

| Target | Writes | Time on four cores | Ends today with |
|---|---|---|---|
| `make` | the netlists, `build/rendered/`, the layouts and `build/signoff/microstore/` | 46 min | `SIGNOFF OPEN`: psrr_write (30.3 dB at ss_cold after extraction) is unmet and on the pending list |
| `make test` | nothing outside pytest's temporary folders | 2.5 min | every test passing |
| `make netlists` | `cells/` and `benches/` from `design/chosen.toml` | 1 s | the files written |
| `make rendered` | the same into `build/rendered/`, which signoff holds equal to the committed files | 1 s | the files written |
| `make layout` | `build/gds/ms_cell.gds`, `ms_ref.gds`, `ms_tile.gds` and `ms_buffer.gds` | 9 s | the four cells drawn |
| `make shield-rule` | nothing, it prints its verdict | 1 s | clean |
| `make measure` | `build/measure/table.md`, `table.csv` and the run folders | about 6 min | OPEN: every row met on the schematic but psrr_write (31.6 dB at ss_hot), which is on the pending list |
| `make model` | `build/model/table.md`, `summary.md`, `hand.md` and `table.csv` | 45 s | every quantity agrees |
| `make search` | `build/search/microstore.db`, `front.csv`, `front.png` and `trials.csv` | 36 min for 24 trials of the readout's eight variables | a front of the feasible trials, the design point among them (`doc/search.md`) |
| `make check-search` | `build/search/check/` | 49 s | the best point meets write_error at every corner |
| `make benchmark` | nothing, it prints its table | 52 s, on one core of its own | both ways print equal figures |
| `make benchmark-search` | `build/search/benchmark/` | 5 min | the counts of `doc/benchmarks.md` |
| `make mismatch-time` | `build/mismatch/` | 5 min | both mismatch benches timed, both rows met |
| `make montecarlo` | `build/montecarlo/pedestal.md` and `psrr.md` | about 40 min, beside other runs on the other four cores | the spread and the worst sample of each corner, every sample met |

The times were taken with `taskset` on cores 4 to 7 of this machine (`make test` on cores 0 to 3), on the work tree that became commits 296b52f to 74191e0, and `make measure` again on cores 0 to 3 on the work tree of the write line from the buffer (5.5 min, with other runs on cores 4 to 7). The search's time is that of the run in `doc/search.md` on commit 23d6b08, cores 0 to 3. `make`'s time is that of the `signoff run` step of `.ci/run` on a clean clone of commit e3c6ca7, cores 0 to 3 with other runs on cores 4 to 7 (2026-12-23: 2754 s, of which 1816 s for the specification's benches and 936 s for the faults), `make benchmark-search` took 291 s on commit fdeecc3, and `make mismatch-time` 500 to 599 s on the commits of `doc/benchmarks.md` and 298 s on commit 76af8f5 (cores 4 to 7, with `.ci/run` on cores 0 to 3).

`make measure` runs every bench that has a template at every corner of the specification on the schematic, prints each run as it finishes and writes the measure table with the margin of each row. Like `signoff run`, it ends OPEN and exits 0 when every missed binding row stands on `signoff/pending` (a row without a bench counts as missed), and it exits non-zero when a missed row is not listed. `make model` (`kotka-sizer model`) runs the hand model of the chosen point at every corner beside the same quantities simulated on the schematic, prints each stage and run, and ends with one line that says whether every quantity agrees. It exits non-zero when a simulated figure lies outside 0.5 to 2 times the hand figure. `python -m kotka_sizer.psrr_paths` prints the supply rejection of each path at every corner and level against `benches/psrr.sp`, and `python -m kotka_sizer.buffer_hand` the write-line buffer's output resistance and bandwidth by hand beside its bench. `make montecarlo` runs the two mismatch rows with 200 fixed-seed samples on the extracted cells, outside CI, and prints the spread and the worst sample of each corner (`kotka_sizer/montecarlo.py`). `make mismatch-time` runs the two mismatch benches alone with the specification's samples on cores 0 to 3 and prints their time, which the plan's budget holds to 10 minutes.

`make search` (`kotka-sizer search`) runs the search on the schematic benches with a budget of `SEARCH_BUDGET` trials (40 unless given), after the hand model's agreement stop at the design point. Its study is kept in `build/search/microstore.db` and is stored only once the agreement stop has passed and the seed points are queued, so a second run resumes it and a first run that was stopped starts again from the agreement stop. `--storage` takes any database URL that SQLAlchemy reads, so workers on several machines can share one study. `make check-search` runs a short fixed-seed search on the single-cell write bench and reruns its best point at every corner; signoff runs it as the check of the typical-only fault. `make benchmark-search` counts the bench runs until the first corner-complete feasible point for this search and for a typical-first one (`doc/benchmarks.md`).

Every command that runs a design point first checks that ngspice is on the path and that the kit's model libraries and OSDI files are under `$PDK_ROOT/ihp-sg13g2`, and names what is missing before any run.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the kit's DRC, LVS, Magic extraction and every bench on the extracted netlists at every corner of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the pending list.
- ngspice, KLayout, Magic and Netgen, and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`).
- strace and stdbuf for the tests of the batch runner (`.ci/run` installs them if they are missing).
- Python 3.11 or newer, with Jinja2, Optuna, matplotlib, tqdm, pytest, pytest-xdist and the `klayout` module (installed into the environment by `make`).

The project draws on libraries of the field rather than code of its own, and leaves one out. Jinja2 renders every netlist and bench from the one design point. KLayout's Python module (`klayout.db`) draws the layouts from the kit's own SG13_dev PCells, draws the tile's density fill with its region operations, and extracts the nets that the shield rule judges with its `LayoutToNetlist`, so the same engine that runs the kit's DRC deck reads our shapes. The kit's fill macros are written for KLayout's menu and fill every free area, over the cells too, where floating metal fill made Magic's extraction read the storage node low. The fill is therefore our own code, with the spacings of the kit's deck and no metal filler over the placed cells. The hand model reads gm/ID against ID/W from our own sweeps of the kit's devices (`kotka_sizer/sweeps.py`) and interpolates them itself. pygmid's `Lookup` reads such tables and agreed with ours on the grid, but past the swept range it returns a number with a warning, where a figure outside the table must stop the model, and it would bring SciPy into the environment for a one-dimensional interpolation.

The search runs on Optuna rather than pymoo. Both handle constraints: pymoo through the constrained domination of its genetic algorithms, Optuna through a constraint value a row that its TPE sampler reads, preferring feasible trials and ranking infeasible ones by their violation. Optuna keeps a study in any SQLAlchemy database, so a stopped search resumes and several workers share one study, and its ask-and-tell interface lets a trial run in stages that stop at the first miss. pymoo keeps its population in memory, so storage, resumption and shared work would have been our own code, and a genetic population of some tens of points a generation is large against the tens of trials that the tile's benches allow. matplotlib draws the front and tqdm shows the search's progress. pytest-xdist runs the tests side by side on the usable cores (`make test`, `JOBS` to change their number), which took the test step from 378 s to 154 s on cores 0 to 3 of this machine (2026-12-23, with other runs on cores 4 to 7).

`.ci/run` is the CI job. It checks the tools, renders every netlist into `build/rendered/` and builds every layout from source, runs the shield and guard-ring rule on the tile (`make shield-rule`), runs `make test` and `make check-search`, prints `signoff/pending` and runs `signoff run signoff/microstore.toml` whole, with each step's time. signoff runs `make check-search` again on a copy with the typical-only fault planted.

## Where things are

| Path | Holds |
|---|---|
| `design/chosen.toml` | the chosen sizes and bias of every device, the one source of sizes for schematic, bench and layout |
| `design/variables.toml` | the bounded variables of the search, each naming the entries of `chosen.toml` that it sets |
| `templates/` | Jinja2 templates of the cell schematics and the benches, with the shared device under test (`dut.j2`) and the figure computations (`figures.j2`) |
| `kotka_sizer/` | the tool: design point reader (`design.py`), specification and pending-list reader (`spec.py`), the options and inputs that every command shares (`inputs.py`), variables (`variables.py`), netlist renderer (`netlist.py`), batch ngspice runner (`ngspice.py`, `evaluate.py`), measure table (`measure.py`), the tile's write sequence (`clocks.py`), Monte Carlo report (`montecarlo.py`), device sweeps (`sweeps.py`), hand model (`handmodel.py`) and its agreement stop (`model.py`), supply rejection path by path (`psrr_paths.py`), search (`search.py`) and its own check (`check_search.py`), command line (`cli.py`) |
| `scripts/hand_levers.py`, `scripts/path_table.py` | the lever table and the path table of `doc/hand_model.md` |
| `scripts/benchmark_batch.py` | the batch runner against one ngspice process a candidate (`make benchmark`, results in `doc/benchmarks.md`) |
| `scripts/benchmark_search.py` | the search against a typical-first search on the own check's problem (`make benchmark-search`, results in `doc/benchmarks.md`) |
| `cells/` | the rendered schematics of `ms_cell`, `ms_ref`, `ms_tile` and `ms_buffer` (generated, committed) |
| `benches/` | the rendered benches: write, column boundary, droop, INL, readout, pedestal, supply rejection and write-line buffer (generated, committed) |
| `templates/write_cell.sp.j2` | the write bench on one storage cell, which only the search's own check runs |
| `layout/` | KLayout Python that draws `ms_cell` (`storage_cell.py`), `ms_ref` (`reference_cell.py`, from the storage cell's write-path routine), `ms_tile` (`tile.py`, which places the two cells and its edge dummies) and `ms_buffer` (`line_buffer.py`) from SG13_dev PCells into `build/gds/`, and the tile's density fill (`fill.py`) |
| `kotka_sizer/vce.py`, `kotka_sizer/buffer_hand.py` | the VCE monitor of every bench that holds an npn13G2, and the buffer's hand check against its bench (`templates/buffer_line.sp.j2` gives the line's capacitance) |
| `kotka_sizer/shield_rule.py` | the project's layout rule on the built tile: no clock within 0.6 um of a storage node without grounded metal between, and one closed guard ring (`make shield-rule`) |
| `scripts/floorplan.py` | draws the tile's floorplan figure in `doc/` from its GDS with KLayout's layout view |
| `scripts/compare_step.py` | runs a bench at tt as signoff does, with a ten times smaller TMAX and the default solver, to choose its time step and solver |
| `scripts/compare_decks.py` | runs a bench's deck and the same bench at an earlier commit on the same extracted cells, corners and seeds, and tabulates the change of a figure |
| `scripts/sweep_candidates.py` | evaluates candidate points of the variables on the schematics, nominal or over fixed-seed mismatch samples |
| `signoff/` | the locked specification, the sign-off configuration and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/` (with a stand-in for ngspice that the runner's tests use) and the planted faults in `tests/faults/` |
| `doc/` | the storage cell, reference cell, tile, write-line buffer, hand model, search and pedestal and supply-rejection notes, the design review table, the runner and time-step benchmarks and, in `doc/runs/`, the decks of the review runs |

## The batch runner

The tool runs a bench for many candidates at once. Each corner, and each mismatch sample on the kit's `_mismatch` sections with `.option seed=N`, is one ngspice process in its own run folder with one thread, and the processes share the usable cores. The cell and the bench circuit are rendered once with every variable as an ngspice parameter, so the process reads the model libraries once. Before each candidate it destroys the old plots, sets every parameter with `alterparam` and resets. The bench's `.control` lines are rendered at each candidate's values. A candidate fails on any error or abort text, unparsed output, a crash or a missing new plot, and then the rest of the batch goes on in a fresh process. A process that uses no CPU time for 120 s (asleep at a prompt or blocked) is ended, and the runs still queued are not started, so a hung simulator stops a command with one message that names it and its run folder. Because a run that computes always uses CPU time, the guard cannot end a slow run on a loaded machine. ngspice reads no standard input and writes its output straight to the run folder's log.

`make netlists` renders `cells/` and `benches/` from `design/chosen.toml`, so run it after every change of the design point. `make rendered` writes the same files into `build/rendered/`, and signoff's `rebuilt` check holds the committed files equal to them.
