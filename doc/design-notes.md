# Saplow design notes: each failure met, its cause and its fix

Every figure here is from the schematic (the blocks in `ip/` with the analog top's
estimated wire loads), run by `signoff sim signoff/saplow.toml BENCH --corner C` unless
the entry names another run; "scratch" means plain ngspice on a copy of such a run with
the change stated. Noise figures are estimates from .noise. The block notes in
`doc/notes/` hold the sizes, operating points and figures behind each entry.

## Where the plan was changed

- **R_FB/R_L = 2.85, not 4 to 5** (core). With R_FB/R_L = 4 the noise loop's time
  constant was 1.6 ns at tt and 1.83 ns at ss_hot (scratch): the pair's Cgd times
  (1 + A) adds ~0.4 pF to C_X, so 4 time constants no longer fit between the end of
  ph1r and the sampling edge. Neutralising capacitors cut tau by 12-18% but raised the
  noise by 4-6% and added Cp in hold. Fix: R_FB/R_L = 2.85: tau 1.34 ns at tt, 1.57 ns
  at ss_hot (5.4 tau before the edge).
- **The sampled noise is read as the charge that crosses S_FB, not as
  v(P) - (1+Cp/Cs)*v(X)** (track_noise). The node formula integrated to 100 GHz gave
  0.90 with a 60 fF OTA stand-in, 60% of it above 1 GHz, and 1.85 with the real OTA:
  the pair's gate resistance and induced gate noise, and Cgd's far plate on Y, move
  charge within the X island, whose total the formula does not see. At the sampling
  edge S_FB is the only path onto the island, so the bench closes an identical copy of
  S_FB with a 0 V ammeter and integrates its current. The two agree below 1 GHz (0.474
  against 0.492 at tt); a passive sampler with a known answer checks the read-out
  (tests/test_island_charge.py: 1.302 against 1.300). The node formula is still
  printed (noise_ratio_node).
- **The clock budget of 1.0 mW does not hold at 150 ps edges** (clkgen): the phase
  loads alone take C*V^2*f ~0.6 mW with the bench's estimates and ~1.1 mW with the
  core's real gates (PH1B alone is 1.5 pF: S_IN's two 400u PMOS), and drivers that make
  150 ps edges are about as large again. See the power entry below.
- **beta = 0.64, not 0.72-0.75** (hold loop). X carries ~0.55 pF besides Cs: the OTA's
  pair, the preamp's pair, the switches' junctions and wire. The OTA was sized against
  the measured beta (hold loop 166.5 MHz, 69.0 deg at tt).

## Core and preamp

1. **The OTA loaded X four times more than the core's stand-in** (60 fF): Cp in hold
   376 -> 552 fF, noise_ratio 0.454 -> 0.507, tau 1.25 -> 1.38 ns at tt. Fix: the
   benches carry the real OTA; the OTA's pair was later made smaller (OTA entry 7).
2. **X's common mode left its window at ss_hot** with the real bias bank: 1.886 V
   (R_L = 2.04 k). Fix: R_L = 1.99 k: 1.915 V at ss_hot, 2.737 V at ff_cold. Supply and
   rppd spread use 0.82 V of the 0.85 V window; mismatch (sigma ~20 mV) is not covered.
3. **A false hold operating point with 1 GOhm** (track_noise's Cp read-out, OTA open
   loop): X converged to 1.46 V against a 2.30 V source. Fix: 1 MOhm for that run (only
   the reactive part of X's admittance is read) and a check of X on every hold run.
4. **ngspice's per-device noise needs pts_per_summary** (the trailing 1 on .noise);
   without it the integrated plot holds only totals. The posts also check that the
   sources add up to the total within 2%.
5. **`ln` is a function in ngspice expressions**: a parameter named ln broke every TG
   instance; the lengths are lnmos and lpmos.

## Hold OTA and bias bank

1. **Hold loop 129 MHz / 55.7 deg with Rz = 0.5 k**: the Miller zero sat far above the
   output pole (~270 MHz). Fix: Rz near the crossover (first cut 1.2 k: 177 MHz, 70.3 deg).
2. **An uncascoded tail would run ~20% high** (the bias unit's ~25 %/V channel-length
   modulation at the tail's 1.3 V against the reference's 0.45 V), a ~0.3 V output
   common-mode error through the CMFB. Fix: a cascoded tail with a local cascode bias.
3. **cmfb_loop cut at the DDA's gates read a return ratio at ~180 deg below 100 kHz**:
   a second, positive common-mode path through Cs and the floating X was outside that
   cut. Fix: the probe cuts the output wires with the DDA's sense gates on the far side,
   so every common-mode path is cut: 73.1 deg (first cut), 71.6 deg now.
4. **total_noise 272.7 uV against 200 uV** (first OTA, tt, 85 C): the OTA was 87% of the
   noise power, M9 (first-stage loads) alone 0.32. Fix, attempt 2: degenerated M9,
   less pair degeneration, Cc 1.2 pF: 209.8 uV. Attempt 3: no pair degeneration, a
   smaller pair (less load on X), Cc 1.7 pF with Rz set for it, no added current:
   183.3 uV at tt, 181.4 at ss_hot, 188.6 at ff_cold. Records: doc/records/.
5. **Output common mode 17-27 mV high with degenerated loads**: rppd's end resistance
   does not scale with length, so a long RA against a short R9 was not the intended
   ratio. Fix: the ratio in whole resistor units (six in parallel against one).
6. **cmfb_loop 44.5 deg with M9 at L = 1 u** (scratch): node A's pole fell to the
   CMFB's crossover. Fix: L = 0.6 u.
7. **Current-buffer compensation raised the noise to 288 uV** (scratch): the cascode's
   noise reached the first-stage output undegenerated. Fix: kept Miller + Rz; Rz's
   share (kT/C_L-like once gm2*Rz > 1) was cut by the larger Cc instead.
8. **A minimum-length pair tripled the offset** (ota_ac, 3 samples: -7.05..+3.59 mV):
   the kit's mismatch draws a length error per device that does not scale with area.
   Fix: L = 0.6 u, W = 112 u (-2.70..+1.06 mV over 3 samples).
9. **Settle 10.77 ns at ss_hot with Rz 0.68 k** (scratch): the Miller zero fell below
   the loop's crossover at ss_hot, a slow pole-zero doublet. Fix: Rz 0.6 k and no pair
   degeneration: 7.96 ns at ss_hot (scratch).

## Clock generator

1. **Operating point**: ngspice's first Newton step from all-zero diverged to NaN on
   this many gain stages and poisoned the stepping after it. Fix: `.options noopiter`
   in the clock benches and weak rppd pulls that put the non-overlap pair in its hold
   state.
2. **A 0.17 ns runt on PH1R** when NR_EN fell as CLK fell (the NR_EN latch was open in
   CLK's low window while A2 and AD still fell). Fix: the NR_EN latch is transparent
   only while PH2 is high.
3. **ph1r 0.4 ns longer after a period without track** (the ph1r delay capacitor only
   93% recharged). Fix: a reset PMOS recharges it while A is low.
4. **Complement edges of 153 ps** from a fanout-8 pre-driver. Fix: fanout 4.
5. **A 0.83 ns ph1e lead** from a 4-inverter delay cell, inverter-dominated. Fix: an
   rppd-C delay driven directly, with matching inverters in the early path: the lead
   follows the kit's R*C (0.33-0.47 ns over the corners and crossings run).
6. **The power row missed: 10.76 mW** (power, tt), 2.75 mW of it in the clock
   generator, whose drivers were sized for 150 ps edges on estimated loads and whose
   logic was larger than its loads needed. Fix: each final driver sized for its own
   real line (the clock benches now load the phases with the core), the larger device
   on the edge that opens a switch, slow edges only where a switch closes (PH1/PH1B
   and PH2B up to 1.2 ns; PH1E, PH1R and PH1's fall stay fast), minimum-size logic,
   400 kOhm pulls: 0.50 mA, 9.67 mW for the whole circuit at tt.
7. **The held output moved before the end of the hold at ss_hot** (sfdr, ss_hot: 4%
   gain error, 50.9 dB) once PH2's driver was made small: PH2 is also the PMOS gate of
   S_OR and of the OTA's reset, so a 0.66 ns fall began shorting the outputs ~0.5 ns
   before PH2's 50% point. Fix: PH2's fall kept fast (6u NMOS final).
8. **Operating point at ss_cold diverged to NaN** in the clock benches after the logic
   was made smaller. Fix: `rshunt=1e12` with `noopiter` in those benches.
9. **A ph1r of 3.93 ns at tt and a lead of 0.298 ns at the fast crossing** after the
   delay capacitor and the logic were resized (cap_cmim's perimeter term and the
   rppd's heads do not scale with size). Fix: both delay resistors re-trimmed from two
   runs each: ph1r 2.57-3.77 ns, lead 0.311-0.499 ns over the corners and crossings.

## Whole circuit (analog top and its benches)

1. **The whole circuit found no operating point** ('singular matrix' at the bias bank's
   input resistor in the first Newton step; gmin and source stepping failed once the
   clock generator was in the matrix), with CLK high or low at t = 0. With CLK low, X
   (in hold) has no DC path at all. Fix: the fixture starts with CLK high (track, X on
   its DC path) and gives first guesses (.nodeset) for the bias lines, the phases and X.
2. **53 mV of false error at full scale** (track_hold, tt): the held output was read
   0.1 ns before ph2 fell, but PH2B comes one driver stage ahead of PH2 and starts S_OR
   and the OTA's reset, so the output was already collapsing. Fix: read 0.2 ns before
   the earlier of ph2 falling and ph2b rising: 1.18 mV at tt. Later, with PH2B's rise
   slowed to save clock power, the outputs moved ~0.3 ns before the 50% points
   (track_hold at ss_hot: 25.7 mV, the output bumping 77 mV as PH2 and PH2B began
   their edges). Fix: the hold ends when the first of them starts its edge (ph2 below
   90% or ph2b above 10% of VDD), and the output is read 0.1 ns before that
   (benches/holds.py): 2.38 mV at ss_hot (function row: 5 mV).
3. **The start-up bench timed out at 30 minutes** (3.5 us of the whole circuit from
   0 V at reltol 1e-4). Fix: 2.5 us at reltol 1e-3 (a held output moves by ~0.6 mV at
   1e-3, measured on the sfdr deck: nothing against a 5% band) and 60 minutes allowed.
4. **68 mV rms "error" between the held samples and the input at ph1e's fall** (sfdr,
   tt): an aperture delay, not an error. The track loop's residual on X is in
   quadrature with the input (V_X ~ j*w*Cs/G_M,eff*V_in), so the held value lags the
   edge by about (1+Cp/Cs)*Cs/G_M,eff = 1.6 ns. Fix in the post: fit the delay and print
   it (1.61 ns) with the rms that is left (2.6 mV, mostly the 0.4% gain error).
5. **The settle post lost the judged ph2 rise** when the clock generator's delay grew:
   it looked within 5 ns of CLK's edge, and ph2 rose 5.02 ns after it. Fix: the first
   ph2 rise within half a period after the judged sampling edge.
6. **Two runs could not start in CI** (signoff run): settle at ss_cold found no
   operating point, and startup (from 0 V with uic) stopped on a vanishing time step at
   1 ps in the clock generator's drivers, at tt and ss_hot. Fix: 1 TOhm from every node
   to ground in the fixture (rshunt, ~3 pA) and startup's transient from the operating
   point with the supplies at 0 V (scratch runs of both decks converged).

## Corners, crossings, the drawn core and CI's cost

Runs named `signoff sim signoff/saplow_core.toml BENCH --corner C` simulate the
extracted core (Magic's C-only extraction of `layout/saplow_core.py`'s GDS, fingers
merged as in entry 3) inside the analog top, the other blocks as schematics.

1. **track_noise's conventional run (NR_EN = 0) at ss_hot converged only by ngspice's
   transient fallback** (gmin and source stepping failed; signoff noted it). Cause: the
   charge integrator's node q was held only by 1 GOhm, so each Newton step threw it to
   kilovolts (removing the two F sources converged at once). Fix: a noiseless 2.5 MH
   inductor holds q at 0 V in DC (resonance with the 1 pF at 100 Hz, 2e-4 of the power
   at 10 kHz): every operating point of the bench converges by itself, with the same
   figures (noise_ratio_conv 1.1574 at ss_hot before and after). Every bench that
   reads an operating point now fails when its log shows the fallback (meas.oplog).
2. **The extracted core took 19 CPU-minutes for the SFDR record at tt at reltol 1e-3**
   (schematic: ~7). Cause: Magic writes each gate finger as a device of its own (278
   MOS instances where the schematic has 26), and the whole-circuit transients spend
   their time in the MOS models. Fix: layout/merge_fingers.py merges parallel fingers
   into one multi-finger device, with the same nets and every extracted capacitor.
3. **Merging every finger moved the noise ratio from 0.503 to 0.552** (track_noise on the
   extracted core, tt). Cause: the kit's model does not treat ng fingers as ng single
   fingers in parallel; for the pair (160u, 16 fingers, AC at 1 GHz, tt, scratch) the
   multi-finger device has ~12% less gate capacitance and several times the gate
   resistance. Fix: the pair's fingers (gates XP, XN) stay as drawn: 0.5033 against
   0.5029 with nothing merged.
4. **A crossing missed the ph1e lead: 0.258 ns** (make crossings: clkgen at ss, 85 C,
   3.0 V with the low rppd and cap_cmim corners; row 0.3 ns). Cause: the lead is an
   rppd-C delay less five inverters, so slow MOS with a short R*C is its worst case,
   which no corner holds (the slow corners take wcs passives). Fix: the lead's rppd
   26.7u -> 31.7u (0.340 ns there). PH1R starts with the delayed AD, so ph1r fell to
   2.49 ns at ff_cold (row 2.5 ns); its rppd 178u -> 186u: 2.64-3.87 ns over the
   corners. The case stays a row of the crossings configuration (benches/crossings.toml,
   make crossings); the sign-off configurations' corners are locked and can't hold a
   MOS and passives crossing.
5. **A wider S_IN made the SFDR worse**: 1.6x (wn 160u, wp 640u) gave 59.98 dB at
   ss_cold against 61.93 dB (schematic, reltol 1e-3, scratch). Cause: S_IN's junctions
   load the 50 Ohm source. The held samples' third harmonic at ss_cold splits into the
   input at the pins, distorted by the junctions through the source (-66.9 dBc), S_IN's
   drop (-72.4 dBc, in phase with it), the hold (-69.6 dBc) and X's residual
   (-82.5 dBc). Fix: none: S_IN stays as it is, and the row is met on the extracted
   core (see the README's table).
6. **reltol 1e-3 moved the SFDR by 0.69 dB at ss_cold** (62.619 -> 61.926 dB on the
   schematic core), more than a quarter of the row's 2.6 dB margin there. Fix: the sfdr
   deck runs at 3e-4 (62.371 dB, -0.25 dB).
7. **The output offset under mismatch is 5-9 mV (sigma)**, where the plan sized each
   pair for 1 mV (make mismatch-offset, schematic, 10 fixed seeds: see the README). X's
   differential voltage at the sampling edge, the preamp's own offset that the track
   loop leaves there, is 3-5 mV (sigma) of it; the hold OTA's is ~1.5 mV (ota_ac). Cause:
   the preamp's pair is at the minimum length (0.45 um), where the kit's mismatch draws
   a length error per device that does not scale with area (the OTA's pair met the same,
   OTA entry 8). Fix: none in this step. A longer pair adds its gate capacitance to C_X
   (the noise ratio and the noise loop's time constant) and is drawn already; no row
   bounds the offset, and output-offset storage is the plan's later work.
8. **At ss_hot, some mismatch seeds give the whole circuit no operating point**
   (make mismatch-offset: ngspice's Newton, gmin and source stepping and the transient
   fallback end in NaN on every node). Tried on seed 4: guesses that follow VDD,
   noopiter, itl1 = 1000, gminsteps = 200, no guesses at all; none converged. Not
   fixed: the record lists those seeds as failed runs. CI's whole-circuit benches run
   without mismatch and converge at every corner.
9. **CI's cost was 232 CPU-minutes, and the drawn core's SFDR at four corners would
   have added ~100** (the review of the first circuit). Fixes, each speed option with
   its measured effect beside it in its deck: SFDR runs only on the extracted core, at
   reltol 1e-3 with the fingers merged (entry 2); track_hold one sample a level and at
   reltol 3e-4; startup from a 0.2 us ramp; settle with three samples before the step;
   clk_latch at 1e-3 and clkgen at 3e-4. Two clean-clone runs of `.ci/run` with both
   configurations at once, each taking all 8 cores, used 153 and 170 CPU-minutes for
   the same work: 12 to 16 simulations shared 8 cores, and each one's CPU time grew
   with the crowding. Fix: the configurations share the cores (`signoff run -j`: 5 for
   the schematic's, 4 for the extracted core's four SFDR runs). The table by bench is
   in "Saplow CI cost".

## Model, control logic and the logic in the run

1. **The control logic never advanced inside ngspice.** With d_cosim and Icarus
   (`simulation="ivlng"`) every output of saplow_ctrl stayed at 0 V with no message.
   Cause: Icarus's default time unit is 1 s, and the co-simulation advances the logic
   by whole ticks of that unit. Fix: the deck compiles the RTL with
   `+timescale+1ns/1ps` (benches/ctrl_cosim.f). A first try wrote a `timescale line
   with printf from ngspice's shell and got an empty file.
2. **The whole-circuit run with the logic took 17.8 CPU-minutes at tt.** XSPICE lowers
   trtol to 1 for the whole circuit when any A device is present. Fix: `set xtrtol=7`
   keeps ngspice's default, as every other bench runs: 8.1 CPU-minutes, the held errors
   within 0.15 mV and t_ready unchanged (startup, tt).
3. **Held errors of 10.6 mV in the run with the logic**, following the slope of a
   1.3 MHz, 0.8 V sine. Cause: the held value lags CLK's fall by ~1.6 ns (the track
   loop's aperture delay), which the function rows, on DC levels, do not see. Fix: the
   deck holds +0.5 V while the currents settle, then ramps at -1 V/us, so that a stale
   sample is 25 mV off and the delay costs ~1.6 mV (1.74 mV at tt).
4. **Every ph2 pulse counted as a runt at ss_hot and ss_cold.** ph2 is 9.7 ns wide at
   the slow corners, under the 10 ns that the latch bench uses for ph1. Fix: runts are
   pulses under 8 ns (ph1, ph1e, ph2) or 2 ns (ph1r, 2.6 ns at ff_cold).
5. **A launch of NR_EN on CLK's rising edge does not race the clock generator.** The
   review expected the whole-circuit run to show it (finding R6). The NR_EN latch stays
   open until PH2 falls, ~2.5 ns after CLK rises at tt, and the edge reaches the pin
   ~0.5 ns after the rise, so the setting acts in the same track phase and every held
   output is right (`make ctrl-cases`). Fix: the run also times each TRK, NR_EN and PD
   edge at the pins against the 8.5 ns after a CLK fall that the flow was given (row
   ctrl_edges), which fails the variant. The wake count is the slip that only the
   transistors show: 4 periods, with the logic bench and the model told the same,
   passes in Icarus and leaves 491 mV on the first valid sample.
6. **The model dropped a single-shot hold.** Its trk latch and its hold clear were two
   always blocks on one edge, and Icarus ran the clear first (the logic bench, 408
   failures). Fix: one block.
7. **The model's noise ratio came out 6.8% low with the architecture's formula.** The
   formula has no Cgd, no capacitance at Y and W and no noise of S_FB. Fix: the model
   solves the nodal equations of one half with those, each from a block run
   (doc/notes/model.md): 2.4-3.6% high at the four corners.
8. **The power-down current read negative core and OTA currents** in a 200 ns window,
   while floating nodes settled with a ~0.2 us time constant. Fix: a 1 us window and a
   check that the total drifts less than 1% across it (benches/pd_power.py).
9. **CI's CPU time would have come to ~162 minutes** with the model, the flow, the logic
   bench, their faults and the logic inside the startup bench (an estimate from the
   previous run's table). Fixes, each with its measured effect beside it in its deck:
   power and latch at reltol 1e-3, track_hold at 5e-4, the mode changes of the startup
   bench in 0.45 us instead of 0.5 us. CI's clean-clone run then used 157.9 of its 160
   CPU-minutes ("Saplow CI cost"). The settle bench at 3e-4 saved only 6% and stayed at
   1e-4; the sfdr bench was left alone, as its tt figure is 0.15 dB above the stretch
   row.
10. **The same work took 182.8 CPU-minutes in a second clean-clone run** (29 minutes of
    wall time, the longest SFDR run 20.4 minutes), against 157.9 in the first. Cause:
    the CPU time of a run varies by ~15% on this machine, with nothing else running.
    Fix: every transient deck runs ngspice's KLU solver (KLU has no .noise, so the
    noise and model benches keep the default). Every row's figure moved by under 0.002
    of its unit, but for the extracted SFDR at tt (70.148 to 69.982 dB, across the
    stretch row's 70 dB), and the next run took 145.6 CPU-minutes, the longest SFDR
    run 13.6 minutes. The startup bench then went to reltol 2e-3 (held errors within
    0.0003 mV, 20% less CPU), and the last run took 122.3 CPU-minutes ("Saplow CI
    cost"). A step limit of 100 ps in the SFDR deck saved 9% but moved the SFDR at tt by
    0.94 dB (69.04 against 69.98 dB), so it was not taken.
11. **The wake figure was one period short** of what saplow_ctrl's WAKE_PERIODS counts:
    the startup post counted from the first CLK fall after PD's fall, while the logic
    counts from the edge that launches it. Fix: the post counts from that edge (7 to 9
    periods over the corners, against 40). The same reading showed that the post read
    every held output 0.1 ns before CLK rises, 1.3 ns or more ahead of the hold's end,
    so it now says so and no longer searches for the hold's end.

## Margins before the rest is drawn

1. **A whole-circuit run started in the hold state without a word.** With CLK high the
   clock generator's TRK and NR_EN latches are closed, so the whole circuit has two
   operating points. Gmin stepping found the one with TRK latched low (PH2 high, PH1
   low, X floating near 0 V, the OTA off) for mismatch seed 2 at ss_hot, and the offset
   bench read -4.05 mV from it; seeds 3, 4, 6, 8 and 10 found no solution at all.
   Nothing in ngspice's log tells this apart from a good start, and it is not the
   transient fallback that meas.oplog catches. Nodesets on the phases, and then on the
   latches' outputs, changed nothing. Fix: the fixture holds both latches at 1 with
   `.ic` while the operating point is found (TRK and NR_EN are high at the start of
   every bench that starts from one), which gives each of the ten seeds at ss_hot a
   solution by dynamic gmin stepping and releases the latches at t = 0 (offset bench,
   ss_hot, 10 seeds: every run started in track, X's common mode 21-25 mV below its
   clocked value, as at tt). Every whole-circuit post now checks the state its run
   starts from against the state at the end of the third track (meas.start, 62.4 ns;
   at 60 ns ph1r's rppd-C node still held its inverter half on at ss_hot, 68 uA that
   the DC solution does not draw): ph1 high, ph2 low, X's common mode within 0.1 V and each supply
   current within 10% (or 20 uA). The run with the TRK latch held at 0, X at 0.16 V and
   the outputs at 0 V instead (planted fault start_hold_state) fails on it; without the
   check, its track_hold post read a held error of 70 mV at tt. Holding the phases
   themselves, or the non-overlap latch's nodes, also found solutions but put the
   clamps' currents into the clock generator's operating point (7 uA against 30 uA at
   ss_hot), which the current check then failed. With the clock generator's REQ delay
   (entry 13) the nominal ss_hot run also found only the hold state with Sparse, or no
   solution with KLU, before the latches were held.
2. **The merged pair's higher noise ratio (0.552 against 0.503, extracted, tt) was put
   down to gate capacitance; it is the gate resistance.** At pre_layout=0, the
   extraction's, one ng=16 device and its 16 fingers differ only there: the kit's
   wrapper adds its rgo of 35 Ohm once a device, 37.4 Ohm a side against 4.5 Ohm for the
   fingers in parallel (pair_form, make pair-form). The ~12% of gate capacitance is a
   pre_layout=1 effect: the card's cfrw/ng leaves an ng-finger device one finger's
   fringe. Fix: none needed; the pair's fingers stay single, which matches the drawn
   pair (each finger with its own contact and gate edges), and merge_fingers.py's comment
   now names the cause ("The pair's model form and offset").
3. **The extraction lacks the gate overlap and fringe that pre_layout=0 takes out of the
   model.** A drawn pair finger extracts Cgd 2.24 fF against 3.68 fF at pre_layout=1, a
   drawn 16-finger row 36.4 fF against 58.9 fF (pair_device, make pair-form); Magic adds
   only wire-to-wire coupling. With every extracted device at pre_layout=1 the noise ratio
   rises by 0.013-0.023 (0.5446 at ff_cold, stretch row 0.55) and the SFDR falls to 64.81
   dB at tt and 61.36 dB at ss_cold (69.98 and 63.60 at pre_layout=0; make
   extracted-prelayout). Fix: not in this step; the own check is make
   extracted-prelayout, and a 'tool:' row in the open list says what was seen.
4. **X's offset is 3.2-5.3 mV sigma on the schematic, where the pair's comment says
   ~1 mV.** Cause: the kit's 3 nm length draw is one an instance and moves a 0.45 um
   finger's current by 1.1 mV/nm at the gate; one ng=16 device a side carries it whole
   (3.2 mV a side at tt), 16 separate fingers average it. The extracted core, the pair as
   its 32 drawn fingers, gives 1.5-2.1 mV sigma on X (make extracted-offset), as the area
   law predicts. Fix: none in the layout; the schematic's pair as 16 instances a side
   would give the schematic the drawn pair's offset (its file is changed apart).
5. **Extracted core under mismatch: ss_hot seeds 2 and 6 and ff_cold seed 2 find no
   whole-circuit operating point** (make extracted-offset), as five ss_hot seeds do on
   the schematic. The fixture's latches, held at 1 while the operating point is found
   (entry 1), are meant to bring these through; the extracted offset record is rerun
   with them.
6. **The preamp tail could not be switched on the shared bias lines** (review R8): a tail
   cut with its gates on VBN pulled ~80 fC from it and left the OTA's first-stage tail
   35-40% low through the hold. Fix: the tail on a bias unit and lines of its own
   (branch T, VBT and VBTC), isolated from them by gate switches before its source is
   cut, and reconnected after the source is back ("The preamp tail switched off in hold", How). The OTA's tail
   now stays within 1.6% of its track value through every hold (power bench, lowest
   0.985 of it at ss_cold).
7. **A gate on TRK_L broke the whole circuit's operating point** (power bench, tt): with
   the tail logic reading the TRK latch's output, dynamic and true gmin stepping and
   source stepping all failed under KLU; without KLU the op converged in the false hold
   state (PH2 high with CLK high, X at 0.46 V). One load on that bistable node was
   enough (scratch runs on copies of the deck: each tail gate removed in turn, the
   failure followed the gate on TRK_L). Fix: the tail logic takes nothing from TRK_L;
   it latches !B through CLK high (QT) and reads TRK from TRKHB, the TRK level
   shifter's unloaded complement.
8. **The tail's source was cut 1.3 ns after its gates were isolated**: the first delay,
   four inverters at L = 1 um, was slow on both edges, and the tail drew its 1 mA
   through that time (0.13 mW at tt). Fix: a skewed pair (fast on the off edge, ~0.6 ns
   on the on edge, where the gates must wait for the tail's nodes).
9. **PTS rose only 0.05 ns after the read** (clkgen, tt): the on edge came from CB and
   B through as many stages as PH2's fall. Fix: a skewed inverter pair on the on edge
   only; PTS's 10% point is now ~0.7 ns after the read at tt.
10. **Turned on at the CLK rise inside an extended hold, the tail kicked the held output
   by ~1 mV** (settle, extended hold: 10.97 ns at ss_hot, 12.30 ns at ff_cold against
   10): the pair's channel charge drew X's common mode down ~60 mV in ~0.3 ns, and the
   OTA, holding +1 V differential, turned part of it into a differential kick that took
   ~1 ns to settle back. Fix: a hold whose TRK is low at its start keeps the tail on
   from its start (TRK is launched on CLK's fall, ahead of B's rise), so a single-shot
   hold has no tail edge at all; settle then reads 8.47 ns at ss_cold, as before.
11. **Two of ten mismatch seeds found the hold_loop's operating point only by ngspice's
   transient fallback** (ff_cold) with the tail's gates isolated in the static hold:
   in DC an isolated gate has no path. Fix: the static hold fixtures (hold_loop,
   cmfb_loop, core_static) cut the tail's source and leave its gates on their lines;
   in use the gates hold that same voltage on their own charge.
12. **The preamp's current at the end of ph1r read 303 uA of 980** (power bench, tt): read
   at ph1r's 90% point less 0.1 ns, it caught PH1RB's rise, which kicks the core's
   supply current from ~0.2 ns before ph1r's 90% point. Fix: read 0.3 ns before it.
13. **The held output was read before it had settled at the slow corners** (review
    finding R9). The settle bench now also reads its full-scale step at a normal hold's
    read time (holds.py's rule, 0.1 ns before ph2 ends, taken from the period before the
    judged one): 0.319 mV left at ss_cold (read 9.58 ns after ph2's rise, final time
    constant 1.02 ns), 0.233 mV at ss_hot, 0.016 mV at tt, while the settling row, judged
    in an extended hold, passed at 8.47 ns. Cause: ph2 is CLK's low half less the phase
    chain's delays, ~9.7 ns at ss. Fix: REQ reaches B, and so ph2's fall, through an
    rppd-C delay (~1 ns at ss, R*C and MOS both slow there), and AD rises with A (LD2 a
    NAND of ADX and AB), so the track gets back what the hold takes: ph2 ~1 ns longer
    at ss, 0.124 mV at ss_cold and 0.092 mV at ss_hot (row read_settled, 0.2 mV).
14. **The first cut of that fix put ph1r at 4.45 ns at ss_cold and ph1r's end 6.28 ns
    before the sampling edge at ss_hot** (clkgen; rows 4 ns and 6.4 ns). Cause: ph1r
    starts with AD, which now rose ~0.5 ns earlier, and ends with AR, which REQ's delay
    made later. Fix: AR's rppd 186u -> 166u: ph1r 2.66-3.91 ns, its end at least
    6.80 ns before the edge over the corners.
15. **S_FB was fully open only 0.104 ns before S_IN began to turn off** at ss, 85 C,
    3.0 V with the low passives (make crossings' corner; 0.040 ns with the former clock
    generator and 10%/90% thresholds). Cause: the ph1e lead is an rppd-C delay less
    inverters, shortest with slow MOS and low R*C, while S_IN's gates start to move at
    the very start of their edges. Fix: the lead's rppd 31.7u -> 36u: 0.178 ns there
    (row clk_order, 0.1 ns); the lead is 0.41-0.72 ns over corners and crossings.
16. **A longer hold did not raise the SFDR** (sfdr on the extracted core, 9.375 MHz:
    tt 69.98 -> 69.43 dB, ss_hot 64.5 -> 64.66 dB, ss_cold 63.60 -> 63.37 dB, ff_cold
    69.0 -> 69.05 dB). Cause: the hold's read-time third harmonic was partly in antiphase
    with the input's, which S_IN's transmission gate makes on the 50 Ohm source (its PMOS
    channel, ~0.8 pF by its gate area, turns off at the bottom of the range at ss). Fix:
    none on the drawn core; the hold stays settled for row read_settled, and a
    bootstrapped S_IN gave +7.5 dB on the schematic at ss_cold ("SFDR stretch row,
    attempt 2 of 3").
17. **The tail turned on 0.3-0.6 ns before the held output was read** once the two
    changes of this step met (clkgen, every corner): the tail's on edge came from CB,
    the CLK rise, while REQ's new rppd-C delay moved ph2's end, and so the read, later.
    Cause: two edge paths from one CLK rise with different delays. Fix: the tail's
    latch takes CB through a copy of REQ's rppd-C delay, so both move together; the
    tail now turns on 0.39-0.72 ns after the read (row tail_on_after_read, 0.1 ns)
    and is back on its lines 2.97-4.46 ns before ph1r ends.
18. **The redrawn core's first cut coupled PTG 0.136 fF and PTS 0.056 fF into XN** and
    neither into XP (Magic's extraction, `make layout`). PTS and PTG come up the left
    side, which XN's TopMetal1 stub crosses to its edge pin; the first cut passed the
    stub in Metal2 lanes under the VSS trunk, but its jogs into and out of the lanes ran
    2.5-3.6 um beside the stub. At 3.3 V, 0.136 fF is 0.45 fC on XN when the tail turns
    off after the sampling edge, ~0.45 mV of differential offset by Q/Cs (an estimate,
    not simulated). Fix: the lanes run under the VDD trunk, entered 35 um below the stub
    and left 8.6 um above it (the upper left VDD rail now starts at the trunk's inner
    edge to let them pass): 0.013 fF from PTG and 0.003 fF from PTS, against the 0.034
    fF that PH2B already had.
19. **With the redrawn core the preamp's tail came back 3% high at the next sampling edge**
    (power bench on the extracted core, tt: 1015 uA at the edge, against 989 uA in the
    extracted core's DC operating point, preamp_loop; the core drew 0.05 mW more than
    the schematic's). PTG's Metal2 ran 24 um along VBT's at 0.25 um (5.1 fF, and 2.4 fF
    to VBTC): PTG's rise after the read, with the tail's gates rejoined to their lines,
    put ~17 fC on VBT's 0.5 pF, which branch T takes nanoseconds to draw back. Fix: PTG
    leaves the tail beside PTS, with VSS between the clock lines and the bias lines
    (0.46 and 0.41 fF): 1001 uA at the end of ph1r, 1.0115 of the edge's value (1.011 in
    the schematic), core 1.989 mW against 1.997.
20. **ota_ac lost its operating point at ff_cold under mismatch** (CI's first run of this
    step: seed 9 of ota_gain_mc and ota_gain_cm_high converged only by ngspice's
    transient fallback, which the post rejects). Cause: the bench's reference core, which
    sets the OTA's input common mode at X's track voltage, took its tail lines from the
    same bank as the OTA, now with branch T; Newton, gmin and source stepping failed on
    that bank (singular at its input resistor). rshunt, guesses, itl1 = 1000, gmin =
    1e-10 and KLU each moved the failure to another seed. Fix: the reference core's
    lines come from a bank instance of their own; all ten seeds converge, and X's
    reference moves 1.1 mV at ff_cold.
21. **The planted fault start_hold_state was not counted as caught** (CI's first run):
    the post exited on the wrong start, so the row gave no value, and signoff counts a
    fault only where a row goes from pass to fail. Fix: each whole-circuit post prints
    start_track (1 or 0) and goes on; rows start_track_hold, start_settle, start_power,
    start_latch and start_sfdr hold it at 1, and the fault is caught by start_power.
22. **CI took 172 CPU-minutes** in its first clean-clone run of this step (160 allowed),
    its longest run 16.5 minutes. Cause: every whole-circuit and clock run got 30-80%
    slower with the tail's section in the clock generator, REQ's delay and the tail's
    switching each period, and the power bench now runs at every corner. Fixes, each
    with its measured effect beside it in its deck: clkgen at reltol 1e-3 (11 ps or less
    on every row), sfdr at 2e-3 (-0.24 dB at ss_cold), startup at 5e-3 (held error
    -0.01 mV at ss_hot), and no more simulations at once than cores.
23. **With the tail's source switch written as 20 fingers of 4u, as drawn, track_noise
    and the model's core run at ss_cold found their operating point only by ngspice's
    transient fallback** (CI's second run of this step; both converged with 8 fingers
    of 10u in the first). Cause: not found; the switch's junction areas and finger
    count are all that changed. Fix: the schematic keeps 8 fingers of 10u (signoff sim
    at ss_cold: noise ratio 0.4965, model agreement 3.52%); the drawn 20 fingers have
    the same width, which LVS sums, and the extracted runs carry the drawn form. The
    whole CI was not run again after this change.

## Timing from the pins: hold settling from CLK's fall

1. **The settle bench timed the step from ph2's rise**, an internal edge no user of the
   IP sees, and the function, SFDR and control benches read the held output 0.1 ns
   before ph2 fell, 2 to 4 ns after CLK's rise. Timed from CLK's fall at the pin (50%),
   the circuit of commit 80ab88c settled in 9.85 (ff_cold) to 14.07 ns (ss_hot) against
   the settling row's 10 ns. Cause: the bench's t0 and read instant. Fix: the step is
   timed from CLK's fall at the pin, and every held output is read at CLK's rise at the
   pin (benches/holds.py, read_time), where the datasheet ends the hold.
2. **ph2 rose 3.1-6.0 ns after CLK's fall** (settle, 80ab88c). Cause: the CLK edge
   crossed the level shifter's buffers, six tap inverters, the request NAND, REQ's
   rppd-C delay on both edges, the early path's seven inverters, a phase gate and
   driver, and PH1's line, before B's NOR. Fix: the sampling edge leaves from the
   shifter's node Y, REQ is delayed on its rise only, the early path is gone ("Hold
   settling from CLK's fall, attempt 1 of 3"): ph2 rises 1.45-2.84 ns after CLK's fall.
3. **The first cut of that path put ph1e 2.65 ns after CLK's fall at ss_cold** (clkgen
   bench, every node saved, scratch): the shifter's 5u input PMOS, at DVDD 1.08 V,
   held MN2's gate poorly against Y's fall coupled back through MN2's 32u of
   gate-drain overlap. Fix: 20u of PMOS against 16u of MN2: 1.42 ns.
4. **P1D, PH1's delayed line, fell about 2 V below VSS** in a first cut with the phase
   lines on the inner PMOS of the non-overlap NORs (clkgen, scratch of this step): the
   line's fall coupled into the stack's middle node. Fix: the phase lines drive the
   PMOS at VDD; P1D now stays within 0.06 V of the rails at tt.
5. **With REQ falling without a delay, the held output was valid for 0.91 ns after
   CLK's rise at ff_cold** (track_hold, scratch of this step), against the project's
   new row hold_valid (1 ns): the next stage reads the output at CLK's rise. Fix: REQ
   rises 22u of rppd-C after REQB falls, so ph2 ends after CLK's rise: 1.07 ns at
   ff_cold, 1.49 at tt.
6. **Guesses for the new request nodes (Y, YD, REQB, REQ, A, B) in the whole-circuit
   fixture left the extracted core's sfdr run at ss_cold without an operating point**
   (the first `make signoff` of this step: gmin and source stepping and the transient
   fallback all failed). Fix: the guesses removed; dynamic gmin stepping then finds
   the operating point of sfdr at ss_cold and of track_hold at ff_cold, and every
   whole-circuit post checks the state its run starts from.
7. **Read at CLK's rise, the held output at ss_cold was 0.209 mV short** (settle),
   against the project's row read_settled (0.2 mV), once the hold was no longer
   stretched by REQ's delay on both edges. Fix: the OTA's first-stage reset switch at
   ~0.5 kOhm instead of ~1 kOhm ("Hold settling from CLK's fall, attempt 2 of 3"):
   0.154 mV.
8. **The settling row is still missed**: 10.54 ns at ss_hot and 10.77 ns at ss_cold
   after CLK's fall, 12.48 ns at the crossing ss_hot_rclow. Cause: the hold loop's
   slew and ringing, 7.7-8.2 ns from ph2's rise at the slow corners. The OTA variants
   that settle faster at the four corners miss at the crossings or cost the power
   margin, the CMFB's margin and two mismatch rows' operating points ("Hold settling
   from CLK's fall, attempt 3 of 3"); the row stays on the open list.
9. **The preamp's tail at the end of ph1r read 0.946 of its value at the sampling edge
   at ss_hot on the extracted core** (make extracted-margins of 831b677's circuit),
   against the 0.95 of the project's row tail_preamp_ph1r, which the schematic meets
   at 0.984. Cause: the power bench reads the core's supply current 0.3 ns before
   PH1R's fall crosses 90%, and on the extracted core that instant already carries
   ph1r's edge (PH1R at 3.01 V, above its 3.0 V rail; the current 945-948 uA). From
   0.4 to 0.8 ns before it the current is 973-982 uA, about 0.98 (power.raw of that
   run, read in a scratch script): the tail had recovered, and PH1RB, whose rise leads
   PH1R's fall, had already kicked the current. Fix: the read is timed from PH1RB's
   rise (10%), 0.3 ns before it: 0.976 at ss_hot on the extracted core, and on the
   schematic 0.981 at ss_hot (0.984 before: the earlier read is the stricter one).
10. **make crossings gave no hold_pm and no cmfb_pm at ff, 85 C, 3.0 V** (its record,
    and the same bench on 80ab88c): the hold_loop and cmfb_loop benches held X's DC
    through 1 GOhm alone, and with the preamp's tail off in hold X's common mode sat
    0.362 V above its track value, which the benches refuse. 10 MOhm and a weaker
    differential DC feedback (a scratch copy) railed the OTA under mismatch. Fix: X's
    common mode also through ~10 MOhm a side (equal currents into both sides, so the
    differential DC loop is unchanged): hold_pm 60.51 and cmfb_pm 63.01 deg there; at
    the four corners and over the seeds hold_pm and cmfb_pm did not move.
11. **Two mismatch seeds at ff_cold found no operating point in the offset bench**
    (make mismatch-offset of 831b677's circuit; every seed ran on a67a36b's), a
    transient operating point stopping on a vanishing time step. Not looked into; on
    the open list with the extracted core's two seeds at ss_hot.
