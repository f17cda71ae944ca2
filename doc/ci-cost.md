# Saplow CI cost

We keep the whole `.ci/run` within 160 CPU-minutes, no simulation over 20 minutes, and
30 minutes of wall time on 8 cores, so that CI also finishes on a 2-core machine in its
120 minutes. The figures below are from the final clean-clone run of `.ci/run` of the
corners and layout step (2026-12-21, 8 cores, `HOME` unset):

| Measure | Figure | Bound |
|---|---|---|
| CPU time of `.ci/run` and everything it ran (bash `times`: user + sys) | 149.0 + 1.1 = 150.2 min | 160 min |
| Wall time (`/usr/bin/time`) | 22 min 3 s | 30 min |
| Longest single simulation (wall) | 16.0 min (sfdr, extracted core, ff_cold) | 20 min |
| Verdicts | saplow: SIGNOFF OPEN (only the listed rows); saplow_core: SIGNOFF PASS | |

Both configurations run at once on 8 cores (`signoff run -j 5` for the schematic's,
`-j 4` for the extracted core's), and one after the other on fewer than 6 cores. The
table is `tools/ci_cost.py`'s, from that run's folders: the wall time of each ngspice
run (from its command file to the last line of its log), summed by bench, and the CI
run's measured CPU time shared out over the benches in proportion (an estimate; it also
charges the time outside ngspice, pytest, the layout and DRC, LVS and extraction, about
a minute in all, to the benches). Runs of the planted faults are listed apart.

| Configuration | Bench | Runs | Wall minutes | Longest run (wall min) | CPU minutes (estimate) |
|---|---|---|---|---|---|
| saplow_core | sfdr | 4 | 56.6 | 16.0 | 52.6 |
| saplow | startup | 4 | 31.5 | 8.6 | 29.3 |
| saplow | track_hold | 4 | 14.7 | 4.1 | 13.7 |
| saplow | settle | 4 | 10.0 | 2.6 | 9.3 |
| saplow | clkgen | 6 | 8.4 | 1.6 | 7.8 |
| saplow | clk_latch | 4 | 7.3 | 2.1 | 6.8 |
| saplow | preamp_loop | 44 | 6.7 | 0.2 | 6.2 |
| saplow | hold_loop | 44 | 6.0 | 0.2 | 5.6 |
| saplow | latch | 1 | 5.4 | 5.4 | 5.0 |
| saplow | power | 1 | 4.5 | 4.5 | 4.2 |
| saplow | ota_ac | 64 | 4.5 | 0.1 | 4.2 |
| saplow_core | track_noise | 4 | 1.7 | 0.6 | 1.5 |
| saplow | cmfb_loop | 4 | 1.6 | 0.5 | 1.5 |
| saplow | track_noise | 4 | 0.8 | 0.2 | 0.7 |
| saplow/faults/rfb_short/run | track_noise | 4 | 0.7 | 0.2 | 0.7 |
| saplow | total_noise | 4 | 0.5 | 0.2 | 0.5 |
| saplow/faults/miller_quarter/run | hold_loop | 4 | 0.4 | 0.1 | 0.4 |
| all | all | 204 | 161.3 | 16.0 | 150.2 |
