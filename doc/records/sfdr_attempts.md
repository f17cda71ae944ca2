# SFDR stretch row: attempts

The stretch row asks for 70 dB at 9.375 MHz (2 Vppd, 64-point coherent record) at every
corner on the extracted core, with the 50 Ohm source, the 1 pF loads and the input level
as they are. Before these attempts (CI's run of cd336ac, extracted core): 69.98 dB at tt,
64.5 at ss_hot, 63.60 at ss_cold, 69.0 at ff_cold; the third harmonic is the worst spur
at every corner.

Runs: `signoff sim signoff/saplow_core.toml sfdr --corner C` (extracted core: Magic's
C-only extraction of the drawn core, fingers merged as in CI, in the analog top with the
other blocks as schematics) or `signoff sim signoff/saplow.toml sfdr --corner C`
(schematic core with its estimated wire loads), on a copy of the project with the change
named ("scratch") where the change is not committed. The deck runs at reltol 1e-3 with
KLU, as in CI.

## What limits it

The split at ss_cold (design notes, "Corners, crossings, the drawn core and CI's cost",
entry 5; schematic): the input at the pins, distorted by S_IN's load on the 50 Ohm
source (-66.9 dBc HD3), S_IN's own drop (-72.4 dBc, in phase with it), the hold's
read-time residual (-69.6 dBc) and X's residual (-82.5 dBc). S_IN is a transmission gate
with a 400u PMOS: at 3.0 V and -40 C its PMOS nearly turns off at the bottom of the input
range and its NMOS at the top, so its channel (~0.8 pF of PMOS gate, an estimate) is a strongly nonlinear
capacitor on the pin, and its R_on moves 22-30 Ohm over the range (ron_sweep).

## Attempt 1: the held output settled when it is read

- Change (committed): ph2 ~1 ns longer at the slow corners through the clock
  generator's REQ delay, with AD rising with A so that the track keeps its length
  (design notes, "Margins before the rest is drawn", entries 1-3). The read error of
  the settle bench's full-scale step falls from 0.319 to 0.124 mV at ss_cold and from
  0.233 to 0.092 mV at ss_hot.
- Why: to remove the hold's read-time term (-69.6 dBc at ss_cold).
- Figures, extracted core, 9.375 MHz:

  | Corner | Before (CI, cd336ac) | Lead 31.7u (first cut) | Final (lead 36u) |
  |---|---|---|---|
  | tt | 69.98 dB | - | 69.43 dB (HD3 -69.43 dBc) |
  | ss_hot | 64.5 dB | 65.44 dB | 64.66 dB (HD3 -64.66 dBc) |
  | ss_cold | 63.60 dB | 63.40 dB | 63.37 dB (HD3 -63.37 dBc) |
  | ff_cold | 69.0 dB | - | 69.05 dB (HD3 -69.05 dBc) |

  Runs: `signoff sim signoff/saplow_core.toml sfdr --corner C` (ss_hot, ss_cold and
  ff_cold), tt and ss_cold also in `make sfdr-sweep` at bin 15.
- What limits it: the third harmonic, at every corner. The longer hold moved the SFDR
  by -0.6 to +0.9 dB, not towards 70 dB: at ss_cold the hold's term was partly in
  antiphase with the input's, so removing it uncovered S_IN's input term, about
  -63.4 dBc on the extracted core. The first cut and the final differ by 0.8 dB at
  ss_hot, for a lead 0.07 ns longer and a hold that much shorter (read error 0.083
  against 0.092 mV); the cause of that step was not isolated, and it is of the size
  that the solver (KLU against Sparse) moved the figure at tt (0.17 dB, design notes,
  "Corners, crossings, the drawn core and CI's cost", entry 10) only in part.

## Attempt 2: a bootstrapped NMOS in place of S_IN's transmission gate (scratch)

- Change (scratch, schematic core only; not drawn): each S_IN a 150u/0.45u NMOS whose
  gate rides on the input through track, lifted by a 1.5 pF boot capacitor charged to
  VDD in hold (the fallback named in the architecture's S_IN budget). Eight small
  devices a side: the capacitor's two charge switches, a cascoded gate pull-down, the
  input-side switch and the gate-side PMOS with its control pair; the PMOS wells on
  the capacitor's top plate, which reaches V_in + VDD. The phases are PH1 and PH1B as
  before. The netlist is `saplow_sw_boot` in the patch below.
- Why: a gate that follows the input keeps V_gs, so R_on stays flat and the channel
  charge nearly constant, and the switch no longer hangs a nonlinear capacitor on the
  50 Ohm source; what is left is the body effect and the junctions of the boot network.
- Figures, schematic, ss_cold: 69.013 dB (HD3 -69.01 dBc, HD2 -101.3) against 61.558 dB
  (HD3 -61.56 dBc) for the same project without the change, both with attempt 1's
  first-cut clock: +7.5 dB. At ss_hot: 66.492 dB (HD3 -66.49 dBc) against 62.978 dB
  (HD3 -62.98 dBc): +3.5 dB. `signoff sim signoff/saplow.toml sfdr --corner C` in each
  copy (the ss_hot pair with the fixture's `.ic` of the latches, design notes, "Margins
  before the rest is drawn", entry 5).
- What limits it: the third harmonic still, at -69 dBc; attempt 3 asks whether it is
  the switch.

## Attempt 3: the bootstrapped switch larger (scratch)

- Change (scratch, schematic): attempt 2 with the NMOS at 250u/0.45u and the boot
  capacitor at 2 pF.
- Why: if the body effect's R_on swing or the gate's lift (the boot capacitor against
  the gate's own capacitance) set attempt 2's -69 dBc, a wider switch with a stiffer
  boot would lower it.
- Figures, schematic, ss_cold: 68.875 dB (HD3 -68.88 dBc, HD2 -95.9 dBc): no gain.
- What limits it: not the switch's R_on. What is left at -69 dBc on the schematic at
  ss_cold is the hold (its read-time error is now 0.12 mV), X's residual through the
  pair (-82.5 dBc in the earlier split) and the junctions of the boot network on the
  input; the split was not rerun with the bootstrap.

## Best figures and where this stops

Three attempts missed 70 dB at ss_cold; per the plan of this step the work stops here.

- On the drawn core (the row's judge), the best at ss_cold is CI's 63.60 dB before
  attempt 1 and 63.37 dB after it; attempt 1 is kept because the held output must be
  settled when it is read (row read_settled), not for the SFDR.
- On the schematic, the bootstrapped S_IN gives 69.0 dB at ss_cold against 61.6 dB
  with the transmission gate, and 66.5 against 63.0 dB at ss_hot. The extracted core has read ~2 dB above the schematic at
  ss_cold (63.4 against 61.6 dB), so a drawn bootstrap might reach 70 dB there; that is
  a guess until the switch is drawn, extracted and run.
- Next: draw the bootstrapped switch in the core (8 small devices and a 1.5 pF boot
  capacitor a side, PMOS wells on the capacitor's top plate), rerun the split at
  ss_cold with it, and check the boot network's voltages against the kit's ratings
  (the capacitor's top plate reaches V_in + VDD, ~5.75 V at 3.6 V).

## The patch of attempts 2 and 3 (ip/core.spice)

```
--- a/ip/core.spice
+++ b/ip/core.spice
@@ -8,14 +8,34 @@
 XT A B G GB VDD VSS saplow_tg wn=2u wp=32u ngn=2 ngp=4
 .ends saplow_sw_fb
 
+
+* bootstrapped NMOS: gate at V_in + ~0.75 VDD in track (estimate: 1.5 pF against
+* ~0.5 pF on the gate; CB charged to VDD in hold)
+.subckt saplow_sw_boot A B G GB VDD VSS wn=150u cb=1.5p
+.param ext=0.6u wb=17.3u
+XMS A GT B VSS sg13_hv_nmos w={wn} l=0.45u ng=10
++ ad={5*wn/10*ext} pd={10*(wn/10+ext)} as={6*wn/10*ext} ps={12*(wn/10+ext)}
+* boot cap, six 250 fF units
+XCB1 CT CB cap_cmim w=12.86u l=12.86u m=6
+* hold: CT to VDD, CB to VSS, gate to VSS through a cascode
+XMBP CT GT VDD CT sg13_hv_pmos w=8u l=0.4u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u
+XMBN CB GB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u
+XMGC GT VDD GM VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u
+XMGN GM GB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ad=2.4p as=4.8p pd=9.2u ps=18.4u
+* track: CB to the input, CT to the gate (MT on while XG = CB)
+XMIN B GT CB VSS sg13_hv_nmos w=16u l=0.45u ng=2 ad=4.8p as=9.6p pd=17.6u ps=35.2u
+XMT GT XG CT CT sg13_hv_pmos w=16u l=0.4u ng=2 ad=4.8p as=9.6p pd=17.6u ps=35.2u
+XMXN XG G CB VSS sg13_hv_nmos w=2u l=0.45u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
+XMXP XG GT CT CT sg13_hv_pmos w=2u l=0.4u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
+.ends saplow_sw_boot
+
 .subckt saplow_core VDD VSS INP INN OUTP OUTN XP XN VBN VBNC
 + PH1 PH1B PH1E PH1EB PH1R PH1RB PH2 PH2B
 
 * ---- SWITCHES AND CS ----
 * S_IN: R_on 20.8-23.5 Ohm over VCM +- 0.5 V (tt); PMOS 4x: the NMOS loses overdrive
 * to body effect above VCM
-XSINP PP INP PH1 PH1B VDD VSS saplow_tg wn=100u wp=400u ngn=10 ngp=40
-XSINN PN INN PH1 PH1B VDD VSS saplow_tg wn=100u wp=400u ngn=10 ngp=40
+XSINP PP INP PH1 PH1B VDD VSS saplow_sw_boot
+XSINN PN INN PH1 PH1B VDD VSS saplow_sw_boot
 
 * Cs 1 pF: four 250 fF units, one instance each to mismatch
 XCP1 XP PP cap_cmim w=12.86u l=12.86u
```

Attempt 3: `wn=250u` on the `.subckt` line and `m=8` on the boot capacitor.
