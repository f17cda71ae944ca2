# Sampling core: notes of the first cut

Block: `ip/core.spice` (saplow_core, with saplow_sw_fb), `ip/preamp.spice`
(saplow_preamp), `ip/tg.spice` (saplow_tg). Benches: `benches/track_noise.sp/.py`,
`benches/preamp_loop.sp/.py`, `benches/ron_sweep.sp/.py`. Planted fault:
`tests/faults/rfb_short.patch`. Test of the noise read-out: `tests/test_island_charge.py`
with `tests/cases/island_charge.cir`.

Every figure below is from `signoff sim signoff/saplow.toml BENCH --corner C` on the
schematic (saplow_core, saplow_bias and saplow_ota as they stood at the run; the benches
instantiate the real bias bank and OTA), unless it names another run.

## Sizes and why

| Item | Size | Reason |
|---|---|---|
| Preamp pair | 160u/0.45u, 16 fingers, one instance a half | gm 5.8 mS at 0.49 mA (gm/Id ~12). 240u: +15% gm, +70 fF on X, no less noise (scan, /tmp, tt and ss_hot) |
| Tail | 40 units w=4u l=1u under 40 cascode units w=4u l=0.5u (m=40) | 1.0 mA from the bias contract; 0.98 mA measured at tt |
| Tail switch | source switch 80u/0.45u (8 f) under the tail units; gate switches 1u/0.45u to VBT and VBTC | off in hold on lines of its own ("The preamp tail switched off in hold") |
| R_L | 2 rppd w=2u l=7.4u a side, 1.99 kOhm | X = VDD - I*R_L centred in 1.9-2.75 V over corners |
| R_FB | 8 rppd w=2u l=5.2u a side, 5.67 kOhm (R_FB/R_L = 2.85) | noise against the loop's speed, see below |
| S_IN | TG wn=100u (10 f), wp=400u (40 f) | R_on 20.8-23.5 Ohm over VCM +-0.5 V at tt; the wide PMOS flattens it |
| S_FL | wn=30u, wp=120u | ~90 Ohm at VCM |
| S_FB, S_BY, S_YS | wn=2u, wp=32u (the PMOS carries it at X's 1.9-2.75 V) | ~250 Ohm << R_FB/10; little junction on X |
| S_OR | wn=10u, wp=20u | ~200 Ohm at VCM |
| Cs | 4 cap_cmim 12.86u x 12.86u a side (250 fF each, separate instances) | top plate on X, bottom plate on P |

Junction areas: 0.6 um diffusion strips; single finger ad = as = w*0.6u,
pd = ps = 2(w+0.6u); even finger counts put the A side (drain) on the ng/2 inner strips
(rule in tg.spice and preamp.spice).

## Figures at the four corners (schematic, real bias bank and OTA)

| Corner | noise_ratio | conv (S_BY closed) | pm_deg | ugf_mhz | tau_ns | x_cm (V) | R_on S_IN (Ohm) |
|---|---|---|---|---|---|---|---|
| tt | 0.516 | 1.284 | 92.1 | 95.8 | 1.34 | 2.325 | 20.8-23.5 |
| ss_hot | 0.509 | 1.152 | 92.1 | 81.4 | 1.57 | 1.915 | 27.3-40.0 |
| ss_cold | 0.491 | 1.212 | 90.9 | 95.0 | 1.35 | 1.956 | 22.5-29.8 |
| ff_cold | 0.535 | 1.431 | 92.2 | 111.7 | 1.15 | 2.737 | 13.0-14.2 |

Runs: track_noise, preamp_loop (--samples 0) and ron_sweep, each at the corner named.
preamp_loop with its 10 mismatch samples: PM 92.05-92.43 (tt), 92.04-92.41 (ss_hot),
90.76-91.21 (ss_cold), 92.08-92.50 (ff_cold) deg; X's common mode has sigma ~20 mV under
mismatch (bias reference and the tail's single draw), 1.908 V lowest (ss_hot) and
2.795 V highest (ff_cold) over the samples.

Noise at tt, by source (track_noise): pair 0.447, R_FB 0.354, source 0.063, S_FB 0.053,
R_L 0.039, S_IN 0.028, OTA 0.015, S_BY 0.002, tail 0; flicker 0.049 of it (the pair's);
0.971 of the power is above 1 MHz. Cs 1000.5 fF + 20 fF bottom-plate estimate;
Cp (hold, X to everything but Cs) 552 fF. 64.8 uV rms differential at 27 C.

Operating point at tt (preamp_loop): X = Y = 2.325 V, tail node 1.339 V, cascode's
source 0.447 V, core current 0.983 mA (3.24 mW), loop DC return ratio 8.6, G = 1.30 mS,
C_X,eff = 1.74 pF. Time budget: ph1r ends ~3 ns into ph1, the edge at ~11.5 ns: 8.5 ns
is 5.4 tau at ss_hot (>= 4 wanted).

Phase-pin loads of the core in track (AC at 1 MHz, /tmp, tt): PH1 457 fF, PH1B 1535 fF
(S_IN's two 400u PMOS), PH1E 6 fF, PH1EB 127 fF, PH1R 5 fF, PH1RB 59 fF, PH2 101 fF,
PH2B 276 fF. C*V^2*f at 3.3 V, 40 MHz: ~1.1 mW for the core's phases alone.

## What the sampled noise is, and how it is measured

At the sampling edge S_FB opens and X becomes an island (Cs top plates, the preamp's and
the OTA's gates, S_FB's junction). In hold OUT = -Q_island/Cs plus hold-phase terms, so
the track-phase figure is the charge that crossed into the island, and in track it can
cross only through S_FB's channel. track_noise opens the core's S_FB and closes an
identical saplow_sw_fb of its own in series with a 0 V ammeter; F sources integrate
i_P - i_N on a 1 pF capacitor. The read-out is checked on a passive sampler whose answer
is known from equipartition (tests/test_island_charge.py: 1.302 against 1.300; a
flipped half and a doubled Cp are both caught).

## Design failures (cause and fix)

1. **The node formula read gate resistance as sampled noise.** First track_noise (/tmp,
   tt, 60 fF OTA stand-in): v(P) - (1+Cp/Cs)v(X) integrated to 100 GHz gave 0.90, with
   60% of it above 1 GHz (a floor of 2-3e-10 V/rtHz out to 100 GHz). Cause: the pair's
   gate resistance (30% of that total) and its induced gate noise (10%) move charge
   between X and the intrinsic gate, and Y moves Cgd's far plate: inside the island,
   where the total charge does not change, but the formula reads v(X). Fix: the figure
   is the charge through S_FB (above); it agrees with the node formula below 1 GHz
   (0.474 against 0.492 at tt now) and has 3% above 10 GHz. The node formula is still
   printed as noise_ratio_node (1.85 at tt) for comparison. This departs from the node
   formula of the architecture's bench table, for the reason above.
2. **The pair's Cgd, Miller-multiplied, made the loop slow.** With R_FB/R_L = 4 (the
   architecture's 4-5) the loop's closed time constant was 1.6 ns at tt and 1.83 ns at
   ss_hot (/tmp explore runs): C_X,eff was 1.61 pF, not 1.3, as Cgd (45 fF) times 1+A
   (~9) adds ~0.4 pF. Cross-coupled neutralising caps (25 fF cmim) cut tau by 12-18% but
   raised the noise by 4-6%, the same trade as a lower R_FB, and would have added Cp in
   hold: not used. Fix: R_FB/R_L = 2.85.
3. **The OTA loads X four times more than the stand-in.** With saplow_ota in place of the
   60 fF stand-in: Cp in hold 376 -> 552 fF, C_X,eff in track 1.57 -> 1.74 pF;
   noise_ratio 0.454 -> 0.507 and tau 1.25 -> 1.38 ns at tt. This is why the noise misses
   the 0.45 budget (it meets the 0.55 stretch at every corner). Cutting the OTA's input
   capacitance is the largest lever left (taken up in the OTA's noise attempts).
4. **X's common mode left its window at ss_hot** with the real bias bank: 1.886 V
   (R_L = 2.04k). Fix: R_L 1.99k (l=7.4u): 1.915 V at ss_hot, 2.737 V at ff_cold. The
   window is 0.85 V wide and supply plus rppd spread use 0.82 V of it: no margin is left
   for mismatch (sigma ~20 mV).
5. **A false hold operating point with 1 GOhm.** The hold run of track_noise (X tied to
   its track voltage through 1 GOhm noisy=0, the OTA open-loop) ended after gmin and
   source stepping at X = 1.46 V against a 2.30 V source. Fix: 1 MOhm for that run (the
   Cp read-out uses only the reactive part of X's admittance); 1 GOhm stays in track.
   Benches that keep 1 GOhm in hold should print and check X as this one does.
6. **ngspice per-source noise needs pts_per_summary.** Without the trailing 1 on the
   .noise line the integrated plot holds only the totals. The post also checks that the
   sources add up to the total (2%) and that ngspice's total equals the integrated density.
7. **`ln` is a function in ngspice expressions**: a TG parameter named ln broke every
   instance; the lengths are lnmos and lpmos.

## Unmet or open

- noise_ratio 0.49-0.54 over the corners: meets the 0.7 limit and the 0.55 stretch, not
  the 0.45 budget (cause: item 3).
- S_IN R_on at ss_hot is 27-40 Ohm (the slowest corner for it is hot, not cold): over the
  30 Ohm target and 36% from flat. Widening it costs clock power (PH1B already 1.5 pF);
  the bootstrapped NMOS of the architecture is the fallback, for the corners step.
- X's common mode under mismatch reaches 2.795 V at ff_cold (window 2.75 V).
- The tail is m=40 (one mismatch draw); separate instances would cut its share of the
  common-mode spread, not the bias reference's.
- S_FB's channel charge at the sampling edge: ~40 fC in its 32u PMOS, roughly half onto
  X: a ~12 mV common-mode step on X (the differential part only through mismatch). Not
  yet measured; the whole-circuit benches will show it.
- Estimated wire loads to be carried by th.spice (not in the core): P (bottom plates,
  S_IN and S_FL) 20 fF a side, Y 5 fF, W 3 fF; X 15 fF, IN and OUT 30 fF are there
  already. Inner nets can be reached from th.spice by name, e.g.
  `xcwpp xcore.pp VSS cparasitic c=20f` (checked in ngspice: a subcircuit may name its
  child's inner node as xchild.node).
