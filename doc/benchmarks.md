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
