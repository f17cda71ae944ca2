# Hold OTA: noise rework, third attempt (notes for doc/design-notes.md)

Block: `ip/ota.spice` (saplow_ota_amp: input pair, its degeneration and the Miller
network changed; ports, bias contract, currents, output stage, loads and CMFB
unchanged). Planted fault regenerated: `tests/faults/miller_quarter.patch` (XCCP at a
quarter area, 16.8u square). `ip/core.spice` and `ip/preamp.spice` not changed, so
`tests/faults/rfb_short.patch` is untouched (its dry run still applies). The record of
every variant, with its figures and runs, is `doc/records/total_noise_attempt3.md`.

"signoff" = `signoff sim signoff/saplow.toml BENCH --corner C` in /work/main on the
final file; "scratch" = the same command on a /tmp copy of the project (/tmp/ota3/v_*)
with only ip/ota.spice changed as stated. All schematic; total_noise at 85 C (the row's
temperature), the others at the corner's own temperature.

## What changed and why

| Item | Before (attempt 2) | After | Reason |
|---|---|---|---|
| Pair M1 | 160u/0.6u ng=16 | 112u/0.6u ng=14 | Cgg 223 -> 162 fF on X (beta 0.637 -> 0.641 without the bootstrap the degeneration gave); sigma(dVth) 1.0 -> 1.2 mV |
| Rs | ~150 Ohm rppd 4u x 2.1u | none (sources on the tail node T) | the loop needs all of gm (3.1 mS) with the larger Cc; Rs added its own noise (0.13 of the hold power) |
| Cc | 1.2 pF (28.26u square) | 1.7 pF (33.6u square) | first-stage noise ~kT/(beta*Cc) and Rz's ~kT/C_L part shrink; no current added |
| Rz | ~0.81 k (2u x 6u) | ~0.6 k (2u x 4.4u) | zero kept near the crossover for the larger Cc: 167 MHz / 69 deg at tt |

Supply current: unchanged, 1387.8 uA at tt (hold_loop op, 27 C) = 4.58 mW; 1437.4 uA in
total_noise's hold op (85 C). Nothing spent.
Slew per side: (I_tail - 25 uA)/2 / Cc = 0.30 mA / 1.7 pF = 0.18 V/ns (was 0.25). The
settle bench judges it: 6.67 ns at tt (signoff; attempt 2's OTA 6.27 ns on a scratch copy
with the same clock generator), 7.96 ns at ss_hot (scratch copy of the final devices
with the clock generator of 18:34; the /work/main run at ss_hot stopped in the post on
the clock generator edited at 19:01, see the record).

## Figures, before -> after (signoff, final file)

| Bench, corner | Before (attempt 2) | After |
|---|---|---|
| total_noise tt | 209.83 (track 72.17, hold 197.03) | **183.33** (track 71.68, hold 168.74) |
| total_noise ss_hot | 208.61 | **181.39** (track 67.17, hold 168.50) |
| total_noise ff_cold | 214.81 | **188.57** (track 77.50, hold 171.91) |
| hold_loop tt | pm 68.13, ugf 166.71, beta 0.6369 | pm 68.96, ugf 166.52, beta 0.6406 |
| hold_loop tt --samples 3 | pm 67.03..69.55 (10 samples, this session) | pm 67.37..70.15, ugf 163.3..171.1 |
| hold_loop ss_hot / ff_cold | 71.63 / 62.87 deg, ugf 145.9 / 184.6 | 72.36 / 63.52 deg, ugf **143.9** / 187.3 |
| ota_ac tt (--samples 3) | 79.73 dB; vos -2.05..+0.99 mV (scratch copy) | 82.32 dB (82.16..82.41); vos -2.70..+1.06 mV |
| ota_ac ss_hot / ff_cold | - | 79.80 / 84.18 dB |
| cmfb_loop tt / ss_hot / ff_cold | 64.59 (rest), 64.92 (+-FS) at tt | 71.62 / 71.87 at tt; 73.94 / 74.03 ss_hot; 68.00 / 68.38 ff_cold |
| track_noise tt / ss_hot / ff_cold | 0.516 at tt (first cut notes) | 0.5198 / 0.5119 / 0.5396 |
| preamp_loop tt / ss_hot / ff_cold | 92.1 deg at tt | 92.10 (samples 92.02..92.38) / 92.09 / 92.13 |
| settle tt | 6.27 ns (attempt 2's OTA, scratch copy, clock generator of 18:34) | 6.67 ns (signoff, before and after the clock generator edit of 19:01) |
| fault miller_quarter, hold_loop tt | 33.18 deg | 34.37 deg: caught |

Hold noise by device after (signoff total_noise tt, share of the hold run's power): M1
0.289, Rz 0.228, M5 0.128, M6 0.103, S_FL 0.127 (both devices), R9 0.043, M9 0.039, the
DDA pairs 0.016, M2 0.005 (Rs gone: it was 0.128).

## Design failures, causes and fixes

1. **Current-buffer compensation made the noise worse: 279 uV hold, 288 uV in all**
   (scratch, tt; Cc 1.2 pF from OUT to the cascode source D1, Rz removed; 193 MHz,
   62.8 deg). Cause: at frequencies where Cc's impedance is below the pair's output
   impedance, the cascode M2 is no longer degenerated and its noise current (gm ~3 mS)
   enters V1 in full (M2: 0.28 of the hold power), and the pair's own noise reached the
   output over a wider band (M1 2.2x). Fix: kept Miller + Rz; Rz's noise was cut by the
   larger Cc instead.
2. **Lowering Rz did not lower Rz's noise** (tt: Rz 0.81 k in attempt 2 and 0.55 k in
   scratch variant C (Cc 1.5 pF) both gave 0.20 of the hold power; 0.45 k, variant D,
   took the PM to 57 deg). Cause: with gm2*Rz > 1 the
   output stage is diode-connected through Rz above the zero; Rz's noise then reaches
   the output as ~kT/C_L whatever its value. Fix: set Rz for the loop only.
3. **A minimum-length pair tripled the offset** (scratch, ota_ac tt --samples 3: pair
   112u/0.45u gave vos -7.05..+3.59 mV against -2.05..+0.99 at 160u/0.6u; 128u/0.5u
   -4.41..+2.09). Cause: the kit's mismatch draws a 3 nm length error per device that is
   not area-scaled (sg13g2_hv_nmos_dl_mm), which dominates at short L. Fix: L kept at
   0.6u, W cut to 112u (vos -2.70..+1.06 mV).
4. **Settle 10.77 ns at ss_hot with Rz 0.68 k** (scratch, Rs 50 Ohm, Cc 1.7 pF, tt
   187.6 uV / 75 deg; tau_final 1.39 ns). Cause: the zero 1/(Rz*Cc) fell below the
   loop's crossover at ss_hot (133 MHz, rppd high): a slow pole-zero doublet, so a high
   phase margin settled slower. Fix: Rs removed (gm1 up) and Rz 0.6 k: 7.96 ns at ss_hot.

## Unmet, open, not run

- **Loop UGF at ss_hot 143.9 MHz**, under the architecture's 150 MHz (attempt 2: 145.9).
  Settling, which it stands for, is 7.96 ns at ss_hot (attempt 2: 8.41 ns).
- Slew 0.18 V/ns per side, under the architecture's 0.25 V/ns aim; settle meets its row.
- sigma(Vos) of the pair ~1.2 mV by area (target ~1 mV); 3 samples of ota_ac only.
- Not run: ss_cold for any bench; mismatch at other corners; sfdr, track_hold, power,
  startup with the new OTA (those runs were made on the earlier netlist).
