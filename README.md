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

## Block diagram

    INP/INN --50R(source)-- S_IN(ph1) --P==Cs==X-----+--- preamp (NMOS pair, R_L, R_FB) ---+
                                       |             |      Y --R_FB-- W --S_FB(ph1e)-- X   |
                    OUT --S_FL(ph2)----+             |      S_BY(ph1r) across R_FB          |
                                                     +--- hold OTA (2-stage Miller, DDA CMFB) --> OUTP/OUTN (1 pF each)
    CLK, TRK, NR_EN (DVDD) --> clock generator (level shifter, latches, non-overlap) --> ph1, ph1e, ph1r, ph2
    IBIAS (20 uA in), PD --> cascode bias bank --> VBN, VBNC (preamp tail, OTA), VBP, VBPC (OTA)

| Block | File | Subcircuit |
|---|---|---|
| Transmission-gate switch | `ip/tg.spice` | `saplow_tg` |
| GM preamp with R_L, R_FB, cascoded tail | `ip/preamp.spice` | `saplow_preamp` |
| Sampling core: S_IN, S_FL, S_FB, S_BY, S_YS, S_OR, Cs, preamp | `ip/core.spice` | `saplow_core` |
| Hold OTA, two-stage Miller, class-AB output, DDA CMFB, reset | `ip/ota.spice` | `saplow_ota` |
| Cascode bias bank, power-down | `ip/bias.spice` | `saplow_bias` |
| Non-overlapping clock generator | `ip/clkgen.spice` | `saplow_clkgen` |
| Analog top (with the core's estimated wire loads) | `ip/th.spice` | `saplow_th` |

Ports of `saplow_th`: `VDD VSS DVDD INP INN OUTP OUTN VCM IBIAS CLK TRK NR_EN PD`.
CLK high = track; the sample is taken when CLK falls (ph1e opens S_FB, then ph1 opens
S_IN: bottom-plate sampling). TRK = 0 holds from the next cycle on; NR_EN = 0 keeps S_BY
closed through track (plain auto-zero sampling, for comparison). TRK and NR_EN are
latched while CLK is low. VCM is 1.65 V through 1 kOhm; IBIAS takes 20 uA into the pin.

## Results

Figures from the sign-off run `signoff run signoff/saplow.toml` of CI on a clean clone
(2026-12-20), on the schematic: every block as hand-written transistors with the analog
top's estimated wire loads, no layout yet. Worst value over the corners tt (3.3 V,
27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), and
over 10 fixed mismatch seeds where a row has samples. Noise figures are estimates from
.noise (ngspice has no periodic noise analysis). The verdict is SIGNOFF OPEN: the
rows of the model and of the control logic, which are not built yet, stand on the open
list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampled track-phase noise power over 2kT/Cs at the same temperature (estimate from .noise; schematic and extracted) | at most 0.7 | 0.5396 |  | ff_cold | 0.4965 | 0.5396 | met on the schematic |
| Stretch: noise ratio | at most 0.55 | 0.5396 |  | ff_cold | 0.4965 | 0.5396 | met on the schematic (stretch) |
| Input-referred noise estimate at 85 C: track-phase sampled plus hold-phase, rms differential | at most 200 | 188.57 | uV | ff_cold temp=85 | 181.39 | 188.57 | met on the schematic |
| SFDR, 2 Vppd at 9.375 MHz, 40 MS/s, 64-point coherent record (extracted core) | at least 60 | 62.619 | dB | ss_cold | 62.619 | 68.078 | met on the schematic |
| Stretch: SFDR | at least 70 | 62.619 | dB | ss_cold | 62.619 | 68.078 | missed on the schematic (stretch) |
| Full-scale step settles to 0.1% after the hold edge | at most 10 | 8.4811 | ns | ss_cold | 6.6402 | 8.4811 | met on the schematic |
| Hold OTA open-loop DC gain, differential | at least 70 | 79.8 | dB | ss_hot | 79.8 | 86.9 | met on the schematic |
| Hold OTA DC gain under mismatch | at least 70 | 79.05 | dB | ss_hot sample 6 | 79.05 | 87.21 | met on the schematic |
| Phase margin of the track-phase preamp loop with R_FB | at least 55 | 90.85 | deg | ss_cold | 90.85 | 92.13 | met on the schematic |
| Preamp loop phase margin under mismatch | at least 55 | 90.76 | deg | ss_cold sample 5 | 90.76 | 92.44 | met on the schematic |
| Phase margin of the hold loop (OTA with flipped-around Cs, 1 pF load) | at least 55 | 63.52 | deg | ff_cold | 63.52 | 72.69 | met on the schematic |
| Hold loop phase margin under mismatch | at least 55 | 60.34 | deg | ff_cold sample 6 | 60.34 | 74.57 | met on the schematic |
| Phase margin of the OTA's common-mode feedback loop in hold | at least 45 | 68 | deg | ff_cold | 68 | 76.29 | met on the schematic |
| Whole circuit: largest error of a held output against the sampled input, typical | at most 2 | 0.2367 | mV | tt | 0.2367 | 0.2367 | met on the schematic |
| Whole circuit: largest error of a held output against the sampled input | at most 5 | 2.3469 | mV | ss_hot | 0.2367 | 2.3469 | met on the schematic |
| From the end of the supply ramp until bias currents and output common mode are within 5% of final | at most 5 | 1.075 | us | ss_cold | 0.675 | 1.075 | met on the schematic |
| Power from both supplies at 40 MS/s, typical | at most 10 | 9.6726 | mW | tt | 9.6726 | 9.6726 | met on the schematic |
| Real-number model's noise ratio against the transistors', same corner | at most 10 |  | % |  |  |  | not measured |
| Control logic: failed checks in its self-checking and reset benches | at most 0 |  |  |  |  |  | not measured |
| Control logic: worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Control logic: worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Control logic: violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Held value with TRK and NR_EN changing 50 ps from CLK's edges, whole circuit (same bar as function_tt) | at most 2 | 0.2151 | mV | tt | 0.2151 | 0.2151 | met on the schematic |
| ph1 pulses shorter than 10 ns with TRK and NR_EN changing near CLK's edges, whole circuit | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Clock generator: every phase and complement toggles each period at full swing (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Clock generator: ph1/ph2 non-overlap gap on the loaded lines | at least 0.3 | 0.5007 | ns | ff_cold | 0.5007 | 0.8807 | met on the schematic |
| Clock generator: ph1e falls before ph1 (S_FB opens first) | at least 0.3 | 0.3557 | ns | ff_cold | 0.3557 | 0.4565 | met on the schematic |
| Clock generator: ph1r (S_BY) width | at least 2.5, at most 4 | 2.5673 | ns | ff_cold | 2.5673 | 3.7685 | met on the schematic |
| Clock generator: from ph1r's end to the sampling edge (>= 4 time constants of the noise loop at ss_hot) | at least 6.4 | 7.5271 | ns | ss_hot | 7.5271 | 9.0486 | met on the schematic |
| Clock generator at ss, -40 C, VDD 3.6 V, DVDD 1.08 V: every phase at full swing | at least 1 | 1 |  | ss_cold dvdd=1.08 vdd=3.6 | 1 | 1 | met on the schematic |
| Clock generator at ss, -40 C, VDD 3.6 V, DVDD 1.08 V: non-overlap gap | at least 0.3 | 0.6446 | ns | ss_cold dvdd=1.08 vdd=3.6 | 0.6446 | 0.6446 | met on the schematic |
| Clock generator at ss, -40 C, VDD 3.6 V, DVDD 1.08 V: ph1e lead | at least 0.3 | 0.4993 | ns | ss_cold dvdd=1.08 vdd=3.6 | 0.4993 | 0.4993 | met on the schematic |
| Clock generator at ss, -40 C, VDD 3.6 V, DVDD 1.08 V: ph1r width | at least 2.5, at most 4 | 3.6347 | ns | ss_cold dvdd=1.08 vdd=3.6 | 3.6347 | 3.6347 | met on the schematic |
| Clock generator at ff, 85 C, VDD 3.0 V, DVDD 1.32 V: every phase at full swing | at least 1 | 1 |  | ff_cold dvdd=1.32 temp=85 vdd=3.0 | 1 | 1 | met on the schematic |
| Clock generator at ff, 85 C, VDD 3.0 V, DVDD 1.32 V: non-overlap gap | at least 0.3 | 0.693 | ns | ff_cold dvdd=1.32 temp=85 vdd=3.0 | 0.693 | 0.693 | met on the schematic |
| Clock generator at ff, 85 C, VDD 3.0 V, DVDD 1.32 V: ph1e lead | at least 0.3 | 0.3109 | ns | ff_cold dvdd=1.32 temp=85 vdd=3.0 | 0.3109 | 0.3109 | met on the schematic |
| Clock generator at ff, 85 C, VDD 3.0 V, DVDD 1.32 V: ph1r width | at least 2.5, at most 4 | 2.6234 | ns | ff_cold dvdd=1.32 temp=85 vdd=3.0 | 2.6234 | 2.6234 | met on the schematic |
| Clock generator: runt phases with TRK and NR_EN changing 10 and 50 ps from CLK's edges (review finding L4) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The technique at work (track_noise, typical, schematic): sampled noise 0.520 of 2kT/Cs
with the noise-reducing loop, 1.292 with NR_EN = 0 (S_BY closed through track: plain
auto-zero sampling). Power at typical by block (power bench): core 3.25 mW, OTA and CMFB
4.61 mW, bias 0.15 mW, clock generator 1.67 mW, 9.67 mW in all. Aperture delay 1.6 ns at
tt (sfdr bench): the track loop's residual on X lags the input.

![Whole circuit at typical](doc/img/sim_tt.png)

The plot is `make sim`'s: the track_hold bench at tt on the schematic (taken from the
same CI run's raw file).

## Use

Two commands, from the checkout:

    make sim     # the whole circuit at typical: doc/img/sim_tt.png (inputs, phases, held outputs)
    make test    # the measurement tests (pytest), then `signoff run signoff/saplow.toml`

The project needs the sign-off command `signoff` (installed on the chip machine, with
ngspice and the IHP SG13G2 kit under $PDK_ROOT). `signoff run` ends with one verdict
line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the open list, `signoff/pending`, which CI prints: a row not met yet, with its
measured figure and reason, and under keys with no colon the parts of the
specification not built yet.

More make targets (longer runs, recorded in `doc/records/`): `make ron-sweep` (S_IN's
on-resistance over VCM +- 0.5 V at the four corners), `make crossings` (the clock
generator at the supply pairs that no corner holds).

## Layout of the repository

- `ip/`: the blocks, hand-written SPICE, one block a file, sizes explained beside the devices.
- `benches/`: plain ngspice decks, one for each figure, with their post scripts;
  `th_fixture.spice` is the application around the whole circuit, `core_static.spice`
  the static-phase fixture of the noise benches.
- `meas/`: the measurement package (ngspice raw files, noise integration, coherent FFT
  and SFDR, settling, phase margin with Tian's probe, edge times); `tests/` tests it.
- `signoff/`: the sign-off configuration (`saplow.toml`), the locked limits it includes,
  and the open list (`pending`).
- `doc/`: design notes (each failure met, with cause and fix), the review table, records.
