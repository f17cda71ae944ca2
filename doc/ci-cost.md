# Saplow CI cost

We keep the whole `.ci/run` within 160 CPU-minutes, no simulation over 20 minutes, and
30 minutes of wall time on 8 cores, so that CI also finishes on a 2-core machine in its
120 minutes. The figures below are from the clean-clone run of `.ci/run` of commit
d8d1246 (2026-12-22, 8 cores, `HOME` an empty folder; `make extracted-margins` ran on
the same machine at the same time).

| Measure | Figure | Bound |
|---|---|---|
| CPU time of `.ci/run` and everything it ran (bash `times`: user + sys) | 52.8 + 0.9 = 53.7 min | 160 min |
| Wall time (bash `time`) | 11 min 22 s | 30 min |
| Longest single simulation (wall) | 5.1 min (sfdr, extracted core) | 20 min |
| Verdicts | saplow: SIGNOFF OPEN (settling alone, on the open list); saplow_core: SIGNOFF OPEN (sfdr_70 alone, on the open list) | |

An earlier table, of commit 3a839ad's run, summed 146.1 CPU-minutes for the same
benches. Block benches that did not change between that run and commit 831b677's went
2.6 to 3.5 times faster in the later one (ota_ac 6.6 to 2.5 wall minutes over its 64
runs, preamp_loop 9.7 to 2.8 over 44), so most of the drop is this machine's speed on
the day, not the circuit; the sfdr bench went from 55.3 to 14.8 wall minutes over its
four runs. A run on a slow day can therefore still take about three times this one.

## Plan for the next step

Drawing the OTA and the bias bank adds their extracted settle (about 11 CPU-minutes at
four corners today) and the bank's start-up. We will run the bank's start-up on a short
deck of its own (supply ramp, PD released, about 1 us, no logic co-simulation) rather
than the 16-minute startup bench, merge the OTA's fingers but its pair's, with the
move of each figure shown, and keep at most 8 simulations at once. This run's 53.7
CPU-minutes leave room, but on a slow day the same work took 146 (3a839ad), which
leaves none: about 15 CPU-minutes should come out of the sfdr and startup benches
first.

CPU time varies a lot between runs on this machine, with nothing else running. Runs on clean clones:

| Commit | What changed | CPU minutes | Wall | Longest simulation |
|---|---|---|---|---|
| d3ad8cb | the model, the logic and the logic in the run | 157.9 | 25 min | 16.1 min |
| 34fc5c2 | documents and tool checks only | 182.8 | 29 min | 20.4 min |
| a908a10 | KLU in every transient deck | 145.6 | 23 min | 13.6 min |
| eb5ff09 | startup at reltol 2e-3 | 122.3 | 19 min | 12.7 min |
| cd336ac | the review's fixes (startup's wake count, its read time stated) | 117.3 | 18 min | 12.4 min |
| 64f3791 | the margins step: tail switch, longer hold, start check, redrawn core | 172.0 | 27 min | 16.5 min |
| 3a839ad | clkgen, sfdr and startup tolerances, 8 simulations at once | 146.1 | 29 min | 15.3 min |
| 831b677 | the sampling edge from the CLK shifter, settling timed from CLK's fall | 53.5 | 10 min | 4.1 min |
| 782b08a | X's common mode held in the hold and CMFB benches | 57.3 | 11 min | 4.4 min |
| d8d1246 | the power bench's tail read timed from PH1RB's rise | 53.7 | 11 min | 5.1 min |

Every transient deck runs ngspice's KLU solver (the noise and model benches keep the
default, as KLU has no .noise), and the startup bench runs at reltol 2e-3; each
option's effect on its figures is beside it in its deck.

Both configurations run at once on 8 cores (`signoff run -j 4` for each), and one after the other on fewer than 6 cores. The
table is `tools/ci_cost.py`'s, from that run's folders: the wall time of each ngspice
run or command bench (from its command file to the last line of its log), summed by
bench, and the CI run's measured CPU time shared out over the benches in proportion (an
estimate; it also charges the time outside the runs, pytest, the layout and DRC, LVS
and extraction, about a minute in all, to the benches, and the flow's second thread is
not counted apart). Runs of the planted faults are listed apart.

| Configuration | Bench | Runs | Wall minutes | Longest run (wall min) | CPU minutes (estimate) |
|---|---|---|---|---|---|
| saplow_core | sfdr | 4 | 18.8 | 5.1 | 16.3 |
| saplow | settle | 4 | 5.9 | 1.5 | 5.1 |
| saplow | startup | 4 | 5.8 | 1.5 | 5.0 |
| saplow | track_hold | 4 | 4.1 | 1.1 | 3.6 |
| saplow | preamp_loop | 44 | 4.0 | 0.2 | 3.5 |
| saplow | ota_ac | 64 | 3.5 | 0.1 | 3.0 |
| saplow | clk_latch | 4 | 3.0 | 0.8 | 2.6 |
| saplow | power | 4 | 2.8 | 0.8 | 2.4 |
| saplow | hold_loop | 44 | 2.2 | 0.1 | 1.9 |
| saplow | clkgen | 6 | 2.1 | 0.4 | 1.9 |
| saplow/faults/rfb_short_model/run | model | 4 | 1.9 | 0.6 | 1.7 |
| saplow_core | track_noise | 4 | 1.3 | 0.4 | 1.1 |
| saplow | model | 4 | 1.0 | 0.3 | 0.9 |
| saplow | latch | 1 | 1.0 | 1.0 | 0.8 |
| saplow | flow | 1 | 0.9 | 0.9 | 0.7 |
| saplow/faults/start_hold_state/run | power | 1 | 0.8 | 0.8 | 0.7 |
| saplow/faults/rfb_short/run | track_noise | 4 | 0.8 | 0.2 | 0.7 |
| saplow | track_noise | 4 | 0.6 | 0.2 | 0.5 |
| saplow | cmfb_loop | 4 | 0.6 | 0.2 | 0.5 |
| saplow | total_noise | 4 | 0.4 | 0.1 | 0.3 |
| saplow/faults/miller_quarter/run | hold_loop | 4 | 0.3 | 0.1 | 0.2 |
| saplow | logic | 1 | 0.1 | 0.1 | 0.1 |
| saplow/faults/ctrl_valid_early/run | logic | 1 | 0.1 | 0.1 | 0.1 |
| all | all | 219 | 61.8 | 5.1 | 53.7 |
