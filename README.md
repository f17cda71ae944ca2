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

RESULTS_TABLE

## Use

Two commands, from the checkout:

    make sim     # the whole circuit at typical: docs/img/sim_tt.png (inputs, phases, held outputs)
    make test    # the measurement tests (pytest), then `signoff run signoff/saplow.toml`

The project needs the sign-off command `signoff` (installed on the chip machine, with
ngspice and the IHP SG13G2 kit under $PDK_ROOT). `signoff run` ends with one verdict
line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the open list, `signoff/pending`, which CI prints: a row not met yet, with its
measured figure and reason, and under keys with no colon the parts of the
specification not built yet.

More make targets (longer runs, recorded in `docs/records/`): `make ron-sweep` (S_IN's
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
- `docs/`: design notes (each failure met, with cause and fix), the review table, records.
