# total_noise, attempt 3: smaller undegenerated pair, Cc 1.7 pF, no current added

Row: total_noise.vn_in_uv <= 200 uV at every corner (85 C). Start: 209.83 uV at tt
(attempt 2, `doc/records/total_noise_attempt2.md`). Block changed: `ip/ota.spice` only
(design notes and failures: `doc/notes/ota_noise3.md`).

**Best figure: 183.33 uV at tt, 181.39 at ss_hot, 188.57 at ff_cold: the row is met.**
Runs: `signoff sim signoff/saplow.toml total_noise --corner tt` (and `--corner ss_hot`,
`--corner ff_cold`) in /work/main on the final file, schematic of saplow_bias,
saplow_core, saplow_ota.

## Where it stood (signoff, /work/main, attempt 2's file, this session)

`total_noise --corner tt`: vn_in 209.83, track 72.17, hold 197.03 uV. Hold power by
device: M1 0.222, Rz 0.200, Rs 0.128, M5 0.104, M6 0.084, R9 0.066, M9 0.059, S_FL
0.093. `hold_loop --corner tt`: pm 68.13, ugf 166.71 MHz, beta 0.6369.

By hand (per side): first stage ~n_f*kT/(beta*Cc) with n_f ~1.4 measured (Cc 1.2 pF,
beta 0.637); Rz and the output stage ~kT/C_L each, nearly independent of Rz once
gm2*Rz > 1. Cc therefore acts on both groups; beta only on the first.

## Variants (scratch: /tmp/ota3/v_NAME, a copy of the project with ip/ota.spice changed)

Each row: `hold_loop --corner tt --samples 0` (27 C) and `total_noise --corner tt`
(85 C) on that copy. Rs, Rz values are rppd at typical (260 Ohm/sq plus heads);
Cc = side^2 x 1.5 fF/um2.

| Variant | Change against attempt 2 | beta | UGF MHz | PM deg | track | hold | vn_in uV |
|---|---|---|---|---|---|---|---|
| attempt 2 (signoff) | pair 160u/0.6u, Rs 150, Cc 1.2 pF, Rz 0.81 k | 0.6369 | 166.71 | 68.13 | 72.17 | 197.03 | 209.83 |
| p2 | current-buffer: Cc 1.2 pF OUT -> D1 (cascode source), no Rz | 0.648 | 193.3 | 62.79 | 72.03 | 279.30 | 288.44 |
| pairs | pair 112u/0.45u ng=14 | 0.6876 | 185.25 | 68.68 | 69.60 | 192.81 | 204.99 |
| cc15 | Cc 1.5 pF, Rs 82, Rz 0.66 k | 0.6239 | 155.72 | 68.49 | 72.75 | 178.75 | 192.99 |
| A | pairs + Cc 1.5 pF, Rz 0.66 k | 0.6876 | 144.90 | 72.25 | 69.60 | 177.94 | 191.07 |
| B | A with Rs 115 | 0.6833 | 159.38 | 70.57 | 69.78 | 176.73 | 190.01 |
| C | B with Rz 0.55 k | 0.6833 | 150.09 | 65.35 | 69.78 | 174.08 | 187.54 |
| D | pairs, Cc 1.5, Rs 82, Rz 0.45 k | 0.6789 | 155.31 | 57.45 | 69.95 | 172.77 | 186.39 |
| E | pairs, Cc 1.5, Rs 56, Rz 0.45 k | 0.6747 | 165.45 | 55.77 | 70.12 | 172.13 | 185.86 |
| F | pairs, Cc 1.6, Rs 95, Rz 0.55 k | 0.6807 | 150.56 | 66.70 | 69.88 | 170.98 | 184.71 |
| F2 | F with Rz 0.63 k | 0.6807 | 158.03 | 70.87 | 69.88 | 172.99 | 186.57 |
| G | pairs, Cc 1.7, Rs 76, Rz 0.61 k | 0.6779 | 157.10 | 70.92 | 69.99 | 169.43 | 183.32 |
| H | G with pair 128u/0.5u | 0.6600 | 151.68 | 70.78 | 70.85 | 170.37 | 184.51 |
| I | G with pair 112u/0.6u | 0.6565 | 134.86 | 72.61 | 71.04 | 171.61 | 185.73 |
| J | G with pair 96u/0.6u | 0.6690 | 131.14 | 73.52 | 70.44 | 171.52 | 185.42 |
| I2 | I with Rs 50 | 0.6519 | 144.29 | 71.50 | 71.23 | 170.69 | 184.96 |
| I3 | I2 with pair 128u/0.6u | 0.6394 | 147.56 | 70.63 | 71.86 | 170.86 | 185.36 |
| I4 | I2 with Rz 0.68 k | 0.6519 | 152.92 | 75.35 | 71.23 | 173.54 | 187.59 |
| I5 | I2 with Cc 1.6, Rz 0.66 k | 0.6519 | 155.94 | 71.75 | 71.23 | 174.54 | 188.51 |
| **K (final)** | pair 112u/0.6u, no Rs, Cc 1.7, Rz 0.61 k | 0.6406 | 166.52 | 68.96 | 71.68 | 168.74 | **183.33** |
| L | K with Rz 0.55 k | 0.6406 | 160.41 | 66.01 | 71.68 | 167.46 | 182.16 |

Further checks on the way (scratch unless named):
- B: `settle --corner tt` 5.10 ns (tau_final 0.33 ns).
- G: ff_cold 188.14 uV (PM 65.52, UGF 177.63), ss_hot 181.56 uV (UGF 135.54, PM 74.26);
  `settle --corner ss_hot` 8.61 ns; `ota_ac --corner tt --samples 3` vos -7.05..+3.59 mV
  (attempt 2's file, same seeds: -2.05..+0.99): rejected for offset, see below. The same
  with Rs drawn 8u x 1.8u (Grw) -7.15..+3.53 mV, H -4.41..+2.09, cc15 (160u/0.6u)
  -2.24..+0.95, I2 -2.72..+1.00.
- I4 (applied to /work/main for a while; signoff): total_noise tt 187.59, hold_loop tt
  pm 75.35 (samples 74.18..76.46), ota_ac 81.10 dB; scratch ff_cold 191.79 uV (PM 70.02),
  ss_hot 186.61 uV (UGF 132.95); **`settle --corner ss_hot` 10.77 ns, missed**
  (tau_final 1.39 ns): rejected.
- K: scratch `settle --corner ss_hot` 7.96 ns (tau_final 0.81 ns, slew 1.25 V/ns, out_cm
  1.6518); ff_cold 188.57 uV (PM 63.52), ss_hot 181.39 uV (UGF 143.88, PM 72.36).

## Final (K), signoff in /work/main

| Run (`signoff sim signoff/saplow.toml ...`) | Figures |
|---|---|
| `total_noise --corner tt` | vn_in **183.33** uV, track 71.68, hold 168.74; out_cm 1.6589; i_ota 1437.4 uA |
| `total_noise --corner ss_hot --samples 0` | **181.39** (track 67.17, hold 168.50) |
| `total_noise --corner ff_cold --samples 0` | **188.57** (track 77.50, hold 171.91) |
| `hold_loop --corner tt --samples 3` | pm 68.96, ugf 166.52, beta 0.6406; samples pm 67.37..70.15, ugf 163.25..171.13 |
| `hold_loop --corner ss_hot / ff_cold --samples 0` | pm 72.36 / 63.52, ugf 143.88 / 187.29, beta 0.6664 / 0.6070 |
| `ota_ac --corner tt --samples 3` | 82.32 dB (samples 82.16..82.41), vos -2.70..+1.06 mV |
| `ota_ac --corner ss_hot / ff_cold --samples 0` | 79.80 / 84.18 dB |
| `cmfb_loop --corner tt / ss_hot / ff_cold` | rest 71.62 / 73.94 / 68.00 deg; +-FS 71.87 / 74.03 / 68.38 deg |
| `track_noise --corner tt / ss_hot / ff_cold` | noise_ratio 0.5198 / 0.5119 / 0.5396 |
| `preamp_loop --corner tt` (10 samples) / ss_hot / ff_cold | 92.10 (92.02..92.38) / 92.09 / 92.13 deg |
| `settle --corner tt` | 6.67 ns (tau_final 1.01 ns, slew 2.14 V/ns, out_cm 1.6496) |
| `settle --corner ss_hot` | not measured: the post stopped with "no single ph2 rise after the judged sample" (the clock generator as changed at that time: ph2 rises 5.02 ns after the judged CLK edge, outside the post's 5 ns window; the same failure with attempt 2's OTA on a /tmp copy). Scratch with the earlier clock generator and the same OTA devices: **7.96 ns** |
| `settle --corner tt`, rerun with that clock generator | 6.67 ns (unchanged); attempt 2's OTA on a /tmp copy with the earlier clock generator: 6.27 ns |
| fault: `hold_loop --corner tt --samples 0` on a /tmp copy with miller_quarter applied | 34.37 deg: caught |

Hold power by device (signoff total_noise tt): M1 0.289, Rz 0.228, S_FL 0.127, M5
0.128, M6 0.103, R9 0.043, M9 0.039, DDA pairs 0.016, M2 0.005; total ngspice 168.4 uV.

## Why these sizes won

- Cc is the one lever on both halves of the hold noise (first stage ~1/(beta*Cc), Rz and
  output stage partly through 1/Cc): 1.2 -> 1.7 pF took the hold noise from 197 to
  ~169 uV. It costs slew (0.25 -> 0.18 V/ns per side) but no current; the class-AB output
  and a faster linear phase keep settle inside its row (7.96 ns at ss_hot).
- The smaller pair keeps beta without degeneration, and dropping Rs both removes its
  noise and gives the loop the gm it needs at 1.7 pF. A minimum-length pair gave more
  beta (0.68) but tripled the offset through the kit's fixed 3 nm length mismatch.
- Rz: its noise does not fall with its value once gm2*Rz > 1, so it is set for phase
  and settling; too large (0.68 k) put a doublet under the crossover at ss_hot.

## What is left, and the next levers (not tried)

The hold noise is now mostly output-side: Rz, M5, M6 and S_FL take ~0.59 of it, each
about kT/C_L in kind, so the load (1 pF plus the flipped Cs) sets them, not the OTA's
sizing. Levers if margin is wanted: S_FL wider (0.127 of the hold power; R_on ~90 Ohm,
costs PH2/PH2B load and clock power), more Cc with more tail current (no power left),
and the preamp's Cgs on X in hold (its tail off in ph2, the architecture's power lever).
