# Saplow review table

Each finding of the design review of the architecture plan ("Design review of the
architecture plan", its table), with the bench, test or run that shows it handled, the
figure, the result and the run. Runs are `signoff sim signoff/saplow.toml BENCH --corner
C` on the schematic (the blocks in `ip/` with the analog top's estimated wire loads)
unless the row names another; "CI's signoff run" is `signoff run signoff/saplow.toml` in
CI on a clean clone (2026-12-20, SIGNOFF OPEN), on the same schematic. Noise figures are
estimates from .noise. Findings whose
evidence belongs to the corners step or to the model are listed as open, and stand in
the open list (`signoff/pending`).

| # | Finding | Bench, test or run | Figure | Result | Run |
|---|---|---|---|---|---|
| B1 | The preamp's Cgs and Miller-multiplied Cgd load X in hold and lower beta | hold_loop prints beta and the loop UGF; S_YS shorts YP-YN in hold | beta 0.641, UGF 166.5 MHz, PM 69.0 deg | handled at tt; beta is 0.64, not the plan's 0.72-0.75 (design notes) | hold_loop, tt |
| B1 (track) | The noise loop's tau was 1.2-1.6 ns and 5 tau did not fit after ph1r | preamp_loop prints tau; clkgen prints the time from ph1r's end to the sampling edge | tau 1.35 ns; ph1r end to ph1e's fall 8.26 ns = 6.1 tau | handled at tt | preamp_loop, tt; clkgen, tt |
| B2 + O1 | A class-A output at 1 pF + Cs slews too slowly; settling misses | class-AB output stage; settle prints slew and final tau | t_settle 6.91 ns at tt, 8.48 ns worst (ss_cold), limit 10; final tau 1.01 ns at tt | met at every corner | settle, CI's signoff run (worst); settle, tt (tau) |
| B3 | Power ~11 mW at 3.3 V with real switch gates | power prints each block's current | first cut: clock generator 832 uA, 10.76 mW; now core 984 uA, OTA 1398 uA, bias 45 uA, clock generator 505 uA: 9.67 mW | met at tt (limit 10 mW) after the clock generator's drivers were sized for their real loads | power, tt; CI's signoff run |
| L1 + O2 | In hold X has no DC path; AC and noise benches float or rail | hold_loop, cmfb_loop, total_noise and track_noise give X a DC path to its track voltage through a noiseless resistor, print x_cm and fail when it is off by > 50 mV | hold_loop x_cm 2.3252 = x_track; total_noise x_cm 2.3147 against 2.3080 (85 C) | handled | hold_loop, total_noise, tt |
| L1 + O5 | ota_ac biased its inputs at VCM, not at X's common mode | ota_ac biases the inputs at the core's track voltage, DC feedback on the differential path only | vin_cm 2.3252 V, gain 82.3 dB | handled | ota_ac, tt |
| L3 | S_IN's R_on doubles mid-range at ss, -40 C, 3.0 V | ron_sweep over VCM +- 0.5 V (make ron-sweep, recorded in docs/records/ron_sweep.txt) | tt 20.8-23.5 Ohm; ss_cold 22.5-29.8; ss_hot 27.3-40.0; ff_cold 13.0-14.2 | tt within 30 Ohm; ss_hot over the 30 Ohm target (its SFDR is judged by the sfdr row) | make ron-sweep |
| L2 | The CLK level shifter stalls at DVDD 1.08 V, -40 C, VDD 3.6 V | clkgen bench at every corner and at both supply crossings (rows in the configuration) | tt: delay 3.87 ns, duty 0.466, gap 0.66 ns, lead 0.41 ns, ph1r 3.11 ns; crossing (ss, -40 C, 3.6 V, 1.08 V): gap 0.64 ns, lead 0.50 ns, ph1r 3.63 ns, full swing | met at every corner and both crossings | clkgen rows, CI's signoff run |
| L4 | TRK or NR_EN changing near CLK's edges makes a runt ph1 | clk_latch (clock generator alone) and latch (whole circuit): both toggled 10 and 50 ps from each CLK edge | clk_latch runt_count 0; latch runt_count 0, held error 0.17 mV over 8 holds | handled at tt | clk_latch, tt; latch, tt |
| L5 + O3 | Nothing is auto-zeroed; the offset under mismatch is unpublished | track_hold on the 10 fixed mismatch seeds (make target) | not run | open (corners step) | - |
| B4 + O4 | The noise budget's items were wrong; the model misses the ratio | track_noise prints each source's share | pair 0.454, R_FB 0.357, source 0.061, S_FB 0.053, R_L 0.039, S_IN 0.028, OTA 0.006; flicker 0.050; ratio 0.520 | handled at tt (the model is not built: open) | track_noise, tt |
| B5 | S_IN's and the preamp residual's HD3 add in phase | sfdr prints HD2, HD3 and the worst spur's order | tt: HD2 -112.0 dBc, HD3 -67.6 dBc, worst order 3; SFDR 62.6 dB worst (ss_cold) to 68.1 dB (tt) | met at every corner on the schematic core (limit 60); the stretch 70 dB is missed; the extracted core is open | sfdr, tt (harmonics); CI's signoff run (SFDR) |
| O2 | The hold noise budget counted only the first stage | total_noise prints each block's share | OTA stage 1 0.28, stage 2 0.39, S_FL 0.11, preamp 0.08, R_FB 0.06, CMFB 0.02; 183.3 uV | met at tt, 85 C (limit 200 uV) | total_noise, tt |
| O5 | The DDA's pairs steer fully at +-FS and the output CM drifts | cmfb_loop at rest and at +-FS; settle prints the output CM at read time | PM 71.6 deg at rest, 71.9 at +-1 V; out_cm 1.6586 / 1.6579 V; settle out_cm 1.650 V | handled at tt | cmfb_loop, tt; settle, tt |

Second review: its cases and their status are in "Saplow: cases from the second
review of the plan" (the doc folder).
