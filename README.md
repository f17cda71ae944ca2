# Saplow

Saplow is a fully differential track-and-hold IP for the baseband ADC of a radio
receiver, on IHP SG13G2 with 3.3 V sg13_hv devices. It samples at 40 MS/s onto
Cs = 1 pF per side (cap_cmim) and holds its sampled thermal noise below kT/C by
feedback noise reduction: during track the summing node X is held by a resistively
loaded NMOS GM preamp whose output returns through R_FB, so the sampling bandwidth
(G_M,eff/C_X, G_M,eff = G_M*R_L/(R_L+R_FB)) is set apart from the dominant noise
source G_M ("Sampling Circuits That Break the kT/C Thermal Noise Limit", Section III).
The held output drives the next stage's 1 pF per side through a two-stage Miller
flip-around OTA.

Supply 3.0 to 3.6 V (clock and control inputs at 1.2 V, DVDD), -40 to 85 C, no trim.

## Blocks and ports

| Block | Subcircuit | File | Ports |
|---|---|---|---|
| Transmission gate | `saplow_tg` | `ip/tg.spice` | A, B: switched terminals (A on the inner strips, for the sensitive node); G: NMOS gate, closed when high; GB: PMOS gate, its complement; VDD, VSS: n-well and NMOS bulk |
| S_FB switch | `saplow_sw_fb` | `ip/core.spice` | as `saplow_tg` (A on X) |
| GM preamp | `saplow_preamp` | `ip/preamp.spice` | VDD, VSS: supply; XP, XN: pair gates (the summing nodes X); YP, YN: pair drains; WP, WN: far ends of R_FB; VBT, VBTC: the tail's own bias and cascode bias; PTS: tail source switch, on when high; PTG: tail gate switches, gates on VBT and VBTC when high; TAIL, TAILM: tail nodes, brought out for the benches |
| Sampling core | `saplow_core` | `ip/core.spice` | VDD, VSS: supply; INP, INN: input from the source; OUTP, OUTN: OTA outputs (S_FL, S_OR); XP, XN: summing nodes, to the OTA's inputs; VBT, VBTC: preamp tail bias; PH1/PH1B: track (S_IN); PH1E/PH1EB: S_FB, the sampling edge; PH1R/PH1RB: S_BY; PH2/PH2B: hold (S_FL, S_YS; S_OR on PH2B); PTS, PTG: the preamp tail's source and gate switches |
| Hold OTA | `saplow_ota` | `ip/ota.spice` | VDD, VSS: supply; INP, INN: inputs at X's common mode (1.9-2.75 V); OUTP, OUTN: outputs, OUTP-OUTN = +A*(INP-INN); VCM: output common-mode reference (gate load only); RST, RSTB: first-stage reset, high outside ph2, and its complement; VBN, VBP, VBPC: bias lines |
| Hold OTA body | `saplow_ota_amp` | `ip/ota.spice` | as `saplow_ota`, plus SENP, SENN: the CMFB's sense gates (tied to OUTP, OUTN in `saplow_ota`) |
| Bias bank | `saplow_bias` | `ip/bias.spice` | VDD, VSS: supply; IBIAS: 20 uA into the pin; PD: power down, DVDD level, high = every current off; VBN, VBNC: NMOS unit bias and cascode bias (4u/1u under 4u/0.5u, 25 uA); VBP, VBPC: PMOS unit bias and cascode bias (16u/1u under 16u/0.5u, 25 uA); VBT, VBTC: the preamp tail's own NMOS unit bias and cascode bias (as VBN, VBNC, with a replica of the tail's source switch) |
| Clock generator | `saplow_clkgen` | `ip/clkgen.spice` | VDD, VSS: 3.0-3.6 V, phases and logic; DVDD: 1.08-1.32 V, input domain; CLK: high = track, 40 MHz; TRK: 0 stops tracking from the next CLK rise; NR_EN: 0 keeps PH1R high through track; PH1/PH1B: track, ~12 ns; PH1E/PH1EB: ph1 falling 0.34-0.59 ns earlier, 0.6-1.5 ns after CLK falls; PH1R/PH1RB: the first 2.5-4 ns of ph1, or all of it at NR_EN = 0; PH2/PH2B: hold, ~12 ns; PTS, PTG: preamp tail source and gate switches, low from the hold's start to the next CLK rise in a hold that follows a track (PTG falls first and rises last) |
| Analog top, one supply a block | `saplow_th_rails` | `ip/th.spice` | VDDCORE, VDDOTA, VDDBIAS, VDDCLK: each block's supply; the rest as `saplow_th` |
| Analog top | `saplow_th` | `ip/th.spice` | as in the table of `saplow_th`'s ports below |
| Control logic | `saplow_ctrl` | `rtl/saplow_ctrl.sv` | clk: CLK; rst_n: asynchronous reset to power-down; mode[1:0]: 01 run, 10 conventional, 11 single-shot, 00 power-down; hold_exp[2:0]: single-shot hold of 2^hold_exp periods; trk, nr_en, pd: to TRK, NR_EN, PD, launched on CLK's fall; sample_valid: the sample held from this fall is usable |
| Real-number model | `saplow_th` | `model/saplow_th.sv` | clk, trk, nr_en, pd: as the analog top's CLK, TRK, NR_EN, PD; vinp, vinn: input (real, volts); voutp, voutn: held output (real, volts) |

## Block diagram

    INP/INN --50R(source)-- S_IN(ph1) --P==Cs==X-----+--- preamp (NMOS pair, R_L, R_FB) ---+
                                       |             |      Y --R_FB-- W --S_FB(ph1e)-- X   |
                    OUT --S_FL(ph2)----+             |      S_BY(ph1r) across R_FB          |
                                                     +--- hold OTA (2-stage Miller, DDA CMFB) --> OUTP/OUTN (1 pF each)
    CLK, TRK, NR_EN (DVDD) --> clock generator (level shifter, latches, non-overlap) --> ph1, ph1e, ph1r, ph2, pts, ptg
    IBIAS (20 uA in), PD --> cascode bias bank --> VBN (OTA), VBT, VBTC (preamp tail), VBP, VBPC (OTA)

| Block | File | Subcircuit | Drawn |
|---|---|---|---|
| Transmission-gate switch | `ip/tg.spice` | `saplow_tg` | in the core |
| GM preamp with R_L, R_FB, cascoded tail | `ip/preamp.spice` | `saplow_preamp` | in the core |
| Sampling core: S_IN, S_FL, S_FB, S_BY, S_YS, S_OR, Cs, preamp | `ip/core.spice` | `saplow_core` | `layout/saplow_core.py` |
| Hold OTA, two-stage Miller, class-AB output, DDA CMFB, reset | `ip/ota.spice` | `saplow_ota` | no |
| Cascode bias bank, power-down | `ip/bias.spice` | `saplow_bias` | no |
| Non-overlapping clock generator | `ip/clkgen.spice` | `saplow_clkgen` | no |
| Analog top (with the estimated wire loads outside the core) | `ip/th.spice` | `saplow_th` | no |

Ports of `saplow_th`:

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0-3.6 V | analog supply and ground (substrate) |
| DVDD | supply | 1.08-1.32 V | level of CLK, TRK, NR_EN and PD |
| INP, INN | in | VCM +- 0.5 V | differential input, 2 Vppd full scale |
| OUTP, OUTN | out | VCM +- 0.5 V | held output, 1 pF load per side |
| VCM | in | 1.65 V | output and input common mode (from 1 kOhm) |
| IBIAS | in | 20 uA | reference current into the pin |
| CLK | in | DVDD | 40 MHz; high = track, the sample is taken when CLK falls |
| TRK | in | DVDD | 0 holds from the next cycle on; latched while CLK is low |
| NR_EN | in | DVDD | 0 keeps S_BY closed through track (plain auto-zero sampling); latched while PH2 is high |
| PD | in | DVDD | 1 turns every bias current off |

At the sampling edge ph1e opens S_FB first, then ph1 opens S_IN: bottom-plate sampling.

## Results

Figures from CI's sign-off runs on a clean clone: `signoff run signoff/saplow_core.toml`
(kind analog: the drawn core, DRC, LVS, extraction, and the noise ratio and SFDR with
the extracted core inside the analog top, the other blocks as schematics) and
`signoff run signoff/saplow.toml` (kind models: every block as hand-written transistors
with the estimated wire loads, the real-number model, and the control logic's benches
and flow). Min, typ (tt) and max are over the corners tt (3.3 V, 27 C), ss_hot (3.0 V,
85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), and over 10 fixed mismatch
seeds where a row has samples. Noise figures are estimates from .noise (ngspice has no
periodic noise analysis). The table is written by `make datasheet` from CI's run
folders, the same table as the datasheet's.

<!-- rows: generated by tools/datasheet_table.py; do not edit -->
Results of CI's clean-clone run of commit d8d1246 (2026-12-22, 8 cores, HOME empty): `saplow` (verdict OPEN, report.json written 2026-12-22 18:24 UTC); `saplow_core` (verdict OPEN, report.json written 2026-12-22 18:18 UTC).

| Row | What it is | Limit | Min | Typ (tt) | Max | Worst at | Source | Verdict |
|---|---|---|---|---|---|---|---|---|
| `noise_ratio` | Sampled track-phase noise power over 2kT/Cs at the same temperature, schematic (estimate from .noise; the extracted core is judged by saplow_core) | at most 0.7 | 0.4964 | 0.5195 | 0.5392 | ff_cold | schematic | met |
| `noise_ratio_stretch` | Stretch: noise ratio | at most 0.55 | 0.4964 | 0.5195 | 0.5392 | ff_cold | schematic | met (stretch) |
| `total_noise` | Input-referred noise estimate at 85 C: track-phase sampled plus hold-phase, rms differential | at most 200 uV | 181.43 | 183.38 | 188.62 | ff_cold temp=85 | schematic | met |
| `settling` | Full-scale step settles to 0.1% after the hold edge, timed from CLK's falling edge at the pin (50%) | at most 10 ns | 7.9979 | 8.8223 | 10.7655 | ss_cold | schematic | pending |
| `ota_gain` | Hold OTA open-loop DC gain, differential | at least 70 dB | 79.81 | 82.33 | 86.91 | ss_hot | schematic | met |
| `ota_gain_mc` | Hold OTA DC gain under mismatch | at least 70 dB | 79.74 | 82.52 (mean of 10) | 87.19 | ss_hot sample 6 | schematic | met |
| `preamp_pm` | Phase margin of the track-phase preamp loop with R_FB | at least 55 deg | 90.82 | 92.05 | 92.09 | ss_cold | schematic | met |
| `preamp_pm_mc` | Preamp loop phase margin under mismatch | at least 55 deg | 90.44 | 91.99 (mean of 10) | 92.38 | ss_cold sample 4 | schematic | met |
| `hold_pm` | Phase margin of the hold loop (OTA with flipped-around Cs, 1 pF load) | at least 55 deg | 61.76 | 67.6 | 71.32 | ff_cold | schematic | met |
| `hold_pm_mc` | Hold loop phase margin under mismatch | at least 55 deg | 60.02 | 67.98 (mean of 10) | 73.03 | ff_cold sample 10 | schematic | met |
| `cmfb_pm` | Phase margin of the OTA's common-mode feedback loop in hold | at least 45 deg | 66.61 | 70.59 | 75.88 | ff_cold | schematic | met |
| `function_tt` | Whole circuit: largest error of a held output against the sampled input, typical | at most 2 mV | 0.1793 | 0.1793 | 0.1793 | tt | schematic | met |
| `function` | Whole circuit: largest error of a held output against the sampled input | at most 5 mV | 0.142 | 0.1793 | 1.0837 | ff_cold | schematic | met |
| `startup` | From the end of the supply ramp until bias currents and output common mode are within 5% of final | at most 5 us | 0.525 | 0.675 | 0.85 | ss_cold | schematic | met |
| `power` | Power from both supplies at 40 MS/s, typical | at most 10 mW | 8.6326 | 8.6326 | 8.6326 | tt | schematic | met |
| `model_agreement` | Real-number model's noise ratio against the transistors', same corner | at most 10 % | 2.491 | 2.886 | 3.54 | ss_cold | model | met |
| `logic_bench` | Control logic: failed checks in its self-checking and reset benches | at most 0 | 0 | 0 | 0 | tt | control logic | met |
| `logic_setup` | Control logic: worst setup slack, slow corner, 5% derate | at least 0 ns | 7.2264 | 7.2264 | 7.2264 | tt | control logic | met |
| `logic_hold` | Control logic: worst hold slack, fast corner, 5% derate | at least 0 ns | 0.1317 | 0.1317 | 0.1317 | tt | control logic | met |
| `logic_route` | Control logic: violations after detailed routing | at most 0 | 0 | 0 | 0 | tt | control logic | met |
| `latch_hold` | Held value with TRK and NR_EN changing 50 ps from CLK's edges, whole circuit (same bar as function_tt) | at most 2 mV | 0.1483 | 0.1483 | 0.1483 | tt | schematic | met |
| `latch_runts` | ph1 pulses shorter than 10 ns with TRK and NR_EN changing near CLK's edges, whole circuit | at most 0 | 0 | 0 | 0 | tt | schematic | met |
| `clk_ok` | Clock generator: every phase and complement toggles each period at full swing (1 = yes) | at least 1 | 1 | 1 | 1 | tt | schematic | met |
| `clk_gap` | Clock generator: ph1/ph2 non-overlap gap on the loaded lines | at least 0.3 ns | 0.3797 | 0.4517 | 0.5472 | ff_cold | schematic | met |
| `clk_lead` | Clock generator: ph1e falls before ph1 (S_FB opens first) | at least 0.3 ns | 0.3435 | 0.4423 | 0.5858 | ff_cold | schematic | met |
| `clk_ph1r` | Clock generator: ph1r (S_BY) width | 2.5 to 4 ns | 2.5926 | 3.1965 | 3.8892 | ff_cold | schematic | met |
| `clk_ph1r_end` | Clock generator: from ph1r's end to the sampling edge (>= 4 time constants of the noise loop at ss_hot) | at least 6.4 ns | 6.5717 | 7.6945 | 8.6546 | ss_hot | schematic | met |
| `clk_xing_hv` | Clock generator at ss, -40 C, VDD 3.6 V, DVDD 1.08 V: every phase at full swing | at least 1 | 1 | no tt run | 1 | ss_cold dvdd=1.08 vdd=3.6 | schematic | met |
| `clk_xing_hv_gap` | Clock generator at ss, -40 C, VDD 3.6 V, DVDD 1.08 V: non-overlap gap | at least 0.3 ns | 0.4537 | no tt run | 0.4537 | ss_cold dvdd=1.08 vdd=3.6 | schematic | met |
| `clk_xing_hv_lead` | Clock generator at ss, -40 C, VDD 3.6 V, DVDD 1.08 V: ph1e lead | at least 0.3 ns | 0.4572 | no tt run | 0.4572 | ss_cold dvdd=1.08 vdd=3.6 | schematic | met |
| `clk_xing_hv_ph1r` | Clock generator at ss, -40 C, VDD 3.6 V, DVDD 1.08 V: ph1r width | 2.5 to 4 ns | 3.6597 | no tt run | 3.6597 | ss_cold dvdd=1.08 vdd=3.6 | schematic | met |
| `clk_xing_lv` | Clock generator at ff, 85 C, VDD 3.0 V, DVDD 1.32 V: every phase at full swing | at least 1 | 1 | no tt run | 1 | ff_cold dvdd=1.32 temp=85 vdd=3.0 | schematic | met |
| `clk_xing_lv_gap` | Clock generator at ff, 85 C, VDD 3.0 V, DVDD 1.32 V: non-overlap gap | at least 0.3 ns | 0.4511 | no tt run | 0.4511 | ff_cold dvdd=1.32 temp=85 vdd=3.0 | schematic | met |
| `clk_xing_lv_lead` | Clock generator at ff, 85 C, VDD 3.0 V, DVDD 1.32 V: ph1e lead | at least 0.3 ns | 0.4448 | no tt run | 0.4448 | ff_cold dvdd=1.32 temp=85 vdd=3.0 | schematic | met |
| `clk_xing_lv_ph1r` | Clock generator at ff, 85 C, VDD 3.0 V, DVDD 1.32 V: ph1r width | 2.5 to 4 ns | 2.7855 | no tt run | 2.7855 | ff_cold dvdd=1.32 temp=85 vdd=3.0 | schematic | met |
| `clk_runts` | Clock generator: runt phases with TRK and NR_EN changing 10 and 50 ps from CLK's edges (review finding L4) | at most 0 | 0 | 0 | 0 | tt | schematic | met |
| `ota_gain_cm_high` | Hold OTA DC gain under mismatch, inputs 0.15 V above X's track common mode, ff_cold | at least 70 dB | 83.76 | no tt run | 84.26 | ff_cold dvcm=0.15 sample 6 | schematic | met |
| `ota_gain_cm_low` | Hold OTA DC gain under mismatch, inputs 0.15 V below X's track common mode, ss_hot | at least 70 dB | 79.87 | no tt run | 80.61 | ss_hot dvcm=-0.15 sample 6 | schematic | met |
| `model_noise_ratio` | Real-number model: sampled noise over 2kT/Cs, from its block-simulated parameters | at most 0.7 | 0.5139 | 0.5345 | 0.5561 | ff_cold | model | met |
| `ctrl_valid_err` | saplow_ctrl in the run: held output against the input at its sampling edge, every sample marked valid (the function row's bar) | at most 5 mV | 1.5475 | 1.6527 | 2.0414 | ss_hot | schematic | met |
| `ctrl_pd_wake` | saplow_ctrl in the run: periods from PD's fall until every held output is within 5 mV (saplow_ctrl's WAKE_PERIODS) | at most 40 periods | 8 | 9 | 10 | ss_hot | schematic | met |
| `ctrl_runts` | saplow_ctrl in the run: phase pulses shorter than their least width (ph1, ph1e, ph2 8 ns; ph1r 2 ns) | at most 0 | 0 | 0 | 0 | tt | schematic | met |
| `ctrl_edges` | saplow_ctrl in the run: TRK, NR_EN and PD edges at the pins later than 8.5 ns after a CLK fall (the clock generator latches TRK while CLK is low and NR_EN while PH2 is high) | at most 0 | 0 | 0 | 0 | tt | schematic | met |
| `power_margin` | Power from both supplies at 40 MS/s, typical, with 1 mW of the 10 mW kept for the layout of the OTA, bias bank and clock generator | at most 9 mW | 8.6326 | 8.6326 | 8.6326 | tt | schematic | met |
| `tail_ota_hold` | OTA first-stage tail current at its lowest during hold, over its track value | at least 0.95 | 0.9911 | 0.9929 | 0.9941 | ff_cold | schematic | met |
| `tail_preamp_ph1r` | Preamp tail current at the end of ph1r, over its value at the sampling edge | at least 0.95 | 0.9813 | 0.9876 | 0.9988 | ss_hot | schematic | met |
| `read_settled` | Full-scale step: error of the held output at CLK's rise at the pin, where the next stage reads it, same settle run | at most 0.2 mV | 0.0283 | 0.0283 | 0.1544 | ss_cold | schematic | met |
| `hold_valid` | Held output within 1 mV of its value at CLK's rise (pin) for at least this long after it, every sample of the track_hold run | at least 1 ns | 1.0653 | 1.4943 | 2.1025 | ff_cold | schematic | met |
| `clk_order` | Clock generator: from S_FB fully open (PH1E, PH1EB past its gate thresholds) to S_IN's first turn-off (PH1 or PH1B leaving its rail) | at least 0.1 ns | 0.204 | 0.2657 | 0.3539 | ff_cold | schematic | met |
| `clk_xing_hv_order` | Clock generator at ss, -40 C, VDD 3.6 V, DVDD 1.08 V: S_FB open before S_IN turns off | at least 0.1 ns | 0.2707 | no tt run | 0.2707 | ss_cold dvdd=1.08 vdd=3.6 | schematic | met |
| `clk_xing_lv_order` | Clock generator at ff, 85 C, VDD 3.0 V, DVDD 1.32 V: S_FB open before S_IN turns off | at least 0.1 ns | 0.2653 | no tt run | 0.2653 | ff_cold dvdd=1.32 temp=85 vdd=3.0 | schematic | met |
| `tail_on_after_read` | Clock generator: the preamp tail's source switch starts to turn on (PTS at 10%) after CLK's rise at the pin, where the held output is read | at least 0.1 ns | 1.3376 | 1.8483 | 2.6464 | ff_cold | schematic | met |
| `start_track_hold` | track_hold's run starts in track: ph1 high, ph2 low, X's common mode and the supply currents as in the clocked circuit (1 = yes) | at least 1 | 1 | 1 | 1 | tt | schematic | met |
| `start_settle` | settle's run starts in track (1 = yes) | at least 1 | 1 | 1 | 1 | tt | schematic | met |
| `start_power` | power's run starts in track (1 = yes) | at least 1 | 1 | 1 | 1 | tt | schematic | met |
| `start_latch` | latch's run starts in track (1 = yes) | at least 1 | 1 | 1 | 1 | tt | schematic | met |
| `noise_ratio` | Sampled track-phase noise power over 2kT/Cs at the same temperature, extracted core (estimate from .noise) | at most 0.7 | 0.474 | 0.5036 | 0.5224 | ff_cold | extracted | met |
| `noise_ratio_stretch` | Stretch: noise ratio, extracted core | at most 0.55 | 0.474 | 0.5036 | 0.5224 | ff_cold | extracted | met (stretch) |
| `sfdr` | SFDR, 2 Vppd at 9.375 MHz, 40 MS/s, 64-point coherent record, extracted core in the whole circuit | at least 60 dB | 63.46 | 69.829 | 70.007 | ss_cold | extracted | met |
| `sfdr_stretch` | Stretch: SFDR, extracted core | at least 70 dB | 63.46 | 69.829 | 70.007 | ss_cold | extracted | not met (stretch) |
| `sfdr_70` | SFDR of at least 70 dB (the stretch row's bar), 2 Vppd at 9.375 MHz, extracted core in the whole circuit | at least 70 dB | 63.46 | 69.829 | 70.007 | ss_cold | extracted | pending |
| `start_sfdr` | sfdr's run with the extracted core starts in track (1 = yes) | at least 1 | 1 | 1 | 1 | tt | extracted | met |
<!-- end rows -->

Every row is met in this run but two, both on the open list (`signoff/pending`), so both
configurations end SIGNOFF OPEN: settling, 10.77 ns from CLK's fall at worst (ss_cold)
against 10 ns, and the SFDR stretch row sfdr_70, 63.46 dB at worst (ss_cold) against
70 dB.

The technique at work (track_noise, tt, CI run): sampled noise 0.504 of 2kT/Cs with the
noise-reducing loop and 1.164 with NR_EN = 0 (S_BY closed through track: plain auto-zero
sampling) on the extracted core; 0.520 and 1.292 on the schematic. Power at tt by block
(power bench on the extracted core, make extracted-margins): core 1.80 mW, OTA and CMFB
4.60 mW, bias 0.23 mW, clock generator 2.06 mW, 8.69 mW in all (8.63 mW on the
schematic, CI run). At the slow corners the SFDR's third harmonic comes mostly from
S_IN's transmission gate on the 50 Ohm source (design notes, "Corners, crossings, the
drawn core and CI's cost", entry 5); a bootstrapped S_IN, tried on the schematic only,
raised the SFDR at ss_cold by 7.5 dB ("SFDR stretch row, attempt 2 of 3" in
doc/records/). With the held output read at CLK's rise, CI's run reads 63.46 dB at
ss_cold, 67.01 at ss_hot, 69.83 at tt and 70.01 at ff_cold on the drawn core (row
sfdr_70, out of reach, on the open list).

![SFDR against input frequency](doc/img/sfdr_sweep.png)

`make sfdr-sweep`: the sfdr bench with the extracted core at five input frequencies, tt
and ss_cold (doc/records/sfdr_sweep.txt, commit 8eace53's circuit and bench, which
read the held output 0.1 ns before ph2's fall rather than at CLK's rise); 69.4 dB at tt and 63.4 dB at ss_cold at
9.375 MHz, 57.7 and 53.4 dB at 19.375 MHz.

![Whole circuit at typical](doc/img/sim_tt.png)

The plot is `make sim`'s: the track_hold bench at tt on the schematic, run on the clean
clone of CI's final run.

## The drawn core

![saplow_core, drawn](doc/img/saplow_core_layout.png)

`layout/saplow_core.py` (one klayout.db script, run by `$PYTHON_EXE`) places the kit's
PCells and draws every wire of `saplow_core`: 136 x 258 um, 35 119 um2, zero DRC errors
in the kit's deck and an LVS match (55 devices, 20 ports) (CI run of commit d8d1246). From the bottom: the phase bus and the pins, the switch band (S_IN, S_FL, S_OR),
the Cs array (eight 250 fF units in common centroid, a ring of 16 dummies), the small
switches (S_FB, S_BY, S_YS), the pair as a cross-coupled quad beside its cascoded tail,
the tail's source switch XMS as a fifth row over the tail (80 um in 20 fingers of 4 um;
every tail row's TAILS track meets it on one 5 um Metal3 collector) with the gate
switches at the upper ends of the tail's gate straps, and R_L and R_FB as one row of
interleaved rppd segments with dummies. X runs on TopMetal1, mirrored between the sides
and away from the phase lines. VBT and VBTC come in at the left edge; PTS and PTG at the
bottom edge beside the phase risers, and they pass XN's TopMetal1 stub in Metal2 lanes
under the VDD trunk.

Magic's C-only extraction (`signoff extract`, `make layout`, this layout) puts 75.7 fF on
XP and 75.9 fF on XN (0.18 fF apart), 169 fF on each P (77 fF of it to the input inside
S_IN) and 1332 fF of wiring in all. The tail's nets: TAILS 43.6 fF, TG 46.5 fF, TGC
29.7 fF; PTS 59.2 fF and PTG 43.7 fF (19.8 fF of it between them), of which 0.003 and
0.013 fF reach XN and none XP; PTG reaches VBT with 0.46 fF. Signoff simulates that netlist with each device's
parallel fingers merged into one multi-finger device (`layout/merge_fingers.py`), but
for the pair's, whose multi-finger model differs from its fingers in parallel (the
design notes, "Corners, crossings, the drawn core and CI's cost", entry 3). At ss_cold, the SFDR row's worst corner,
merging moved the SFDR by 0.03 dB (scratch runs of the sfdr bench on the extracted core
at reltol 3e-4: 63.921 dB with every finger, 63.952 dB merged) and cut the run from 26.8
to about 16 CPU-minutes. Magic renumbers the devices, so on the extracted core
track_noise can't group its sources by block: their shares print as share_other.

The results table above and the margins below are runs of this layout.

## Margins on the extracted core

`make extracted-margins` runs the benches whose rows are judged on the schematic with
the extracted core in its place (`doc/records/extracted_margins.txt`, commit d8d1246;
the schematic's column is CI's run of the same commit):

| Figure | Schematic (worst) | Extracted core (worst) | Limit |
|---|---|---|---|
| Power at tt | 8.63 mW | 8.69 mW | 9.0 mW (row power_margin), 10 mW |
| OTA tail at its lowest in hold, of its track value | 0.991 (ff_cold) | 0.993 (ff_cold) | 0.95 |
| Preamp tail at the end of ph1r, of its value at the edge | 0.981 (ss_hot) | 0.976 (ss_hot) | 0.95 |
| Total noise at 85 C (estimate from .noise) | 188.6 uV (ff_cold) | 190.6 uV (ff_cold) | 200 uV |
| Settling, from CLK's fall | 10.77 ns (ss_cold) | 10.84 ns (ss_cold) | 10 ns |
| Held output's error at CLK's rise | 0.154 mV (ss_cold) | 0.172 mV (ss_cold) | 0.2 mV (row read_settled) |
| Hold loop phase margin | 61.8 deg (ff_cold) | 62.4 deg (ff_cold), beta 0.658 | 55 deg |
| Preamp loop phase margin | 90.8 deg (ss_cold) | 90.2 deg (ss_cold) | 55 deg |

The settling row misses on the extracted core as on the schematic, and is on the open
list.

X = VDD - I*R_L follows VDD, and under mismatch it spans 1.908 V (ss_hot) to 2.795 V
(ff_cold) over the fixed seeds. The hold OTA takes it: its gain is at least 79 dB with its
inputs 0.15 V beyond either end under mismatch (rows ota_gain_cm_low and
ota_gain_cm_high), so R_L stays as it is.

## Output offset under mismatch

The held output for a zero input (the offset bench, four periods of the whole circuit)
with the 10 fixed mismatch seeds at each corner: on the schematic (`make
mismatch-offset`, `doc/records/mismatch_offset.txt`, commit 831b677's circuit, the same as d8d1246's) and with
the extracted core, the pair as its 32 drawn fingers (`make extracted-offset`,
`doc/records/extracted_offset.txt`, commit c215e05's circuit, before this clock
generator and the OTA's 0.5 kOhm reset). No row bounds it; the specification has none,
and nothing is trimmed.

| Corner | Schematic: seeds that ran | Mean (mV) | Sigma (mV) | X's track offset, sigma (mV) | Extracted: seeds that ran | Mean (mV) | Sigma (mV) | X's track offset, sigma (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | -4.48 | 7.69 | 5.85 | 10 | -2.77 | 1.77 | 1.65 |
| ss_hot | 10 | -3.48 | 5.96 | 4.60 | 8 | -1.45 | 1.46 | 0.94 |
| ss_cold | 10 | -3.36 | 6.03 | 4.65 | 10 | -1.73 | 1.58 | 1.34 |
| ff_cold | 8 | -5.98 | 10.54 | 7.63 | 10 | -4.02 | 2.18 | 1.98 |

Most of the schematic's is the preamp's own offset, which the track loop leaves on X and
the hold multiplies by about 1 + Cp/Cs. The kit draws its 3 nm length mismatch once an
instance, not scaled by area, and at the pair's 0.45 um it moves the current by
1.1 mV/nm at the gate: the schematic's pair, one ng=16 device a side, carries it whole;
the drawn pair's 16 separate fingers a side average it, which leaves X's offset near the
1.5 mV that the area-scaled draws alone give ("The pair's model form and offset", last
section). The same seeds on commit a67a36b's schematic gave sigmas of 3.7 to 6.6 mV
(X's 2.4 to 4.1 mV); whether the larger spread comes from the circuit or from the seeds
landing on other draws was not run apart. Two seeds at ff_cold (7 and 9) find no
operating point on the schematic (a transient operating point that stops on a vanishing
time step), and on the extracted core seeds 1 and 5 at ss_hot find none; both are on
the open list. The extracted core's mean of -1.5 to -4.0 mV is systematic: with no
mismatch at tt its held output is -1.10 mV ("The pair's model form and offset").

## Crossings

`make crossings` runs each block's shortest bench at the crossings that the
specification's ranges allow and no corner holds (`benches/crossings.toml`): slow and
cold at 3.6 V, fast and hot at 3.0 V, slow MOS with the low rppd and cap_cmim corners
(at 85 C, 3.0 V) and fast MOS with the high ones (at -40 C, 3.6 V); the settle bench
also at fast, hot and 3.6 V and at typical, hot and 3.0 V; and the clock generator at
the two VDD and DVDD pairs of the configuration's rows. From `doc/records/crossings.txt`
(schematic, commit 782b08a's circuit and benches, the same circuit as d8d1246's):

| Row's figure | Worst at the crossings | Where | Limit |
|---|---|---|---|
| Noise ratio (estimate from .noise) | 0.574 | ss, 85 C, 3.0 V, low passives | at most 0.7 |
| Preamp loop phase margin | 91.2 deg | ss, -40 C, 3.6 V | at least 55 |
| Hold OTA gain | 75.96 dB | ff, 85 C, 3.0 V | at least 70 |
| Hold loop phase margin | 58.2 deg | ss, 85 C, 3.0 V, low passives | at least 55 |
| CMFB phase margin | 63.0 deg | ff, 85 C, 3.0 V | at least 45 |
| Clock: non-overlap gap | 0.422 ns | ff, -40 C, 3.6 V, high passives | at least 0.3 |
| Clock: ph1e lead | 0.378 ns | ff, -40 C, 3.6 V, high passives | at least 0.3 |
| Clock: ph1r width | 2.786-3.660 ns | ff, 85 C, 3.0 V; ss, -40 C, 3.6 V | 2.5 to 4 |
| Clock: ph1r's end to the sampling edge | 7.58 ns | ss, -40 C, 3.6 V | at least 6.4 |
| Clock: S_FB open before S_IN turns off (t_order) | 0.238 ns | ff, -40 C, 3.6 V, high passives | at least 0.1 |
| Settling, from CLK's fall | 12.48 ns (missed) | ss, 85 C, 3.0 V, low passives | at most 10 |
| Held output's error at CLK's rise | 0.964 mV (missed) | ss, 85 C, 3.0 V, low passives | at most 0.2 (row read_settled) |

The settle bench settles in 10.94 ns at ff, 85 C, 3.0 V, 10.74 at ss, -40 C, 3.6 V,
10.28 at tt, 85 C, 3.0 V, 10.02 at ff, -40 C, 3.6 V with the high passives and 9.10 at
ff, 85 C, 3.6 V. Both misses are on the open list.

## The real-number model

`model/saplow_th.sv` is a real-number SystemVerilog model of the whole track-and-hold
for Icarus. Each period it tracks with the outputs at VCM, samples at CLK's fall after
its aperture delay, and holds the sample times its gain, 1/(1 + (1+Cp/Cs)/A0), settling
with the hold loop's time constant and slew limit. Its sampled noise comes from a nodal
solution of one half of the track loop (X, Y and W, with Cs, Cp, Cgd, C_Y, C_W, the
source and S_IN, the pair with gamma and its flicker corner, R_L, R_FB, S_FB's own
noise and the pair's gate noise), integrated from 10 kHz to 100 GHz. The same equations
give the aperture delay. The hold noise is a .noise figure of the hold configuration.
Noise samples come from a fixed seed.

The `model` bench (a command bench, `benches/model.py`) takes every parameter from a
block run of its own at the corner: gm, gds, Cgd and gamma of one pair device at its
track operating point (gamma = S_id/(4kT gm) from its drain-current noise), R_L and
R_FB, S_IN's, S_FB's and S_BY's on-resistance, Cs, Cp, C_Y and C_W, and the OTA's gain
and crossover. It also runs the transistor noise ratio by track_noise's method, then the
model: 40000 held samples with a zero input (1 sigma 0.7% on the ratio), and two
4096-point coherent records, at 9.375 MHz and at bin 2047 (19.99 MHz). No parameter is
fitted. From CI's run (model, and the schematic's transistors):

| Corner | Transistors | Model | Difference | Model, NR_EN = 0 | Transistors, NR_EN = 0 | Aperture delay | SNDR 9.375 MHz | SNDR 19.99 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5195 | 0.5345 | 2.89% | 1.255 | 1.292 | 1.49 ns | 72.32 dB | 72.29 dB |
| ss_hot | 0.5116 | 0.5243 | 2.49% | 1.116 | 1.156 | 1.77 ns | 71.66 dB | 71.63 dB |
| ss_cold | 0.4964 | 0.5139 | 3.54% | 1.194 | 1.224 | 1.56 ns | 73.49 dB | 73.47 dB |
| ff_cold | 0.5392 | 0.5561 | 3.14% | 1.413 | 1.444 | 1.27 ns | 73.21 dB | 73.17 dB |

The model is linear, so its SFDR (95 to 97 dB) shows only its noise, and it is not
compared with the transistors' SFDR. The whole circuit's held value lags the sampling
edge (ph1e's fall) by 1.66 ns at tt and 1.39 to 2.02 ns over the corners (sfdr bench,
extracted core, CI's run), against the model's 1.27 to 1.77 ns; from CLK's fall at the
pin, the input instant held is 0.30 to 0.74 ns before it. The equations and their attempts are in
doc/notes/model.md.

## Control logic

`rtl/saplow_ctrl.sv` drives TRK, NR_EN and PD of the analog top and tells the ADC which
samples it may use. Every output leaves a register on CLK's falling edge, the sampling
edge, so the clock generator's latches take each setting in time: TRK while CLK is low,
NR_EN while PH2 is high.

| mode | Name | trk | nr_en | pd | sample_valid |
|---|---|---|---|---|---|
| 01 | noise-reduced run | 1 | 1 | 0 | every sample once settled |
| 10 | conventional sampling | 1 | 0 | 0 | every sample once settled |
| 11 | single-shot hold | 1 for one sample, then 0 for 2^hold_exp periods | 1 | 0 | the held sample, on its sampling edge |
| 00 | power-down (reset state) | 1 | 0 | 1 | 0 |

sample_valid stays low for 40 periods (1 us) after PD falls and for 2 after any other
change of mode or hold_exp. The self-checking bench (`tb/saplow_ctrl_tb.sv`) drives the
model with saplow_ctrl through all 12 mode changes, and the reset bench fails on any
unknown or floating output; the `logic` bench runs both on the RTL and on the gate-level
netlist of the flow's own synthesis. `flow/run.sh` takes the logic through the kit's
stock OpenROAD flow for ihp-sg13g2 with the slow and fast corners and a 5% derate. From
CI's run: 0 failures; setup slack 7.226 ns at the slow corner, hold slack 0.132 ns at
the fast corner, 0 violations after detailed routing; 143 cells, 2116 um2 of standard
cells (doc/notes/ctrl.md).

## The logic in the run

The startup bench runs saplow_ctrl inside the whole circuit through ngspice's d_cosim
and Icarus, its edges at DVDD through the fixture's 1 kOhm. The supplies ramp in 0.2 us
with the logic in reset (PD high), the logic then releases PD with the clock running,
and after 1.2 us of the product mode it switches to conventional sampling, to
single-shot hold and back, with +0.5 V and then a -1 V/us ramp at the input. From CI's
run (schematic):

| Corner | Supply ramp to bias ready | PD's fall to held output within 5 mV | Worst held error of a valid sample | Runt phases | Late control edges |
|---|---|---|---|---|---|
| tt | 0.675 us | 9 periods | 1.65 mV | 0 | 0 |
| ss_hot | 0.525 us | 10 periods | 2.04 mV | 0 | 0 |
| ss_cold | 0.850 us | 10 periods | 1.72 mV | 0 | 0 |
| ff_cold | 0.675 us | 8 periods | 1.55 mV | 0 | 0 |

The 40 periods of saplow_ctrl's wake count cover the 10 that the held output needs at
the worst corner, and the bias currents, which settle within 0.85 us. Two test cases
run the same bench at tt on copies (`make ctrl-cases`, doc/records/ctrl_cases.txt): NR_EN
launched on CLK's rising edge fails the late-edge row (the NR_EN latch still takes it
in time, so the held outputs stay right), and a wake count of 4 periods, with the logic
bench and the model told the same, passes in Icarus and leaves 491 mV on the first
valid sample.

## Use

Two commands, from the checkout:

    make sim     # the whole circuit at typical: doc/img/sim_tt.png (inputs, phases, held outputs)
    make test    # pytest, the drawn core, then `signoff run` on both configurations

Each target installs the Python packages it imports (numpy, scipy, pytest,
matplotlib: `pip install -e .[test,plot]`) and checks the tools it calls: the sign-off
command `signoff`, ngspice, KLayout (with `$PYTHON_EXE`, a Python that has the klayout
module), Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`, all of them on the
chip machine. `signoff run` ends with one verdict line; only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the open list,
`signoff/pending`, which CI prints: a row not met yet, with its measured figure and
reason, and under keys with no colon the parts of the specification not built yet.

There are two sign-off configurations. `signoff/saplow.toml` (kind models) judges every
row on the schematic, every block as hand-written transistors with estimated wire
loads. `signoff/saplow_core.toml` (kind analog) judges the drawn core: DRC, LVS,
extraction, and the noise ratio and SFDR at every corner with the extracted core inside
the analog top and the other blocks as schematics.

More make targets, each recorded in `doc/records/`: `make ron-sweep` (S_IN's
on-resistance over VCM +- 0.5 V), `make crossings`, `make mismatch-offset`,
`make extracted-margins`, `make pd-power` (supply power in power-down, CLK running and
stopped), `make ctrl-cases`, `make sfdr-sweep` (SFDR against the input frequency on the
extracted core, at tt and ss_cold), `make extracted-offset`, `make pair-form` (the pair's
model forms, and a drawn finger and row extracted against their schematic) and `make
extracted-prelayout` (the extracted rows with every device at `pre_layout=1`). `make
layout` writes the GDS into `build/` and the layout's PNG. After `make test`, `make
datasheet` writes the results table into this
README and the datasheet (`doc/datasheet.md`), and `make datasheet-plots` its plots.

The control logic needs Icarus Verilog (with ngspice's d_cosim library `ivlng`), Yosys
and the kit's OpenROAD flow (ORFS) at `$FLOW_HOME`, all on the chip machine.

## Layout of the repository

- `ip/`: the blocks, hand-written SPICE, one block a file, sizes explained beside the devices.
- `layout/`: the drawn core's klayout.db script, and the finger merge of its extraction.
- `benches/`: plain ngspice decks, one for each figure, with their post scripts;
  `th_fixture.spice` is the application around the whole circuit, `core_static.spice`
  the static-phase fixture of the noise benches, `crossings.toml` the crossings' runs.
- `meas/`: the measurement package (ngspice raw files, noise integration, coherent FFT
  and SFDR, settling, phase margin with Tian's probe, edge times, ngspice's log);
  `tests/` tests it, and `tests/faults/` holds the planted faults.
- `signoff/`: the two sign-off configurations, the locked limits they include, and the
  open list (`pending`).
- `doc/`: the datasheet (`datasheet.md`), the design review (`design_review.rst`),
  design notes (each failure met, with cause and fix, and notes by block in `notes/`),
  CI's cost by bench (`ci-cost.md`), records of the longer runs.
- `model/`: the real-number model and its record testbench.
- `rtl/`, `tb/`, `flow/`: the control logic, its Icarus benches and the script that
  takes it through the kit's OpenROAD flow.
- `tools/`: the plot of `make sim`, the datasheet's table and plots, the CI cost table.
