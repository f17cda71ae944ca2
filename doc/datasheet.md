# Saplow datasheet

Saplow is a fully differential track-and-hold IP for the baseband ADC of a radio
receiver, on IHP SG13G2 with 3.3 V sg13_hv devices. It samples at 40 MS/s onto
Cs = 1 pF per side and drives the next stage's 1 pF per side through a two-stage Miller
flip-around OTA. No trim is applied, so every figure is untrimmed.

The sampled thermal noise is held below kT/C by feedback noise reduction ("Sampling
Circuits That Break the kT/C Thermal Noise Limit", Section III). During track the
summing node X is held by a resistively loaded NMOS preamp whose output returns through
R_FB. The sampling bandwidth is then set by G_M,eff = G_M*R_L/(R_L+R_FB), while the
noise comes from G_M, so the noise bandwidth and the dominant noise source are set
apart.

| Figure | Value | Run and netlist |
|---|---|---|
| Sampled track-phase noise, noise-reducing loop on | 0.50 of 2kT/Cs at tt, 0.52 worst | CI run, extracted core |
| The same with the loop off (NR_EN = 0, plain auto-zero sampling) | 1.16 of 2kT/Cs at tt | CI run, extracted core |
| Input-referred noise at 85 C, track plus hold, rms differential | 188.6 uV worst (ff_cold) | CI run, schematic |
| SFDR, 2 Vppd at 9.375 MHz | 69.8 dB at tt, 63.5 dB worst (ss_cold) | CI run, extracted core |
| Full-scale step settled to 0.1%, from CLK's falling edge at the pin | 8.82 ns at tt, 10.77 ns worst (ss_cold): the 10 ns row is not met (Timing at the pins) | CI run, schematic |
| Power at 40 MS/s | 8.63 mW at tt | CI run, schematic |
| Power in power-down, CLK stopped low | 69.3 uW at tt; with CLK running at least 2.08 mW, as PD does not gate the clock generator | `make pd-power`, schematic |
| Drawn sampling core | 136 x 258 um, DRC and LVS clean | CI run, `layout/saplow_core.py` |

ngspice has no periodic noise analysis, and its devices are silent in a transient. Every
noise figure in this datasheet is therefore an estimate from .noise on the track or hold
configuration.

"CI run" below means `signoff run` of both sign-off configurations on a clean clone at
commit d8d1246, 2026-12-22. The schematic configuration (`saplow`) simulates every block
as hand-written transistors with estimated wire loads. The extracted configuration
(`saplow_core`) puts Magic's C-only extraction of the drawn core into the analog top,
with the other blocks as schematics. Corners are tt (3.3 V, 27 C), ss_hot (3.0 V,
85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with DVDD at 1.2, 1.08, 1.08
and 1.32 V.

![Whole circuit at typical](img/sim_tt.png)

Inputs, phases and held outputs of the whole circuit at tt (`make sim`: the track_hold
bench on the schematic, run on CI's clean clone).

## Pins

### Analog top, saplow_th

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply, also the phase drivers and the CLK level shifter |
| VSS | supply | 0 V | ground and substrate |
| DVDD | supply | 1.08 to 1.32 V | supply of the control inputs' domain |
| INP, INN | in | VCM +- 0.5 V | differential input, 2 Vppd full scale |
| OUTP, OUTN | out | VCM +- 0.5 V | held output, 1 pF load per side |
| VCM | in | 1.65 V | common mode of the input and the output, from 1 kOhm |
| IBIAS | in | 20 uA | reference current into the pin |
| CLK | in | DVDD | 40 MHz; high = track, the sample is taken when CLK falls |
| TRK | in | DVDD | 0 skips the next track phase, so the output holds on; latched while CLK is low |
| NR_EN | in | DVDD | 0 keeps S_BY closed through track (conventional auto-zero sampling); latched while PH2 is high |
| PD | in | DVDD | 1 turns every bias current off; the clock generator keeps running |

### Control logic, saplow_ctrl

| Pin | Direction | Function |
|---|---|---|
| clk | in | CLK of the analog top, 40 MHz, high = track |
| rst_n | in | asynchronous reset, active low; reset gives the power-down state |
| mode[1:0] | in | operating mode (next section) |
| hold_exp[2:0] | in | single-shot hold of 2^hold_exp periods |
| trk | out | to TRK of saplow_th |
| nr_en | out | to NR_EN of saplow_th |
| pd | out | to PD of saplow_th |
| sample_valid | out | high on the falling edge of a sample that the back end may use |

Every output of saplow_ctrl comes from a register on CLK's falling edge, the sampling
edge. The clock generator takes TRK and NR_EN in the low phase that follows, so a
setting acts from the next track phase on. saplow_ctrl is built from the kit's 1.2 V
standard cells, so its outputs are at the DVDD level.

## Operation

CLK high is track. The input charges the bottom plate P of Cs through S_IN while the
preamp holds the top plate X at its self-biased point. For the first 2.5 to 4 ns of
track (ph1r) S_BY shorts R_FB, so the loop is a fast auto-zero that clears the kick of
the previous hold. Then the noise-reducing loop settles for at least four of its time
constants. CLK's falling edge reaches ph1e 0.6 to 1.5 ns later over the corners; ph1e
opens S_FB first and ph1 opens S_IN 0.34 to 0.59 ns after it, so the sample is taken on
X (bottom-plate sampling). During the hold (CLK low, about 12 ns) S_FL flips P onto the
output of the same sign and the OTA returns X to its virtual ground, for a gain of 1.
The held value is the input of 0.3 to 0.7 ns before CLK's fall (the aperture, sfdr
bench, CI run, extracted core), because the track loop leaves a residual on X in
quadrature with the input. The next stage reads the held output at CLK's rise; it stays
within 1 mV for 1.1 to 2.1 ns after that edge, until the hold ends and S_OR shorts the
outputs for the next track phase (Timing at the pins).

The preamp is not needed in hold, so its 1 mA tail is switched off there. The tail has
a bias unit and lines of its own in the bias bank (VBT, VBTC), so the OTA's bias lines
see none of its switching. About 1.1 to 1.9 ns after the sampling edge PTG isolates the
tail's gates from their lines and PTS then cuts its source. After the held output has
been read, PTS turns the source on again and PTG then returns the gates to their
lines, 2.6 to 3.9 ns before ph1r ends. In a single-shot hold the tail stays on, so a long
hold sees no change on X. The timing and the currents are in the clkgen and power
benches (rows tail_on_after_read, tail_ota_hold, tail_preamp_ph1r).

| mode | Name | trk | nr_en | pd | sample_valid |
|---|---|---|---|---|---|
| 01 | noise-reduced run (the product mode) | 1 | 1 | 0 | 1 on every sampling edge once settled |
| 10 | conventional sampling (S_BY closed through track) | 1 | 0 | 0 | 1 on every sampling edge once settled |
| 11 | single-shot hold | 1 for one sample, then 0 for 2^hold_exp periods | 1 | 0 | 1 on the sampling edge of the held sample, 0 on the hold edges |
| 00 | power-down (a bus tied low is safe) | 1 | 0 | 1 | 0 |

In single-shot hold one input sample is held while the ADC converts it many times. A
frame is one track phase and 2^hold_exp periods without track (1 to 128 periods). The
sample taken at edge s stays on the output until CLK rises after edge s + 2^hold_exp,
and sample_valid marks it on edge s only.

sample_valid is low in power-down and for 40 periods (1 us) after pd falls, while the
bias lines recharge from the 20 uA reference. After every other change of mode or of
hold_exp it is low for 2 periods, since a setting launched on one falling edge acts in
the track phase before the next. A change during wake-up does not
shorten the wake count. A change ends a single-shot hold at the edge that captures it.

The clock generator is not gated by PD. With CLK running in power-down the phase lines
keep switching, which sets the power-down supply current (see Power).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| Ambient temperature | -40 | 27 | 85 | C |
| VCM, from 1 kOhm | | 1.65 | | V |
| IBIAS, into the pin | | 20 | | uA |
| CLK frequency | | 40 | | MHz |
| CLK edges (at the pin, from 100 Ohm) | | 0.1 | | ns |
| Source impedance, per side | | 50 | | Ohm |
| Load, per output | | 1 | | pF |
| Input full scale, differential | | 2 | | Vppd |

The whole-circuit benches put these conditions around saplow_th
(`benches/th_fixture.spice`), with each block's supply from its own source so that its
current can be read. The block benches load each block with its next stage.

### Device ratings

Every device is a thick-oxide sg13_hv MOS, and every node lies between VSS and VDD in
DC: there is no bootstrap, charge pump or negative rail. In DC the largest |VGS|, |VDS|
and |VDB| are therefore VDD itself, 3.6 V at the top of the supply range, on the switch
gates, the clock drivers and the logic. In a transient, capacitive coupling takes some
nodes of the clock generator beyond the rails: at ff_cold (3.6 V, -40 C), OND in the
tail section, on the gates of XGG and XGS, reaches 0.47 V above VDD and 0.33 V below
VSS, and REQLB, on a gate of REQ's NOR, 0.50 V below VSS (the clkgen bench with every
node saved, schematic). A gate-source voltage there briefly exceeds VDD, by up to about
0.5 V; no requirement bounds it. The kit's process specification (SG13G2 Process
Specification, Rev. 1.2, sections 2.4 and 2.5) gives:

| Rating | HV NMOS | HV PMOS | Design at 3.6 V |
|---|---|---|---|
| Drain-source breakdown, 10 x 0.45 um (NMOS), 10 x 0.4 um (PMOS) | >= 5.3 V | >= 5.3 V | 3.6 V |
| Well junction breakdown | 12 V | 12 V | 3.6 V |
| Gate-source voltage, maximum at 27 C | 3.3 V for L >= 0.6 um | 3.3 V for L >= 0.5 um | 3.6 V in DC, L from 0.45 um (NMOS) and 0.40 um (PMOS); up to about 0.5 V more in transients on some clock-generator gates |

The breakdown ratings leave room. The gate-source rating does not: the specification's
supply range takes every switch and logic gate 0.3 V above the stated maximum, on
devices shorter than the lengths it is stated for. The document gives no lifetime or
temperature derating, so we can't say how much gate-oxide life this costs. The model
cards' SOA values (VDS_MAX 3.0 V, VDB_MAX 1.6 V, with SWSOA = 0 and a comment giving
3.3 V as the maximum drain-source voltage) disagree with the process specification and
are not used.

## Electrical characteristics

The table holds every row of the sign-off configurations: the specification's rows and
the project's own. Min, typ and max are taken over the corners (and over the 10 fixed
mismatch seeds where a row has samples). Typ is the tt figure, or the mean of the tt
samples. Source says which netlist the figure comes from: schematic, extracted core, the
real-number model, or the control logic's RTL and gate-level netlist. A stretch row is
printed and gates nothing.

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

Every row is met in this run but the settling row, on the schematic: both
configurations end SIGNOFF OPEN, with settling and the SFDR stretch row sfdr_70 on the
open list (signoff/pending). The stretch SFDR of 70 dB is met at ff_cold (70.01 dB) and
missed at tt (69.83 dB), ss_hot (67.01 dB) and ss_cold (63.46 dB).

### Timing at the pins

Every time here is from CLK's edge at the pin (50% of DVDD), with CLK from 100 Ohm and
0.1 ns edges (the whole-circuit benches on the schematic, CI run; the aperture with the
extracted core).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Run |
|---|---|---|---|---|---|---|
| Aperture: the input instant held, from CLK's fall | -0.70 ns | -0.49 ns | -0.30 ns | -0.74 ns | | sfdr (t_aperture_clk_ns) |
| CLK's fall to the sampling edge (ph1e's fall) | 0.91 ns | 1.45 ns | 1.39 ns | 0.61 ns | | settle (t_clk_edge_ns) |
| CLK's fall to the hold's start (ph2's rise) | 1.98 ns | 2.84 ns | 2.56 ns | 1.45 ns | | settle (t_clk_ph2_ns) |
| Full-scale step settled to 0.1%, from CLK's fall | 8.82 ns | 10.54 ns | 10.77 ns | 8.00 ns | at most 10 ns | settle (row settling) |
| Error left at CLK's rise, where the next stage reads | 0.028 mV | 0.114 mV | 0.154 mV | 0.033 mV | at most 0.2 mV | settle (row read_settled) |
| Held output within 1 mV after CLK's rise | 1.49 ns | 2.10 ns | 1.78 ns | 1.07 ns | at least 1 ns | track_hold (row hold_valid) |

The specification asks that a full-scale step settle to 0.1% within 10 ns of CLK's
falling edge at the pin. The schematic does so at tt and ff_cold and misses it by 0.54
and 0.77 ns at ss_hot and ss_cold. At the crossings run by `make crossings` it takes
up to 12.48 ns (ss, 85 C, 3.0 V, low rppd and cap_cmim). The read at CLK's rise is
still within 0.2 mV of the final value at the four corners. Both stay on the open list
(signoff/pending), with the attempts behind them in the design notes.

### The technique at work

| Corner | Schematic, NR_EN = 1 | Schematic, NR_EN = 0 | Extracted, NR_EN = 1 | Extracted, NR_EN = 0 |
|---|---|---|---|---|
| tt | 0.520 | 1.292 | 0.504 | 1.164 |
| ss_hot | 0.512 | 1.156 | 0.496 | 1.052 |
| ss_cold | 0.496 | 1.224 | 0.474 | 1.085 |
| ff_cold | 0.539 | 1.444 | 0.522 | 1.287 |

Sampled track-phase noise over 2kT/Cs, with the noise-reducing loop (NR_EN = 1) and with
S_BY closed through track (NR_EN = 0), from the track_noise bench of the CI run. With the
loop on, the noise is 0.37 to 0.47 of the conventional figure.

![Noise ratio with NR_EN on and off](img/noise_nr_on_off.png)

Noise ratio at each corner with NR_EN = 1 and 0, schematic and extracted core
(`make datasheet-plots` from the CI run's track_noise bench).

![Held output spectrum](img/sfdr_spectrum.png)

Held output spectrum of the 64-point SFDR record at tt and ss_cold, whole circuit with
the extracted core (`make datasheet-plots` from the CI run's sfdr bench). The worst spur
is the third harmonic at every corner.

![SFDR against input frequency](img/sfdr_sweep.png)

SFDR against the input frequency, 2 Vppd, extracted core in the whole circuit
(`make sfdr-sweep`, `doc/records/sfdr_sweep.txt`, commit 8eace53's circuit and bench,
which read the held output 0.1 ns before ph2's fall rather than at CLK's rise):

| Input | 1.875 MHz | 4.375 MHz | 9.375 MHz | 14.375 MHz | 19.375 MHz |
|---|---|---|---|---|---|
| SFDR, tt | 79.0 dB | 77.1 dB | 69.4 dB | 63.1 dB | 57.7 dB |
| SFDR, ss_cold | 75.7 dB | 70.5 dB | 63.4 dB | 58.0 dB | 53.4 dB |
| X at the sampling edge, a side, tt | 5.4 mV | 12.5 mV | 26.9 mV | 41.4 mV | 56.2 mV |

The third harmonic is the worst spur at every point. The track loop's residual on X
grows in proportion to the input frequency, and above ~5 MHz the SFDR falls by about
12 dB for each doubling of the frequency (9.375 to 19.375 MHz: 11.7 dB at tt, 10.0 dB at
ss_cold); the specification binds the SFDR at 9.375 MHz only. The design's SFDR notes
hold the mechanism and the noise ratio's trade against it.

![Model SNDR spectrum](img/model_sndr_spectrum.png)

4096-point coherent record of the real-number model at 9.375 MHz, 2 Vppd, tt: SNDR
72.32 dB, noise floor -105.4 dBFS a bin (`make datasheet-plots` from the model bench of
the CI run). The model is linear, so its spectrum shows noise alone, and its SFDR
(95.7 dB) is not compared with the transistors'.

| Corner | Noise ratio, transistors (schematic) | Noise ratio, model | Difference | SNDR at 9.375 MHz (model) | SNDR at 19.99 MHz (model) |
|---|---|---|---|---|---|
| tt | 0.5195 | 0.5345 | 2.89% | 72.32 dB | 72.29 dB |
| ss_hot | 0.5116 | 0.5243 | 2.49% | 71.66 dB | 71.63 dB |
| ss_cold | 0.4964 | 0.5139 | 3.54% | 73.49 dB | 73.47 dB |
| ff_cold | 0.5392 | 0.5561 | 3.14% | 73.21 dB | 73.17 dB |

Model bench of the CI run: the model's parameters each come from a block run at the
corner, and the transistor figure is track_noise's method run by the same bench (an
estimate from .noise). The model's SNDR is its sampled and hold noise against a 2 Vppd
sine.

### Noise

| Figure (estimate from .noise) | tt | Worst | Run |
|---|---|---|---|
| Sampled track-phase noise, rms differential, 27 C | 65.0 uV | 67.2 uV (ss_hot, 85 C) | CI run, track_noise, schematic |
| Track-phase noise at 85 C | 71.7 uV | 77.5 uV (ff_cold) | CI run, total_noise, schematic |
| Hold-phase noise at 85 C, into 1 pF | 168.8 uV | 172.0 uV (ff_cold) | CI run, total_noise, schematic |
| Total input-referred noise at 85 C | 183.4 uV | 188.6 uV (ff_cold) | CI run, total_noise, schematic |

The hold phase dominates, at 85% of the noise power at tt: the OTA's first stage 28%,
its second stage 39%, S_FL 11%. Of the track-phase noise at tt the preamp's pair is 45%
and R_FB 36%. In track the noise loop's time constant is 1.35 ns at tt and 1.58 ns at
ss_hot (preamp_loop, CI run, schematic).

### Output offset

The held output for a zero input, on the schematic with 10 fixed mismatch seeds at each
corner (`make mismatch-offset`, doc/records/mismatch_offset.txt, commit 831b677's
circuit, the same as d8d1246's). No row bounds it.

| Corner | Seeds that ran | Mean | Sigma |
|---|---|---|---|
| tt | 10 | -4.48 mV | 7.69 mV |
| ss_hot | 10 | -3.48 mV | 5.96 mV |
| ss_cold | 10 | -3.36 mV | 6.03 mV |
| ff_cold | 8 | -5.98 mV | 10.54 mV |

Most of the offset is the preamp's own, which the track loop leaves on X and the hold
passes to the output. The schematic's pair is one ng=16 device a side, which carries the
kit's per-instance length mismatch whole; the drawn pair's 16 fingers a side average it,
and with the extracted core the sigma was 1.5 to 2.2 mV (`make extracted-offset`,
commit c215e05's circuit). At ff_cold two seeds found no operating point for the whole
circuit and are listed in the record as failed runs.

## Power

| Block | Supply | Running at 40 MS/s | Power-down, CLK held high | Power-down, CLK held low |
|---|---|---|---|---|
| Sampling core (preamp, switches) | VDD | 1816 uW | 0.0 uW | 0.1 uW |
| Hold OTA and CMFB | VDD | 4586 uW | 0.0 uW | -0.6 uW |
| Bias bank, with the 20 uA reference | VDD | 229 uW | 69.8 uW | 69.8 uW |
| Clock generator | VDD | 1999 uW | 55.7 uW | 0.1 uW |
| CLK and control inputs | DVDD | 3.7 uW | 0.0 uW | 0.0 uW |
| Total | | 8633 uW | 125.5 uW | 69.3 uW |

All at tt, on the schematic. Running is the power bench of the CI run, with period
means over 8 periods. Power-down is the pd_power bench with PD, TRK and NR_EN high and
the input at VCM (`make pd-power`, doc/records/pd_power.txt); saplow_ctrl drives NR_EN
low in power-down, a case that was not run. With CLK held high its figures are an
operating point, and with CLK held low the mean of 4 periods after 0.2 us of a
transient in which CLK falls once.

| Corner | Power-down, CLK held high | Power-down, CLK held low |
|---|---|---|
| tt (3.3 V, 27 C) | 125.5 uW | 69.3 uW |
| ss_hot (3.0 V, 85 C) | 103.5 uW | 61.6 uW |
| ss_cold (3.0 V, -40 C) | 105.4 uW | 62.8 uW |
| ff_cold (3.6 V, -40 C) | 153.0 uW | 78.3 uW |

PD does not gate the clock generator, so with CLK running in power-down it draws what
it draws while running, and the bias bank still sinks the 20 uA reference: the
power-down power with CLK running is at least those two, 2.08 mW at tt (pd_power's
CLK-running case: clock generator 2013 uW, bias bank 69.8 uW; 1.66, 1.62 and 2.61 mW at
ss_hot, ss_cold and ff_cold). That case enters power-down from a settled operating
point; after a supply ramp in power-down with CLK running, the OTA still draws current
for several microseconds, so the power is higher there for that time. Stopping CLK
therefore saves most of the power-down current, and CLK should be stopped low. With
CLK high the clock generator draws 14 to 21 uA over the corners, close to what its two
400 kOhm pulls to the hold state take with VDD across them, and with CLK low it draws
under 0.02 uA. In the cases run, entered from a settled operating point, the core and
the OTA stay within 2.2 uW of zero (the largest, 2.2 uW, is the OTA at ss_hot with CLK
running). Their small negative figures are charge that floating nodes (the outputs, the
OTA's inner nodes) still return to the supplies at the end of the window.

## Planted faults

Each planted fault is a slip that a designer could make, applied as a patch to a copy of
the project. Sign-off must fail on the row it names.

| Fault | Configuration | Slip | Caught by | Figure under the fault |
|---|---|---|---|---|
| miller_quarter | saplow | the P side's Miller capacitor drawn at a quarter of its area (~0.42 pF instead of 1.7 pF) | hold_pm | 28.63 deg at ff_cold (limit 55), CI run |
| rfb_short | saplow | R_FB's segments drawn 0.52 um long instead of 5.2 um (a slipped decimal point), so R_FB is ~0.4 of R_L and the loop is nearly plain auto-zero | noise_ratio | 1.076 at ff_cold (limit 0.7), CI run |
| rfb_short_model | saplow | the same patch | model_noise_ratio | 1.101 at ff_cold (limit 0.7), CI run, model |
| cs_plates_swapped | saplow_core | one of the four P-side Cs units drawn with its plates swapped (top plate on P, bottom plate on X) | lvs | LVS mismatch, CI run |
| ctrl_valid_early | saplow | the wake count not reloaded on the edge where pd falls, so sample_valid rises one period early after power-down | logic_bench | 32 failures (limit 0), CI run, RTL and gates |
| start_hold_state | saplow | the whole-circuit fixture holds the TRK latch at 0, X at 0.16 V and the outputs at 0 V while the operating point is found: the run starts in the hold state with CLK high | start_power | start_track 0 at tt (limit 1), CI run |

## Changes from the 0.18 um original

The prototype of "Sampling Circuits That Break the kT/C Thermal Noise Limit"
(Section III-D) was built in a 0.18 um CMOS process at 40 MS/s, with Cs = 2.4 pF,
1.5 pF more on the summing node, R_L = 330 Ohm, R_FB = 1 kOhm and a preamp gain of
16 dB. It predicted half of the kT/Cs limit and measured a 48% lower noise power than
its conventional mode. Saplow keeps the technique and the rate, and changes the
following.

**Capacitor.** Cs is 1 pF per side, as the specification sets it, in the kit's MIM
capacitor (cap_cmim, about 1.5 fF/um2). Each side is four 250 fF units drawn one by one,
so that each unit mismatches on its own, in a common-centroid array with a ring of
dummies. The bottom plate, whose parasitic to the substrate is the larger one, is on P.
P is driven by the source in track and by the OTA's output in hold, so its parasitic
costs little there. The top plate is on X, where every femtofarad lowers the hold
loop's feedback factor and adds to C_X. In track X still carries about 0.58 pF besides Cs on
the schematic (the pair's Cgs and Cgd, the OTA's input, the switches' junctions and
wire; the model bench's block runs, CI run). In hold the preamp's tail is off, which
takes most of the pair's Cgs away, and the hold loop's feedback factor is 0.68 to 0.73
(hold_loop, CI run, schematic).

**Resistor ratio.** R_FB/R_L is 2.85 (R_L 1.99 kOhm, R_FB 5.67 kOhm, both rppd of the
same width and orientation, so that the ratio tracks). The original ran at 3.0 with a
gain of 16 dB, and the plan aimed at 4 to 5 with a gain of about 10 for less noise.
With 3.3 V devices the pair's Cgd is multiplied by 1 + A onto X, and the OTA's input
loads X too. Both slow the noise loop, whose time constant is about C_X/G_M,eff, and at
R_FB/R_L = 4 it was 1.6 ns at tt and 1.83 ns at ss_hot (preamp_loop on an earlier schematic). Four time constants then no
longer fit between the end of ph1r and the sampling edge. At 2.85 the time constant is
1.35 ns at tt and 1.58 ns at ss_hot (preamp_loop), and 6.57 ns remain between the end of
ph1r and the sampling edge at ss_hot (row clk_ph1r_end, at least 6.4 ns), both from the
CI run on the schematic. The cost is noise. The
amplifier's term in the reference's equation (13), gamma*R_L/(R_L+R_FB), is gamma/3.85
here against gamma/5 at a ratio of 4, about 30% more. Neutralising capacitors on X were
tried instead, and they cut the time constant by 12 to 18% but raised the noise by 4 to
6% and added to X's parasitic in hold. The built design reaches 0.47 to 0.54 of 2kT/Cs
(CI run, schematic and extracted core) against the plan's 0.45.

**Supply.** Saplow runs from 3.0 to 3.6 V on the kit's sg13_hv devices. A 2 Vppd input
around 1.65 V needs switches with overdrive at both ends of VCM +- 0.5 V, and S_IN (a
transmission gate with its PMOS four times the NMOS) holds 20.8 to 23.5 Ohm over that
range at tt (`make ron-sweep`, doc/records/ron_sweep.txt, schematic). The preamp needs room for the drop on R_L, the pair and a cascoded tail,
which puts X at 1.91 to 2.73 V over the corners (model bench, CI run, schematic), and the hold OTA must take X's common
mode at its input while its class-AB output swings 0.5 V per side. At 1.2 V the kit's
core devices would leave no room for that stack. The cost is speed and power. The
thick-oxide devices have minimum lengths of 0.45 um (NMOS) and 0.40 um (PMOS) and more
capacitance for their gm, which loads X and sets the ratio above. The phase lines swing
3.3 V, so the clock generator takes 2.00 mW of the 8.63 mW at tt (power bench, CI run,
schematic), against a plan of 1.0 mW. CLK and the control inputs come at DVDD (1.2 V) and are level-shifted once.

**Swing.** The full scale is 2 Vppd, each input at VCM +- 0.5 V. The SFDR rows use a
2 Vppd sine, and the settling row an input step from -FS to +FS (2 V differential).
S_OR resets the outputs before every hold, so the held output steps from 0 to +1 V
(+FS) in that run. The function rows use 8 DC levels from -0.9 to +0.9 V
differential. The reference document
gives neither its supply nor its full scale. With 2 Vppd, the total input-referred
noise of 188.6 uV (worst, 85 C) is 71.5 dB below a full-scale sine (derived from the
total_noise row, not simulated as a spectrum).

## The drawn core

![saplow_core, drawn](img/saplow_core_layout.png)

The drawn sampling core (`layout/saplow_core.py`, `make layout`): 136 x 253 um, zero DRC
errors in the kit's deck and an LVS match (52 devices, 18 ports) in the CI run. Only the
core is drawn. The OTA, the bias bank and the clock generator are simulated as
schematics with estimated wire loads.
