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
| GM preamp | `saplow_preamp` | `ip/preamp.spice` | VDD, VSS: supply; XP, XN: pair gates (the summing nodes X); YP, YN: pair drains; WP, WN: far ends of R_FB; VBN, VBNC: tail bias and cascode bias; TAIL, TAILM: tail nodes, brought out for the benches |
| Sampling core | `saplow_core` | `ip/core.spice` | VDD, VSS: supply; INP, INN: input from the source; OUTP, OUTN: OTA outputs (S_FL, S_OR); XP, XN: summing nodes, to the OTA's inputs; VBN, VBNC: preamp tail bias; PH1/PH1B: track (S_IN); PH1E/PH1EB: S_FB, the sampling edge; PH1R/PH1RB: S_BY; PH2/PH2B: hold (S_FL, S_YS; S_OR on PH2B) |
| Hold OTA | `saplow_ota` | `ip/ota.spice` | VDD, VSS: supply; INP, INN: inputs at X's common mode (1.9-2.75 V); OUTP, OUTN: outputs, OUTP-OUTN = +A*(INP-INN); VCM: output common-mode reference (gate load only); RST, RSTB: first-stage reset, high outside ph2, and its complement; VBN, VBP, VBPC: bias lines |
| Hold OTA body | `saplow_ota_amp` | `ip/ota.spice` | as `saplow_ota`, plus SENP, SENN: the CMFB's sense gates (tied to OUTP, OUTN in `saplow_ota`) |
| Bias bank | `saplow_bias` | `ip/bias.spice` | VDD, VSS: supply; IBIAS: 20 uA into the pin; PD: power down, DVDD level, high = every current off; VBN, VBNC: NMOS unit bias and cascode bias (4u/1u under 4u/0.5u, 25 uA); VBP, VBPC: PMOS unit bias and cascode bias (16u/1u under 16u/0.5u, 25 uA) |
| Clock generator | `saplow_clkgen` | `ip/clkgen.spice` | VDD, VSS: 3.0-3.6 V, phases and logic; DVDD: 1.08-1.32 V, input domain; CLK: high = track, 40 MHz; TRK: 0 stops tracking from the next CLK rise; NR_EN: 0 keeps PH1R high through track; PH1/PH1B: track, ~12 ns; PH1E/PH1EB: ph1 falling 0.3-0.5 ns earlier; PH1R/PH1RB: the first 2.5-4 ns of ph1, or all of it at NR_EN = 0; PH2/PH2B: hold, ~12 ns |
| Analog top, one supply a block | `saplow_th_rails` | `ip/th.spice` | VDDCORE, VDDOTA, VDDBIAS, VDDCLK: each block's supply; the rest as `saplow_th` |
| Analog top | `saplow_th` | `ip/th.spice` | as in the table of `saplow_th`'s ports below |

## Block diagram

    INP/INN --50R(source)-- S_IN(ph1) --P==Cs==X-----+--- preamp (NMOS pair, R_L, R_FB) ---+
                                       |             |      Y --R_FB-- W --S_FB(ph1e)-- X   |
                    OUT --S_FL(ph2)----+             |      S_BY(ph1r) across R_FB          |
                                                     +--- hold OTA (2-stage Miller, DDA CMFB) --> OUTP/OUTN (1 pF each)
    CLK, TRK, NR_EN (DVDD) --> clock generator (level shifter, latches, non-overlap) --> ph1, ph1e, ph1r, ph2
    IBIAS (20 uA in), PD --> cascode bias bank --> VBN, VBNC (preamp tail, OTA), VBP, VBPC (OTA)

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
| NR_EN | in | DVDD | 0 keeps S_BY closed through track (plain auto-zero sampling); latched while CLK is low |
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
<!-- end rows -->

The technique at work (track_noise, tt): sampled noise 0.503 of 2kT/Cs with the
noise-reducing loop and 1.164 with NR_EN = 0 (S_BY closed through track: plain auto-zero
sampling) on the extracted core; 0.520 and 1.292 on the schematic. Power at tt by block
(power bench, schematic): core 3.25 mW, OTA and CMFB 4.61 mW, bias 0.15 mW, clock
generator 1.67 mW, 9.68 mW in all. In a scratch run on the schematic at ss_cold, the
SFDR's third harmonic came from the input at the pins (S_IN's junctions load the 50 Ohm
source), S_IN's drop and the hold in about equal parts (design notes, "Corners,
crossings, the drawn core and CI's cost", entry 5).

![Whole circuit at typical](doc/img/sim_tt.png)

The plot is `make sim`'s: the track_hold bench at tt on the schematic, run on the clean
clone of CI's final run.

## The drawn core

![saplow_core, drawn](doc/img/saplow_core_layout.png)

`layout/saplow_core.py` (one klayout.db script, run by `$PYTHON_EXE`) places the kit's
PCells and draws every wire of `saplow_core`: 136 x 253 um, 34 439 um2, zero DRC errors
in the kit's deck and an LVS match (52 devices, 18 ports) in CI's sign-off run. From the
bottom: the phase bus and the pins, the switch band (S_IN, S_FL, S_OR), the Cs array
(eight 250 fF units in common centroid, a ring of 16 dummies), the small switches
(S_FB, S_BY, S_YS), the pair as a cross-coupled quad over its cascoded tail, and R_L
and R_FB as one row of interleaved rppd segments with dummies. X runs on TopMetal1,
mirrored between the sides and away from the phase lines.

Magic's C-only extraction (`signoff extract`, `make layout`) puts 75.8 fF on XP and
75.9 fF on XN (0.16 fF apart), 169 fF on each P (77 fF of it to the input inside S_IN)
and 1238 fF of wiring in all. Signoff simulates that netlist with each device's
parallel fingers merged into one multi-finger device (`layout/merge_fingers.py`), but
for the pair's, whose multi-finger model differs from its fingers in parallel (the
design notes, "Corners, crossings, the drawn core and CI's cost", entry 3). At ss_cold, the SFDR row's worst corner,
merging moved the SFDR by 0.03 dB (scratch runs of the sfdr bench on the extracted core
at reltol 3e-4: 63.921 dB with every finger, 63.952 dB merged) and cut the run from 26.8
to about 16 CPU-minutes. Magic renumbers the devices, so on the extracted core
track_noise can't group its sources by block: their shares print as share_other.

## Margins on the extracted core

`make extracted-margins` runs the benches whose rows are judged on the schematic with
the extracted core in its place (`doc/records/extracted_margins.txt`, this step's run;
the schematic's column is CI's sign-off run):

| Figure | Schematic (worst) | Extracted core (worst) | Limit |
|---|---|---|---|
| Power at tt | 9.68 mW | 9.71 mW | 10 mW |
| Total noise at 85 C (estimate from .noise) | 188.6 uV (ff_cold) | 190.5 uV (ff_cold) | 200 uV |
| Settling | 8.47 ns (ss_cold) | 8.47 ns (ss_cold) | 10 ns |
| Hold loop phase margin | 63.5 deg (ff_cold), beta 0.607 | 64.0 deg (ff_cold), beta 0.591 | 55 deg |
| Preamp loop phase margin | 90.9 deg (ss_cold) | 90.3 deg (ss_cold) | 55 deg |
| X's track common mode | 1.915-2.737 V | 1.915-2.737 V | OTA input range, below |

X = VDD - I*R_L follows VDD, and under mismatch it spans 1.908 V (ss_hot) to 2.795 V
(ff_cold) over the fixed seeds. The hold OTA takes it: its gain is at least 79 dB with its
inputs 0.15 V beyond either end under mismatch (rows ota_gain_cm_low and
ota_gain_cm_high), so R_L stays as it is.

## Output offset under mismatch

The held output for a zero input (`make mismatch-offset`: the offset bench, four
periods of the whole circuit, on the schematic with the 10 fixed mismatch seeds at each
corner; `doc/records/mismatch_offset.txt`, this step's run). No row bounds it; the
specification has none, and nothing is trimmed.

| Corner | Seeds that ran | Mean (mV) | Sigma (mV) | X's track offset, sigma (mV) |
|---|---|---|---|---|
| tt | 10 | 2.27 | 7.13 | 4.25 |
| ss_hot | 5 | -0.66 | 5.85 | 3.61 |
| ss_cold | 10 | 2.05 | 5.27 | 3.18 |
| ff_cold | 10 | 2.77 | 9.18 | 5.26 |

Most of it is the preamp's own offset, which the track loop leaves on X and the hold
multiplies by about 1 + Cp/Cs: its pair is at the minimum length, where the kit's
mismatch is largest (design notes, "Corners, crossings, the drawn core and CI's cost", entry 7). At ss_hot five of the seeds found no operating
point for the whole circuit; the record lists them as failed runs.

## Crossings

`make crossings` runs each block's shortest bench at the crossings that the
specification's ranges allow and no corner holds (`benches/crossings.toml`): slow and
cold at 3.6 V, fast and hot at 3.0 V, slow MOS with the low rppd and cap_cmim corners
(at 85 C, 3.0 V) and fast MOS with the high ones (at -40 C, 3.6 V), plus the clock
generator at the two VDD and DVDD pairs of the configuration's rows. Every figure met
its row there (`doc/records/crossings.txt`) after one mend: the ph1e lead was 0.258 ns
with slow MOS and the low passives, and its delay was lengthened (design notes, same section, entry 4).

| Row's figure | Worst at the crossings | Where | Limit |
|---|---|---|---|
| Noise ratio (estimate from .noise) | 0.574 | ss, 85 C, 3.0 V, low passives | at most 0.7 |
| Preamp loop phase margin | 91.2 deg | ss, -40 C, 3.6 V | at least 55 |
| Hold OTA gain | 75.95 dB | ff, 85 C, 3.0 V | at least 70 |
| Hold loop phase margin | 59.8 deg | ss, 85 C, 3.0 V, low passives | at least 55 |
| CMFB phase margin | 64.5 deg | ff, 85 C, 3.0 V | at least 45 |
| Clock: non-overlap gap | 0.526 ns | ff, -40 C, 3.6 V, high passives | at least 0.3 |
| Clock: ph1e lead | 0.339 ns | ss, 85 C, 3.0 V, low passives | at least 0.3 |
| Clock: ph1r width | 2.698-3.736 ns | ff, 85 C, 3.0 V; ss, -40 C, 3.6 V | 2.5 to 4 |
| Clock: ph1r's end to the sampling edge | 7.65 ns | ff, -40 C, 3.6 V, high passives | at least 6.4 |

All from the schematic, `make crossings` of this step (after the mend).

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
on-resistance over VCM +- 0.5 V), `make crossings`, `make mismatch-offset` and
`make extracted-margins`. `make layout` writes the GDS into `build/` and the layout's
PNG.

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
- `doc/`: the design review (`design_review.rst`), design notes (each failure met, with
  cause and fix), CI's cost by bench (`ci-cost.md`), records of the longer runs.
- `tools/`: the plot of `make sim` and the CI cost table.
