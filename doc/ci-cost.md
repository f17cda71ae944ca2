# Saplow CI cost

We keep the whole `.ci/run` within 160 CPU-minutes, no simulation over 20 minutes, and
30 minutes of wall time on 8 cores, so that CI also finishes on a 2-core machine in its
120 minutes. The figures below are from the final clean-clone run of `.ci/run` of the
model and logic step (commit d3ad8cb, 2026-12-21, 8 cores, `HOME` unset):

| Measure | Figure | Bound |
|---|---|---|
| CPU time of `.ci/run` and everything it ran (bash `times`: user + sys) | 156.0 + 1.9 = 157.9 min | 160 min |
| Wall time (`/usr/bin/time`) | 24 min 59 s | 30 min |
| Longest single simulation (wall) | 16.1 min (sfdr, extracted core) | 20 min |
| Verdicts | saplow: SIGNOFF PASS; saplow_core: SIGNOFF PASS | |

The margin on CPU time is 2.1 minutes (1.3%). The previous step's run used 150.2
CPU-minutes; this step added the model bench and its planted fault (5.7), the flow and
the logic bench with its fault (2.6), and the control logic inside the startup bench
(33.4 against 29.3), and took 4.6 back from power and latch (reltol 1e-3) and 1.9
from track_hold (reltol 5e-4). Each speed option's effect on its figure is beside it in
its deck. Run-to-run differences of several percent were seen on this machine with the
same work, so a run can come close to the bound.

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
| saplow_core | sfdr | 4 | 57.6 | 16.1 | 52.5 |
| saplow | startup | 4 | 36.6 | 10.1 | 33.4 |
| saplow | track_hold | 4 | 13.0 | 3.6 | 11.8 |
| saplow | settle | 4 | 10.8 | 2.8 | 9.8 |
| saplow | clk_latch | 4 | 7.9 | 2.1 | 7.2 |
| saplow | clkgen | 6 | 7.8 | 1.6 | 7.1 |
| saplow | hold_loop | 44 | 6.3 | 0.2 | 5.7 |
| saplow | preamp_loop | 44 | 6.1 | 0.2 | 5.6 |
| saplow | ota_ac | 64 | 4.5 | 0.1 | 4.1 |
| saplow/faults/rfb_short_model/run | model | 4 | 3.7 | 1.1 | 3.4 |
| saplow_core | track_noise | 4 | 2.9 | 0.9 | 2.6 |
| saplow | power | 1 | 2.5 | 2.5 | 2.3 |
| saplow | model | 4 | 2.5 | 0.7 | 2.3 |
| saplow | latch | 1 | 2.5 | 2.5 | 2.3 |
| saplow | flow | 1 | 2.2 | 2.2 | 2.0 |
| saplow | cmfb_loop | 4 | 2.0 | 0.6 | 1.8 |
| saplow | track_noise | 4 | 1.2 | 0.3 | 1.1 |
| saplow/faults/rfb_short/run | track_noise | 4 | 1.0 | 0.4 | 0.9 |
| saplow | total_noise | 4 | 0.8 | 0.2 | 0.7 |
| saplow/faults/miller_quarter/run | hold_loop | 4 | 0.7 | 0.2 | 0.7 |
| saplow | logic | 1 | 0.3 | 0.3 | 0.3 |
| saplow/faults/ctrl_valid_early/run | logic | 1 | 0.3 | 0.3 | 0.3 |
| saplow.sim.track_hold | track_hold | 1 | 0.2 | 0.2 | 0.2 |
| all | all | 216 | 173.3 | 16.1 | 157.9 |
