# Saplow CI cost

We keep the whole `.ci/run` within 160 CPU-minutes, no simulation over 20 minutes, and
30 minutes of wall time on 8 cores, so that CI also finishes on a 2-core machine in its
120 minutes. The figures below are from the final clean-clone run of `.ci/run` of the
model and logic step (commit a908a10, 2026-12-21, 8 cores, `HOME` unset):

| Measure | Figure | Bound |
|---|---|---|
| CPU time of `.ci/run` and everything it ran (bash `times`: user + sys) | 143.8 + 1.8 = 145.6 min | 160 min |
| Wall time (`/usr/bin/time`) | 23 min 28 s | 30 min |
| Longest single simulation (wall) | 13.6 min (sfdr, extracted core) | 20 min |
| Verdicts | saplow: SIGNOFF PASS; saplow_core: SIGNOFF PASS | |

CPU time varies a lot between runs of the same work on this machine. Two clean-clone
runs before KLU, of commits d3ad8cb and 34fc5c2 (the second changed only documents and
tool checks), used 157.9 and 182.8 CPU-minutes, 25 and 29 minutes of wall time, and
their longest SFDR runs took 16.1 and 20.4 minutes. Every transient deck now runs
ngspice's KLU solver (the noise and model benches keep the default, as KLU has no
.noise). Each row's figure stayed within 0.002 of its unit but the extracted SFDR at
tt (70.148 against 69.982 dB), and the run above took 145.6 CPU-minutes. A run as slow
as the second would come to about 169 CPU-minutes, so the margin is not yet enough for
the worst case seen here.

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
| saplow_core | sfdr | 4 | 48.8 | 13.6 | 45.7 |
| saplow | startup | 4 | 31.8 | 8.6 | 29.8 |
| saplow | track_hold | 4 | 11.1 | 3.0 | 10.4 |
| saplow | settle | 4 | 9.8 | 2.7 | 9.1 |
| saplow | clk_latch | 4 | 8.4 | 2.4 | 7.9 |
| saplow | clkgen | 6 | 8.2 | 1.5 | 7.7 |
| saplow | preamp_loop | 44 | 6.4 | 0.2 | 6.0 |
| saplow | hold_loop | 44 | 5.9 | 0.2 | 5.6 |
| saplow | ota_ac | 64 | 4.7 | 0.1 | 4.4 |
| saplow/faults/rfb_short_model/run | model | 4 | 3.7 | 1.1 | 3.5 |
| saplow | latch | 1 | 2.5 | 2.5 | 2.4 |
| saplow | model | 4 | 2.2 | 0.7 | 2.1 |
| saplow_core | track_noise | 4 | 2.2 | 0.7 | 2.1 |
| saplow | flow | 1 | 2.2 | 2.2 | 2.0 |
| saplow | power | 1 | 1.9 | 1.9 | 1.8 |
| saplow | cmfb_loop | 4 | 1.6 | 0.5 | 1.5 |
| saplow | track_noise | 4 | 1.0 | 0.3 | 1.0 |
| saplow/faults/rfb_short/run | track_noise | 4 | 1.0 | 0.3 | 0.9 |
| saplow/faults/miller_quarter/run | hold_loop | 4 | 0.6 | 0.2 | 0.6 |
| saplow | total_noise | 4 | 0.6 | 0.2 | 0.6 |
| saplow | logic | 1 | 0.3 | 0.3 | 0.2 |
| saplow/faults/ctrl_valid_early/run | logic | 1 | 0.3 | 0.3 | 0.2 |
| saplow.sim.track_hold | track_hold | 1 | 0.1 | 0.1 | 0.1 |
| all | all | 216 | 155.5 | 13.6 | 145.6 |
