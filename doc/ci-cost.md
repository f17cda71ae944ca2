# Saplow CI cost

We keep the whole `.ci/run` within 160 CPU-minutes, no simulation over 20 minutes, and
30 minutes of wall time on 8 cores, so that CI also finishes on a 2-core machine in its
120 minutes. The figures below are from the second clean-clone run of `.ci/run` of the
margins step (commit 3a839ad, 2026-12-21, 8 cores, `HOME` unset). That run exited 2: the
schematic's track_noise and the model's core run at ss_cold found their operating point
only by ngspice's transient fallback with the tail's source switch written as 20
fingers, which the next commit reverts to the 8 fingers of the first run, where both
converged. The whole `.ci/run` was not run again after that revert.

| Measure | Figure | Bound |
|---|---|---|
| CPU time of `.ci/run` and everything it ran (bash `times`: user + sys) | 144.4 + 1.7 = 146.1 min | 160 min |
| Wall time (`/usr/bin/time`) | 29 min 8 s | 30 min |
| Longest single simulation (wall) | 15.3 min (sfdr, extracted core) | 20 min |
| Verdicts | saplow: SIGNOFF FAIL (the two ss_cold operating points above, and the rfb_short faults that need those rows); saplow_core: SIGNOFF OPEN (sfdr_70 alone, out of reach) | |

The first clean-clone run of this step (commit 64f3791) took 172.0 CPU-minutes and 27 min
19 s, its longest run 16.5 minutes: the tail's section in the clock generator, REQ's
delay and the tail's switching each period slowed every whole-circuit and clock run by
30 to 80%. The clock generator bench went to reltol 1e-3, sfdr to 2e-3 and startup to
5e-3, each with its measured effect beside it in its deck, and the two configurations
now run no more simulations at once than there are cores (4 and 4).

## Plan for the next step

Drawing the OTA and the bias bank adds their extracted settle (about 11 CPU-minutes at
four corners today) and the bank's start-up. We will run the bank's start-up on a short
deck of its own (supply ramp, PD released, about 1 us, no logic co-simulation) rather
than the 16-minute startup bench, merge the OTA's fingers but its pair's, with the
move of each figure shown, and keep at most 8 simulations at once. With this run's
146 CPU-minutes and the machine's spread (117 to 183 for the same work before), that
leaves no room: about 15 CPU-minutes must come out of the sfdr and startup benches
first.

CPU time varies a lot between runs on this machine, with nothing else running. Runs of
the model and logic step, all on clean clones:

| Commit | What changed | CPU minutes | Wall | Longest simulation |
|---|---|---|---|---|
| d3ad8cb | the model, the logic and the logic in the run | 157.9 | 25 min | 16.1 min |
| 34fc5c2 | documents and tool checks only | 182.8 | 29 min | 20.4 min |
| a908a10 | KLU in every transient deck | 145.6 | 23 min | 13.6 min |
| eb5ff09 | startup at reltol 2e-3 | 122.3 | 19 min | 12.7 min |
| cd336ac | the review's fixes (startup's wake count, its read time stated) | 117.3 | 18 min | 12.4 min |
| 64f3791 | the margins step: tail switch, longer hold, start check, redrawn core | 172.0 | 27 min | 16.5 min |
| 3a839ad | clkgen, sfdr and startup tolerances, 8 simulations at once | 146.1 | 29 min | 15.3 min |

The second run did the first one's work and went over the CPU bound and the 20 minutes
a simulation. Every transient deck now runs ngspice's KLU solver (the noise and model
benches keep the default, as KLU has no .noise), and the startup bench runs at reltol
2e-3; each option's effect on its figures is beside it in its deck. Part of the last
drop is the machine's own spread: with the second run's spread the last run's work would
take about 136 CPU-minutes.

Both configurations run at once on 8 cores (`signoff run -j 4` for each), and one after the other on fewer than 6 cores. The
table is `tools/ci_cost.py`'s, from that run's folders: the wall time of each ngspice
run or command bench (from its command file to the last line of its log), summed by
bench, and the CI run's measured CPU time shared out over the benches in proportion (an
estimate; it also charges the time outside the runs, pytest, the layout and DRC, LVS
and extraction, about a minute in all, to the benches, and the flow's second thread is
not counted apart). Runs of the planted faults are listed apart.

| Configuration | Bench | Runs | Wall minutes | Longest run (wall min) | CPU minutes (estimate) |
|---|---|---|---|---|---|
| saplow_core | sfdr | 4 | 55.3 | 15.3 | 48.5 |
| saplow | startup | 4 | 17.7 | 4.7 | 15.5 |
| saplow | track_hold | 4 | 15.2 | 4.0 | 13.3 |
| saplow | settle | 4 | 12.7 | 3.5 | 11.1 |
| saplow | preamp_loop | 44 | 9.7 | 0.4 | 8.5 |
| saplow | clk_latch | 4 | 8.3 | 2.4 | 7.2 |
| saplow | hold_loop | 44 | 7.9 | 0.3 | 6.9 |
| saplow | power | 4 | 7.7 | 2.2 | 6.8 |
| saplow | ota_ac | 64 | 6.6 | 0.2 | 5.8 |
| saplow | clkgen | 6 | 5.7 | 1.1 | 5.0 |
| saplow/faults/rfb_short_model/run | model | 4 | 3.3 | 1.0 | 2.9 |
| saplow | latch | 1 | 2.7 | 2.7 | 2.4 |
| saplow_core | track_noise | 4 | 2.3 | 0.8 | 2.0 |
| saplow | model | 4 | 2.2 | 0.6 | 1.9 |
| saplow | cmfb_loop | 4 | 1.8 | 0.6 | 1.6 |
| saplow | flow | 1 | 1.8 | 1.8 | 1.6 |
| saplow/faults/start_hold_state/run | power | 1 | 1.5 | 1.5 | 1.3 |
| saplow/faults/rfb_short/run | track_noise | 4 | 1.3 | 0.5 | 1.1 |
| saplow | track_noise | 4 | 1.1 | 0.3 | 1.0 |
| saplow | total_noise | 4 | 0.7 | 0.2 | 0.6 |
| saplow/faults/miller_quarter/run | hold_loop | 4 | 0.6 | 0.2 | 0.6 |
| saplow | logic | 1 | 0.3 | 0.3 | 0.2 |
| saplow/faults/ctrl_valid_early/run | logic | 1 | 0.2 | 0.2 | 0.2 |
| all | all | 219 | 166.7 | 15.3 | 146.1 |
