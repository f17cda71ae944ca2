# Saplow CI cost

We keep the whole `.ci/run` within 160 CPU-minutes, no simulation over 20 minutes, and
30 minutes of wall time on 8 cores, so that CI also finishes on a 2-core machine in its
120 minutes. The figures below are from the final clean-clone run of `.ci/run` of the
model and logic step (commit eb5ff09, 2026-12-21, 8 cores, `HOME` unset):

| Measure | Figure | Bound |
|---|---|---|
| CPU time of `.ci/run` and everything it ran (bash `times`: user + sys) | 120.7 + 1.6 = 122.3 min | 160 min |
| Wall time (`/usr/bin/time`) | 18 min 48 s | 30 min |
| Longest single simulation (wall) | 12.7 min (sfdr, extracted core) | 20 min |
| Verdicts | saplow: SIGNOFF PASS; saplow_core: SIGNOFF PASS | |

CPU time varies a lot between runs on this machine, with nothing else running. Runs of
this step, all on clean clones:

| Commit | What changed | CPU minutes | Wall | Longest simulation |
|---|---|---|---|---|
| d3ad8cb | the model, the logic and the logic in the run | 157.9 | 25 min | 16.1 min |
| 34fc5c2 | documents and tool checks only | 182.8 | 29 min | 20.4 min |
| a908a10 | KLU in every transient deck | 145.6 | 23 min | 13.6 min |
| eb5ff09 | startup at reltol 2e-3 | 122.3 | 19 min | 12.7 min |

The second run did the first one's work and went over the CPU bound and the 20 minutes
a simulation. Every transient deck now runs ngspice's KLU solver (the noise and model
benches keep the default, as KLU has no .noise), and the startup bench runs at reltol
2e-3; each option's effect on its figures is beside it in its deck. Part of the last
drop is the machine's own spread: with the second run's spread the last run's work would
take about 142 CPU-minutes.

Both configurations run at once on 8 cores (`signoff run -j 5` for the schematic's,
`-j 4` for the extracted core's), and one after the other on fewer than 6 cores. The
table is `tools/ci_cost.py`'s, from that run's folders: the wall time of each ngspice
run or command bench (from its command file to the last line of its log), summed by
bench, and the CI run's measured CPU time shared out over the benches in proportion (an
estimate; it also charges the time outside the runs, pytest, the layout and DRC, LVS
and extraction, about a minute in all, to the benches, and the flow's second thread is
not counted apart). Runs of the planted faults are listed apart.

| Configuration | Bench | Runs | Wall minutes | Longest run (wall min) | CPU minutes (estimate) |
|---|---|---|---|---|---|
| saplow_core | sfdr | 4 | 44.9 | 12.7 | 42.1 |
| saplow | startup | 4 | 20.1 | 5.6 | 18.8 |
| saplow | track_hold | 4 | 9.9 | 2.8 | 9.3 |
| saplow | settle | 4 | 9.5 | 2.6 | 8.9 |
| saplow | clkgen | 6 | 6.5 | 1.2 | 6.1 |
| saplow | clk_latch | 4 | 6.3 | 1.7 | 5.9 |
| saplow | hold_loop | 44 | 5.7 | 0.2 | 5.4 |
| saplow | preamp_loop | 44 | 5.7 | 0.2 | 5.4 |
| saplow | ota_ac | 64 | 4.5 | 0.1 | 4.2 |
| saplow/faults/rfb_short_model/run | model | 4 | 2.8 | 0.9 | 2.6 |
| saplow | flow | 1 | 2.2 | 2.2 | 2.1 |
| saplow_core | track_noise | 4 | 2.2 | 0.7 | 2.1 |
| saplow | latch | 1 | 2.2 | 2.2 | 2.0 |
| saplow | model | 4 | 1.8 | 0.6 | 1.7 |
| saplow | power | 1 | 1.5 | 1.5 | 1.4 |
| saplow | cmfb_loop | 4 | 1.4 | 0.4 | 1.4 |
| saplow | track_noise | 4 | 0.9 | 0.3 | 0.8 |
| saplow/faults/rfb_short/run | track_noise | 4 | 0.9 | 0.3 | 0.8 |
| saplow | total_noise | 4 | 0.6 | 0.2 | 0.6 |
| saplow/faults/miller_quarter/run | hold_loop | 4 | 0.4 | 0.1 | 0.4 |
| saplow/faults/ctrl_valid_early/run | logic | 1 | 0.3 | 0.3 | 0.3 |
| saplow | logic | 1 | 0.3 | 0.3 | 0.2 |
| all | all | 215 | 130.6 | 12.7 | 122.3 |
