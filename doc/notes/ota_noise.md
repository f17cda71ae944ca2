# Hold OTA: noise rework (notes for doc/design-notes.md)

Block: `ip/ota.spice` (saplow_ota_amp's first stage and Miller network changed; ports,
bias contract, output stage and DDA pairs unchanged). Planted fault regenerated:
`tests/faults/miller_quarter.patch`. All figures are schematic runs of saplow_bias +
saplow_core + saplow_ota; "signoff" = `signoff sim signoff/saplow.toml BENCH --corner C`
in /work/main; "scratch" = the same command on a /tmp copy of the project with the
stated change. Noise figures are .noise estimates at 85 C (the row's temperature).

## Why the noise was high (hand analysis, checked by the per-device shares)

In the hold loop the first stage gives about n_f*kT/(beta*Cc) per side, the output stage
and Rz about kT/C_L and kT*gm2*Rz/C_L. Before: n_f ~2.2 (M9 at gm/Id ~5.8, only 0.4 V of
Vsd under the PMOS cascode, gamma ~1.3; M9 alone was 32% of vn_in^2), Cc = 1 pF fixed by
slew at 0.54 mA, and Rz = 1.2 k (gm2*Rz ~4.4) both adding its own noise and, by putting
the zero below crossover, widening the closed loop's noise band (flat to ~300 MHz).
Rs and the pair together are ~4kT/gm1 at the input, the least for a given gm1: not a lever.

## What changed and why

| Item | Before | After | Reason |
|---|---|---|---|
| Load M9 | 94.5u/0.6u ng=21 under cascode M4 168u/0.5u | 96u/0.6u ng=24, no cascode, bulk to source, R9 = rppd 2u x 55u m=6 (~1.2 k) in the source | V1 = VDD - Vsg5 leaves ~0.85 V: R9 takes 0.36 V, gm9*R9 ~2, noise current ~4kT*0.6 mS instead of ~4kT*2 mS |
| CMFB mirror MA, MB | 18u/0.6u ng=4 under cascodes MAC/MBC | 16u/0.6u ng=4 on one R9 unit (2u x 55u) | M9 = 6 x I_A by whole fingers and whole resistor units |
| Tail | 22 units (0.55 mA) | 25 units (0.625 mA) | slew with the larger Cc: (I_tail - 25 uA)/2 = 0.30 mA per Cc |
| Cc | 1 pF (25.8u square) | 1.2 pF (28.26u square) | first-stage noise ~1/Cc; as large as slew and power allow |
| Rs | 270 Ohm (4u x 4.1u) | ~150 Ohm (4u x 2.1u) | gm1 ~2.4 mS to keep the loop's UGF with the larger Cc |
| Rz | 1.2 k (2u x 9.2u) | ~0.8 k (2u x 6u) | less own noise and a narrower closed-loop noise band, PM kept |

Supply current (hold_loop op, tt): 1387.8 uA = 4.58 mW (before 1313.4 uA = 4.33 mW):
+75 uA in the tail (3 units). total_noise's hold op reads 1437.4 uA (85 C).

## Figures, before -> after (signoff in /work/main unless named)

| Bench, corner | Before | After |
|---|---|---|
| total_noise tt (85 C) | vn_in 272.71, track 71.55, hold 263.16 uV | vn_in **209.83**, track 72.17, hold 197.03 uV |
| total_noise ss_hot (85 C), scratch copy of the final file | 276.39 | **208.61** (track 67.54, hold 197.37) |
| total_noise ff_cold (85 C), scratch | not run | **214.81** (track 78.19, hold 200.07) |
| total_noise ss_cold: at 85 C it is the ss_hot run (same vdd, models) | - | 208.61 |
| hold_loop tt | pm 70.32, ugf 176.95 MHz, beta 0.6512 | pm 68.13, ugf 166.71 MHz, beta 0.6369 |
| hold_loop tt --samples 3 | pm 69.27..71.05 (10 samples) | pm 67.09..69.06, ugf 163.9..169.2, vod 2.9..8.4 mV |
| hold_loop ss_hot / ss_cold / ff_cold, scratch | pm 73.57 / 71.67 / 65.74, ugf 158.7 / 193.7 / 189.9 | pm 71.63 / 72.45 / 62.87, ugf **145.9** / 176.1 / 184.6 |
| ota_ac tt | gain 93.82 dB, out_cm 1.6513 | gain 79.73 dB, out_cm 1.6584 |
| cmfb_loop tt | pm rest 73.10, +-FS 73.38 | pm rest 64.59, +-FS 64.92, ugf 30.2 MHz |
| settle tt, scratch (proj copies, same decks) | t_settle 9.66 ns, tau_final 1.49 ns | t_settle **6.26** ns, tau_final 0.874 ns |
| settle ss_hot, scratch copy of the final file | not run | t_settle **8.41** ns, tau_final 1.18 ns, out_cm 1.6525 |
| fault miller_quarter, hold_loop tt, scratch copy with the new patch | 36.39 deg | 33.18 deg: caught |

Hold noise by device after (tt, share of vn_hold^2): M1 0.222, Rz 0.208, Rs 0.128, M5
0.104, M6 0.084, R9 0.066, M9 0.059, S_FL 0.047 per side (~0.094 both).

## Design failures, causes and fixes

1. **Cc 1.25 pF with Rs 230 Ohm: more noise at a lower UGF** (scratch, tt: 161 MHz,
   83 deg, hold 242 uV). Cause: Rz = 1.2 k placed the zero below crossover; the closed
   loop stays flat beyond it and its noise band does not shrink with the UGF. Fix:
   lower Rz together with Rs (0.8 k, 150 Ohm).
2. **Output common mode 17-27 mV high with degenerated loads** (scratch, tt, M9:MA
   26:4 fingers and RA an rppd 6.5 times longer than R9). Cause: rppd's end resistance
   does not scale with length, so RA/R9 was not 6.5 and, with gm*R ~2, the ratio follows
   the resistors. A drain resistor matching MA's Vsd to M9's did not help (the Vsd was
   not the cause). Fix: ratio 6 in whole units (M9 24 fingers, MA 4; R9 six 2u x 55u
   units in parallel, RA one): out_cm 1.6584 (tt).
3. **cmfb_loop PM 44.5 deg with M9 at L = 1 u** (scratch, tt): the larger gate area on
   node A, behind the degenerated diode, brought its pole down to the CMFB's crossover.
   Fix: L = 0.6 u (64.6 deg).
4. **Whole-circuit operating point failed** (settle, scratch, tt, the L = 1 u variant with
   a drain resistor on MA): 'Transient op failed, timestep too small' at node vcm. Not
   traced; the final variant (no drain resistor, L = 0.6 u) converges (settle tt 6.26 ns).

## Unmet, open, not run

- **total_noise misses: 209.8 uV at tt, 208.6 at ss_hot, 214.8 at ff_cold** (limit 200).
  Next levers, in order: (1) the pair's input capacitance (beta 0.637, Cp ~0.57 pF) -
  every 0.1 pF off X is ~7% of the first stage's noise; (2) Rz's own noise (0.21 of the
  hold power): cascode (current-buffer) compensation would remove it, but the cascode's
  own noise then reaches V1 undegenerated, so it needs a low-gm buffer; (3) more Cc with
  more tail current: the power is at 4.58 of 4.8 mW; (4) the output stage's ~kT/C_L is
  a floor at this load.
- **Loop UGF at ss_hot 145.9 MHz**, under the architecture's 150 MHz (PM 71.6 deg).
  Settling, the figure that this target stands for, is 6.26 ns at tt (was 9.66) and
  8.41 ns at ss_hot.
- Input capacitance not measured after the change (beta fell 0.6512 -> 0.6369: less
  degeneration bootstraps less of Cgs); track_noise not rerun (total_noise's track part
  72.17 uV at tt, 85 C).
- Slew not measured with a scratch transient; settle's slew_v_per_ns = 2.16 at tt.
- Not run: cmfb_loop, ota_ac at corners; mismatch at other corners; ota_ac mismatch
  (sigma(Vos) of the pair unchanged by design: same 160u/0.6u; M9's share of the offset
  falls with its degeneration).
