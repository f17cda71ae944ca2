# Hold OTA and bias bank: first cut (notes for doc/design-notes.md)

Files: `ip/ota.spice` (saplow_ota, its body saplow_ota_amp and two junction-area wrappers),
`ip/bias.spice` (saplow_bias), `benches/ota_ac.{sp,py}`, `benches/hold_loop.{sp,py}`,
`benches/cmfb_loop.{sp,py}`, `tests/faults/miller_quarter.patch`.
All figures below are schematic runs (`signoff sim signoff/saplow.toml BENCH --corner C`)
of saplow_bias + saplow_core + saplow_ota as they stood at the end of this first cut,
unless said otherwise; runs marked "scratch" are plain ngspice on a copy of a signoff
run folder with the deck changed as stated, not sign-off benches.

## What was built

> Superseded sizes (noise rework, see `doc/notes/ota_noise.md`): M9 96u/0.6u ng=24 with
> R9 ~1.2 k (rppd 2u x 55u, m=6) in its source and no cascode M4; MA/MB 16u/0.6u ng=4 on
> one 2u x 55u unit (MAC/MBC removed); tail 25 units (0.625 mA); Rs ~150 Ohm (4u x 2.1u);
> Cc 1.2 pF (28.26u square); Rz ~0.8 k (2u x 6u). The figures below are the first cut's.

- **saplow_ota** `VDD VSS INP INN OUTP OUTN VCM RST RSTB VBN VBP VBPC` (the
  architecture's ports; no pin added). Stage 1: NMOS pair 160u/0.6u per half
  (W*L = 96 um2, sigma(dVth) = 1.0 mV from the kit's 7 mV*um), rppd degeneration
  270 Ohm (gm 3.3 mS -> gm1 ~1.75 mS, Cgs seen by X / ~1.9), NMOS cascodes whose gate
  follows the input common mode (VGC = tail + 25 uA*R_SH + Vgs), PMOS loads M9 driven by
  the CMFB under PMOS cascodes (VBPC), cascoded tail of 22 NMOS units (0.54 mA) whose
  cascode gate NC is made locally from one PMOS unit. Stage 2: class AB, PMOS M5
  100u/0.4u, NMOS M6 40u/0.6u whose gate follows V1 through Cb = 0.2 pF and sits on
  VB6 through 0.5 M rhigh (~0.3 mA quiescent). Miller: 1 pF cap_cmim + 1.2 k rppd, one
  instance per side. CMFB: DDA, two NMOS pairs (OUTP vs VCM, OUTN vs VCM), split tails
  25 uA with 32 k rppd between the sources (linear to +-0.8 V), output-side drains into
  a cascoded PMOS diode MA that M9 mirrors 5.25x. RST/RSTB: a TG between V1P and V1N.
- **saplow_bias** `VDD VSS IBIAS PD VBN VBNC VBP VBPC`. No loop: IBIAS crosses R_X
  before the reference's cascode, so VBNC = VBN + 20 uA*R_X (wide-swing without a second
  reference); one cascoded NMOS unit sinks 25 uA out of the PMOS reference, which uses
  the same trick with R_Y. PD (DVDD level) pulls VBN/VBNC to VSS and, through a ratioed
  level shifter (weak long PMOS pull-up), VBP/VBPC to VDD. Contract in the file header:
  NMOS unit w=4u l=1u under w=4u l=0.5u cascode, PMOS unit w=16u l=1u under w=16u l=0.5u,
  25 uA each.

## Figures (tt unless named)

| Bench / run | Figures |
|---|---|
| hold_loop tt | pm_deg 70.32, ugf_mhz 176.95, beta 0.6512, x_cm 2.3252 = x_track, vod 0, i_ota_ua 1313.4, i_bias_ua 44.633 |
| hold_loop tt, --samples 3 | pm_deg 69.48..70.60, ugf_mhz 172.4..179.6, vod -1.4..+8.1 mV |
| hold_loop ss_hot / ss_cold / ff_cold (one run each) | pm 73.57 / 71.67 / 65.74 deg; ugf 158.7 / 193.7 / 189.9 MHz; beta 0.675 / 0.671 / 0.620; x_cm 1.918 (x_track 1.915) / 1.956 / 2.737 |
| ota_ac tt | gain_db 93.82, f3db_khz 4.68, ugf_mhz 457 (open loop, 1 pF), vin_cm 2.3252, out_cm 1.6513 |
| ota_ac tt, --samples 3 | gain_db 93.86..94.06, vos_mv -2.03..+1.42, out_cm 1.633..1.650 |
| ota_ac ss_hot | gain_db 93.63, vin_cm 1.9145, out_cm 1.6526 |
| cmfb_loop tt | pm_rest_deg 73.10, pm_fs_deg 73.38 (+-1 V differential), pm_deg 73.10, ugf 34.9 MHz, out_cm 1.6513 at rest, 1.6504 at +-FS |
| fault miller_quarter (tt, copy of the project with the patch) | hold_loop pm_deg 36.39 (ugf 218 MHz): caught (< 55) |
| slew (scratch: hold_loop deck, 1 pF from a +-0.5 V step source into each X, i.e. a full-scale 0.5 V/side output step) | max dV/dt of OUTP/OUTN: falling 0.26 / 0.27 V/ns, rising 0.39 / 0.40 V/ns |
| power down (scratch op, PD = 1.08 V) | lines at VBN 0.3 mV, VBNC 11.6 mV, VBP = VBPC = 3.300 V; OTA device currents <= 0.1 uA; bank's VDD current 7.2 uA, of which 1.15 uA is the level shifter's pull-up; 2.3 uA flows into PD (gate current in the model, not traced further) |

Supply current at tt, 3.3 V (hold_loop op): OTA + CMFB 1313 uA = 4.33 mW (budget 4.8 mW):
tail 0.54 mA, output stage 2 x 0.30 mA, DDA 4 x 25 uA, local references 3 x 25 uA (the
cascode-gate generator's 25 uA returns through the tail and is counted in it).
Bias bank: 24.6 uA of its own from VDD (0.08 mW) plus the bench's 20 uA into IBIAS.

Operating point (tt, ota_ac): VBN 0.968 V, VBNC 1.377 V, VBP 2.342 V, VBPC 1.907 V; the
NMOS reference at Vds 0.446 V, the PMOS reference at Vsd 0.40 V (vdsat 0.29 / 0.24 V);
tail node 1.26 V, tail unit Vds 0.45 V; pair Vds 0.37 V (vdsat 0.16 V); V1 2.45 V
(M4 saturated up to ~2.78 V); fold node F 2.90 V (M9 Vsd 0.40 V, vdsat 0.25 V);
M6 gate 0.90 V; DDA sources 0.76 V at rest.

## Design failures, causes and fixes

1. **Hold loop 129 MHz / 55.7 deg with Rz = 0.5 k** (hold_loop tt). Cause: the output
   pole (gm2 ~3.7 mS into ~1.5 pF with the flipped Cs, the 1 pF load and the DDA's gates)
   sat at ~270 MHz, and Rz = 0.5 k put the Miller zero far above it. Fix: Rz = 1.2 k, the
   left-half-plane zero near the loop's crossover: 177 MHz / 70.3 deg (0.9 k gave
   147 MHz / 67.4 deg; 1.56 k 236 MHz / 61.0 deg with gain peaking).
2. **An uncascoded tail would miss its bias by ~20%.** Cause: the contract's NMOS unit
   (4u/1u) has gm/gds ~21, i.e. ~25 %/V of channel-length modulation; at the tail's Vds
   (~1.3 V, against the reference's 0.45 V) it carries ~20 % more, which the CMFB (a
   degenerated DDA, ~0.27 mS of common-mode transconductance) would turn into a
   ~0.3 V output common-mode error. Fix: a cascoded tail; its cascode gate is made
   inside the OTA from one PMOS unit (branch N of the bias bank in miniature), so no
   VBNC pin was added. The DDA's tails likewise run off their own 20u/2u diode.
3. **cmfb_loop probed at the DDA's gates gave a return ratio with phase ~180 deg below
   ~100 kHz** (tt, first version; meas.loop.phase_margin refused it as a flipped sign).
   Cause: a second common-mode path, positive, outside that cut: the output common mode
   moves X (floating in hold) through Cs, and the OTA's input common mode reaches V1
   through the tail's finite output resistance; with the CMFB cut that path's own loop
   gain exceeds 1 at low frequency. With X held stiff (scratch, X paths 1 k) the same cut
   read 72.8 deg at 37.8 MHz. Fix: the probe cuts the output wires in phase, with the
   DDA's sense gates (ports of saplow_ota_amp) on the far side, so every common-mode
   path is cut at once: 73.1 deg at 34.9 MHz.

## Unmet, open, or not built

- **beta = 0.65 at tt** (target 0.72-0.75). X carries ~0.54 pF besides Cs: the OTA's
  pair ~0.13 pF (Cgs 194 fF, bootstrapped by the degeneration), the preamp's pair
  ~0.15 pF, the rest switches, wire and Cs's plate. The pair's area is set by the 1 mV
  sigma; the loop still reaches 177 MHz at tt and 159 MHz at ss_hot because gm1 and Rz
  were sized against the measured beta.
- Second pole: with Rz's zero near crossover the "p2 >= 2.2x UGF" rule is not the
  right measure; the hold loop's phase margin is (70 deg at tt, >= 65.7 at the corners
  run once).
- Offset: the pair alone is sized for 1.0 mV sigma; the loads M9 (W*L 57 um2 at
  L = 0.6 u, chosen for the CMFB's node-A pole) add about as much, so the OTA's total is
  ~1.4 mV sigma by hand; ota_ac printed vos_mv -2.03..+1.42 over 3 samples.
- Slew is read from a scratch transient, not a sign-off bench; the settle bench is the
  one that judges it in use.
- cmfb_loop instantiates saplow_ota_amp (the body of saplow_ota) rather than the cell
  saplow_ota, so sign-off lists only bias and core as its cells; if the OTA is ever
  drawn, this bench needs the layout's sense split.
- Power-down draw of the bank: 7.2 uA from VDD in the model, of which only 1.15 uA is
  accounted for by a device's drain current; not traced further.
- Not run: corners for cmfb_loop, mismatch at the other corners, start-up of the bank
  on its own (it has no loop, so nothing can latch at zero while IBIAS flows).
