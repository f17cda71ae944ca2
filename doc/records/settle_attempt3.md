# Hold settling from CLK's fall, attempt 3 of 3: the hold loop's bandwidth

The row and the bench are those of attempt 1 ("Hold settling from CLK's fall, attempt 1
of 3"), with attempts 1 and 2 in place. Runs, each on a copy of the project with the
variant's OTA (not committed): `signoff sim signoff/saplow.toml settle --corner
tt,ss_hot,ss_cold,ff_cold`, `signoff sim benches/crossings.toml settle --corner
ss_cold_hv,ff_hot_lv,ss_hot_rclow,ff_cold_rchigh,ff_hot_hv,tt_hot_lv` (the crossings
that `make crossings` runs the settle bench at) and `signoff sim signoff/saplow.toml
hold_loop --corner tt,ss_hot,ss_cold,ff_cold` (with its 10 mismatch seeds), schematic.

## What limits it

From ph2's rise the step slews at 1.0 to 1.3 V/ns at the slow corners and then rings
into the band: at ss_hot with low rppd and cap_cmim (ss_hot_rclow) the error is +56 mV
5 ns after ph2's rise, -4.8 mV at 7 ns and +0.5 mV at 10 ns. The crossings are worse
than the four corners: before this attempt ss_hot_rclow settles in 12.48 ns and ff at
3.0 V, 85 C in 10.94 ns, with 0.96 mV left at CLK's rise at ss_hot_rclow. The loop's
bandwidth is gm1/Cc: Cc 1.7 pF holds the first stage's hold noise (~kT/(beta*Cc)), and
the tail's 0.625 mA is bounded by the project's power_margin row (9.0 mW at tt, 8.63 mW
before this attempt).

## The attempt

- Change (none kept): the first stage's tail (units of 25 uA), Cc and Rz, with the
  loads M9 and R9 scaled with the tail where it grew (M9:MA and R9:RA set the output
  common mode).
- Figures (settled after CLK's fall, ns; the phase margin's least value over the four
  corners and over the 10 seeds):

  | Variant | Tail | Cc | Rz | hold_pm, seeds | ss_hot | ss_cold | ff_hot_lv | ss_hot_rclow | others |
  |---|---|---|---|---|---|---|---|---|---|
  | before | 25 | 1.7 pF | 4.4u | 61.8, 60.0 deg | 10.54 | 10.77 | 10.94 | 12.48 | at most 10.74 |
  | Cc 1.4 pF | 25 | 1.4 pF | 4.4u | 53.8, 52.2 deg | 9.97 | 8.17 | - | - | - |
  | Cc 1.4 pF, Rz 4.8u | 25 | 1.4 pF | 4.8u | 56.0, 54.5 deg | 9.00 | 9.23 | 10.30 | 11.55 | at most 9.25 |
  | Cc 1.4 pF, Rz 5.2u | 25 | 1.4 pF | 5.2u | 57.8, 56.5 deg | 10.15 | 10.10 | 9.91 | 11.29 | at most 10.06 |
  | tail 29, Cc 1.7 pF | 29 | 1.7 pF | 4.4u | 60.1, 58.5 deg | 9.59 | 10.06 | 10.50 | 11.92 | at most 10.06 |
  | tail 29, Cc 1.6 pF | 29 | 1.6 pF | 4.4u | 57.6, 56.0 deg | 9.14 | 9.29 | 10.41 | 11.70 | at most 9.32 |
  | tail 29, Cc 1.6 pF, Rz 4.8u | 29 | 1.6 pF | 4.8u | 59.9, 58.5 deg | 10.36 | 10.27 | 9.91 | 11.40 | at most 10.23 |
  | tail 29, Cc 1.5 pF | 29 | 1.5 pF | 4.4u | 55.0, 53.5 deg | 9.52 | 8.56 | 10.22 | 12.80 | at most 10.34 |

  "others" is the largest of tt, ff_cold and the other four crossings. The variant with
  the tail at 29 units and Cc 1.6 pF, the only one that meets the row at the four
  corners with the phase margin kept, also gave (same runs' benches): power 8.96 mW at
  tt (power_margin 9.0 mW), total_noise 192.25 uV at ff_cold (188.62 before), cmfb_pm
  58.05 deg at ff_cold (66.61 before), and one mismatch seed each of ota_gain_cm_high
  (ff_cold) and ota_gain_cm_low (ss_hot) without an operating point, so those rows
  would fail.
- First runs of the larger tail without the loads scaled put the output common mode
  at 1.80 to 1.94 V instead of 1.65 V; their settling figures are discarded.
- What limits it: no variant settles within 10 ns at ss_hot_rclow (best 11.29 ns) or,
  with its phase margin kept, at ff, 3.0 V, 85 C. The settling figure moves by up to
  1.5 ns between neighbouring variants, as the ringing's last exit from the band falls
  before or after a half-cycle, so no small change holds the row over the corners and
  crossings. Faster settling needs more first-stage current than the power margin
  leaves, or an Rz that tracks gm of the output stage over the rppd corners; neither
  fits within this issue's limits on power and new features.
