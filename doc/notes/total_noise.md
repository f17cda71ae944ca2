# total_noise: notes of the first run

Bench: `benches/total_noise.sp` + `benches/total_noise.py` (row total_noise, figure
`total_noise.vn_in_uv`, at most 200 uV at 85 C). Shared circuit:
`benches/core_static.spice` (also used by track_noise). Shared post code: the functions
under "Shared with total_noise.py" in `benches/track_noise.py`.

Every figure here is an estimate from .noise on the schematic (saplow_bias, saplow_core,
saplow_ota as they stood at the run, real bias bank and OTA, estimated wire loads), from
`signoff sim signoff/saplow.toml BENCH --corner C` unless it names another run.

## What the bench measures

    vn_in^2 = vn_track^2 + vn_hold^2          (rms, differential, input-referred)

- vn_track: the differential charge that crosses S_FB onto the X islands in track
  (track_noise's method and figure, 10 kHz to 100 GHz), over Cs_mim. Input-referred as it
  stands: the input puts Cs*V_in on the island, so a charge q is an input of q/Cs.
- vn_hold: .noise in hold (PH2 high: S_FL, S_YS closed; S_IN, S_FB and the bench's copy,
  S_BY, S_OR open; OTA reset off) at v(outp,outn) with 1 pF per output, 10 kHz to
  100 GHz, divided by the gain G from island charge to held output (against 1/Cs_mim),
  measured in the same configuration with 1 uA AC into XP (out of XN) at 1 MHz:
  G = 0.99998 at tt, 0.99997 at ss_hot (printed as `gain`).
- X's DC path in hold: 1 GOhm noisy=0 to X's track voltage from the deck's own track
  operating point. Its corner is ~100 Hz, two decades under the band. 10 GOhm in its place
  (plain ngspice on a copy of the tt run) moved vn_hold by 0.02% (263.11 against 263.16 uV),
  but put X 63 mV above its track value: about 6.5 pA of leakage flows into each X at
  85 C. With 1 GOhm X sits 6.7 mV high at both corners (check: 50 mV).
- Shares: ngspice's per-device contributions from both runs (pts_per_summary = 1), each run
  scaled as it enters vn_in^2 and grouped by block. The post fails if a run's sources do not
  add up to its total within 2%, or if ngspice's total and the integrated density differ
  by more than 5%. Both runs passed both checks at both corners.

## Figures

| Figure | tt, 85 C | ss_hot, 85 C |
|---|---|---|
| vn_in_uv | **272.71** | **276.39** |
| vn_track_uv | 71.55 | 67.01 |
| vn_hold_uv | 263.16 | 268.15 |
| share_track / share_hold | 0.069 / 0.931 | 0.059 / 0.941 |
| share_ota_stage1 | 0.610 | 0.616 |
| share_ota_stage2 (M5, M6, Cb, their bias, Miller Cc + Rz) | 0.260 | 0.264 |
| share_cmfb | 0.010 | 0.010 |
| share_s_fl | 0.049 | 0.049 |
| share_preamp (pair, tail, R_L) | 0.035 | 0.031 |
| share_r_fb | 0.025 | 0.019 |
| share_s_in / s_fb / s_other | 0.003 / 0.004 / 0.001 | 0.003 / 0.004 / 0.001 |
| share_source (50 Ohm, VCM's 1 k) | 0.004 | 0.004 |
| share_bias / share_other | 0 / 0 | 0 / 0 |
| share_flicker | 0.010 | 0.010 |
| x_track / x_cm (hold) | 2.3080 / 2.3147 V | 1.9145 / 1.9212 V |
| out_cm, vod | 1.6488 V, 0 | 1.6527 V, 0 |
| i_ota_ua (hold) | 1362.2 | 1354.9 |
| cs_ff | 1000.7 | 1100.0 |

Check of the track part: `signoff sim signoff/saplow.toml track_noise --corner tt --at
temp=85` gave vn_track_uv = 71.55 (noise_ratio 0.5284), the same as total_noise's track part.

## The row is missed: 273 uV at tt and 276 uV at ss_hot, against 200 uV

The hold OTA dominates: 87% of the total power, 94% of the hold power. By device, as
shares of vn_in^2 at tt (ss_hot within 0.01): the first stage's PMOS loads M9P/N 0.317,
the Miller zero resistors Rz 0.143, the pair's degeneration Rs 0.133, the pair M1
0.134, output stage M5 0.064 and M6 0.052; S_FL 0.049; M4 cascodes 0.02.

Why: the output density is flat at ~12 nV/rtHz differential from 1 MHz to ~300 MHz and
falls only above ~450 MHz (62% of the hold power lies below 300 MHz, 91% below 1 GHz).
That is the OTA's input-referred ~7.8 nV/rtHz times 1/beta (~1.54), over a closed-loop
noise bandwidth wider than the 177 MHz loop crossing (beta and the crossing are
hold_loop's figures at tt, 27 C; the left-half-plane zero of Rz at crossover keeps the
closed loop flat past it). By hand, not measured here: in the first stage the
degeneration (gm*Rs ~0.9) halves the pair's transconductance to ~1.75 mS, while M9 carries
the whole 262 uA (L = 0.6 u), so M9's current noise over gm1_eff^2, plus Rs's own
4kT*Rs per side, set the input noise; Rz (1.2 k) puts its thermal noise between V1 and
the output once Cc is a short.

To meet 200 uV with the track part at ~72 uV, vn_hold must fall to ~186 uV: half the hold
power. The architecture's budget gave the hold sources 165 uV (design-review O2); this OTA
was sized for loop speed, slew and offset, not for noise. Levers, for the OTA's owner: the
first stage's input noise (less degeneration or degenerated loads M9 with a lower gm/Id,
so the noise transconductance of the loads falls against gm1), and the noise bandwidth
(larger Cc with gm1 scaled, or a lower Rz). Not tried here: no IP block was changed.

## Failures met while building it (cause and fix)

1. **`alterparam vxt = $&xtrk` read an empty value** (first tt run: ngspice "Wrong format
   in line 'alterparam vxt='"). Cause: the track .noise run between `let xtrk` and the
   alterparam changed the current plot, so xtrk was no longer in scope. Fix: keep it as a
   string at once (`set xtrks = $&xtrk`, then `alterparam vxt = $xtrks`).
2. **X's DC path: 10 GOhm is too large at 85 C** (scratch run, tt): X 63 mV above its track
   value from ~6.5 pA of leakage, which the 50 mV check caught. 1 GOhm: 6.7 mV.

## Changes to track_noise (no change of its figures)

The circuit of track_noise.sp moved into `benches/core_static.spice` with its comments
(the node formula's E sources and cpcs stay in track_noise.sp); its post's shared code became
functions (`density`, `leaf_sources`, `checked_sources`, `group_powers`, `flicker_power`,
`cs_at_corner`, `common_mode`, `sampled_density`) raising `NoiseError`. The OTA's supply
now passes through a 0 V ammeter (Vota), so `i(vdd)` in track_noise_op.raw (written, not
read) no longer holds the OTA's current. `signoff sim signoff/saplow.toml track_noise
--corner tt` before and after printed the same line: noise_ratio 0.5164, vn_track_uv 64.76,
every share the same.

## Not run

Corners other than tt and ss_hot; mismatch samples; the node-formula form of the track
part (track_noise prints it).
