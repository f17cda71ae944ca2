# total_noise, attempt 1: the first-cut hold OTA

Taken from `doc/notes/total_noise.md` (the bench's first run) and `doc/notes/ota.md`.

- **What was measured:** the first-cut circuit as committed in 4dd2029 (sampling core,
  bias bank, first hold OTA: pair 160u/0.6u with Rs 270 Ohm, PMOS loads M9 under
  cascodes, tail 0.54 mA, Cc 1 pF, Rz 1.2 k), with the total_noise bench of 593d3da.
  Nothing was changed to meet the row in this attempt: it was the first measurement.
- **Runs:** `signoff sim signoff/saplow.toml total_noise --corner tt` and `--corner ss_hot`
  (schematic, 85 C as the row sets).
- **Figures:** vn_in 272.71 uV at tt (track 71.55, hold 263.16), 276.39 uV at ss_hot
  (track 67.01, hold 268.15). ff_cold not run. Limit 200 uV: missed.
- **Why:** the hold OTA gave 87% of the noise power. Largest sources (shares of vn_in^2 at
  tt): the loads M9 0.317, Rz 0.143, the pair M1 0.134, Rs 0.133, M5 0.064, M6 0.052,
  S_FL 0.049. The output density was flat to ~300 MHz: the OTA's ~7.8 nV/rtHz times
  1/beta over a closed-loop noise band wider than the 177 MHz loop crossing.
