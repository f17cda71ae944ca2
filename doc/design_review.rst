Saplow design review
====================

Four reviews broke the plan and the design: the review of the architecture plan (B, L,
O: budgets, limits and mode changes, ordinary operation), a second review of the plan
(S1-S4), the review of the first circuit with the plan of the corners, layout, model
and logic steps (R1-R7), and the review of the drawn core, the model and the logic with
the plan of the margins step (M1-M3, P1, R8-R13). Each row is one failing case with its severity, what was done
and the test or run that shows it. Severity: high where a row of the specification or
the whole circuit's function fails, medium where a margin or a bench would mislead, low
where only a design target moves. Runs are ``signoff sim signoff/saplow.toml BENCH
--corner C`` on the schematic unless the row names another; CI's runs are ``signoff run``
of both configurations on a clean clone. Noise figures are estimates from .noise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - B1 + O1
     - The preamp's Cgs and its Cgd times (1+A) load X in hold: beta falls to
       0.5-0.6, settling at ss_hot takes 11-13 ns.
     - high
     - S_YS shorts YP-YN in hold (no preamp gain, no Miller load). beta is 0.64, not
       the plan's 0.72-0.75; the OTA is sized for the measured beta.
     - hold_loop prints beta (0.641) and the loop UGF (166.5 MHz at tt); rows settling
       and hold_pm at every corner.
   * - B1 (track)
     - The noise loop's time constant is 1.2-1.6 ns, and 5 of them do not fit after
       ph1r.
     - high
     - ph1r 2.5-4 ns; at least 4 time constants before the sampling edge.
     - preamp_loop prints tau (1.35 ns at tt, 1.57 at ss_hot); rows clk_ph1r and
       clk_ph1r_end (at least 6.4 ns) at every corner.
   * - B2 + O1
     - A class-A Miller output slews too slowly into 1 pF plus Cs.
     - high
     - Class-AB output stage; budget 4.8 mW.
     - Row settling at every corner (worst 8.5 ns at ss_cold, limit 10).
   * - B3
     - Power about 11 mW with real switch gates and that OTA.
     - high
     - Clock drivers sized for their real lines, slow edges only where a switch
       closes; preamp tail off in ph2 held as the next lever.
     - Row power at tt (9.67 mW, limit 10); power prints each block's current.
   * - L1 + O2
     - In hold X has no DC path: AC and noise benches float or rail.
     - high
     - Hold benches give X a DC path to its track voltage through a noiseless bench
       resistor, print X's common mode and fail when it is off by more than 50 mV.
     - hold_loop, cmfb_loop, total_noise, track_noise (their posts).
   * - L1 + O5
     - ota_ac biased its inputs at VCM, a bias the circuit never has.
     - medium
     - ota_ac biases the inputs at the core's track voltage, DC feedback on the
       differential path only.
     - Rows ota_gain and ota_gain_mc (ota_ac prints vin_cm).
   * - L2
     - The CLK level shifter stalls or skews at DVDD 1.08 V, -40 C, VDD 3.6 V.
     - high
     - One contention-free shifter ahead of all phase logic, sized at that pair.
     - clkgen rows at every corner and at both supply pairs (clk_xing_*).
   * - L3
     - S_IN's R_on doubles mid-range at ss, -40 C, 3.0 V (about -64 dBc HD3).
     - high
     - S_IN with a PMOS four times the NMOS (R_on 20.8-23.5 Ohm at tt, 27-40 Ohm at
       ss_hot); SFDR judged on the extracted core.
     - make ron-sweep (doc/records/ron_sweep.txt); rows sfdr on the extracted core at
       every corner.
   * - L4
     - TRK or NR_EN changing near CLK's edges makes a runt ph1.
     - high
     - The clock generator latches TRK and NR_EN while CLK is low.
     - Rows clk_runts (every corner), latch_hold and latch_runts (whole circuit, tt).
   * - L5 + O3
     - Nothing is auto-zeroed; the output offset under mismatch is unpublished.
     - medium
     - No row bounds it. Measured on the 10 fixed mismatch seeds at every corner and
       published in the README: sigma 5.3-9.2 mV, above the plan's 1 mV a pair,
       because the preamp's pair is at the minimum length (design notes); not mended
       in this step. At ss_hot 5 of the 10 seeds found no operating point.
     - make mismatch-offset (doc/records/mismatch_offset.txt).
   * - B4 + O4
     - The noise budget's items were wrong, and a model fed only gm, R_L, R_FB, R_on
       and Cs would miss the ratio.
     - medium
     - Budget rewritten per side; track_noise prints each source's share; the model
       also takes C_X and gamma.
     - track_noise's shares at every corner; the model's row model_agreement at every
       corner (the model's nodal equations also take Cgd, C_Y, C_W and S_FB's noise).
   * - B5
     - S_IN's and the preamp residual's HD3 add in phase.
     - high
     - Per-block allocation; sfdr prints HD2, HD3 and the worst spur's order.
     - Rows sfdr and sfdr_stretch on the extracted core at every corner.
   * - O2
     - The hold-noise budget counted only the OTA's first stage.
     - high
     - Every hold source budgeted; three recorded OTA attempts (272.7, 209.8, 183.3 uV
       at tt).
     - Row total_noise at every corner, 85 C (doc/records/total_noise_attempt*.md).
   * - O5
     - The DDA's pairs steer fully at full swing and the output common mode drifts.
     - medium
     - DDA pairs degenerated with rppd.
     - cmfb_loop at rest and at +-FS (row cmfb_pm); settle prints the output common
       mode.
   * - S1
     - SFDR was judged with the schematic core, so a loss from the layout would pass
       unseen.
     - high
     - The core is drawn; signoff/saplow_core.toml (kind analog) runs sfdr and
       track_noise with the extracted core inside the analog top, the other blocks as
       schematics.
     - saplow_core's rows noise_ratio (0.473-0.522) and sfdr (63.6-70.0 dB) at every
       corner in CI, SIGNOFF PASS.
   * - S2
     - hold_loop under mismatch: a 1 mV offset rails the OTA with no differential DC
       path.
     - medium
     - Slow differential DC feedback from the outputs; the post prints vod and fails
       outside +-1 V.
     - Row hold_pm_mc (10 seeds at every corner).
   * - S3
     - Every corner moves VDD and DVDD together; the shifter is weakest at the pairs
       no corner holds.
     - high
     - Shifter sized at ss, -40 C, VDD 3.6 V, DVDD 1.08 V.
     - Rows clk_xing_hv* and clk_xing_lv*; make crossings.
   * - S4
     - Nothing says when sample_valid may rise after power-down.
     - medium
     - Rule for the control logic: sample_valid low for 40 periods after PD falls
       (WAKE_PERIODS) and 2 after a mode change, checked against the whole circuit
       with saplow_ctrl releasing PD.
     - Rows ctrl_pd_wake and ctrl_valid_err (startup bench, every corner); the case
       ctrl_wake_short (make ctrl-cases) fails ctrl_valid_err.
   * - R1
     - CI spent 232 CPU-minutes; on a 2-core machine that passes the 120 minutes
       allowed before the extracted SFDR is added.
     - high
     - SFDR runs only on the extracted core, its fingers merged; whole-circuit records
       shortened; speed options shown against the figure at the row's worst corner;
       the two configurations share the cores. Final clean-clone run of the model
       and logic step, transient decks on KLU and startup at reltol 2e-3: 117.3
       CPU-min, 18 min wall on 8 cores, longest simulation 12.4 min; two runs before
       those options took 157.9 and 182.8 CPU-min for the same work.
     - The CPU-by-bench table of the final CI run ("Saplow CI cost").
   * - R2
     - ``make sim`` failed on a fresh machine (matplotlib and the meas package were
       not installed).
     - medium
     - Every make target installs or checks what it uses.
     - ``make sim`` on a clean clone with an empty HOME.
   * - R3
     - track_noise's NR_EN = 0 run at ss_hot converged only by ngspice's transient
       fallback.
     - medium
     - The bench's charge integrator is held at 0 V in DC by a noiseless inductor (a
       1 GOhm there threw each Newton step off); every bench that reads an operating
       point fails when its log shows the fallback (meas.oplog).
     - track_noise at ss_hot; tests/test_oplog.py; the posts of track_noise,
       total_noise, preamp_loop, ota_ac, hold_loop, cmfb_loop, ron_sweep.
   * - R4
     - X = VDD - I*R_L follows VDD; with the mismatch spread no single R_L keeps X
       within 1.90-2.75 V at both ends.
     - medium
     - The OTA's input range was measured wider than the window: its gain holds 0.15 V
       beyond X's spread under mismatch at both ends, so R_L stays.
     - Rows ota_gain_cm_high (ff_cold) and ota_gain_cm_low (ss_hot), 10 seeds each;
       preamp_loop prints X at the crossings (make crossings).
   * - R5
     - A layout slip chosen by its look (a Cs unit with swapped plates, a strapped
       R_FB segment) moves the noise ratio by under 1%, and a strapped series resistor
       may pass LVS.
     - medium
     - The planted layout fault is one Cs unit with its plates swapped, caught by
       ``lvs`` (a MIM's top plate comes first); P, W, Y, X and the tail are labelled in
       the layout's top cell.
     - Fault cs_plates_swapped in signoff/saplow_core.toml.
   * - R6
     - The whole circuit with its control logic acting is never judged.
     - high
     - The startup bench runs saplow_ctrl through d_cosim: supply ramp with the logic
       in reset, PD released with the clock running, conventional, single-shot and
       run modes, a held input. The rising-edge NR_EN launch does not race here (the
       NR_EN latch stays open until PH2 falls), so the bench also times every control
       edge at the pins.
     - Rows ctrl_valid_err, ctrl_pd_wake, ctrl_runts and ctrl_edges at every corner;
       make ctrl-cases (doc/records/ctrl_cases.txt).
   * - R7
     - A style pass that cut every header would also cut the measured effect of speed
       options and the reason for noiseless DC-path resistors.
     - low
     - Headers cut (ports in the README's table); each speed option keeps its measured
       effect, each noiseless DC path its reason, beside its line; the comparison of
       every file with comments and docstrings removed showed no other change.
     - Reading the benches.
   * - M1
     - The extracted noise ratio depends on the pair's model form (0.503 as single
       fingers, 0.552 merged), and every extracted device is at pre_layout=0, whose
       gate overlap and fringe Magic's extraction was not shown to supply.
     - medium
     - The pair stays as its 16 single fingers a side, which match the drawn pair (the
       ng=16 form takes the kit's rgo of 35 Ohm once a device: 37.4 against 4.5 Ohm).
       Magic supplies ~11% of the removed overlap and fringe (pair finger Cgd 2.24
       against 3.68 fF at pre_layout=1); a 'tool:' item stands in the open list, and
       the extracted rows are rerun at pre_layout=1 as the own check: noise ratio
       0.487-0.545, SFDR 64.81 dB (tt) and 61.36 dB (ss_cold).
     - make pair-form (pair_form at the four corners, pair_device extracted and
       schematic, track_noise in both forms); make extracted-prelayout.
   * - M2
     - The pair's comment claims ~1 mV sigma(Vos); X's offset is 3.2-5.3 mV sigma.
     - low
     - Cause: the kit's 3 nm length draw is one an instance (1.1 mV/nm at the gate at
       L = 0.45 um): one ng=16 device a side carries it whole. The drawn pair's 32
       fingers average it: X's offset 1.5-2.1 mV sigma on the extracted core. The
       schematic's comment is corrected apart.
     - make extracted-offset beside make mismatch-offset (10 seeds at four corners).
   * - R9
     - At ss the hold lasts ~9.7 ns and the output is read ~0.3 mV short of its final
       value; the settling row, judged in an extended hold, passes.
     - medium
     - The settle bench also reads its step at a normal hold's read time, CLK's rise;
       the clock generator's REQ delay ends ph2 after it.
     - Row read_settled (0.2 mV) at every corner; clkgen rows at every corner and
       crossing.
   * - P1
     - The whole circuit's operating point has a hold state through the clock
       generator's TRK and NR_EN latches, closed while CLK is high: ngspice reached it
       without a word (sfdr deck with an added source, tt; offset bench, ss_hot seed 2),
       and five ss_hot mismatch seeds found no operating point at all.
     - high
     - The fixture holds both latches at 1 with ``.ic`` while the operating point is
       found. Every whole-circuit post (track_hold, settle, sfdr, power, latch, offset)
       checks the state its run starts from against the clocked circuit's own track
       state two periods later (meas.start): ph1 high, ph2 low, X's common mode within
       0.1 V, each supply current within 10%; pd_power checks its phases.
     - Planted fault start_hold_state (the TRK latch held at 0, X at 0.16 V: fails
       function_tt on the start check); tests/test_start.py; ``make
       mismatch-offset`` with every ss_hot seed through.
   * - M3
     - Five of ten mismatch seeds at ss_hot found no whole-circuit operating point, so
       the whole circuit was never shown under mismatch there.
     - medium
     - The cause was P1: the fixture's latches held at 1 while the operating point is
       found bring every seed through.
     - ``make mismatch-offset`` (doc/records/mismatch_offset.txt): ten seeds at each
       corner, ss_hot included; ``make extracted-offset`` on the drawn core.
   * - R8
     - The preamp tail switched off in hold on the shared lines pulls ~80 fC from VBN
       and leaves the OTA's tail 35-40% low through the hold.
     - high
     - The tail has a bias unit of its own in the bank (branch T, lines VBT and VBTC);
       PTG isolates its gates, then PTS cuts its source, and on again in reverse, both
       from a section of the clock generator of their own (off after the hold starts,
       on after the read, kept on through a long hold). The core was redrawn with the
       source switch and the gate switches.
     - Rows tail_ota_hold (OTA tail at its lowest in hold, at least 0.95 of its track
       value), tail_preamp_ph1r (preamp tail at ph1r's end, at least 0.95),
       tail_on_after_read (0.1 ns) and power_margin (9.0 mW at tt); settle and sfdr
       at every corner; ``make extracted-margins``.
   * - R10
     - With the OTA and the bias bank drawn, their extracted settle and startup runs at
       four corners take CI over 160 CPU-minutes.
     - medium
     - Planned for the next step ("Saplow CI cost", plan): the bank's start-up on a
       short deck of its own, the OTA's fingers merged but the pair's with the move
       shown, at most 8 simulations at once.
     - The CPU-by-bench table of the final CI run.
   * - R11
     - Taking 0.69 mW from the OTA's output stage costs ~9 degrees of hold phase
       margin.
     - medium
     - The OTA is unchanged: the power margin comes from the preamp tail alone.
     - Rows hold_pm and hold_pm_mc at every corner.
   * - R12
     - Drawing the OTA and the bias bank before the tail's bias lines and the hold's
       speed at the slow corners are settled would draw them twice.
     - low
     - This step settles both; only the core was redrawn.
     - -
   * - R13
     - A single-shot hold of 128 periods with the tail off would leave ~1 V across the
       off S_FB into X.
     - medium
     - The tail stays on through every period of a long hold: TRK low at a hold's start
       keeps it on, and a latch keeps it on while CLK rises inside the hold.
     - The settle bench's extended hold (TRK low) at every corner: row settling; the
       startup bench's single-shot hold: row ctrl_valid_err.
   * - R14
     - Settling was timed from ph2; from CLK's fall it took 14.1 ns.
     - high
     - Timed from CLK's fall; clock latency and OTA reset cut it to 10.8 ns; still
       pending.
     - Row settling; make crossings.
