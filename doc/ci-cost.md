# Saplow CI cost

We keep the whole `.ci/run` within 160 CPU-minutes, no simulation over 20 minutes, and
30 minutes of wall time on 8 cores, so that CI also finishes on a 2-core machine in its
120 minutes. The figures below are from the final clean-clone run of `.ci/run` of the
model and logic step (commit cd336ac, 2026-12-21, 8 cores, `HOME` unset):

| Measure | Figure | Bound |
|---|---|---|
| CPU time of `.ci/run` and everything it ran (bash `times`: user + sys) | 115.8 + 1.5 = 117.3 min | 160 min |
| Wall time (`/usr/bin/time`) | 17 min 52 s | 30 min |
| Longest single simulation (wall) | 12.4 min (sfdr, extracted core) | 20 min |
| Verdicts | saplow: SIGNOFF PASS; saplow_core: SIGNOFF PASS | |

CPU time varies a lot between runs on this machine, with nothing else running. Runs of
this step, all on clean clones:

| Commit | What changed | CPU minutes | Wall | Longest simulation |
|---|---|---|---|---|
| d3ad8cb | the model, the logic and the logic in the run | 157.9 | 25 min | 16.1 min |
| 34fc5c2 | documents and tool checks only | 182.8 | 29 min | 20.4 min |
| a908a10 | KLU in every transient deck | 145.6 | 23 min | 13.6 min |
| eb5ff09 | startup at reltol 2e-3 | 122.3 | 19 min | 12.7 min |
| cd336ac | the review's fixes (startup's wake count, its read time stated) | 117.3 | 18 min | 12.4 min |

The second run did the first one's work and went over the CPU bound and the 20 minutes
a simulation. Every transient deck now runs ngspice's KLU solver (the noise and model
benches keep the default, as KLU has no .noise), and the startup bench runs at reltol
2e-3; each option's effect on its figures is beside it in its deck. Part of the last
drop is the machine's own spread: with the second run's spread the last run's work would
take about 136 CPU-minutes.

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
| saplow_core | sfdr | 4 | 43.8 | 12.4 | 40.8 |
| saplow | startup | 4 | 22.5 | 6.2 | 21.0 |
| saplow | track_hold | 4 | 9.9 | 2.7 | 9.3 |
| saplow | settle | 4 | 7.6 | 2.1 | 7.1 |
| saplow | clkgen | 6 | 5.8 | 1.1 | 5.4 |
| saplow | clk_latch | 4 | 5.5 | 1.4 | 5.1 |
| saplow | preamp_loop | 44 | 5.3 | 0.2 | 4.9 |
| saplow | hold_loop | 44 | 4.8 | 0.1 | 4.5 |
| saplow | ota_ac | 64 | 3.8 | 0.1 | 3.5 |
| saplow/faults/rfb_short_model/run | model | 4 | 3.1 | 0.9 | 2.9 |
| saplow | model | 4 | 2.1 | 0.7 | 2.0 |
| saplow | flow | 1 | 2.0 | 2.0 | 1.9 |
| saplow | latch | 1 | 2.0 | 2.0 | 1.9 |
| saplow | power | 1 | 2.0 | 2.0 | 1.8 |
| saplow_core | track_noise | 4 | 1.5 | 0.5 | 1.4 |
| saplow | cmfb_loop | 4 | 1.2 | 0.3 | 1.1 |
| saplow/faults/rfb_short/run | track_noise | 4 | 1.1 | 0.4 | 1.0 |
| saplow | track_noise | 4 | 0.6 | 0.2 | 0.6 |
| saplow | total_noise | 4 | 0.5 | 0.1 | 0.4 |
| saplow/faults/miller_quarter/run | hold_loop | 4 | 0.3 | 0.1 | 0.3 |
| saplow/faults/ctrl_valid_early/run | logic | 1 | 0.3 | 0.3 | 0.3 |
| saplow | logic | 1 | 0.3 | 0.3 | 0.3 |
| all | all | 215 | 125.8 | 12.4 | 117.3 |
